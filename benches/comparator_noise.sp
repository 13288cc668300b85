comparator noise: preamplifier and StrongARM input pair at the start of evaluation, referred to the input
* Make writes corner.spice into the run folder (kit section, temp, vdd, seed and level_shift).
.include corner.spice
.include ../circuits/preamp.sp
.include ../circuits/strongarm.sp

* inputs near vdet with the tone at tt
.param vcm=0.4

* clock driver, as in the IP's level drivers
.subckt driver vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

* supply and balanced inputs
* vstep adds a 2 mV differential step at 20 ns for the settling figure.
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
vstep step 0 pwl(0 0 20n 0 20.05n 2m)
ep inp cm vol = '0.5 * (v(diff) + v(step))'
en inn cm vol = '-0.5 * (v(diff) + v(step))'

* strobed copy for the integration time, behind its own preamplifier
vclk clk_n 0 pulse({vdd} 0 1n 100p 100p 9.9n 200n)
xdclk vdd 0 clk_n clk driver
xpre_strobe vdd 0 inp inn vdd sp sn preamp
xstrobe vdd 0 sp sn clk out_strobe strongarm

* linearised copy with clk high
* The latch outputs are held at their precharge level by sources, and the first-stage outputs are
* tied to it through 1 H inductors. That fixes the operating point of the start of evaluation
* while leaving dp and dm free to integrate the pair's current at the noise frequencies. The
* inductors start at 1 nH and are raised to 1 H before the noise run, because the transients
* below stop at their first step with 1 H there.
xpre vdd 0 inp inn vdd lp_out ln_in preamp
vlatch lp_in lp_out dc 0 ac 1
xlin vdd 0 lp_in ln_in vdd out_lin strongarm
vop xlin.op 0 0
vom xlin.om 0 0
lp xlin.dp 0 1n
lm xlin.dm 0 1n

* preamplifier alone with the StrongARM at rest as its load, for gain and settling
vrest rest 0 0
xpre_settle vdd 0 inp inn vdd qp qn preamp
xrest vdd 0 qp qn rest out_rest strongarm

.control
set num_threads=1

* integration time of the first stage
* It runs from the clock edge until op and om leave their precharge level, when the latch's PMOS
* turn on and the pair no longer integrates on dp and dm alone.
tran 1p 4n
let out_cm = (v(xstrobe.op) + v(xstrobe.om)) / 2
let clk_half = vecmax(v(clk)) / 2
meas tran t_clk when v(clk)=$&clk_half rise=1
meas tran t_open when out_cm=0.05 rise=1
let t_int_ps = 1e12 * (t_open - t_clk)
let f_top = 1 / (2 * (t_open - t_clk))
let noise_bw_mhz = 1e-6 * f_top
print t_int_ps noise_bw_mhz
set f_top_hz = $&f_top

* settling of the preamplifier to a 2 mV step, referred to the input 5 ns after the step
tran 5p 100n
let q_diff = v(qp) - v(qn)
meas tran q_start find q_diff at=19.9n
meas tran q_5ns find q_diff at=25.05n
meas tran q_end find q_diff at=99n
let pre_gain = (q_end - q_start) / 2m
let settle_uv = 1e6 * (q_end - q_5ns) / pre_gain
let pre_cm_mv = 500 * (v(qp)[0] + v(qn)[0])
print pre_gain settle_uv pre_cm_mv

* input-referred noise up to 1 / (2 t_int)
* ngspice's devices make no noise in a transient, so this is an estimate from the linearised copy.
* A box-car average over t_int has a noise bandwidth of 1 / (2 t_int). The sweep starts at 1 MHz,
* because slower noise stays put over a whole search and acts as offset. The preamplifier's own
* noise is shaped by its bandwidth before it reaches dp and dm, so the noise is referred first to
* the latch's input (vlatch, in series with one of its inputs) and then divided by the
* preamplifier's gain at 1 MHz.
alter lp = 1
alter lm = 1
ac lin 1 1e6 1e6
let pre_gain_ac = mag(v(lp_out) - v(ln_in))
set pre_gain_ac = $&pre_gain_ac
noise v(xlin.dp, xlin.dm) vlatch dec 50 1e6 $f_top_hz
let cmp_noise_uv = 1e6 * inoise_total / $pre_gain_ac
print cmp_noise_uv

.endc
.end

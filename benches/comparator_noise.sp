comparator noise: StrongARM input pair at the start of evaluation, referred to the input
* Make writes corner.spice into the run folder (kit section, temp, vdd and seed).
.include corner.spice
.include ../circuits/strongarm.sp

* inputs near vdet with the tone at tt
.param vcm=0.4

* clock driver, as in the IP's level drivers
.subckt driver vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

* supply and balanced inputs
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* strobed copy for the integration time
vclk clk_n 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)
xdclk vdd 0 clk_n clk driver
xstrobe vdd 0 inp inn clk out_strobe strongarm

* linearised copy with clk high
* The latch outputs are held at their precharge level by sources, and the first-stage outputs are
* tied to it through 1 H inductors. That fixes the operating point of the start of evaluation
* while leaving dp and dm free to integrate the pair's current at the noise frequencies.
xlin vdd 0 inp inn vdd out_lin strongarm
vop xlin.op 0 0
vom xlin.om 0 0
lp xlin.dp 0 1
lm xlin.dm 0 1

.control
set num_threads=1

* integration time of the first stage
* It runs from the clock edge until op and om leave their precharge level, when the latch's PMOS
* turn on and the pair no longer integrates on dp and dm alone.
tran 1p 4n
let out_cm = (v(xstrobe.op) + v(xstrobe.om)) / 2
let clk_half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&clk_half rise=1
meas tran t_open when out_cm=0.05 rise=1
let t_int_ps = 1e12 * (t_open - t_clk)
let f_top = 1 / (2 * (t_open - t_clk))
let noise_bw_mhz = 1e-6 * f_top
print t_int_ps noise_bw_mhz

* input-referred noise up to 1 / (2 t_int)
* ngspice's devices make no noise in a transient, so this is an estimate from the linearised copy.
* A box-car average over t_int has a noise bandwidth of 1 / (2 t_int). The sweep starts at 1 MHz,
* because slower noise stays put over a whole search and acts as offset.
noise v(xlin.dp, xlin.dm) vdiff dec 50 1e6 $&f_top
setplot noise2
let cmp_noise_uv = 1e6 * inoise_total
print cmp_noise_uv
.endc
.end

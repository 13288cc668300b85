* cal_diff testbench body, shared by the cal_diff decks
.param clock_high={vdd}
.include ../circuits/rfid_lna_diff.sp
.include ../circuits/board.sp

* supply ramp, enable with it
vsup supply 0 dc {vdd} pwl(0 0 100n {vdd})
rsup supply vdd 0.2
ven en_drive 0 dc {vdd} pwl(0 0 1n 0 101n {vdd})
ren en_drive en 1k

* reset released 200 ns after the ramp
vrst rst_drive 0 dc 0 pwl(0 0 300n 0 300.1n {vdd})
rrst rst_drive rst_n 1k

* 100 MHz calibration clock
vclk clk_drive 0 dc 0 pulse(0 {clock_high} 5n 100p 100p 4.9n 10n)
rclk clk_drive clk 100

* bypass pins, low during the search
vbyp byp_drive 0 dc 0
rbyp byp_drive cal_bypass 1k
vcin0 cin0_drive 0 dc 0
rcin0 cin0_drive code_in0 1k
vcin1 cin1_drive 0 dc 0
rcin1 cin1_drive code_in1 1k
vcin2 cin2_drive 0 dc 0
rcin2 cin2_drive code_in2 1k
vcin3 cin3_drive 0 dc 0
rcin3 cin3_drive code_in3 1k

* balanced carrier from one source: plus and minus half the EMF through 50 ohm each
* A common-mode EMF, zero unless a deck sets cm_emf, rides on both lines in antiphase with the
* tone on the p line.
vcm cm 0 dc 0 sin(0 {-cm_emf} 920meg)
vrf emf_p cm dc 0 ac 0.5 sin(0 {tone_emf/2} 920meg)
ern emf_n cm emf_p cm -1
rsource_p emf_p port_p 50
rsource_n emf_n port_n 50

* tank probes, off until the last AC runs
iprobe_p 0 ld_p dc 0 ac 0
iprobe_n 0 ld_n dc 0 ac 0

xdut vdd 0 rfin_p rfin_n ls_p ls_n ld_p ld_n rfout_p rfout_n en rst_n clk cal_bypass
+ code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done rfid_lna_diff
xboard_p vdd 0 port_p rfin_p ls_p ld_p board lg={lg_half_value}
xboard_n vdd 0 port_n rfin_n ls_n ld_n board lg={lg_half_value} lg_scale={1 - ld_mismatch/2}
+ ld_scale={1 - ld_mismatch}
xmixer_p rfout_p 0 mixer_load
xmixer_n rfout_n 0 mixer_load

* pin loads
cpin0 code0 0 20f
cpin1 code1 0 20f
cpin2 code2 0 20f
cpin3 code3 0 20f
cpin4 done 0 20f

.save v(vdd) i(vsup) v(port_p) v(port_n) v(rfout_p) v(rfout_n) v(ld_p) v(ld_n) v(rst_n) v(done)
+ v(code0) v(code1) v(code2) v(code3)
+ v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.vdet) v(xdut.vref) v(xdut.vhold_a) v(xdut.vhold_b)
+ v(xdut.cmp) v(xdut.strobe) v(xdut.trk_a) v(xdut.trk_b) v(xdut.vamp)

* KLU as in cal, which breaks .noise; this deck runs none.
.option klu

* time step as in cal
.param time_step=20p
.csparam tran_step={time_step}

.control
set num_threads=1

* The run ends 175 ns after done, as in cal.
tran $&tran_step 2.1u 0 $&tran_step
write cal_tran.raw

* the found code reaches both banks through code_in and the multiplexer
let last = length(time) - 1
let high = v(vdd)[last]
set supply_level = $&high
let bit0 = (v(code0)[last] gt high / 2) * high
let bit1 = (v(code1)[last] gt high / 2) * high
let bit2 = (v(code2)[last] gt high / 2) * high
let bit3 = (v(code3)[last] gt high / 2) * high
alter vcin0 dc = $&bit0
alter vcin1 dc = $&bit1
alter vcin2 dc = $&bit2
alter vcin3 dc = $&bit3
alter vbyp dc = $&high
alter vrst dc = $&high
op
write cal_op.raw v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3)

* differential gain, then each half's tank with the ports terminated
ac lin 401 800meg 1.2g
write cal_ac.raw v(port_p) v(port_n) v(rfout_p) v(rfout_n)
alter @vrf[acmag] = 0
alter @iprobe_p[acmag] = 1
ac lin 401 800meg 1.2g
write cal_z_p.raw v(ld_p)
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 401 800meg 1.2g
write cal_z_n.raw v(ld_n)

* differential tank centre of every code, for the detector's margin
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let bit0 = $supply_level * (code - 2 * floor(code / 2))
  let bit1 = $supply_level * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = $supply_level * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = $supply_level * floor(code / 8)
  alter vcin0 dc = $&bit0
  alter vcin1 dc = $&bit1
  alter vcin2 dc = $&bit2
  alter vcin3 dc = $&bit3
  ac lin 451 700meg 1.15g
  write cal_code_{$c}.raw v(ld_p) v(ld_n)
end
.endc

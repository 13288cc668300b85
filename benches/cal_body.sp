* cal testbench body, shared by the cal decks
.param tone_emf=35.57m
.param clock_high={vdd}
.include ../circuits/rfid_lna.sp
.include ../circuits/board.sp

* supply ramp, and enable after en_delay
vsup supply 0 dc {vdd} pwl(0 0 100n {vdd})
rsup supply vdd 0.2
ven en_drive 0 dc {vdd} pwl(0 0 {en_delay+1e-9} 0 {en_delay+101e-9} {vdd})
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

* carrier: -25 dBm available from 50 ohm is 35.57 mV of EMF
vrf emf 0 dc 0 ac 1 sin(0 {tone_emf} 920meg)
rsource emf port 50

* tank probe for the centre, off until the last AC run
iprobe 0 ld dc 0 ac 0

xdut vdd 0 rfin ls ld rfout en rst_n clk cal_bypass code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 done rfid_lna
xboard vdd 0 port rfin ls ld board
xmixer rfout 0 mixer_load

* pin loads
cpin0 code0 0 20f
cpin1 code1 0 20f
cpin2 code2 0 20f
cpin3 code3 0 20f
cpin4 done 0 20f

.save v(vdd) i(vsup) v(port) v(rfout) v(ld) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3) v(xdut.vdet) v(xdut.vhold_a) v(xdut.vhold_b) v(xdut.cmp)
+ v(xdut.strobe) v(xdut.trk_a) v(xdut.trk_b) v(xdut.vamp)

* The run ends 175 ns after done (1.925 us, later by en_delay less 250 ns when en comes after
* rst_n), which leaves 50 ns of settling and 115 carrier periods for the tone and supply current.
* A coarser step would tilt the held levels across the codes, so only the length is trimmed.
.csparam tran_stop={2.1u + max(0, en_delay - 250n)}
* 10 ps (--at time_step=10p) checks a margin near its bound for the step's numerical error
.param time_step=20p
.csparam tran_step={time_step}

* KLU gives the same figures as the default solver here in about 7% less time. It breaks .noise,
* which this deck does not run.
.option klu

.control
set num_threads=1
tran $&tran_step $&tran_stop 0 $&tran_step
write cal_tran.raw

* The logic's outputs read zero at an operating point, so the found code reaches the bank
* through code_in and the transistor multiplexer for the AC runs.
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

* gain, then the tank's impedance with the port terminated
ac lin 401 800meg 1.2g
write cal_ac.raw v(port) v(rfout)
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 401 800meg 1.2g
write cal_z.raw v(ld)

* tank centre of every code, for the detector's margin
* The supply level is kept in a variable, because vectors such as high belong to the transient's
* plot and are out of reach once an AC plot is current.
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
  write cal_code_{$c}.raw v(ld)
end
.endc

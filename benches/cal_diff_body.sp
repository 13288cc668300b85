* cal_diff testbench body, shared by the cal_diff decks
.include cal_diff_netlist.sp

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

standby: supply current of the whole IP with en held low, clock and carrier present
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rfid_lna.sp
.include ../circuits/board.sp
.param vdd=1.8

vsup supply 0 dc {vdd} pwl(0 0 100n {vdd})
rsup supply vdd 0.2
ven en 0 dc 0
vrst rst_drive 0 dc 0 pwl(0 0 300n 0 300.1n {vdd})
rrst rst_drive rst_n 1k
vclk clk_drive 0 dc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_drive clk 100
vbyp cal_bypass 0 dc 0
vcin0 code_in0 0 dc 0
vcin1 code_in1 0 dc 0
vcin2 code_in2 0 dc 0
vcin3 code_in3 0 dc 0
vrf emf 0 dc 0 sin(0 35.57m 920meg)
rsource emf port 50

xdut vdd 0 rfin ls ld rfout en rst_n clk cal_bypass code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 done rfid_lna
xboard vdd 0 port rfin ls ld board
xmixer rfout 0 mixer_load

.save v(vdd) i(vsup) v(port) v(rfout) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3)

.control
set num_threads=1
tran 20p 1.5u 0 20p
write cal_tran.raw
.endc
.end

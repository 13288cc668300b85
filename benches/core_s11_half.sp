core_s11_half: lna_core_half alone on the board inductors, its tank closed by one fixed MIM, input match
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/lna_core_half.sp
.include ../circuits/board.sp
.param vdd=1.8

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0

* port, core and mixer load; the MIM stands in for the bank near its middle code
Vsrc src 0 dc 0 ac 2
Rsrc src port 50
Xboard vdd 0 port rfin ls ld board lg={lg_half_value}
Xcore vdd 0 rfin ls ld rfout en fast vbn lna_core_half
XCtank ld 0 sky130_fd_pr__cap_mim_m3_1 w=40.5 l=40.5
Xmixer rfout 0 mixer_load

.control
set num_threads=1
save v(port)
ac lin 21 910e6 930e6
let s11 = 20*log10(abs(v(port) - 1))
let worst = vecmax(s11)
echo "s11_db = $&worst"
quit
.endc
.end

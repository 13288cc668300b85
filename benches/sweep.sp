sweep: gain into the mixer load and S11 from 700 MHz to 1.2 GHz at every bank code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/lna_core.sp
.include ../circuits/tank_bank.sp
.include ../circuits/peak_det.sp
.include ../circuits/board.sp
.param vdd=1.8
.param code=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}

Vsrc src 0 dc 0 ac 2
Rsrc src port 50
Xboard vdd 0 port rfin ls ld board
Xcore vdd 0 rfin ls ld rfout en fast vbn lna_core
Xbank vdd 0 ld b0 b1 b2 b3 tank_bank
Xmixer rfout 0 mixer_load
Xdet vdd 0 ld 0 0 vbn vdet vref peak_det

.control
set num_threads=1
set filetype=binary
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  save v(port) v(rfout)
  ac lin 501 700e6 1.2e9
  write sweep_{$c}.raw v(port) v(rfout)
end
.endc
.end

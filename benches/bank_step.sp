bank_step: tank_bank alone on an 8 nH board inductor with Q 8, tank centre at every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tank_bank.sp
.param vdd=1.8
.param code=0
.param ld_nh=8
.param ld_q=8

Vdd vdd 0 {vdd}

* bank code by pins
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* board inductor with its series loss at 920 MHz
Ld vdd ld_loss {ld_nh*1n}
Rld ld_loss ld {2*3.14159265*920e6*ld_nh*1n/ld_q}
Xbank vdd 0 ld b0 b1 b2 b3 tank_bank
Iinj 0 ld dc 0 ac 1

.control
set num_threads=1
set filetype=binary
set wr_singlescale

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  save v(ld)
  ac lin 451 700e6 1150e6
  write bank_step_{$c}.raw v(ld)
end
quit
.endc
.end

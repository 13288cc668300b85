* board parts for the benches, not part of the IP
.param w0 = {2*3.14159265*920e6}
.param lg_value = 22n
.param ls_value = 3.3n
.param ld_value = 8n

* inductors with series loss for Q of 30, 15 and 8 at 920 MHz
* ld_scale sets one half's Ld apart from the other in the balanced benches
.subckt board vdd vss port rfin ls ld ld_scale=1
Lg port lg_loss {lg_value}
Rlg lg_loss rfin {w0*lg_value/30}
Ls ls ls_loss {ls_value}
Rls ls_loss vss {w0*ls_value/15}
Ld vdd ld_loss {ld_value*ld_scale}
Rld ld_loss ld {w0*ld_value*ld_scale/8}
.ends board

.subckt mixer_load rfout vss
Rmix rfout vss 2k
Cmix rfout vss 150f
.ends mixer_load

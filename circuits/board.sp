* board parts for the benches, not part of the IP
.param w0 = {2*3.14159265*920e6}
.param lg_value = 22n
.param lg_half_value = 28.9n
.param ls_value = 3.3n
.param ld_value = 8n

* inductors with series loss for Q of 30, 15 and 8 at 920 MHz
* lg takes the half core's gate inductor in the balanced benches, and lg_scale and ld_scale set one
* half's inductors apart from the other's
.subckt board vdd vss port rfin ls ld lg={lg_value} lg_scale=1 ld_scale=1
Lg port lg_loss {lg*lg_scale}
Rlg lg_loss rfin {w0*lg*lg_scale/30}
Ls ls ls_loss {ls_value}
Rls ls_loss vss {w0*ls_value/15}
Ld vdd ld_loss {ld_value*ld_scale}
Rld ld_loss ld {w0*ld_value*ld_scale/8}
.ends board

.subckt mixer_load rfout vss
Rmix rfout vss 2k
Cmix rfout vss 150f
.ends mixer_load

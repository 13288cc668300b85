cal_ld_high: board inductor 5% high, so that codes 0 and 1 are right at the cap-high corners
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param en_delay=0
.include cal_body.sp
.param ld_value=8.4n
.end

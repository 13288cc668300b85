cal: the whole IP calibrates on a -25 dBm carrier, then amplifies it
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* enable ramps with the supply
.param en_delay=0
.include cal_body.sp
.end

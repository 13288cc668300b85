cal_no_tone: the search with no carrier at the port
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param en_delay=0
.include cal_body.sp
.param tone_emf=0
.end

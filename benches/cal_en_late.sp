cal_en_late: enable raised 300 ns after reset release, with the gate bias still discharged
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param en_delay=600n
.include cal_body.sp
.end

cal_no_clock: the calibration clock held low after power-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param en_delay=0
.include cal_body.sp
.param clock_high=0
.end

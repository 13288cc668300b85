cal_diff: the differential IP calibrates on a balanced -25 dBm carrier, Ld_n 1% below Ld_p
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* -25 dBm available from 100 ohm balanced is 50.3 mV of differential EMF
.param tone_emf=50.3m
.param cm_emf=0
.param ld_mismatch=0.01
.include cal_diff_body.sp
.end

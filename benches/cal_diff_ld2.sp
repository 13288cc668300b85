cal_diff_ld2: the differential IP calibrates with Ld_n 2% below Ld_p, where the balance rows break
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tone_emf=50.3m
.param cm_emf=0
.param ld_mismatch=0.02
.include cal_diff_body.sp
.end

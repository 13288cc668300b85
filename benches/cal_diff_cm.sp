cal_diff_cm: a common-mode carrier 6 dB below each half's share, in antiphase with the tone on the p line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tone_emf=50.3m
* each half's share is 25.15 mV of EMF
.param cm_emf=12.57m
.param ld_mismatch=0.01
.include cal_diff_body.sp
.end

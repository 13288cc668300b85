rf_diff_ld2: rfid_lna_diff at every bank code, Ld_n 2% either side of Ld_p, where the balance rows break
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param ld_mismatch=0.02
.include rf_diff_body.sp
.end

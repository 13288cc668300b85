rf_diff: rfid_lna_diff at every bank code, balanced and common-mode drive, Ld_n 1% and Lg_n 0.5% either side of Ld_p and Lg_p
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param ld_mismatch=0.01
.include rf_diff_body.sp
.end

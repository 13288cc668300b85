* rfid_lna_diff
.include lna_core_half.sp
.include tank_bank.sp
.include code_mux.sp
.include peak_det_diff.sp
.include level_amp_diff.sp
.include track_hold.sp
.include preamp.sp
.include strongarm.sp
.include cal_logic.sp

.subckt rfid_lna_diff vdd vss rfin_p rfin_n ls_p ls_n ld_p ld_n rfout_p rfout_n en rst_n clk cal_bypass
+ code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done

* signal halves on one reference
xcore_p vdd vss rfin_p ls_p ld_p rfout_p en fast vbn lna_core_half
xcore_n vdd vss rfin_n ls_n ld_n rfout_n en fast vbn lna_core_half
xbank_p vdd vss ld_p y0 y1 y2 y3 tank_bank
xbank_n vdd vss ld_n y0 y1 y2 y3 tank_bank
xmux vdd vss cal_bypass code0 code1 code2 code3 code_in0 code_in1 code_in2 code_in3 y0 y1 y2 y3 code_mux

* level detection on both halves
xdet vdd vss ld_p ld_n det_en det_rst vbn vdet vref peak_det_diff
xamp vdd vss vdet vref det_en vamp level_amp_diff
xhold_a vdd vss vamp trk_a vhold_a track_hold
xhold_b vdd vss vamp trk_b vhold_b track_hold
xpre vdd vss vhold_a vhold_b det_en pre_p pre_n preamp
xcmp vdd vss pre_p pre_n strobe cmp strongarm

* search
xlogic vdd vss clk rst_n en cal_bypass cmp code0 code1 code2 code3 done fast det_en det_rst
+ trk_a trk_b strobe cal_logic
.ends rfid_lna_diff

Two d_cosim instances of the search, the second from a renamed copy of the library
* Runs from a folder that holds cal_search.so and a copy of it named cal_search_copy.so.
Vclk clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 200n 0 200.1n 1.8)
Ven en 0 1.8
Vbypass cal_bypass 0 0
Vcmp cmp 0 0

Ain [clk rst_n en cal_bypass cmp] [clk_d rst_d en_d bypass_d cmp_d] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

A1 [clk_d rst_d en_d bypass_d cmp_d]
+ [code3_d1 code2_d1 code1_d1 code0_d1 done_d1 fast_d1 det_en_d1 det_rst_d1 trk_a_d1 trk_b_d1 strobe_d1] search
A2 [clk_d rst_d en_d bypass_d cmp_d]
+ [code3_d2 code2_d2 code1_d2 code0_d2 done_d2 fast_d2 det_en_d2 det_rst_d2 trk_a_d2 trk_b_d2 strobe_d2] search_copy
.model search d_cosim(simulation="./cal_search.so" delay=10p)
.model search_copy d_cosim(simulation="./cal_search_copy.so" delay=10p)

Aout1 [code3_d1 code2_d1 code1_d1 code0_d1 done_d1 fast_d1 det_en_d1 det_rst_d1 trk_a_d1 trk_b_d1 strobe_d1]
+ [code3_1 code2_1 code1_1 code0_1 done_1 fast_1 det_en_1 det_rst_1 trk_a_1 trk_b_1 strobe_1] dac
Aout2 [code3_d2 code2_d2 code1_d2 code0_d2 done_d2 fast_d2 det_en_d2 det_rst_d2 trk_a_d2 trk_b_d2 strobe_d2]
+ [code3_2 code2_2 code1_2 code0_2 done_2 fast_2 det_en_2 det_rst_2 trk_a_2 trk_b_2 strobe_2] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.control
set num_threads=1
save done_1 done_2
tran 1n 2u
meas tran done_end_1 find v(done_1) at=1.99u
meas tran done_end_2 find v(done_2) at=1.99u
.endc
.end

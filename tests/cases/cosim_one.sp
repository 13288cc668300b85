One d_cosim instance of the search, bridges, clock and reset only
* Runs from a folder that holds cal_search.so.
Vclk clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 200n 0 200.1n 1.8)
Ven en 0 1.8
Vbypass cal_bypass 0 0
Vcmp cmp 0 0

Ain [clk rst_n en cal_bypass cmp] [clk_d rst_d en_d bypass_d cmp_d] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

A1 [clk_d rst_d en_d bypass_d cmp_d]
+ [code3_d code2_d code1_d code0_d done_d fast_d det_en_d det_rst_d trk_a_d trk_b_d strobe_d] search1
.model search1 d_cosim(simulation="./cal_search.so" delay=10p)

Aout [code3_d code2_d code1_d code0_d done_d fast_d det_en_d det_rst_d trk_a_d trk_b_d strobe_d]
+ [code3 code2 code1 code0 done fast det_en det_rst trk_a trk_b strobe] dac
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.control
set num_threads=1
save done
tran 1n 2u
meas tran done_end find v(done) at=1.99u
.endc
.end

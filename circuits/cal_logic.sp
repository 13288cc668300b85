* cal_logic
.subckt cal_logic vdd vss clk rst_n en cal_bypass cmp code0 code1 code2 code3 done fast det_en det_rst
+ trk_a trk_b strobe

* clk buffer
XMclk1n clk_inv clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pin load
XMclk1p clk_inv clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMclk2n clk_buf clk_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bridge input only
XMclk2p clk_buf clk_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* rst_n buffer
XMrst1n rst_inv rst_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pin load
XMrst1p rst_inv rst_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMrst2n rst_buf rst_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bridge input only
XMrst2p rst_buf rst_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* en buffer
XMen1n en_inv en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pin load
XMen1p en_inv en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMen2n en_buf en_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bridge input only
XMen2p en_buf en_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* cal_bypass buffer
XMbypass1n bypass_inv cal_bypass vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pin load
XMbypass1p bypass_inv cal_bypass vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMbypass2n bypass_buf bypass_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bridge input only
XMbypass2p bypass_buf bypass_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* cmp buffer
XMcmp1n cmp_inv cmp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pin load
XMcmp1p cmp_inv cmp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMcmp2n cmp_buf cmp_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bridge input only
XMcmp2p cmp_buf cmp_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* bridges into the logic
Ain [clk_buf rst_buf en_buf bypass_buf cmp_buf] [clk_d rst_d en_d bypass_d cmp_d] cal_adc
.model cal_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* search
Asearch [clk_d rst_d en_d bypass_d cmp_d]
+ [code3_d code2_d code1_d code0_d done_d fast_d det_en_d det_rst_d trk_a_d trk_b_d strobe_d] cal_search
.model cal_search d_cosim(simulation="$ROOT/build/logic/cal_search.so" delay=10p)

* bridges out of the logic
* dac_bridge drives from node 0, not vss, so vss must be the ground node of the deck.
Aout [code3_d code2_d code1_d code0_d done_d fast_d det_en_d det_rst_d trk_a_d trk_b_d strobe_d]
+ [code3_l code2_l code1_l code0_l done_l fast_l det_en_l det_rst_l trk_a_l trk_b_l strobe_l] cal_dac
.model cal_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* code0 driver
XMcode01n code0_inv code0_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcode01p code0_inv code0_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMcode02n code0 code0_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code_mux gate, a few fF
XMcode02p code0 code0_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* code1 driver
XMcode11n code1_inv code1_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcode11p code1_inv code1_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMcode12n code1 code1_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code_mux gate, a few fF
XMcode12p code1 code1_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* code2 driver
XMcode21n code2_inv code2_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcode21p code2_inv code2_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMcode22n code2 code2_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code_mux gate, a few fF
XMcode22p code2 code2_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* code3 driver
XMcode31n code3_inv code3_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMcode31p code3_inv code3_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMcode32n code3 code3_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code_mux gate, a few fF
XMcode32p code3 code3_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* done driver
XMdone1n done_inv done_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout about 3
XMdone1p done_inv done_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMdone2n done done_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pin load
XMdone2p done done_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2:1 for equal edges

* fast driver
XMfast1n fast_inv fast_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMfast1p fast_inv fast_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMfast2n fast fast_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one switch gate across Rb
XMfast2p fast fast_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* det_en driver
XMdet_en1n det_en_inv det_en_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout about 3
XMdet_en1p det_en_inv det_en_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMdet_en2n det_en det_en_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector enables, about 10 fF
XMdet_en2p det_en det_en_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges

* det_rst driver
XMdet_rst1n det_rst_inv det_rst_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout about 3
XMdet_rst1p det_rst_inv det_rst_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges
XMdet_rst2n det_rst det_rst_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector reset switch, about 10 fF
XMdet_rst2p det_rst det_rst_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges

* trk_a driver
XMtrk_a1n trk_a_inv trk_a_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout about 3
XMtrk_a1p trk_a_inv trk_a_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 for equal edges
XMtrk_a2n trk_a trk_a_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ switch and dummy, tens of fF
XMtrk_a2p trk_a trk_a_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 2:1 for equal edges

* trk_b driver
XMtrk_b1n trk_b_inv trk_b_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout about 3
XMtrk_b1p trk_b_inv trk_b_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 for equal edges
XMtrk_b2n trk_b trk_b_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ switch and dummy, tens of fF
XMtrk_b2p trk_b trk_b_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ 2:1 for equal edges

* strobe driver
XMstrobe1n strobe_inv strobe_l vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fanout about 3
XMstrobe1p strobe_inv strobe_l vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 2:1 for equal edges
XMstrobe2n strobe strobe_inv vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ StrongARM clock, 50 to 100 fF
XMstrobe2p strobe strobe_inv vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=10.08 nf=1 ad=2.923 as=2.923 pd=20.74 ps=20.74 $ 2:1 for equal edges

* wire loads
Cw_cmp cmp vss 3f $ wire-load estimate, latch to buffer
Cw_trk_a trk_a vss 5f $ wire-load estimate, to sampler a
Cw_trk_b trk_b vss 5f $ wire-load estimate, to sampler b
Cw_strobe strobe vss 5f $ wire-load estimate, to comparator
Cw_det_rst det_rst vss 3f $ wire-load estimate, to detector

.ends cal_logic

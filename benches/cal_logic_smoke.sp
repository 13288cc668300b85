cal_logic smoke test with the code multiplexer

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/cal_logic.sp
.include $ROOT/circuits/code_mux.sp

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* pins
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vbypass bypass_src 0 0
Rbypass bypass_src cal_bypass 1k
Vcode_in code_in_src 0 0
Rcode_in code_in_src code_in 1k

* Comparator answers, changed 5 ns after each strobe, so that codes 0 to 9 win and 10 to 15 lose.
* With the first clock edge after release at 205 ns, code c is strobed at 605 + 80c ns.
Vcmp cmp_src 0 pwl(0 0
+ 690n 0 690.1n {vdd}
+ 770n {vdd} 770.1n 0
+ 850n 0 850.1n {vdd}
+ 930n {vdd} 930.1n 0
+ 1010n 0 1010.1n {vdd}
+ 1090n {vdd} 1090.1n 0
+ 1170n 0 1170.1n {vdd}
+ 1250n {vdd} 1250.1n 0
+ 1330n 0 1330.1n {vdd})
Rcmp cmp_src cmp 2k

* logic and multiplexer
Xlogic vdd vss clk rst_n en cal_bypass cmp code0 code1 code2 code3 done fast det_en det_rst
+ trk_a trk_b strobe cal_logic
Xmux vdd vss cal_bypass code0 code1 code2 code3 code_in code_in code_in code_in y0 y1 y2 y3 code_mux

* bank bit inverters
XMb0n yb0 y0 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0p yb0 y0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n yb1 y1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1p yb1 y1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n yb2 y2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p yb2 y2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3n yb3 y3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3p yb3 y3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* next-stage gate loads
Ctrk_a trk_a 0 30f
Ctrk_b trk_b 0 30f
Cstrobe strobe 0 75f
Cdet_rst det_rst 0 10f
Cdet_en det_en 0 10f
Cfast fast 0 5f
Cdone done 0 100f

.control
set num_threads=1
option noinit
save vdd y0 y1 y2 y3 done fast det_en det_rst trk_a trk_b strobe
tran 1n 1.9u

let supply = mean(v(vdd))
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply

* found code and done time
meas tran y0_end find v(y0) at=1.88u
meas tran y1_end find v(y1) at=1.88u
meas tran y2_end find v(y2) at=1.88u
meas tran y3_end find v(y3) at=1.88u
let code = (y0_end gt half) + 2 * (y1_end gt half) + 4 * (y2_end gt half) + 8 * (y3_end gt half)
print code
let t_done = 0
meas tran t_done when v(done)=$&half rise=1
let done_us = (t_done - 200n) * 1e6
print done_us

* pulse counts
let n = length(time)
let hi_rst = v(det_rst) gt half
let hi_a = v(trk_a) gt half
let hi_b = v(trk_b) gt half
let hi_strobe = v(strobe) gt half
let det_rst_pulses = mean(hi_rst[1,n-1] gt hi_rst[0,n-2]) * (n - 1)
let trk_pulses = (mean(hi_a[1,n-1] gt hi_a[0,n-2]) + mean(hi_b[1,n-1] gt hi_b[0,n-2])) * (n - 1)
let strobe_pulses = mean(hi_strobe[1,n-1] gt hi_strobe[0,n-2]) * (n - 1)
meas tran first_rst when v(det_rst)=$&half rise=1
let searching = time gt first_rst
let trk_overlap = mean(hi_a * hi_b * searching) * n
print det_rst_pulses trk_pulses strobe_pulses trk_overlap

* both sides track through the settle phase and close 2.5 clocks ahead of code 0
meas tran settle_close_a when v(trk_a)=$&half fall=1
meas tran settle_close_b when v(trk_b)=$&half fall=1
let settle_to_reset_ns = (first_rst - settle_close_a) * 1e9
let settle_skew_ns = abs(settle_close_a - settle_close_b) * 1e9
print settle_to_reset_ns settle_skew_ns

* edges of code 1, where side a tracks
meas tran rst_rise when v(det_rst)=$&half rise=2
meas tran rst_fall when v(det_rst)=$&half fall=2
meas tran trk_rise when v(trk_a)=$&half rise=2
meas tran trk_fall when v(trk_a)=$&half fall=2
meas tran strobe_rise when v(strobe)=$&half rise=2
meas tran strobe_fall when v(strobe)=$&half fall=2
meas tran next_rst when v(det_rst)=$&half rise=3
let det_rst_width_ns = (rst_fall - rst_rise) * 1e9
let trk_open_ns = (trk_rise - rst_rise) * 1e9
let trk_close_ns = (trk_fall - rst_rise) * 1e9
let strobe_rise_ns = (strobe_rise - rst_rise) * 1e9
let strobe_width_ns = (strobe_fall - strobe_rise) * 1e9
let close_to_reset_ns = (next_rst - trk_fall) * 1e9
print det_rst_width_ns trk_open_ns trk_close_ns strobe_rise_ns strobe_width_ns close_to_reset_ns
let spacing_error = abs(det_rst_width_ns - 10) + abs(trk_open_ns - 10) + abs(trk_close_ns - 55)
+ + abs(strobe_rise_ns - 60) + abs(strobe_width_ns - 10) + abs(close_to_reset_ns - 25)
+ + abs(settle_to_reset_ns - 25) + settle_skew_ns
* 16 codes and one settle pulse on each side
let count_error = abs(det_rst_pulses - 16) + abs(trk_pulses - 18) + abs(strobe_pulses - 16) + trk_overlap
let edges_ok = (spacing_error lt 0.5) * (count_error lt 0.5)
print edges_ok

* driver edges into their loads
meas tran trk_a_rise_time trig v(trk_a) val=$&low rise=1 targ v(trk_a) val=$&high rise=1
meas tran trk_a_fall_time trig v(trk_a) val=$&high fall=1 targ v(trk_a) val=$&low fall=1
meas tran strobe_rise_time trig v(strobe) val=$&low rise=1 targ v(strobe) val=$&high rise=1
let trk_a_rise_ps = trk_a_rise_time * 1e12
let trk_a_fall_ps = trk_a_fall_time * 1e12
let strobe_rise_ps = strobe_rise_time * 1e12
print trk_a_rise_ps trk_a_fall_ps strobe_rise_ps

* levels before search and after done
meas tran fast_settle find v(fast) at=500n
meas tran fast_search find v(fast) at=700n
meas tran det_en_done find v(det_en) at=1.88u
let fast_ok = (fast_settle gt half) * (fast_search lt half)
let off_after_done = det_en_done lt half
print fast_ok off_after_done

rusage time
.endc

.end

* strongarm
.subckt strongarm vdd vss inp inn clk outp

* clock inverter
xcinp clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives tail and four reset gates
xcinn clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and four reset gates

* tail and input pair
xtail tail clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ small drop at ss_cold
xinp dm inp tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=7.74 ps=9.29 $ 15 um2, small kick onto the holds
xinn dp inn tail tail sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=7.74 ps=9.29 $ 15 um2, small kick onto the holds
cwp inp vss 3f $ wire-load estimate
cwn inn vss 3f $ wire-load estimate

* latch
xlpp op om dp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration
xlpm om op dm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration
xlnp op om vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xlnm om op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration

* precharge low
xrop op clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch
xrom om clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch
xrdp dp clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch
xrdm dm clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset switch
* Pull the tail low as well, so that the input pair is fully off and its gate charge is the same
* after every strobe. A floating tail decays slowly and leaves a kick on the held side.
xrtl tail clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the tail in 1 ns

* NOR latch on the outputs
* The gates seen by op and om are equal so that the latch adds no offset. The outp side is skewed
* low (weak pull-up, strong pull-down) so that a supply ramp or a failed operating point starts
* the latch at outp = 0 rather than at its metastable point.
xq1 q1 om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xb1
xq2 outp qb q1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed weak
xq3 outp om vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xb3
xq4 outp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed strong
xb1 b1 op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xb2 qb outp b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xb3 qb op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xq3
xb4 qb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ skewed weak
cwo outp vss 2f $ wire-load estimate

.ends strongarm

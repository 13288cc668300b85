* test_pfet
.subckt test_pfet d s g d2 s2 g2 vdd
XM1 d g s vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XM2 d2 g2 s2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
.ends test_pfet

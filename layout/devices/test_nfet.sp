* test_nfet
.subckt test_nfet d s g d2 s2 g2 d3 s3 g3 vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 l=0.15 w=22 nf=4
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XM3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40
.ends test_nfet

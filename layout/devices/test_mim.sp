* test_mim
.subckt test_mim top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
.ends test_mim

* test_res
.subckt test_res a b c d vss
XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=46
XR2 c d vss sky130_fd_pr__res_high_po_0p69 l=3.95
.ends test_res

* track_hold
.subckt track_hold vdd vss vdet trk vhold

* dummy drive
xinvp trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic pull-up
xinvn trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic pull-down

* switch and half-size dummy
xsw vdet trk vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kohm, settles 1.5 pF in clocks 1 to 5
xdum vhold trk_b vhold vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the switch

* hold capacitor
xch vhold vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, kickback and droop
cwh vhold vss 5f $ wire-load estimate

.ends track_hold

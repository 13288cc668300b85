* peak_det_diff
.subckt peak_det_diff vdd vss ldp ldn det_en det_rst vbn vdet vref

* enable inverter
xinvp den_b det_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic pull-up
xinvn den_b det_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic pull-down

* replica bias divider
xen vtop den_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 10 mV drop at 20 uA
xrtop vtop vbias vss sky130_fd_pr__res_high_po_0p35 l=30 $ sets replica current near 20 uA
xrep vbias vbias vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ 2x follower at 2x bleed
xrbot vrep vss vss sky130_fd_pr__res_high_po_0p35 l=13 $ puts vrep near 0.3 V
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, quiet gate bias
xoff vbias den_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds follower gate low when off

* AC coupling and gate bias, one per half
xccp ldp gatep sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 140 fF, 16x the gate node
xrgp vbias gatep vss sky130_fd_pr__res_high_po_0p35 l=50 $ 55 kohm, corner near 20 MHz
cwgp gatep vss 2f $ wire-load estimate
xccn ldn gaten sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ mirror of the ldp side
xrgn vbias gaten vss sky130_fd_pr__res_high_po_0p35 l=50 $ mirror of the ldp side
cwgn gaten vss 2f $ wire-load estimate

* followers on both halves, a bleed each
* vdet carries two bleeds, so that each follower runs at the single-ended follower's density with
* no tone and vdet's no-signal level stays that of peak_det. With one bleed vdet sat about 30 mV
* higher, and every held level about 80 mV higher behind level_amp_diff.
xfolp fdrain gatep vdet vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the single-ended follower
xfoln fdrain gaten vdet vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the ldp side
xbleedp nbl vbn vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ wider than peak_det's for its current at vbn 0.86 V
xbleedn nbl vbn vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ second unit, one per follower
xblen vdet det_en nbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleed enable, twice the current
xch vdet vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, ripple filter when no side tracks
cwd vdet vss 8f $ wire-load estimate, two followers

* reset to the no-signal level
xfsw fdrain det_rst vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16 $ keeps the followers saturated at the peaks
xres vdd vbias vref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 $ 4x follower for the four bleeds in reset
xbleed2p nbl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ equal to a vdet bleed
xbleed2n nbl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ keeps vref at peak_det's density
xblen2 vref det_en nbl2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bleed enable, twice the current
xrst vdet det_rst vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1.5 kohm at ss_cold, same drop at twice the bleed
cwr vref vss 2f $ wire-load estimate
xdis vdet den_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ defined vdet when off

.ends peak_det_diff

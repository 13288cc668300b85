* level_amp
.subckt level_amp vdd vss vdet vref en vout

* tail reference, off with en low
xdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=18.58 ps=37.16 $ 1:4 to the tail
xrref pb nref vss sky130_fd_pr__res_high_po_1p41 l=10.5 $ about 3 kohm, 0.19 mA at tt
xren nref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 10 mV drop
xoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the tail off
cwb pb vss 5f $ wire-load estimate

* tail
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=26.1 pd=74.32 ps=92.9 $ 0.73 mA at tt, 0.46 V across it at ss -40 C 1.7 V
cwt tail vss 10f $ wire-load estimate

* input pair, bodies on the tail in their own well
* The vdet side is twice as wide and its drain sits lower, so it takes three quarters of the tail
* with no tone. The output's ceiling is then near four times its no-signal level, and the gain
* compresses only above the levels that the search sees.
xina vss vdet tail tail sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=16 ad=46.4 as=52.2 pd=164.64 ps=185.22 $ near threshold for gm, l=0.15 for the lower threshold
xinb vout vref tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=29 pd=82.32 ps=102.9 $ half of the vdet side

* load and ripple filter
xload vout vss vss sky130_fd_pr__res_high_po_1p41 l=4 $ about 1.2 kohm, sets gain and the holds' settling
xfilt vout vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, carrier ripple down about 3 times
cwo vout vss 10f $ wire-load estimate

.ends level_amp

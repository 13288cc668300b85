* level_amp_diff
.subckt level_amp_diff vdd vss vdet vref en vout

* tail reference, off with en low
xdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=18.58 ps=37.16 $ 1:4 to the tail
xrref pb nref vss sky130_fd_pr__res_high_po_1p41 l=10.5 $ about 3 kohm, 0.19 mA at tt
xren nref en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 10 mV drop
xoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds the tail and the sink off
cwb pb vss 5f $ wire-load estimate

* tail
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=8 ad=20.88 as=26.1 pd=74.32 ps=92.9 $ 0.73 mA at tt, 0.46 V across it at ss -40 C 1.7 V
cwt tail vss 10f $ wire-load estimate

* input pair, bodies on the tail in their own well
xina vss vdet tail tail sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=16 ad=46.4 as=52.2 pd=164.64 ps=185.22 $ as in level_amp, so vdet sees the same load
xinb vout vref tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=29 pd=82.32 ps=102.9 $ half of the vdet side

* output sink
* An eighth of the tail is taken back out of the output, so that a load twice as large keeps the
* no-signal level of level_amp while the gain rises about 1.5 times. The sink sits at the edge of
* saturation with no tone, which keeps that level within 13 mV of level_amp's at every corner.
xleg nsk pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ an eighth of the tail
xskd nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ sink master
xsk vout nsk vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16 $ 1:1 to the master, 60 to 115 uA
cwk nsk vss 5f $ wire-load estimate

* load and ripple filter
xload vout vss vss sky130_fd_pr__res_high_po_1p41 l=10 $ about 2.6 kohm, sets the gain with the sink
xfilt vout vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, the holds still settle within the code
cwo vout vss 10f $ wire-load estimate

.ends level_amp_diff

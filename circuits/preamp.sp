* preamp
.subckt preamp vdd vss inp inn en outp outn

* enable inverter
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum logic pull-up
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic pull-down

* reference current
xref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=1.16 ps=15.24 $ 4 units of 8 uA at tt, sets how fast pb settles
xen pb en nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the reference when off
xrref nr vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ about 10 kohm
xoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ every PMOS source off when disabled
cwpb pb vss 10f $ wire-load estimate
* start-up pull-down
* pb carries about 10 pF of mirror gates and starts at vdd. This diode sinks about 1 mA while pb is
* above the NMOS threshold, so the bias is in place within a few tens of ns of en, and it is off at
* the settled level (0.3 V).
xst pb pb nst vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ leaks under 0.1 uA at 0.35 V
xsten nst en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no path when off

* tail and cascode bias
xnleg nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail master
xnoff nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tail off when disabled
xcleg vcp pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit
xrcp vcp vss vss sky130_fd_pr__res_high_po_0p35 l=48 $ cascode gate near 0.35 V
cwcp vcp vss 2f $ wire-load estimate

* input followers
* The holds see only the follower gates, whose source, drain and body depend on their own input
* alone, so a held side keeps its level whatever the other side does later. A plain PMOS pair on
* the holds moved the held side by 1.4 to 7% of every later step of the other side, through the
* shared tail and the drains.
xsrca sa pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=10 ad=8.7 as=10.44 pd=2.9 ps=15.44 $ 10 units, pole of the follower near 160 MHz
xsrcb sb pb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 nf=10 ad=8.7 as=10.44 pd=2.9 ps=15.44 $ 10 units, pole of the follower near 160 MHz
xfola vss inp sa vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.2 nf=60 ad=174 as=180 pd=17.4 ps=58 $ 240 um2 for offset, short for headroom at ss_cold
xfolb vss inn sb vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.2 nf=60 ad=174 as=180 pd=17.4 ps=58 $ 240 um2 for offset, short for headroom at ss_cold
cwsa sa vss 10f $ wire-load estimate
cwsb sb vss 10f $ wire-load estimate

* NMOS pair
xtail nt nb vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=8 ad=8.12 as=10.15 pd=2.32 ps=16.15 $ 14 units, 60 uA a side at tt
xpa xa sa nt vss sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=20 ad=58 as=63.8 pd=5.8 ps=26.38 $ 100 um2, more loads the followers
xpb xb sb nt vss sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=20 ad=58 as=63.8 pd=5.8 ps=26.38 $ 100 um2, more loads the followers
cwnt nt vss 10f $ wire-load estimate

* folded cascode
xfla xa pb vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=4 nf=11 ad=8.7 as=10.44 pd=2.9 ps=15.44 $ 11 units, 60 uA to the pair and 30 uA to the load
xflb xb pb vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=4 nf=11 ad=8.7 as=10.44 pd=2.9 ps=15.44 $ 11 units, 60 uA to the pair and 30 uA to the load
xcsa outn vcp xa vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ keeps the pair's drain steady
xcsb outp vcp xb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74 $ keeps the pair's drain steady
cwxa xa vss 10f $ wire-load estimate
cwxb xb vss 10f $ wire-load estimate

* loads
xrla outp vss vss sky130_fd_pr__res_high_po_1p41 l=18 $ 4.5 kohm, 0.14 V at tt, pulls the output to vss when off
xrlb outn vss vss sky130_fd_pr__res_high_po_1p41 l=18 $ 4.5 kohm, 0.14 V at tt, pulls the output to vss when off
cwop outp vss 5f $ wire-load estimate
cwon outn vss 5f $ wire-load estimate

.ends preamp

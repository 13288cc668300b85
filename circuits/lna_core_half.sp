* lna_core_half
.subckt lna_core_half vdd vss rfin ls ld rfout en fast vbn

* input stage
XCin1 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block, 6 x 1.44 pF in series with Ct
XCin2 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block
XCin3 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block
XCin4 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block
XCin5 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block
XCin6 rfin g1 sky130_fd_pr__cap_mim_m3_1 w=26.8 l=26.8  $ DC block
XCe g1 ls sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ with the drawn gate wiring and Lg 28.9 nH, centres Sdd11 between ss_hot and ff_cold
XM1 mid g1 ls vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40 ad=11.6 as=12.18 pd=80 ps=84  $ lna_core's width at 0.56 of its current, so Cgs keeps its share of Ct
XM2 ld cg mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=20 ad=5.8 as=6.4 pd=40 ps=44  $ as lna_core, for M1 headroom

* output coupling
XCout1 ld rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 3.6 pF, small loss into 2 kohm
XCout2 ld rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ output coupling

* cascode gate, tapped from the reference string
XCcg1 cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ cascode gate decoupling
XCcg2 cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ cascode gate decoupling

* mirror
XMen top enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=16 ps=24  $ enable, small drop
XRref1 top cg vss sky130_fd_pr__res_high_po_0p69 l=8.6  $ with Rref2, M1 near 1.74 mA at tt
XRref2 cg vbn vss sky130_fd_pr__res_high_po_0p69 l=13.6  $ puts cg near 1.42 V for swing at ld
XM3a vbn vbn m3s vss sky130_fd_pr__nfet_01v8 l=0.15 w=8.16 nf=6 ad=1.18 as=1.58 pd=8.16 ps=10.88  $ two M1-length devices in series, 5.4 times the area of one 3.05 um device for a third of its mismatch
XM3b m3s vbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8.16 nf=6 ad=1.18 as=1.58 pd=8.16 ps=10.88  $ 8.16 um puts vbn where 3.05 um alone did, so M1 keeps 1.74 mA at tt
XRb vbn g1 vss sky130_fd_pr__res_high_po_0p35 l=18  $ about 20 kohm, isolates the reference noise
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ reference decoupling
XMoff vbn enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds M1 off when disabled

* fast charge across Rb
XMfn vbn fast g1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2  $ about 1 kohm with the pfet
XMfp vbn fastb g1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4  $ conducts at ss_cold too

* local inverters
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
XMi2n fastb fast vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMi2p fastb fast vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
.ends lna_core_half

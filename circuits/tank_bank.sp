* tank_bank
.subckt tank_bank vdd vss ld b0 b1 b2 b3

* fixed part
XCd1 ld vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ centres code 7 on 920 MHz with Ld 8 nH
XCd2 ld vss sky130_fd_pr__cap_mim_m3_1 w=17.69 l=17.69  $ trim on the extracted core, two spare codes at each end
XCsp ld vss sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ array unit left spare, paired with bit 0 about the array's centre
* The ring of 20 dummy units around the array ties both plates to vss, so LVS drops them and they are not listed.

* bit 0
XC0_0 ld s0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit, 1.2% step at code 0
XMs0 s0 g0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=22 nf=4 ad=3.19 as=4.78 pd=22 ps=33  $ bit Q above 40 at ss_hot
XRb0 s0 n0 vss sky130_fd_pr__res_high_po_0p35 l=367  $ off bias, same time constant every bit
XMa0n n0 b0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMa0p n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
XMd0n g0 n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the switch gate
XMd0p g0 n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet

* bit 1
XC1_0 ld s1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit, 1.2% step at code 0
XC1_1 ld s1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XMs1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=44 nf=8 ad=6.38 as=7.97 pd=44 ps=55  $ bit Q above 40 at ss_hot
XRb1 s1 n1 vss sky130_fd_pr__res_high_po_0p35 l=183  $ off bias, same time constant every bit
XMa1n n1 b1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMa1p n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
XMd1n g1 n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the switch gate
XMd1p g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet

* bit 2
XC2_0 ld s2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit, 1.2% step at code 0
XC2_1 ld s2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC2_2 ld s2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC2_3 ld s2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XMs2 s2 g2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=88 nf=16 ad=12.76 as=14.35 pd=88 ps=99  $ bit Q above 40 at ss_hot
XRb2 s2 n2 vss sky130_fd_pr__res_high_po_0p35 l=92  $ off bias, same time constant every bit
XMa2n n2 b2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMa2p n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
XMd2n g2 n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the switch gate
XMd2p g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet

* bit 3
XC3_0 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit, 1.2% step at code 0
XC3_1 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_2 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_3 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_4 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_5 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_6 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XC3_7 ld s3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28  $ unit
XMs3 s3 g3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=176 nf=32 ad=25.52 as=27.11 pd=176 ps=187  $ bit Q above 40 at ss_hot
XRb3 s3 n3 vss sky130_fd_pr__res_high_po_0p35 l=46  $ off bias, same time constant every bit
XMa3n n3 b3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMa3p n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nfet
XMd3n g3 n3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the switch gate
XMd3p g3 n3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the nfet
.ends tank_bank

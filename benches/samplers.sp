samplers bench: peak detector, level amplifier, two track-and-holds, the preamplifier and the comparator
* Make writes corner.spice into the run folder (kit section, temp, vdd and seed).
.include corner.spice
.include ../circuits/peak_det.sp
.include ../circuits/level_amp.sp

.param a0=0.15
.param delta=0
.param rtank=350

* supplies, split so each side can be metered
vsup vdd 0 {vdd}
vmdet vdd vdd_det 0
vmsmp vdd vdd_smp 0

* LNA mirror stand-in for vbn
xrref vdd vbn 0 sky130_fd_pr__res_high_po_0p69 l=9.2
xm3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tank stand-in at ld, driven by the cascode's signal current
ltank vdd ld 10n
rtank vdd ld {rtank}
ctank ld vdd 2.99p
bton ld vdd i = v(amp) / {rtank} * sin(2 * 3.14159265 * 920e6 * time)

.include samplers_drive.sp

* device under test
xdet vdd_det 0 ld det_en det_rst vbn vdet vref peak_det
xamp vdd_det 0 vdet vref det_en vamp level_amp

.include samplers_chain.sp
.end

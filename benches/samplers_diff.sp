samplers bench of the variant: peak_det_diff, level_amp_diff, two track-and-holds, the preamplifier and the comparator
* Make writes corner.spice into the run folder (kit section, temp, vdd and seed).
.include corner.spice
.include ../circuits/lna_core_half.sp
.include ../circuits/peak_det_diff.sp
.include ../circuits/level_amp_diff.sp

* a0 is each half's tone at ld, 0.183 V in cal_diff at tt with -25 dBm balanced
.param a0=0.183
.param delta=0
.param rtank=350

* supplies, split so each side can be metered
vsup vdd 0 {vdd}
vmdet vdd vdd_det 0
vmsmp vdd vdd_smp 0

* vbn from both halves of the variant, on one node as in rfid_lna_diff
* The cores are the IP's own, so the detector's bleeds see the reference and its mismatch as in
* the IP, whatever their M3 is. Their ld sits on vdd and their input on the source's 50 ohm.
xcore_p vdd 0 rfin_p 0 vdd rfout_p vdd 0 vbn lna_core_half
xcore_n vdd 0 rfin_n 0 vdd rfout_n vdd 0 vbn lna_core_half
rin_p rfin_p 0 50
rin_n rfin_n 0 50
rout_p rfout_p 0 2k
rout_n rfout_n 0 2k

* tank stand-ins at ld (the p half) and ld_n, driven in antiphase
ltank vdd ld 10n
rtank vdd ld {rtank}
ctank ld vdd 2.99p
bton ld vdd i = v(amp) / {rtank} * sin(2 * 3.14159265 * 920e6 * time)
ltank_n vdd ld_n 10n
rtank_n vdd ld_n {rtank}
ctank_n ld_n vdd 2.99p
bton_n ld_n vdd i = -v(amp) / {rtank} * sin(2 * 3.14159265 * 920e6 * time)

.include samplers_drive.sp

* device under test
xdet vdd_det 0 ld ld_n det_en det_rst vbn vdet vref peak_det_diff
xamp vdd_det 0 vdet vref det_en vamp level_amp_diff

.include samplers_chain.sp
.end

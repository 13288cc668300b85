stage ranges: each level amplifier, the track-and-hold and the preamplifier swept alone
* The run folder holds corner.spice (kit section, temp and vdd), written by benches/stage_ranges.py.
.include corner.spice
.include ../circuits/lna_core.sp
.include ../circuits/lna_core_half.sp
.include ../circuits/peak_det.sp
.include ../circuits/peak_det_diff.sp
.include ../circuits/level_amp.sp
.include ../circuits/level_amp_diff.sp
.include ../circuits/track_hold.sp
.include ../circuits/preamp.sp

* settle start, vin of each hold, first held level
.param step_down=0.2

vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rst 0 0

* vbn from the cores themselves, lna_core alone and two lna_core_half on one node
* The detectors' bleeds take vbn, so each chain sees the reference of the top that it belongs to.
xcore vdd 0 rfin_se 0 vdd rfout_se en 0 vbn_se lna_core
rin_se rfin_se 0 50
rout_se rfout_se 0 2k
xcore_p vdd 0 rfin_p 0 vdd rfout_p en 0 vbn_diff lna_core_half
xcore_n vdd 0 rfin_n 0 vdd rfout_n en 0 vbn_diff lna_core_half
rin_p rfin_p 0 50
rin_n rfin_n 0 50
rout_p rfout_p 0 2k
rout_n rfout_n 0 2k

* level amplifiers, vdet driven from each detector's own vref
* The detectors see no tone, so vref is the no-signal level, and the sweep sets vdet above it.
xdet vdd 0 vdd en rst vbn_se vdet_se vref_se peak_det
vdv_se vin_se vref_se dc 0
xamp vdd 0 vin_se vref_se en vamp_se level_amp
xdet_diff vdd 0 vdd vdd en rst vbn_diff vdet_diff vref_diff peak_det_diff
vdv_diff vin_diff vref_diff dc 0
xamp_diff vdd 0 vin_diff vref_diff en vamp_diff level_amp_diff

* preamplifier on a common mode with a differential offset
vcm cm 0 dc 0.4
vdiff diff 0 dc 1m
epre_p inp cm diff 0 0.5
epre_n inn cm diff 0 -0.5
xpre vdd 0 inp inn en pre_p pre_n preamp

* holds at levels from 0.3 to 1.0 V, each tracking a step of step_down from below
* Each side tracks 45 ns in a search code, phases 1 to the middle of phase 5 of the 100 MHz clock.
vtrk trk 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 145n {vdd} 145.1n 0)
.subckt held_step vdd vss trk vhold level=0.5
vin vin vss pwl(0 {level - step_down} 100n {level - step_down} 100.1n {level})
xth vdd vss vin trk vhold track_hold
.ends held_step
xh0 vdd 0 trk vh0 held_step level=0.30
xh1 vdd 0 trk vh1 held_step level=0.35
xh2 vdd 0 trk vh2 held_step level=0.40
xh3 vdd 0 trk vh3 held_step level=0.45
xh4 vdd 0 trk vh4 held_step level=0.50
xh5 vdd 0 trk vh5 held_step level=0.55
xh6 vdd 0 trk vh6 held_step level=0.60
xh7 vdd 0 trk vh7 held_step level=0.65
xh8 vdd 0 trk vh8 held_step level=0.70
xh9 vdd 0 trk vh9 held_step level=0.75
xh10 vdd 0 trk vh10 held_step level=0.80
xh11 vdd 0 trk vh11 held_step level=0.85
xh12 vdd 0 trk vh12 held_step level=0.90
xh13 vdd 0 trk vh13 held_step level=0.95
xh14 vdd 0 trk vh14 held_step level=1.00

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each detector's own no-signal offset, vdet less vref
op
let nosig_se = v(vdet_se) - v(vref_se)
let nosig_diff = v(vdet_diff) - v(vref_diff)
print nosig_se nosig_diff

* level amplifiers from below the no-signal input to 0.6 V above vref
dc vdv_se -0.1 0.6 2m
wrdata level_se.txt v(vamp_se)
dc vdv_diff -0.1 0.6 2m
wrdata level_diff.txt v(vamp_diff)

* preamplifier gain from two sweeps of the common mode, 1 mV each way
dc vcm 0.1 1.2 5m
let out_up = v(pre_p) - v(pre_n)
wrdata pre_up.txt out_up
alter vdiff dc = -1m
dc vcm 0.1 1.2 5m
let out_down = v(pre_p) - v(pre_n)
wrdata pre_down.txt out_down

* holds, read just before each switch opens
tran 20p 150n 0 20p
foreach node vh0 vh1 vh2 vh3 vh4 vh5 vh6 vh7 vh8 vh9 vh10 vh11 vh12 vh13 vh14
  meas tran level_$node find v($node) at=144.9n
end
.endc
.end

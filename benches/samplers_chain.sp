* samplers bench chain, shared by the samplers decks: holds, preamplifier, comparator and the runs
.include ../circuits/track_hold.sp
.include ../circuits/preamp.sp
.include ../circuits/strongarm.sp

* The holds take vamp moved by level_shift, a bench source that sets their common mode for the
* preamplifier's range (corner.spice gives it, 0 unless make sets SHIFT).
vlevel vamp_h vamp {level_shift}
xtha vdd_smp 0 vamp_h trk_a vhold_a track_hold
xthb vdd_smp 0 vamp_h trk_b vhold_b track_hold
xpre vdd_smp 0 vhold_a vhold_b det_en pre_p pre_n preamp
xcmp vdd_smp 0 pre_p pre_n clk outp strongarm

* logic input on outp
xlp outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln outp_b outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdet) v(vhold_a) v(vhold_b) v(pre_p) v(pre_n) v(outp) v(det_rst) v(clk) v(xcmp.op) v(xcmp.om) i(vmdet) i(vmsmp) v(ld)

* threshold by bisection on the tone step of side b
* The tone steps of +-20 mV give a dv of about -10 to +12 mV, enough for the mismatch seeds.
let lo = -0.02
let hi = 0.02
let dv_lo = 0
let dv_hi = 0
let bracketed = 1
let step = 0
while step < 11
  if step = 0
    let d = lo
  else
    if step = 1
      let d = hi
    else
      let d = (lo + hi) / 2
    end
  end
  alterparam delta = $&d
  reset
  tran 10p 440n
  meas tran va find v(vhold_a) at=334.9n
  meas tran vb find v(vhold_b) at=414.9n
  meas tran decision find v(outp) at=438n
  let dv = vb - va
  if step = 0
    if decision < 0.9
      let bracketed = 0
    end
  end
  if step = 1
    if decision > 0.9
      let bracketed = 0
    end
  end
  if decision > 0.9
    let lo = d
    let dv_lo = dv
  else
    let hi = d
    let dv_hi = dv
  end
  echo step $&step delta $&d dv $&dv outp $&decision
  let step = step + 1
end
if bracketed = 1
  let threshold_mv = 1000 * (dv_lo + dv_hi) / 2
  print threshold_mv
else
  echo Error: the threshold lies outside the first two steps
end

* detector, pedestal, reset and supply from the last run
meas tran vdet_nosig_v find v(vdet) at=279n
meas tran ld_hi max v(ld) from=340n to=355n
meas tran ld_lo min v(ld) from=340n to=355n
meas tran vdet_tone_v find v(vhold_a) at=334.9n
meas tran hold_a_after find v(vhold_a) at=339.5n
meas tran vdet_top find v(vdet) at=359.9n
meas tran vdet_reset find v(vdet) at=369.9n
meas tran t_rst_rise when v(det_rst)=0.9 rise=1 from=355n
meas tran idet_off avg i(vmdet) from=20n to=45n
meas tran ismp_off avg i(vmsmp) from=20n to=45n
meas tran idet_on avg i(vmdet) from=280n to=440n
meas tran ismp_on avg i(vmsmp) from=280n to=440n
meas tran t_clk when v(clk)=0.9 rise=1 from=415n
meas tran hold_a_before find v(vhold_a) at=419.9n
meas tran hold_a_top max v(vhold_a) from=419.9n to=430n
meas tran hold_a_bottom min v(vhold_a) from=419.9n to=430n
meas tran pre_p_before find v(pre_p) at=419.9n
meas tran pre_p_top max v(pre_p) from=419.9n to=430n
meas tran pre_p_bottom min v(pre_p) from=419.9n to=430n
let pre_cm_v = (v(pre_p) + v(pre_n)) / 2
meas tran pre_cm_before find pre_cm_v at=419.9n
let latch_sum = v(xcmp.op) + v(xcmp.om)
meas tran t_decided when latch_sum=0.9 rise=1 from=415n
let tone_ld_mv = 1000 * (ld_hi - ld_lo) / 2
let vdet_nosig_mv = 1000 * vdet_nosig_v
let vdet_150_mv = 1000 * vdet_tone_v
let pedestal_mv = 1000 * (hold_a_after - vdet_tone_v)
let reset_target = vdet_reset + 0.1 * (vdet_top - vdet_reset)
meas tran t_rst_done when v(vdet)=$&reset_target fall=1 from=360n to=370n
let reset_ns = 1e9 * (t_rst_done - t_rst_rise)
let reset_err_mv = 1000 * (vdet_reset - vdet_nosig_v)
let idet_on_ua = 1e6 * idet_on
let idet_off_na = 1e9 * idet_off
let ismp_on_ua = 1e6 * ismp_on
let ismp_off_na = 1e9 * ismp_off
let decide_ns = 1e9 * (t_decided - t_clk)
* kick of the strobe, the larger excursion either way from the level just before it
let kick_up = abs(hold_a_top - hold_a_before)
let kick_down = abs(hold_a_bottom - hold_a_before)
let kick_hold_mv = 500 * (kick_up + kick_down + abs(kick_up - kick_down))
let kick_up = abs(pre_p_top - pre_p_before)
let kick_down = abs(pre_p_bottom - pre_p_before)
let kick_pre_mv = 500 * (kick_up + kick_down + abs(kick_up - kick_down))
let pre_cm_mv = 1000 * pre_cm_before
let hold_cm_mv = 1000 * hold_a_before
print tone_ld_mv vdet_nosig_mv vdet_150_mv pedestal_mv reset_ns reset_err_mv
print idet_on_ua idet_off_na ismp_on_ua ismp_off_na decide_ns
print kick_hold_mv kick_pre_mv pre_cm_mv hold_cm_mv

* droop of side a over 1.4 us, with side b sampling and the comparator strobed every code
* Set reltol after reset, because reset drops any option given in this block. The held node
* floats for about 90k steps, and at 1e-4 the Newton error can still add up to 0.5 mV. At 1e-5
* the figure is within 10 uV of a run at 1e-6.
if $?no_droop
  echo droop run skipped
else
  alterparam delta = 0
  reset
  option reltol=1e-5
  save v(vhold_a)
  tran 20p 1740n
  meas tran hold_start find v(vhold_a) at=339.5n
  meas tran hold_end find v(vhold_a) at=1735n
  let droop_mv = 1000 * (hold_start - hold_end)
  print droop_mv
end
.endc

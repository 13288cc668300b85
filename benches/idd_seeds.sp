idd_seeds: rfid_lna_diff's supply current and mirror thresholds at the operating point after done
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tone_emf=50.3m
.param cm_emf=0
.param ld_mismatch=0.01
.include cal_diff_netlist.sp

* d_cosim holds the search's outputs at zero here, which leaves fast and det_en low as after done.
.control
set num_threads=1
op
let idd_ma = -i(vsup) * 1e3
let vbn_v = v(xdut.vbn)
print idd_ma vbn_v

* every transistor's threshold and current, for the post script to pick M1 and M3 of each half
show m : vth id
.endc
.end

* cal_diff netlist, shared by the cal_diff decks and idd_seeds so that a seed draws the same mismatch in each
.param clock_high={vdd}
.include ../circuits/rfid_lna_diff.sp
.include ../circuits/board.sp

* supply ramp, enable with it
vsup supply 0 dc {vdd} pwl(0 0 100n {vdd})
rsup supply vdd 0.2
ven en_drive 0 dc {vdd} pwl(0 0 1n 0 101n {vdd})
ren en_drive en 1k

* reset released 200 ns after the ramp
vrst rst_drive 0 dc 0 pwl(0 0 300n 0 300.1n {vdd})
rrst rst_drive rst_n 1k

* 100 MHz calibration clock
vclk clk_drive 0 dc 0 pulse(0 {clock_high} 5n 100p 100p 4.9n 10n)
rclk clk_drive clk 100

* bypass pins, low during the search
vbyp byp_drive 0 dc 0
rbyp byp_drive cal_bypass 1k
vcin0 cin0_drive 0 dc 0
rcin0 cin0_drive code_in0 1k
vcin1 cin1_drive 0 dc 0
rcin1 cin1_drive code_in1 1k
vcin2 cin2_drive 0 dc 0
rcin2 cin2_drive code_in2 1k
vcin3 cin3_drive 0 dc 0
rcin3 cin3_drive code_in3 1k

* balanced carrier from one source: plus and minus half the EMF through 50 ohm each
* A common-mode EMF, zero unless a deck sets cm_emf, rides on both lines in antiphase with the
* tone on the p line.
vcm cm 0 dc 0 sin(0 {-cm_emf} 920meg)
vrf emf_p cm dc 0 ac 0.5 sin(0 {tone_emf/2} 920meg)
ern emf_n cm emf_p cm -1
rsource_p emf_p port_p 50
rsource_n emf_n port_n 50

* tank probes, off until the last AC runs
iprobe_p 0 ld_p dc 0 ac 0
iprobe_n 0 ld_n dc 0 ac 0

xdut vdd 0 rfin_p rfin_n ls_p ls_n ld_p ld_n rfout_p rfout_n en rst_n clk cal_bypass
+ code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done rfid_lna_diff
xboard_p vdd 0 port_p rfin_p ls_p ld_p board lg={lg_half_value}
xboard_n vdd 0 port_n rfin_n ls_n ld_n board lg={lg_half_value} lg_scale={1 - ld_mismatch/2}
+ ld_scale={1 - ld_mismatch}
xmixer_p rfout_p 0 mixer_load
xmixer_n rfout_n 0 mixer_load

* pin loads
cpin0 code0 0 20f
cpin1 code1 0 20f
cpin2 code2 0 20f
cpin3 code3 0 20f
cpin4 done 0 20f

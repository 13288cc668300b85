* rf_diff testbench body, shared by the rf_diff decks
.include ../circuits/rfid_lna_diff.sp
.include ../circuits/board.sp
.param vdd=1.8
.param ld_n_scale=1
.param lg_n_scale=1
.csparam supply={vdd}
.csparam ld_mismatch={ld_mismatch}

* supply and control pins, clock held low
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 1k
Vclk clk_src 0 0
Rclk clk_src clk 100
Vbyp byp_src 0 {vdd}
Rbyp byp_src cal_bypass 1k

* bank code on code_in, set by alter
Vcin0 cin0_src 0 0
Rcin0 cin0_src code_in0 1k
Vcin1 cin1_src 0 0
Rcin1 cin1_src code_in1 1k
Vcin2 cin2_src 0 0
Rcin2 cin2_src code_in2 1k
Vcin3 cin3_src 0 0
Rcin3 cin3_src code_in3 1k

* balanced source: plus and minus half the EMF through 50 ohm each, 2 V of differential EMF
* Vline_p and Vline_n drive one line each for the four-port.
Vcm cm 0 dc 0 ac 0
Vrf emf_p cm dc 0 ac 1
Ern emf_n cm emf_p cm -1
Vline_p line_p emf_p dc 0 ac 0
Vline_n line_n emf_n dc 0 ac 0
Rsource_p line_p port_p 50
Rsource_n line_n port_n 50

xboard_p vdd 0 port_p rfin_p ls_p ld_p board lg={lg_half_value}
xboard_n vdd 0 port_n rfin_n ls_n ld_n board lg={lg_half_value} lg_scale={lg_n_scale} ld_scale={ld_n_scale}
xdut vdd 0 rfin_p rfin_n ls_p ls_n ld_p ld_n rfout_p rfout_n en rst_n clk cal_bypass
+ code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done rfid_lna_diff

* mixer loads, and 50 ohm terminations for the four-port
* A second rfid_lna_diff in one run crashes the search's co-simulation, so the four-port is this
* same instance, with the links opened and the terminations closed by alter.
Rlink_p rfout_p mixer_p 1m
Rlink_n rfout_n mixer_n 1m
xmixer_p mixer_p 0 mixer_load
xmixer_n mixer_n 0 mixer_load
Vout_p out_p 0 dc 0 ac 0
Vout_n out_n 0 dc 0 ac 0
Rterm_p out_p rfout_p 1e12
Rterm_n out_n rfout_n 1e12

.save v(port_p) v(port_n) v(rfout_p) v(rfout_n) v(vdd) v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3)
+ onoise_spectrum inoise_spectrum

.control
set num_threads=1
set filetype=binary
set wr_singlescale

* Ld_n 1% and Lg_n 0.5% either side of Ld_p and Lg_p, into the mixer loads
foreach side high low
  strcmp other $side high
  let scale = 1 + ld_mismatch
  let gate_scale = 1 + ld_mismatch / 2
  if $other ne 0
    let scale = 1 - ld_mismatch
    let gate_scale = 1 - ld_mismatch / 2
  end
  alterparam ld_n_scale = $&scale
  alterparam lg_n_scale = $&gate_scale
  reset

  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let code = $c
    let bit0 = supply * (code - 2 * floor(code / 2))
    let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
    let bit3 = supply * floor(code / 8)
    alter vcin0 dc = $&bit0
    alter vcin1 dc = $&bit1
    alter vcin2 dc = $&bit2
    alter vcin3 dc = $&bit3

    * code as code_mux gives it to both banks
    op
    write rf_diff_op_{$side}_{$c}.raw v(vdd) v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3)

    * balanced drive
    ac lin 21 910meg 930meg
    write rf_diff_band_{$side}_{$c}.raw v(port_p) v(port_n) v(rfout_p) v(rfout_n)

    * common-mode drive at the carrier
    alter @vrf[acmag] = 0
    alter @vcm[acmag] = 1
    ac lin 1 920meg 920meg
    write rf_diff_cm_{$side}_{$c}.raw v(port_p) v(port_n) v(rfout_p) v(rfout_n)
    alter @vcm[acmag] = 0
    alter @vrf[acmag] = 1

    * noise, referred to half the EMF
    noise v(rfout_p, rfout_n) vrf lin 1 920meg 920meg
    write rf_diff_noise_{$side}_{$c}.raw onoise_spectrum inoise_spectrum
  end
end

* equal halves from here on
alterparam ld_n_scale = 1
alterparam lg_n_scale = 1
reset

* four-port with 50 ohm on every port, mixer loads off, each port driven in turn
alter @vrf[acmag] = 0
alter rlink_p = 1e12
alter rlink_n = 1e12
alter rterm_p = 50
alter rterm_n = 50
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $c
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = supply * floor(code / 8)
  alter vcin0 dc = $&bit0
  alter vcin1 dc = $&bit1
  alter vcin2 dc = $&bit2
  alter vcin3 dc = $&bit3
  foreach port 1 2 3 4
    if $port = 1
      alter @vline_p[acmag] = 2
    end
    if $port = 2
      alter @vline_n[acmag] = 2
    end
    if $port = 3
      alter @vout_p[acmag] = 2
    end
    if $port = 4
      alter @vout_n[acmag] = 2
    end
    ac dec 100 100meg 5g
    write rf_diff_four_{$c}_{$port}.raw v(port_p) v(port_n) v(rfout_p) v(rfout_n)
    alter @vline_p[acmag] = 0
    alter @vline_n[acmag] = 0
    alter @vout_p[acmag] = 0
    alter @vout_n[acmag] = 0
  end
end
quit
.endc

rf: core, bank and board at every bank code, match, gain, stability, tank centre and noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/lna_core.sp
.include ../circuits/tank_bank.sp
.include ../circuits/peak_det.sp
.include ../circuits/board.sp
.param vdd=1.8
.param code=0

* supply and control pins
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vfast fast_src 0 0
Rfast fast_src fast 1k

* bank code by pins
Vb0 b0_src 0 {vdd*(code-2*floor(code/2))}
Vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k

* amplifier into the mixer load, with the detector disabled as after done
Vsrc src 0 dc 0 ac 2
Rsrc src port 50
Xboard vdd 0 port rfin ls ld board
Xcore vdd 0 rfin ls ld rfout en fast vbn lna_core
Xbank vdd 0 ld b0 b1 b2 b3 tank_bank
Xmixer rfout 0 mixer_load
Xdet vdd 0 ld 0 0 vbn vdet vref peak_det
Iinj 0 ld dc 0 ac 0

* the same amplifier as a two-port with 50 ohm on both sides
V1 src1 0 dc 0 ac 2
R1 src1 port1 50
V2 src2 0 dc 0 ac 0
R2 src2 rfout2 50
Xboard2 vdd 0 port1 rfin2 ls2 ld2 board
Xcore2 vdd 0 rfin2 ls2 ld2 rfout2 en fast vbn2 lna_core
Xbank2 vdd 0 ld2 b0 b1 b2 b3 tank_bank
Xdet2 vdd 0 ld2 0 0 vbn2 vdet2 vref2 peak_det

.control
set num_threads=1
set filetype=binary
set wr_singlescale

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset

  * match and gain into the mixer load
  save v(port) v(rfout) v(port1) v(rfout2) v(ld) onoise_spectrum inoise_spectrum
  ac lin 21 910e6 930e6
  write rf_match_{$c}.raw v(port) v(rfout)

  * two-port, each side driven in turn
  ac dec 100 100e6 5e9
  write rf_fwd_{$c}.raw v(port1) v(rfout2)
  alter @v1[acmag]=0
  alter @v2[acmag]=2
  ac dec 100 100e6 5e9
  write rf_rev_{$c}.raw v(port1) v(rfout2)
  alter @v1[acmag]=2
  alter @v2[acmag]=0

  * tank admittance with the port terminated
  alter @vsrc[acmag]=0
  alter @iinj[acmag]=1
  ac lin 301 780e6 1080e6
  write rf_tank_{$c}.raw v(ld)
  alter @vsrc[acmag]=2
  alter @iinj[acmag]=0

  * noise into the mixer load
  noise v(rfout) vsrc lin 1 920e6 920e6
  write rf_noise_{$c}.raw onoise_spectrum inoise_spectrum
end
quit
.endc
.end

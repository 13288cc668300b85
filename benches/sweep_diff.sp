sweep_diff: differential gain into the mixer loads and Sdd11 from 700 MHz to 1.2 GHz at every bank code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rfid_lna_diff.sp
.include ../circuits/board.sp
.param vdd=1.8
.param code=0

* supply and pins, the code through code_in and the multiplexer
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vclk clk 0 0
vbyp cal_bypass 0 {vdd}
vcin0 code_in0 0 {vdd*(code-2*floor(code/2))}
vcin1 code_in1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcin2 code_in2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcin3 code_in3 0 {vdd*(floor(code/8)-2*floor(code/16))}

* balanced source, 1 V of differential EMF
vrf emf_p mid dc 0 ac 0.5
ern emf_n mid emf_p mid -1
vmid mid 0 0
rsource_p emf_p port_p 50
rsource_n emf_n port_n 50

xdut vdd 0 rfin_p rfin_n ls_p ls_n ld_p ld_n rfout_p rfout_n en rst_n clk cal_bypass
+ code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done rfid_lna_diff
xboard_p vdd 0 port_p rfin_p ls_p ld_p board lg={lg_half_value}
xboard_n vdd 0 port_n rfin_n ls_n ld_n board lg={lg_half_value}
xmixer_p rfout_p 0 mixer_load
xmixer_n rfout_n 0 mixer_load

.control
set num_threads=1
set filetype=binary
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  save v(port_p) v(port_n) v(rfout_p) v(rfout_n)
  ac lin 501 700e6 1.2e9
  write sweep_diff_{$c}.raw v(port_p) v(port_n) v(rfout_p) v(rfout_n)
end
.endc
.end

* samplers bench drive, shared by the samplers decks: tone schedule, controls and their drivers

* control driver, as in the IP's level drivers
.subckt driver vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends driver

* tone amplitude at ld: none in code 0, a0 in code 1, a0 + delta from code 2
vamp amp 0 pwl(0 0 280n 0 280.5n {a0} 360n {a0} 360.5n {a0 + delta})

* controls, inverted at the source because each driver inverts
ven en_n 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vrst rst_n 0 pulse({vdd} 0 200n 100p 100p 9.9n 80n)
* Each side closes 5 ns ahead of its strobe, as the search closes the free side in mid-clock.
vtra trka_n 0 pwl(0 {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd} 290n {vdd} 290.1n 0 335n 0 335.1n {vdd})
vtrb trkb_n trkb_1 pwl(0 {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd})
vtrb2 trkb_1 0 pulse(0 {-vdd} 370n 100p 100p 44.9n 80n)
vclk clk_n 0 pulse({vdd} 0 260n 100p 100p 9.9n 80n)
xden vdd 0 en_n det_en driver
xdrst vdd 0 rst_n det_rst driver
xdtra vdd 0 trka_n trk_a driver
xdtrb vdd 0 trkb_n trk_b driver
xdclk vdd 0 clk_n clk driver

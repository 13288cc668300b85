RLC tank with a known centre and Q
* Parallel tank: C, a lossy inductor (series r, Q of 8 at 920 MHz) and a shunt R.
* The zero-susceptance frequency is sqrt(1/(L C) - (r/L)^2) / (2 pi) = 920 MHz,
* and the series loss lifts the peak of abs(Z) above it.
.param lt=6n rt=4.335 ct=4.911p rp=1k

* impedance, driven by a current
iz 0 za dc 0 ac 1
lza za zm {lt}
rza zm 0 {rt}
cza za 0 {ct}
rpa za 0 {rp}

* the same tank on a 50 ohm port
vport emf 0 dc 0 ac 2
rsource emf port 50
lpb port pm {lt}
rpb pm 0 {rt}
cpb port 0 {ct}
rpp port 0 {rp}

.control
set num_threads=1
ac lin 400 700.5meg 1099.5meg
write tank_ac.raw v(za) v(port)
noise v(port) vport lin 41 900meg 940meg
setplot noise1
write tank_noise27.raw onoise_spectrum inoise_spectrum
option temp=85
noise v(port) vport lin 41 900meg 940meg
setplot noise3
write tank_noise85.raw onoise_spectrum inoise_spectrum
.endc
.end

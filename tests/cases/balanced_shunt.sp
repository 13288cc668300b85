Balanced source into a differential shunt with a known noise figure
* A 400 ohm shunt across a 100 ohm balanced source gives F = 1 + (T / 290) 100 / 400. Vrf carries
* half the EMF, as in rf_diff.
Vcm cm 0 dc 0 ac 0
Vrf emf_p cm dc 0 ac 1
Ern emf_n cm emf_p cm -1
Rsource_p emf_p port_p 50
Rsource_n emf_n port_n 50
Rshunt port_p port_n 400

.control
set num_threads=1
noise v(port_p, port_n) vrf lin 1 920meg 920meg
write shunt_noise27.raw onoise_spectrum inoise_spectrum
option temp=85
noise v(port_p, port_n) vrf lin 1 920meg 920meg
write shunt_noise85.raw onoise_spectrum inoise_spectrum
.endc
.end

atrial-front one synthetic heartbeat, from after its P wave, through the ADC's sampling load

.include fixtures.spice
.include ../cells/af_preamp.spice
.include ../tests/cases/ecg_rwave.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
XBEAT CP CN BODY af_ecg_rwave
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(holdp) v(holdn) v(cp) v(cn)

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 2 ms power-up, the way the circuit finds it.
optran 1 0 0 2u 2m 100u
* Gear integration: the trapezoidal rule rings at the clock edges by about 1 mV
option method=gear
* KLU solves this circuit about a quarter faster than the default sparse solver
option klu
* up to the sample of the R wave, read at 150.51 ms
tran 10u 151m 0 20u
set wr_singlescale
set wr_vecnames
let hdm = v(holdp) - v(holdn)
let vin = v(cp) - v(cn)
wrdata ecg.dat hdm vin
.endc
.end

atrial-front one synthetic heartbeat, from after its P wave, through the ADC's sampling load

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice
.include ../tests/cases/ecg_rwave.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
XBEAT CP CN BODY af_ecg_rwave
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(holdp) v(holdn) v(cp) v(cn)

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* the operating point comes from a 1.2 ms power-up from a discharged circuit (Newton
* skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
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

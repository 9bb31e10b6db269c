atrial-front 4 mV, 20 Hz differential sine through the ADC's sampling load

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY SIN(0 2m 20)
VSN CN BODY SIN(0 -2m 20)
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(outp) v(outn) v(holdp) v(holdn)

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* the operating point comes from a 1.2 ms power-up from a discharged circuit (Newton
* skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
* Gear integration: the trapezoidal rule rings at the clock edges by about 1 mV
option method=gear
* KLU solves this circuit about a quarter faster than the default sparse solver
option klu
* Only the last sine period is read, and 10 ms before it are enough. A 100 ms run gave the same
* gain, phase and hold error within 1e-4 dB, 1e-4 deg and 1e-7 %. The clock's edges force short
* steps around every sample, so a maximum step of 2.5 us, 5 us, 10 us or 20 us gives the same
* figures to five digits (tt), and 10 us takes 20% less time than 5 us.
tran 10u 60m 0 10u
set wr_singlescale
set wr_vecnames
let vdm = v(outp) - v(outn)
let hdm = v(holdp) - v(holdn)
wrdata tran.dat vdm hdm
.endc
.end

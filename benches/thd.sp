atrial-front harmonic distortion of a 4 mV, 10 Hz differential sine, plain output loads

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY SIN(0 2m 10)
VSN CN BODY SIN(0 -2m 10)
* Plain 2 pF loads stand in for the ADC: the output is read continuously, and the ADC's
* reset kicks would land in the harmonics.
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.control
save outp outn

* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* the operating point comes from a 1.2 ms power-up from a discharged circuit (Newton
* skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0

* Gear with the step capped at 20 us leaves a numerical floor near -140 dB at tt,
* where halving the cap moved thd_db by less than 1 dB.
option method=gear
tran 20u 300m 0 20u
let vdm = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vdm
.endc
.end

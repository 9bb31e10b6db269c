atrial-front closed-loop gain, ADC switch closed

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
ac dec 50 1n 100k
let gain = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain phase
meas ac gain_20hz_db find gain at=20
meas ac phase_20hz_deg find phase at=20
meas ac gain_max_db max gain from=1 to=100
meas ac gain_min_db min gain from=1 to=100
let flatness_db = max(gain_max_db - gain_20hz_db, gain_20hz_db - gain_min_db)
print flatness_db
meas ac fh_hz when gain=gain_20hz_db-3 fall=last
meas ac fl_hz when gain=gain_20hz_db-3 rise=1
.endc
.end

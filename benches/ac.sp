atrial-front closed-loop gain, ADC switch closed

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 2 ms power-up, the way the circuit finds it.
optran 1 0 0 2u 2m 100u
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

atrial-front gain at 20 Hz with 300 mV of electrode offset on one lead, either sign

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
* the offset follows the supply ramp, so the power-up reset stores it on Cin
.param electrode_offset = 0.3
EOFFSET CP_OFFSET BODY SUPPLY_RAMP 0 {electrode_offset / vdd}
VSP CP CP_OFFSET dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
save outp outn

* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
ac lin 1 20 20
let gain_p300_db = db(v(outp) - v(outn))
print gain_p300_db

alterparam electrode_offset = -0.3
reset
optran 0 0 0 2u 1.2m 0
ac lin 1 20 20
let gain_m300_db = db(v(outp) - v(outn))
print gain_m300_db
.endc
.end

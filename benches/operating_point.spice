* atrial-front supplies for a power-up operating point

* optran keeps its own time, so a PWL source holds its t = 0 value through the op
* transient, and its ramp argument only empties the starting state: it scales no source
* there. These sources ramp as a circuit instead, so the op transient is the power-up of
* startup's deck: VDD, VA and the body rise together over 100 us from a discharged circuit.
* A current charges CRAMP at vdd per 100 us, BRAMP follows it up to vdd, and DRAMP stops
* the charging about 0.5 V above vdd, where BRAMP is flat, so the supplies are exact at DC
* and pass no noise. RC ramps cost up to ten times the Newton iterations of this one
* (98,000 for a single 33 us stage in the ac deck at ss_cold against 9,300).
VRAMP SUPPLY_SET 0 {vdd}
IRAMP 0 SUPPLY_INT {vdd * 1n / 100u}
CRAMP SUPPLY_INT 0 1n
DRAMP SUPPLY_INT SUPPLY_SET ramp_clamp
.model ramp_clamp D
BRAMP SUPPLY_RAMP 0 V = min(v(supply_int), {vdd})

* VDD_RAMP and BODY_RAMP feed each deck's own VDD and VBODY sources
ESUPPLY VDD_RAMP 0 SUPPLY_RAMP 0 1
EVA VA 0 SUPPLY_RAMP 0 1
EBODY BODY_RAMP 0 SUPPLY_RAMP 0 {0.9 / vdd}

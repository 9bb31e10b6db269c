* atrial-front supplies for a power-up operating point

* optran keeps its own time, so a PWL source holds its t = 0 value through the op
* transient, and its ramp argument only empties the starting state: it scales no source
* there. These sources rise through an RC instead, so the op transient is a power-up from
* a discharged circuit like startup's, with VDD, VA and the body rising together.
* 33 us reaches 95% at 100 us. The resistor is noiseless and carries no current, so the
* sources are exact at DC and add nothing to .noise.
VRAMP SUPPLY_SET 0 {vdd}
RRAMP SUPPLY_SET SUPPLY_RAMP 1k noisy=0
CRAMP SUPPLY_RAMP 0 33n

* VDD_RAMP and BODY_RAMP feed each deck's own VDD and VBODY sources
ESUPPLY VDD_RAMP 0 SUPPLY_RAMP 0 1
EVA VA 0 SUPPLY_RAMP 0 1
EBODY BODY_RAMP 0 SUPPLY_RAMP 0 {0.9 / vdd}

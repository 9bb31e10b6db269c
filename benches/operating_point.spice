* atrial-front supplies for a power-up operating point

* optran keeps its own time, so a PWL source holds its t = 0 value through the op
* transient, and its ramp argument only empties the starting state: it scales no source
* there. These sources rise through two RC stages instead, so the op transient is a
* power-up from a discharged circuit like startup's, with VDD, VA and the body rising
* together. Two stages of 15 us start with zero slope and reach 99% at 100 us. A single
* 33 us stage started too abruptly: the ac deck's power-up at ss_cold took 98,000 Newton
* iterations with it and 11,000 with these. The resistors are noiseless and carry no
* current, so the sources are exact at DC and add nothing to .noise.
VRAMP SUPPLY_SET 0 {vdd}
RRAMP1 SUPPLY_SET SUPPLY_MID 1k noisy=0
CRAMP1 SUPPLY_MID 0 15n
RRAMP2 SUPPLY_MID SUPPLY_RAMP 1k noisy=0
CRAMP2 SUPPLY_RAMP 0 15n

* VDD_RAMP and BODY_RAMP feed each deck's own VDD and VBODY sources
ESUPPLY VDD_RAMP 0 SUPPLY_RAMP 0 1
EVA VA 0 SUPPLY_RAMP 0 1
EBODY BODY_RAMP 0 SUPPLY_RAMP 0 {0.9 / vdd}

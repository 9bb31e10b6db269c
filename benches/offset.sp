atrial-front gain at 20 Hz with 300 mV of electrode offset on one lead, either sign

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY dc 0.3 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
save outp outn

* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 2 ms power-up, the way the circuit finds it.
* A second power-up in one session finds no state, so the negative run starts from reset.
* The offset ramps up with the supply, so the power-up reset stores it on Cin.
optran 1 0 0 2u 2m 100u
ac lin 1 20 20
let gain_p300_db = db(v(outp) - v(outn))
print gain_p300_db

reset
alter @vsp[dc] = -0.3
optran 1 0 0 2u 2m 100u
ac lin 1 20 20
let gain_m300_db = db(v(outp) - v(outn))
print gain_m300_db
.endc
.end

atrial-front CMRR at 50 Hz, differential then common-mode drive

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 dc 0.9 ac 0
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 2 ms power-up, the way the circuit finds it.
* A second power-up in one session finds no state, so each further run starts from reset.
optran 1 0 0 2u 2m 100u
ac lin 1 50 50
let differential = mag(v(outp) - v(outn))
reset
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vbody[acmag] = 1
optran 1 0 0 2u 2m 100u
ac lin 1 50 50
let common = mag(v(outp) - v(outn))
let cmrr_50hz_db = db(ac1.differential / common)
let gain_dm_db = db(ac1.differential)
print cmrr_50hz_db gain_dm_db
.endc
.end

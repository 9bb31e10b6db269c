atrial-front supply rejection at 50 Hz, differential input then 1 V on the preamplifier's supply

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

* VA feeds only the ADC's clock and switches, so it stays quiet while VDD carries the ripple.
* The bias reference's source is clamped flat at full supply, so the ripple reaches IBIAS
* only through the reference's 50 MOhm, 20 nA per volt.
VDD VDD VDD_RAMP dc 0 ac 0
VBODY BODY BODY_RAMP 0
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
save outp outn

* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
ac lin 1 50 50
let differential = mag(v(outp) - v(outn))

alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 50 50
let supply_dm = mag(v(outp) - v(outn))
let supply_cm = mag((v(outp) + v(outn)) / 2)

* an exact zero would print an infinite ratio rather than fail
if supply_dm = 0 or supply_cm = 0
  echo "psrr: no supply signal reached the outputs"
  quit 1
end
let gain_dm_50hz_db = db(ac1.differential)
let supply_dm_50hz_db = db(supply_dm)
let supply_cm_50hz_db = db(supply_cm)
let psrr_50hz_db = db(ac1.differential / supply_dm)
let psrr_cm_50hz_db = db(ac1.differential / supply_cm)
print gain_dm_50hz_db supply_dm_50hz_db supply_cm_50hz_db psrr_50hz_db psrr_cm_50hz_db
.endc
.end

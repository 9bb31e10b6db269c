atrial-front input impedance at 50 Hz, per lead at the preamplifier's pins

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP dc 0 ac 0
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Each half-cell source is in series with its lead and nothing else meets the pin,
* so its current is the current into INP or INN.
save xbench.inp xbench.inn vsp#branch vsn#branch

* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
ac lin 1 50 50
let current_p = mag(i(vsp))
let current_n = mag(i(vsn))
if current_p = 0 or current_n = 0
  echo "zin: no current into a lead in the differential run"
  quit 1
end
let zin_p_50hz_mohm = mag(v(xbench.inp)) / current_p / 1e6
let zin_n_50hz_mohm = mag(v(xbench.inn)) / current_n / 1e6
let zin_50hz_mohm = min(zin_p_50hz_mohm, zin_n_50hz_mohm)
print zin_p_50hz_mohm zin_n_50hz_mohm zin_50hz_mohm

* common mode
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let current_p = mag(i(vsp))
let current_n = mag(i(vsn))
if current_p = 0 or current_n = 0
  echo "zin: no current into a lead in the common-mode run"
  quit 1
end
let zin_cm_p_50hz_mohm = mag(v(xbench.inp)) / current_p / 1e6
let zin_cm_n_50hz_mohm = mag(v(xbench.inn)) / current_n / 1e6
let zin_cm_50hz_mohm = min(zin_cm_p_50hz_mohm, zin_cm_n_50hz_mohm)
print zin_cm_p_50hz_mohm zin_cm_n_50hz_mohm zin_cm_50hz_mohm
.endc
.end

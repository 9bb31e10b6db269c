* af_ota alone in open loop, loaded as in the preamplifier, its common mode held by a slow bench loop

* supplies and bias
VDD VDD 0 {vdd}
IBN IB_N 0 0.5u
IBP 0 IB_P 0.5u
VREF VREF 0 0.8

* device under test
xota VDD 0 GP GN OUTP OUTN O1P O1N O1P O1N CMC IB_N IB_P af_ota

* output load: ADC sample capacitor, wire and Cf into the gate node (3.5 pF), and af_cmfb's 1 pF sense capacitor
CLP OUTP 0 4.5p
CLN OUTN 0 4.5p

* af_cmfb is not drawn, so the bench holds the output common mode at VREF itself. The error sets CMC
* through a 1e12 F low-pass: exact at the operating point, and no common-mode feedback above a microhertz,
* where the differential drive does not move the common mode anyway.
ECME CME 0 VOL='0.6 - 20*(0.5*(V(OUTP)+V(OUTN)) - V(VREF))'
RCM CME CMF 1
CCM CMF 0 1e12
ECMC CMC 0 CMF 0 1

* Gates at 0.8 V plus half the test signal each. The output offset is fed back to the gates through a
* 1e12 F low-pass, so the DC point is held without touching the response above a microhertz.
VAC AC 0 DC 0 AC 1
EOFS OFS 0 OUTP OUTN -1
RDC OFS OFSF 1
CDC OFSF 0 1e12
EGP GP VREF VOL='0.5*(V(OFSF)+V(AC))'
EGN GN VREF VOL='-0.5*(V(OFSF)+V(AC))'

.control
op
print v(OUTP) v(OUTN) v(O1P) v(CMC) i(VDD)

ac dec 20 1m 100meg
let a = v(OUTP)-v(OUTN)
let amag = mag(a)
let adb = db(a)
let aph = cph(a)*180/pi
meas ac a0_db find adb at=1m
meas ac gbw_hz when amag=1 fall=1
meas ac ph_gbw find aph at=gbw_hz
let pm_ol_deg = 180 + ph_gbw
print pm_ol_deg

* second pole read where the phase has fallen to -135 deg
meas ac p2_hz when aph=-135 fall=1
.endc
.end

atrial-front model fit: af_ota in open loop, loaded by its closed-loop neighbours

* af_ota and af_cmfb run from af_bias and af_vref. Each output carries the ADC's sampling
* load and af_fbnet, whose gate nodes float on Cin to the electrode's AC ground, so the
* output sees Cf in series with Cin as in the closed loop. FS is held low.
.include ../operating_point.spice
VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VFS FS 0 0
VFSB FSB VDD_RAMP 0
XREF VDD IBIAS af_bias_ref
xbias VDD 0 IBIAS IB_OTA_N IB_OTA_P IB_CMFB IB_SET 0 af_bias
xvref VDD 0 VREF VLOOP VLOOP 0 af_vref
xota VDD 0 GP GN OUTP OUTN O1P O1N O1P O1N CMC IB_OTA_N IB_OTA_P af_ota
xcmfb VDD 0 OUTP OUTN VREF CMC IB_CMFB OCM af_cmfb
xfbnet VDD 0 BODY BODY GPL GNL OUTP OUTN VREF FS FSB 0 af_fbnet
XADC OUTP OUTN HOLDP HOLDN VA 0 af_adc

* The bench closes a loop of gain 100 around the OTA, as the product does, so the power-up
* settles and the operating point is the closed loop's. The response is taken as the output
* over the gate difference, which that loop leaves exact.
VAC AC 0 DC 0 AC 1
EGP GP VREF VOL='0.5*(V(AC)-0.01*V(OUTP,OUTN))'
EGN GN VREF VOL='-0.5*(V(AC)-0.01*V(OUTP,OUTN))'

.control
* The operating point comes from the power-up alone, 1.2 ms from a discharged circuit with
* the supplies rising along the ramp of operating_point.spice. A first Newton iteration
* converged at ff_hot to a state whose small-signal matrix had the input pair off, and the
* ac gain read zero.
optran 0 0 0 2u 1.2m 0
op
let vocm_v = (v(outp) + v(outn)) / 2
let vgate_v = v(gp)
print vocm_v vgate_v
@GATECAP@
ac dec 20 1m 100meg
let a = (v(outp) - v(outn)) / (v(gp) - v(gn))
set wr_singlescale
set wr_vecnames
wrdata ota_open_ac.dat real(a) imag(a)

.endc
.end

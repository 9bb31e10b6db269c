atrial-front model fit: af_ota DC transfer, in a loop of gain 100 closed by the bench

* af_ota and af_cmfb from af_bias, outputs unloaded. VREF is a source here, because a DC
* sweep solves each point afresh and af_vref's start-up state is lost in that solve. The
* bench's own loop feeds back a hundredth of the output, so every point has a firm solution,
* and the gate difference beside the output gives the open-loop curve into saturation.
VDD VDD 0 {vdd}
XREF VDD IBIAS af_bias_ref
xbias VDD 0 IBIAS IB_OTA_N IB_OTA_P IB_CMFB IB_SET 0 af_bias
VREF VREF 0 0.8
xota VDD 0 GP GN OUTP OUTN O1P O1N O1P O1N CMC IB_OTA_N IB_OTA_P af_ota
xcmfb VDD 0 OUTP OUTN VREF CMC IB_CMFB OCM af_cmfb
VIN IN 0 0
EGP GP VREF VOL='0.5*(V(IN)-0.01*V(OUTP,OUTN))'
EGN GN VREF VOL='-0.5*(V(IN)-0.01*V(OUTP,OUTN))'

.control
dc vin -25m 25m 1.25m
let vod = v(outp) - v(outn)
let vid = v(gp) - v(gn)
set wr_singlescale
set wr_vecnames
wrdata ota_dc.dat vid vod
.endc
.end

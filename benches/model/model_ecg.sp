atrial-front model: five synthetic heartbeats of rising size through the ADC's sampling load

.include fixtures.spice
.include ../../tests/cases/ecg_ramp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
XBEAT CP CN BODY af_ecg_ramp
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
save holdp holdn cp cn
op
option method=gear
tran 10u 4s 0 20u
let hdm = v(holdp) - v(holdn)
let vin = v(cp) - v(cn)
set wr_singlescale
set wr_vecnames
wrdata model_ecg.dat hdm vin
.endc
.end

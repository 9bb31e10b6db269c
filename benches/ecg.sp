atrial-front one synthetic heartbeat through the ADC's sampling load

.include fixtures.spice
.include ../cells/af_preamp.spice
.include ../tests/cases/ecg_beat.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
XBEAT CP CN BODY af_ecg_beat
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
tran 10u 800m 0 20u
set wr_singlescale
set wr_vecnames
let hdm = v(holdp) - v(holdn)
wrdata ecg.dat hdm
.endc
.end

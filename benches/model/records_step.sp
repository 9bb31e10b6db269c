atrial-front model record: a lasting electrode step of size {step} on one lead at 2 ms

.include fixtures.spice

VDD VDD 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY PWL(0 0 2m 0 2.01m {step})
VSN CN BODY 0
* Plain 2 pF loads stand in for the ADC: the output is read continuously, and the reset
* kicks would keep it outside a 10 mV band.
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.control
save outp outn
op
option method=gear
tran 10u 402m 0 50u
let vdm = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata records_step.dat vdm
.endc
.end

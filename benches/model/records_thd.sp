atrial-front model record: harmonic distortion of a 10 Hz differential sine of amplitude {amp}

.include fixtures.spice

VDD VDD 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY SIN(0 {amp / 2} 10)
VSN CN BODY SIN(0 {-amp / 2} 10)
* Plain 2 pF loads stand in for the ADC: the output is read continuously, and the ADC's
* reset kicks would land in the harmonics.
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.control
save outp outn
op
option method=gear
tran 20u 300m 0 20u
let vdm = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata records_thd.dat vdm
.endc
.end

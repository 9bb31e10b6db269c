atrial-front power-up, then a lasting 50 mV step on one electrode

* Plain 2 pF loads stand in for the ADC: the output is read continuously, and the
* reset kicks would keep it outside a 10 mV band.
.include fixtures.spice
.include ../cells/af_preamp.spice

* power-up from every node at 0 V, the body ramping with the supply
VDD VDD 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
VSP CP BODY PWL(0 0 2m 0 2.01m 50m)
VSN CN BODY 0
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.save v(outp) v(outn) v(xbench.xdut.xcore.fs) v(vdd)

.control
* Gear integration: with the trapezoidal rule the shorted outputs ring from step to step while
* FS is high, and a restore released on a ringing step stored 144 mV (ff, 1.9 V, 0 C)
option method=gear
* KLU solves this circuit about a quarter faster than the default sparse solver
option klu
* Steps of 100 us to 400 us took as long, as Newton then needs more iterations a step, and
* the value before the step needs two points in its last 100 us.
tran 10u 302m 0 50u uic
set wr_singlescale
set wr_vecnames
let vdm = v(outp) - v(outn)
let fs = v(xbench.xdut.xcore.fs)
let supply = v(vdd)
wrdata overload.dat vdm fs supply
.endc
.end

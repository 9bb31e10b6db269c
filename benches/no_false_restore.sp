atrial-front power-up, then a synthetic ECG on a lasting 8 mV step of one electrode

* Plain 2 pF loads stand in for the ADC, so that three beats fit in a short run.
* The step comes just before the first R wave, which so rides on the whole 0.8 V
* before the pseudo-resistors pull the baseline back at the fast corner.
.include fixtures.spice
.include ../cells/af_preamp.spice

* power-up from every node at 0 V, the body ramping with the supply
.include ../tests/cases/ecg_beats.spice

VDD VDD 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
XBEATS CPE CN BODY af_ecg_beats
VSTEP CP CPE PWL(0 0 300m 0 300.01m 8m)
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.save v(outp) v(outn) v(xbench.xdut.xcore.fs) v(vdd)

.control
* Gear integration: with the trapezoidal rule the shorted outputs ring from step to step while
* FS is high, and a restore released on a ringing step stored 144 mV (ff, 1.9 V, 0 C)
option method=gear
* KLU solves this circuit about a quarter faster than the default sparse solver
option klu
* The beats set no breakpoints, so the step follows the wave. At 800 us the run stopped at
* 1.996 s with a time step too small, so 400 us leaves a factor of two.
tran 40u 2.4 0 400u uic
set wr_singlescale
set wr_vecnames
let vdm = v(outp) - v(outn)
let fs = v(xbench.xdut.xcore.fs)
let supply = v(vdd)
wrdata no_false_restore.dat vdm fs supply
.endc
.end

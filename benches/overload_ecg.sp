atrial-front power-up, then a lasting 14 mV step on one electrode under a synthetic ECG

* Plain 2 pF loads stand in for the ADC, and the R wave is read on the continuous
* differential output, so the run can take long steps between the beats.
.include fixtures.spice
.include ../cells/af_preamp.spice

* power-up from every node at 0 V, the body ramping with the supply
.include ../tests/cases/ecg_beats.spice

VDD VDD 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
XBEATS CPE CN BODY af_ecg_beats
VSTEP CP CPE PWL(0 0 2m 0 2.01m 14m)
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.save v(outp) v(outn) v(xbench.xdut.xcore.fs) v(vdd)

.control
* Gear integration: with the trapezoidal rule the shorted outputs ring from step to step while
* FS is high, and a restore released on a ringing step stored 144 mV (ff, 1.9 V, 0 C)
option method=gear
* KLU solves this circuit about a quarter faster than the default sparse solver
option klu
* The beats set no breakpoints, so the step follows the wave. The R-wave gain read 39.9864 dB,
* 39.9869 dB and 39.9799 dB at a maximum step of 200 us, 400 us and 800 us (tt).
tran 40u 1.25 0 400u uic
set wr_singlescale
set wr_vecnames
let vdm = v(outp) - v(outn)
let fs = v(xbench.xdut.xcore.fs)
let supply = v(vdd)
wrdata overload_ecg.dat vdm fs supply
.endc
.end

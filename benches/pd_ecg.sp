atrial-front PD raised for 10 ms in the flat segment of a synthetic heartbeat

.include fixtures.spice
.include ../cells/af_preamp.spice
.include ../tests/cases/ecg_beat.spice

* power-up from every node at 0 V; PD high from 300 ms to 310 ms, then the R wave at 400.5 ms
VDD VDD 0 PWL(0 0 100u {vdd})
VA VA 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
VPDIN PDIN 0 PWL(0 {vdd} 300m {vdd} 300.00001m 0 310m 0 310.00001m {vdd})
XPD VDD PDIN PD af_pd_driver
XBEAT CP CN BODY af_ecg_beat
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN PD af_bench_pd

.save v(outp) v(outn) v(holdp) v(holdn) v(vdd) v(pd) v.xbench.vidd#branch v(xbench.xdut.xcore.gp)
+ v(xbench.xdut.xcore.gn) v(xbench.xdut.xcore.vref) v(xbench.xdut.xcore.fs)

.control
* Gear integration: the trapezoidal rule rings at the clock edges by about 1 mV
option method=gear
tran 10u 401m 0 20u uic
set wr_singlescale
set wr_vecnames
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
let pd = v(pd)
let hdm = v(holdp) - v(holdn)
wrdata pd_ecg.dat ocm gcm vref idd supply fs pd hdm
.endc
.end

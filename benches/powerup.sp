atrial-front power-up after supply ramps of 10 us, 1 ms and 10 ms, and a dip to 1.0 V

.include fixtures.spice
.include ../cells/af_preamp.spice

* Each run starts with every node at 0 V. The body and the ADC's supply ramp with VDD;
* the dip is on VDD alone, 10 us edges, 100 us at 1.0 V.
.param tramp = 10u
.param tdip = 5m
.param vdip = 1.0
VDD VDD 0 PWL(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 10u} {vdip} {tdip + 110u} {vdip} {tdip + 120u} {vdd})
VA VA 0 PWL(0 0 {tramp} {vdd})
VBODY BODY 0 PWL(0 0 {tramp} 0.9)
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(outp) v(outn) v(vdd) v.xbench.vidd#branch v(xbench.xdut.xcore.gp) v(xbench.xdut.xcore.gn)
+ v(xbench.xdut.xcore.vref) v(xbench.xdut.xcore.fs)

.control
* KLU stopped with a time step too small at ff_hot, on af_vref's PNP 108 us into the 10 us
* ramp, so the bench keeps the default sparse solver.
set wr_singlescale
set wr_vecnames

* 10 us ramp, then the dip at 5 ms
tran 2u 10m 0 5u uic
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata powerup_fast.dat ocm gcm vref idd supply fs

* 1 ms ramp, no dip
alterparam tramp = 1m
alterparam tdip = 1
reset
tran 2u 5m 0 5u uic
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata powerup_1ms.dat ocm gcm vref idd supply fs

* 10 ms ramp
alterparam tramp = 10m
reset
tran 2u 14m 0 5u uic
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata powerup_10ms.dat ocm gcm vref idd supply fs
.endc
.end

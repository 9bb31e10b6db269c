atrial-front power-up, then a lasting 0.5 V upward step of the body

.include fixtures.spice
.include ../cells/af_preamp.spice

* power-up from every node at 0 V, the body ramping with the supply
VDD VDD 0 PWL(0 0 100u {vdd})
VA VA 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9 3m 0.9 3.01m 1.4)
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(outp) v(outn) v(vdd) v(xbench.xdut.xcore.gp) v(xbench.xdut.xcore.gn) v(xbench.xdut.xcore.fs)
+ v(xbench.xdut.xcore.vref)

.control
* KLU stopped with a time step too small in the start-up and powerup benches' power-up at
* ff_hot, so this power-up keeps the default sparse solver too.
* A longer maximum step costs more Newton iterations than it saves steps (10 us took 4%
* longer, 50 us 24%), as the clock's edges force short steps anyway.
tran 2u 10m 0 5u uic
set wr_singlescale
set wr_vecnames
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let fs = v(xbench.xdut.xcore.fs)
let vref = v(xbench.xdut.xcore.vref)
let supply = v(vdd)
wrdata recover.dat ocm gcm fs vref supply
.endc
.end

atrial-front power-up from a discharged circuit

.include fixtures.spice
.include ../cells/af_preamp.spice

* Every node starts at 0 V, so each source that sets a node at t = 0 ramps with the supply.
* The ADC keeps its own supply source, ramped the same way.
VDD VDD 0 PWL(0 0 100u {vdd})
VA VA 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.save v(outp) v(outn) v(vdd) v.xbench.vidd#branch v(xbench.xdut.xcore.gp) v(xbench.xdut.xcore.gn)
+ v(xbench.xdut.xcore.vref) v(xbench.xdut.xcore.fs)

.control
* KLU would be about a quarter faster, but it stopped at ff_hot with a time step too small at an
* ADC reset edge, and on the planted CMFB fault at tt, so the start-up keeps the sparse solver.
* Newton in the power-up's first 300 us takes most of the time, whatever the step. A maximum
* step of 2.5 us or 10 us gives the same figures as 5 us.
tran 2u 5m 0 5u uic
set wr_singlescale
set wr_vecnames
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata startup.dat ocm gcm vref idd supply fs
.endc
.end

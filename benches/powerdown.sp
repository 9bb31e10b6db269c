atrial-front power-down: PD held through power-up, then a PD pulse from the settled state

.include fixtures.spice
.include ../cells/af_preamp.spice

* Run 1 holds PD from the start of the ramp to tpd_fall. Run 2 powers up with PD low,
* raises it at tpd_rise and drops it 10 ms later. PDIN is PD inverted.
.param tpd_rise = 0
.param tpd_fall = 4m
VDD VDD 0 PWL(0 0 100u {vdd})
VA VA 0 PWL(0 0 100u {vdd})
VBODY BODY 0 PWL(0 0 100u 0.9)
VPDIN PDIN 0 PWL(0 {vdd} {tpd_rise} {vdd} {tpd_rise + 10n} 0 {tpd_fall} 0 {tpd_fall + 10n} {vdd})
XPD VDD PDIN PD af_pd_driver
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN PD af_bench_pd

.save v(outp) v(outn) v(vdd) v(pd) v.xbench.vidd#branch v(xbench.xdut.xcore.gp) v(xbench.xdut.xcore.gn)
+ v(xbench.xdut.xcore.vref) v(xbench.xdut.xcore.fs)

.control
set wr_singlescale
set wr_vecnames

* PD high through power-up, falling at 4 ms
tran 2u 8m 0 5u uic
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let pd = v(pd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata powerdown_up.dat ocm gcm vref idd pd fs supply

* PD from 5 ms to 15 ms after a normal power-up
alterparam tpd_rise = 5m
alterparam tpd_fall = 15m
reset
tran 2u 19m 0 5u uic
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let vref = v(xbench.xdut.xcore.vref)
let idd = i(v.xbench.vidd)
let pd = v(pd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata powerdown_pulse.dat ocm gcm vref idd pd fs supply
.endc
.end

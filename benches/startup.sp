atrial-front operating point, then power-up from 0 V

.include fixtures.spice
.include ../cells/af_preamp.spice

* steady for the operating point; the control block turns it into a ramp from 0 V
VDD VDD 0 dc {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 4 ms power-up, the way the circuit finds it.
optran 1 0 0 2u 4m 100u
op
let vocm_v = (v(outp) + v(outn)) / 2
let gate_offset_mv = 1000 * ((v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2 - vocm_v)
let vref_v = v(xbench.xdut.xcore.vref)
let idd_op_ua = 1e6 * i(v.xbench.vidd)
let vout_dm_mv = 1000 * (v(outp) - v(outn))
print vocm_v gate_offset_mv vref_v idd_op_ua vout_dm_mv

let vsup = v(va)
alter @vdd[pwl] = [ 0 0 100u $&vsup ]
tran 2u 5m 0 5u
set wr_singlescale
set wr_vecnames
let ocm = (v(outp) + v(outn)) / 2
let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
let idd = i(v.xbench.vidd)
let supply = v(vdd)
let fs = v(xbench.xdut.xcore.fs)
wrdata startup.dat ocm gcm idd supply fs
.endc
.end

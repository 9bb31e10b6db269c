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
.save @m.xbench.xdut.xcore.xsettle.xmrd_1.msky130_fd_pr__pfet_01v8[id]
+ @m.xbench.xdut.xcore.xsettle.xmnc.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbench.xdut.xcore.xsettle.xmnc.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xbench.xdut.xcore.xsettle.xmrk_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbench.xdut.xcore.xsettle.xmrk_1.msky130_fd_pr__nfet_01v8[gds]
+ v(xbench.xdut.xcore.xsettle.core_ok) v(xbench.xdut.xcore.xsettle.stage_ok)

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

* supply-good replicas' trip margins at full supply, share of each trip level.
* MRD's current stands for MRA's (same stack, same gate) and, by 10/9, for MRE with MRE2
* before the trip, so the mismatch of MRE's and MRA's own units is not in these figures.
* MRK's stack has MRK2 in series once tripped, so by 13/12 it gives the sink before the trip.
* Both sinks are read with their drain near VDD, so each is taken back along its own gds to
* half the supply, near where the inverter after it switches.
let last = length(time) - 1
set settle = xbench.xdut.xcore.xsettle
let top = v(vdd)[last]
let gate_na = 1e9 * abs(@m.{$settle}.xmrd_1.msky130_fd_pr__pfet_01v8[id][last])
let core_sink_na = 1e9 * (abs(@m.{$settle}.xmnc.msky130_fd_pr__nfet_01v8_lvt[id][last])
+ - @m.{$settle}.xmnc.msky130_fd_pr__nfet_01v8_lvt[gds][last] * (v({$settle}.core_ok)[last] - top / 2))
let stage_sink_na = 1e9 * (abs(@m.{$settle}.xmrk_1.msky130_fd_pr__nfet_01v8[id][last])
+ - @m.{$settle}.xmrk_1.msky130_fd_pr__nfet_01v8[gds][last] * (v({$settle}.stage_ok)[last] - top / 2))
let core_trip_na = gate_na * 10 / 9
let stage_trip_na = stage_sink_na * 13 / 12
let replica_core_margin_pct = 100 * (core_trip_na - core_sink_na) / core_trip_na
let replica_stage_margin_pct = 100 * (gate_na - stage_trip_na) / stage_trip_na
print gate_na core_sink_na stage_sink_na
print replica_core_margin_pct replica_stage_margin_pct
.endc
.end

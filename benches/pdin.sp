atrial-front PD input stage alone: its two thresholds, hysteresis and static current

.include ../cells/af_preamp.spice

* PD held low, raised slowly, held high, lowered slowly, held low again
VDD VDD 0 {vdd}
VPD PD 0 PWL(0 0 0.2m 0 1.2m {vdd} 1.4m {vdd} 2.4m 0 2.6m 0)
XPDIN VDD 0 PD PD_BUF af_pdin
* the power-down gates and inverters of the four leaves that PD_BUF drives, about 1 pF
CL PD_BUF 0 1p

.control
tran 1u 2.6m
let idd = -i(vdd)

* thresholds where the buffered output crosses half the supply; in this block vdd names
* the node, so the supply's value comes from a measure
meas tran supply find v(vdd) at=1m
let half = supply / 2

* A failed measure keeps the value before it, so each starts below zero and is checked.
let pdin_rise_v = -1
let pdin_fall_v = -1
meas tran pdin_rise_v find v(pd) when v(pd_buf)=half rise=1
meas tran pdin_fall_v find v(pd) when v(pd_buf)=half fall=1
meas tran idd_low avg idd from=0.1m to=0.2m
meas tran idd_high avg idd from=1.3m to=1.4m
if pdin_rise_v < 0 or pdin_fall_v < 0
  echo "pdin: the output did not cross half the supply both ways"
  quit 1
end
let pdin_hysteresis_mv = 1000 * (pdin_rise_v - pdin_fall_v)
let pdin_rise_pct = 100 * pdin_rise_v / supply
let pdin_fall_pct = 100 * pdin_fall_v / supply
let pdin_idd_low_pa = 1e12 * idd_low
let pdin_idd_high_pa = 1e12 * idd_high
print pdin_hysteresis_mv
print pdin_rise_pct
print pdin_fall_pct
print pdin_idd_low_pa
print pdin_idd_high_pa
.endc
.end

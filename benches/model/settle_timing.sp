atrial-front model fit: af_settle alone, overload trip and restore timing

* The outputs sit at 0.8 V common mode. At 1 ms their difference steps by VSTEP and stays
* until FS first rises, as the output short would end the overload. SEEN latches that.
VDD VDD 0 {vdd}
XREF VDD IBIAS af_bias_ref
xbias VDD 0 IBIAS IB_OTA_N IB_OTA_P IB_CMFB IB_SET 0 af_bias
VREF VREF 0 0.8
VOCM OCM 0 0.8
VSTEP STEP 0 1.6
VRAMP RAMP 0 PWL(0 0 1 0)
BOD OD 0 V = V(RAMP) + V(STEP) * (time > 1m ? 1 : 0) * (V(SEEN) < 0.5 ? 1 : 0)
BSEEN 0 SEEN I = (V(FS) > {vdd / 2} ? 1u : 0)
CSEEN SEEN 0 1n
RSEEN SEEN 0 1e15
EP OUTP OCM OD 0 0.5
EN OUTN OCM OD 0 -0.5
xsettle VDD 0 IB_SET OCM OUTP OUTN FS FSB VREF 0 af_settle

.control
op
tran 10u 120m 0 50u
let drop = {vdd} - v(xsettle.d)
meas tran fs_rise when v(fs) = {vdd / 2} rise=1
meas tran fs_fall when v(fs) = {vdd / 2} fall=1 from=fs_rise
meas tran drop_trip find drop at=fs_rise
let after = fs_rise + 200u
meas tran drop_kick find drop at=after
meas tran drop_back when drop = drop_trip fall=1 from=after
print fs_rise fs_fall drop_trip drop_kick drop_back

* the overload comparator's threshold, from a slow ramp with the step held off
alter @vstep[dc] = 0
alter @vramp[pwl] = [ 0 0 20m 1.8 ]
tran 10u 20m 0 20u
meas tran trip_v find v(od) when v(xsettle.y) = {vdd / 2} rise=1
print trip_v
.endc
.end

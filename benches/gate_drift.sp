atrial-front gates against VREF after a lasting body step and after slow supply ramps

.include fixtures.spice
.include ../cells/af_preamp.spice

* body = body_share * VDD + body_fixed while the supply ramps, then a step
.param ramp=100u body_share=0 body_fixed=0.9 body_step=0.5 step_at=5m sine_at=80m
VDD VDD 0 PWL(0 0 {ramp} {vdd})
VBODY BODY 0 PWL(0 0 {ramp} {body_share * vdd + body_fixed} {step_at} {body_share * vdd + body_fixed}
+ {step_at + 10u} {body_share * vdd + body_fixed + body_step})
VSP CP BODY SIN(0 2m 20 {sine_at})
VSN CN BODY SIN(0 -2m 20 {sine_at})
* Plain 2 pF loads stand in for the ADC: no figure here is read at its sampling instants, and
* its clock would force short steps through runs of 150 ms to 220 ms.
XBENCH VDD CP CN OUTP OUTN af_bench_plain

.save v(outp) v(outn) v(vdd) v(xbench.xdut.xcore.gp) v(xbench.xdut.xcore.gn)
+ v(xbench.xdut.xcore.vref) v(xbench.xdut.xcore.fs)

.control
set wr_singlescale
set wr_vecnames

* body step at 1.8 V as in the recover bench, then 30 ms and 100 ms ramps with the body at half the supply
set cases = ( body_step ramp_30ms ramp_100ms )
compose ramps values 100e-6 30e-3 100e-3
compose shares values 0 0.5 0.5
compose fixed values 0.9 0 0
compose steps values 0.5 0 0
compose step_times values 5e-3 40e-3 110e-3
compose sine_starts values 80e-3 50e-3 120e-3
let k = 0
foreach case $cases
  let value = ramps[k]
  alterparam ramp = $&value
  let value = shares[k]
  alterparam body_share = $&value
  let value = fixed[k]
  alterparam body_fixed = $&value
  let value = steps[k]
  alterparam body_step = $&value
  let value = step_times[k]
  alterparam step_at = $&value
  let value = sine_starts[k]
  alterparam sine_at = $&value
  let stop = sine_starts[k] + 100e-3
  reset
  tran 10u $&stop 0 50u uic
  let vdm = v(outp) - v(outn)
  let ocm = (v(outp) + v(outn)) / 2
  let gcm = (v(xbench.xdut.xcore.gp) + v(xbench.xdut.xcore.gn)) / 2
  let vref = v(xbench.xdut.xcore.vref)
  let fs = v(xbench.xdut.xcore.fs)
  let supply = v(vdd)
  wrdata drift_{$case}.dat vdm ocm gcm vref fs supply
  let k = k + 1
end
.endc
.end

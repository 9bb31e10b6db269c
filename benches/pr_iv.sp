atrial-front pseudo-resistor stack and gate reset switch at three gmin values, af_fbnet alone with FS low

VDD VDD 0 {vdd}
VREF VREF 0 0.8
VFS FS 0 0
VFSB FSB 0 {vdd}
VIN INP 0 0.9
VOUT OUTN 0 0.8
VOTHER OUTP 0 0.8
VGN GN 0 0.8
* the gate of the positive side, biased about the output common mode
VGP GP CM dc 0 ac 1
VCM CM 0 0.8
xfb VDD 0 INP INP GP GN OUTP OUTN VREF FS FSB af_fbnet

.control
* The stack's current returns through VOUT alone and the switch's through VREF alone
* (its drain junction included, as the switch's well is VREF). The other gate, the other stack
* and the output short sit at fixed voltages, so each resistance is read apart.
* A dc sweep's slope drowns in the solver's tolerance above 100 TOhm, so each resistance is the
* real part of the admittance from an ac point at 1 uHz, at 0 V and +-100 mV on the gate.
* Below 70 C the stack's elements pass 100 TOhm each and Newton fails at the lower gmin values.
* ngspice then takes the operating point from its transient fallback, which leaves the middle
* nodes a few mV off the outer ones, and the stack's figure there can move by a factor of three.
foreach g 12 15 18
  option gmin=1e-$g

  alter @vgp[dc] = 0
  ac lin 1 1u 1u
  let r_tohm = 1e-12 / real(i(vout))
  let sw_tohm = 1e-12 / real(i(vref))
  echo r0_g{$g}_tohm = $&r_tohm
  echo sw_r0_g{$g}_tohm = $&sw_tohm
  set r0_g$g = $&r_tohm
  set sw_r0_g$g = $&sw_tohm

  alter @vgp[dc] = 0.1
  ac lin 1 1u 1u
  let r_tohm = 1e-12 / real(i(vout))
  let sw_tohm = 1e-12 / real(i(vref))
  echo rp_g{$g}_tohm = $&r_tohm
  echo sw_rp_g{$g}_tohm = $&sw_tohm

  alter @vgp[dc] = -0.1
  ac lin 1 1u 1u
  let r_tohm = 1e-12 / real(i(vout))
  let sw_tohm = 1e-12 / real(i(vref))
  echo rn_g{$g}_tohm = $&r_tohm
  echo sw_rn_g{$g}_tohm = $&sw_tohm
end

* how far gmin 1e-15 (the configuration's) moves each from gmin 1e-18
let pr_gmin_pct = 100 * abs($r0_g15 / $r0_g18 - 1)
let sw_gmin_pct = 100 * abs($sw_r0_g15 / $sw_r0_g18 - 1)
print pr_gmin_pct sw_gmin_pct
.endc
.end

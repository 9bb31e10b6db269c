atrial-front pseudo-resistor I-V at three gmin values, af_fbnet alone with FS low

VDD VDD 0 {vdd}
VREF VREF 0 0.8
VFS FS 0 0
VFSB FSB 0 {vdd}
VIN INP 0 0.9
VOUT OUTN 0 0.8
VOTHER OUTP 0 0.8
VGN GN 0 0.8
* the gate of the positive side, swept about the output common mode; its current is the PR's
* together with the reset switch's and the junctions' leakage, all that holds the gate
VGP GP OUTN 0
xfb VDD 0 INP INP GP GN OUTP OUTN VREF FS FSB af_fbnet

.control
* resistance at 0 V and at +-100 mV, from the slope of the current, at each gmin
option gmin=1e-12
dc vgp -0.2 0.2 0.002
let r = deriv(v(gp)) / deriv(-i(vgp))
meas dc r0_g12 find r at=0
meas dc rp_g12 find r at=0.1
meas dc rn_g12 find r at=-0.1
let r0_g12_tohm = r0_g12 / 1e12
let rp_g12_tohm = rp_g12 / 1e12
let rn_g12_tohm = rn_g12 / 1e12
print r0_g12_tohm rp_g12_tohm rn_g12_tohm
option gmin=1e-15
dc vgp -0.2 0.2 0.002
let r = deriv(v(gp)) / deriv(-i(vgp))
meas dc r0_g15 find r at=0
meas dc rp_g15 find r at=0.1
meas dc rn_g15 find r at=-0.1
let r0_g15_tohm = r0_g15 / 1e12
let rp_g15_tohm = rp_g15 / 1e12
let rn_g15_tohm = rn_g15 / 1e12
print r0_g15_tohm rp_g15_tohm rn_g15_tohm
option gmin=1e-18
dc vgp -0.2 0.2 0.002
let r = deriv(v(gp)) / deriv(-i(vgp))
meas dc r0_g18 find r at=0
meas dc rp_g18 find r at=0.1
meas dc rn_g18 find r at=-0.1
let r0_g18_tohm = r0_g18 / 1e12
let rp_g18_tohm = rp_g18 / 1e12
let rn_g18_tohm = rn_g18 / 1e12
print r0_g18_tohm rp_g18_tohm rn_g18_tohm
* how far gmin 1e-15 (the configuration's) moves the stack from gmin 1e-18
let pr_gmin_pct = 100 * abs(dc2.r0_g15 / dc3.r0_g18 - 1)
print pr_gmin_pct
.endc
.end

atrial-front reference loop, double injection between af_vref's error amplifier and its mirror gates

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN OUTP OUTN O1P O1N O1P O1N XP YP HOLDP HOLDN af_bench_core

* probe: the error amplifier output XP drives the mirror gates YP
VINJP YP XP dc 0 ac 1
IINJP 0 YP dc 0 ac 0

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
* FS low: 1.2 ms into the power-up. FS high: 0.3 ms into it, 0.2 ms after the supply
* ramp ends, while the gates sit on VREF.
set wr_singlescale
set wr_vecnames

optran 0 0 0 2u 1.2m 0
ac dec 20 1 1g
wrdata low_v.dat v(xp) v(yp) i(vinjp)
* FS from its inverter's gate, as the ac plot holds no operating point
let fs_low_v = @m.xbench.xcore.xsettle.xmn5.msky130_fd_pr__nfet_01v8[vgs]
print fs_low_v
if fs_low_v > 0.2
  echo "stb_vref: FS is not low 1.2 ms into the power-up"
  quit 1
end
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 1 1g
wrdata low_i.dat v(xp) v(yp) i(vinjp)

optran 0 0 0 2u 300u 0
alter @vinjp[acmag] = 1
alter @iinjp[acmag] = 0
ac dec 20 1 1g
wrdata high_v.dat v(xp) v(yp) i(vinjp)
let fs_high_v = @m.xbench.xcore.xsettle.xmn5.msky130_fd_pr__nfet_01v8[vgs]
print fs_high_v
if fs_high_v < 1.5
  echo "stb_vref: FS is not high 0.3 ms into the power-up"
  quit 1
end
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 1 1g
wrdata high_i.dat v(xp) v(yp) i(vinjp)
.endc
.end

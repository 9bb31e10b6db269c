atrial-front reference loop, double injection between af_vref's error amplifier and its mirror gates

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN OUTP OUTN O1P O1N O1P O1N XP YP HOLDP HOLDN af_bench_core

* probe: the error amplifier output XP drives the mirror gates YP
VINJP YP XP dc 0 ac 1
IINJP 0 YP dc 0 ac 0

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a power-up, the way the circuit finds it.
* A second power-up in one session finds no state, so each further run starts from reset.
* FS low: 2 ms after the supply ramp. FS high: 0.25 ms after it, while the gates sit on VREF.
set wr_singlescale
set wr_vecnames

optran 1 0 0 2u 2m 100u
op
let fs_low_v = v(xbench.xcore.fs)
print fs_low_v
if fs_low_v > 0.2
  echo "stb_vref: FS is not low 2 ms after power-up"
  quit 1
end
reset
optran 1 0 0 2u 2m 100u
ac dec 20 1 1g
wrdata low_v.dat v(xp) v(yp) i(vinjp)
reset
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
optran 1 0 0 2u 2m 100u
ac dec 20 1 1g
wrdata low_i.dat v(xp) v(yp) i(vinjp)

reset
optran 1 0 0 2u 250u 100u
op
let fs_high_v = v(xbench.xcore.fs)
print fs_high_v
if fs_high_v < 1.5
  echo "stb_vref: FS is not high 0.25 ms after power-up"
  quit 1
end
reset
optran 1 0 0 2u 250u 100u
ac dec 20 1 1g
wrdata high_v.dat v(xp) v(yp) i(vinjp)
reset
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
optran 1 0 0 2u 250u 100u
ac dec 20 1 1g
wrdata high_i.dat v(xp) v(yp) i(vinjp)
.endc
.end

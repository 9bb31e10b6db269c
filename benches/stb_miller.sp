atrial-front outer Miller loop, double injection between the Miller branch and the stage-1 output

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN OUTP OUTN YP YN XP XN VLOOP VLOOP HOLDP HOLDN af_bench_core

* probes: Miller branch end XP/XN drives the stage-1 output YP/YN
VINJP YP XP dc 0 ac 1
VINJN YN XN dc 0 ac -1
IINJP 0 YP dc 0 ac 0
IINJN 0 YN dc 0 ac 0

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
set wr_singlescale
set wr_vecnames
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
ac dec 20 0.1 100meg
* FS from its inverter's gate, as the ac plot holds no operating point
let fs_v = @m.xbench.xcore.xsettle.xmn5.msky130_fd_pr__nfet_01v8[vgs]
if fs_v > 0.2
  echo "stb_miller: FS is not low at the operating point"
  quit 1
end
wrdata miller_v.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 0.1 100meg
wrdata miller_i.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
.endc
.end

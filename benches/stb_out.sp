atrial-front differential and common-mode loops, double injection at the OTA output break

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN XP XN YP YN O1P O1N O1P O1N VLOOP VLOOP HOLDP HOLDN af_bench_core

* probes: drive side XP/XN, load side YP/YN
VINJP YP XP dc 0 ac 1
VINJN YN XN dc 0 ac -1
IINJP 0 YP dc 0 ac 0
IINJN 0 YN dc 0 ac 0

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 2 ms power-up, the way the circuit finds it.
* A second power-up in one session finds no state, so each further run starts from reset.
set wr_singlescale
set wr_vecnames

* differential: antiphase
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
optran 1 0 0 2u 2m 100u
ac dec 20 0.1 100meg
wrdata dm_v.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
reset
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
optran 1 0 0 2u 2m 100u
ac dec 20 0.1 100meg
wrdata dm_i.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)

* common mode: in phase
reset
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
optran 1 0 0 2u 2m 100u
ac dec 20 0.1 100meg
wrdata cm_v.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
reset
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
optran 1 0 0 2u 2m 100u
ac dec 20 0.1 100meg
wrdata cm_i.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
.endc
.end

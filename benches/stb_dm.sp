atrial-front differential loop, double injection at the OTA output break, in antiphase

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice
.include stb_loop.spice

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
set wr_singlescale
set wr_vecnames

* voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
ac dec 20 0.1 100meg
* FS from its inverter's gate, as the ac plot holds no operating point
let fs_v = @m.xbench.xcore.xsettle.xmn5.msky130_fd_pr__nfet_01v8[vgs]
if fs_v > 0.2
  echo "stb_dm: FS is not low at the operating point"
  quit 1
end
wrdata dm_v.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)

* current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 20 0.1 100meg
wrdata dm_i.dat v(xp) v(xn) v(yp) v(yn) i(vinjp) i(vinjn)
.endc
.end

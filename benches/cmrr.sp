atrial-front CMRR at 50 Hz, differential then common-mode drive

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP dc 0 ac 0
VSP CP BODY dc 0 ac 0.5
VSN CN BODY dc 0 ac -0.5
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
ac lin 1 50 50
let differential = mag(v(outp) - v(outn))
* FS from its inverter's gate, as the ac plot holds no operating point
let fs_v = @m.xbench.xdut.xcore.xsettle.xmn5.msky130_fd_pr__nfet_01v8[vgs]
if fs_v > 0.2
  echo "cmrr: FS is not low at the operating point"
  quit 1
end
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let common = mag(v(outp) - v(outn))
let cmrr_50hz_db = db(ac1.differential / common)
let gain_dm_db = db(ac1.differential)
print cmrr_50hz_db gain_dm_db
.endc
.end

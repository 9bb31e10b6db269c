atrial-front saturation margin of the reference and bias current sources, and VREF over the supply range

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
* margin of one device, |vds| - |vdsat| in mV
define margin(vds, vdsat) 1000 * (abs(vds) - abs(vdsat))
set vref = xbench.xdut.xcore.xvref
set bias = xbench.xdut.xcore.xbias
set pch = msky130_fd_pr__pfet_01v8
set pcl = msky130_fd_pr__pfet_01v8_lvt
set nch = msky130_fd_pr__nfet_01v8

* The whole preamplifier at each end of the supply range, at the corner's process and temperature.
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each operating point comes from a 1.2 ms power-up from a discharged circuit (Newton
* skipped), the supplies and body rising along the ramp of operating_point.spice, whose
* parameters follow vdd after the reset. Parallel copies share their nodes,
* so the first copy of each stands for all. A source built of units in series saturates when
* its drain-side unit does, and extra drain voltage falls across that unit alone, so the
* drain-side unit's margin (the _1 unit) is the margin of the whole source.
set tag = lo
foreach supply 1.7 1.9
  alterparam vdd = $supply
  reset
  optran 0 0 0 2u 1.2m 0
  op

  let vref_now = v(xbench.xdut.xcore.vref)
  echo vref_{$tag}_v = $&vref_now

  * af_vref
  let vref_mp1 = margin(@m.{$vref}.xmp1_1.{$pch}[vds], @m.{$vref}.xmp1_1.{$pch}[vdsat])
  let vref_mp2 = margin(@m.{$vref}.xmp2_1.{$pch}[vds], @m.{$vref}.xmp2_1.{$pch}[vdsat])
  let vref_mp3 = margin(@m.{$vref}.xmp3_1.{$pch}[vds], @m.{$vref}.xmp3_1.{$pch}[vdsat])
  let vref_mp4 = margin(@m.{$vref}.xmp4_1.{$pch}[vds], @m.{$vref}.xmp4_1.{$pch}[vdsat])
  let vref_mp5 = margin(@m.{$vref}.xmp5_1.{$pch}[vds], @m.{$vref}.xmp5_1.{$pch}[vdsat])
  let vref_mt = margin(@m.{$vref}.xmt.{$nch}[vds], @m.{$vref}.xmt.{$nch}[vdsat])

  * af_bias
  let bias_mnu1 = margin(@m.{$bias}.xmnu1_1_1.{$nch}[vds], @m.{$bias}.xmnu1_1_1.{$nch}[vdsat])
  let bias_mn1 = margin(@m.{$bias}.xmn1.{$nch}[vds], @m.{$bias}.xmn1.{$nch}[vdsat])
  let bias_mnu5 = margin(@m.{$bias}.xmnu5_1_1.{$nch}[vds], @m.{$bias}.xmnu5_1_1.{$nch}[vdsat])
  let bias_mn2 = margin(@m.{$bias}.xmn2.{$nch}[vds], @m.{$bias}.xmn2.{$nch}[vdsat])
  let bias_mnu7 = margin(@m.{$bias}.xmnu7_1.{$nch}[vds], @m.{$bias}.xmnu7_1.{$nch}[vdsat])
  let bias_mn3 = margin(@m.{$bias}.xmn3.{$nch}[vds], @m.{$bias}.xmn3.{$nch}[vdsat])
  let bias_mpu8 = margin(@m.{$bias}.xmpu8_1_1.{$pcl}[vds], @m.{$bias}.xmpu8_1_1.{$pcl}[vdsat])
  let bias_mp1 = margin(@m.{$bias}.xmp1.{$pcl}[vds], @m.{$bias}.xmp1.{$pcl}[vdsat])
  let bias_mpu13 = margin(@m.{$bias}.xmpu13_1_1.{$pcl}[vds], @m.{$bias}.xmpu13_1_1.{$pcl}[vdsat])
  let bias_mp2 = margin(@m.{$bias}.xmp2.{$pcl}[vds], @m.{$bias}.xmp2.{$pcl}[vdsat])
  let bias_mpu23 = margin(@m.{$bias}.xmpu23_1_1.{$pcl}[vds], @m.{$bias}.xmpu23_1_1.{$pcl}[vdsat])
  let bias_mp3 = margin(@m.{$bias}.xmp3.{$pcl}[vds], @m.{$bias}.xmp3.{$pcl}[vdsat])
  let bias_mpu33 = margin(@m.{$bias}.xmpu33_1.{$pcl}[vds], @m.{$bias}.xmpu33_1.{$pcl}[vdsat])
  let bias_mp4 = margin(@m.{$bias}.xmp4.{$pcl}[vds], @m.{$bias}.xmp4.{$pcl}[vdsat])

  let least = 1e6
  foreach device vref_mp1 vref_mp2 vref_mp3 vref_mp4 vref_mp5 vref_mt bias_mnu1 bias_mn1 bias_mnu5 bias_mn2 bias_mnu7 bias_mn3 bias_mpu8 bias_mp1 bias_mpu13 bias_mp2 bias_mpu23 bias_mp3 bias_mpu33 bias_mp4
    let value = $device
    echo {$device}_{$tag}_mv = $&value
    if value < least
      let least = value
    end
  end
  set least_{$tag} = $&least
  set vref_at_{$tag} = $&vref_now
  set tag = hi
end

* least margin over both supplies, and VREF's line change
let headroom_min_mv = $least_lo
let other = $least_hi
if other < headroom_min_mv
  let headroom_min_mv = other
end
let vref_line_mv = 1000 * ($vref_at_hi - $vref_at_lo)
print headroom_min_mv vref_line_mv
.endc
.end

atrial-front input-referred noise with the electrode model in place

.include fixtures.spice
.include operating_point.spice
.include ../cells/af_preamp.spice

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY dc 0 ac 1
VSN CN BODY dc 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

* Zero-bias thermal noise of the pseudo-resistor stacks and the off reset switches.
* The kit's MOS models give no channel noise at zero drain current, so .noise alone
* leaves these devices silent. Each 1 ohm resistor makes 4kT/(1 ohm) at the run's
* temperature, and its G element scales that to 4kT/R across the device, with R read
* from the same run's operating point in the control block. The resistors carry no
* current, so the operating point is that of the preamplifier alone.
RZSP ZSP 0 1
RZSN ZSN 0 1
RZWP ZWP 0 1
RZWN ZWN 0 1
RZWO ZWO 0 1
GSTACKP xbench.xdut.xcore.gp outn ZSP 0 0
GSTACKN xbench.xdut.xcore.gn outp ZSN 0 0
GSWITCHP xbench.xdut.xcore.gp xbench.xdut.xcore.vref ZWP 0 0
GSWITCHN xbench.xdut.xcore.gn xbench.xdut.xcore.vref ZWN 0 0
GSHORT outp outn ZWO 0 0

* keep the default sparse solver: KLU breaks .noise
.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
* FS falls by about 0.66 ms at every corner and in every mismatch sample.
optran 0 0 0 2u 1.2m 0

* small-signal resistance of each stack and switch at the operating point
op
set fbnet = xbench.xdut.xcore.xfbnet
set pch = msky130_fd_pr__pfet_01v8
set pcl = msky130_fd_pr__pfet_01v8_lvt
set ncl = msky130_fd_pr__nfet_01v8_lvt
* Each element device has gate, source and well on its middle node, so its drain
* junction sits beside its channel. Sixteen devices make each stack.
let r_stack_p = 0
let r_stack_n = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let r_stack_p = r_stack_p + 1 / (abs(@m.{$fbnet}.xmrp{$k}.{$pch}[gds]) + abs(@m.{$fbnet}.xmrp{$k}.{$pch}[gbd]))
  let r_stack_n = r_stack_n + 1 / (abs(@m.{$fbnet}.xmrn{$k}.{$pch}[gds]) + abs(@m.{$fbnet}.xmrn{$k}.{$pch}[gbd]))
end
* the gate switches have their well on VREF, their source
let r_switch_p = 1 / (abs(@m.{$fbnet}.xmsp.{$pcl}[gds]) + abs(@m.{$fbnet}.xmsp.{$pcl}[gbd]))
let r_switch_n = 1 / (abs(@m.{$fbnet}.xmsn.{$pcl}[gds]) + abs(@m.{$fbnet}.xmsn.{$pcl}[gbd]))
* the output short's junctions face the rails, so only its channels lie across it
let r_short = 1 / (abs(@m.{$fbnet}.xmon.{$ncl}[gds]) + abs(@m.{$fbnet}.xmop.{$pcl}[gds]))
let fs_v = v(xbench.xdut.xcore.fs)
let vref_v = v(xbench.xdut.xcore.vref)
let vocm_op_v = (v(outp) + v(outn)) / 2
let vout_dm_mv = 1000 * (v(outp) - v(outn))
let r_stack_p_tohm = r_stack_p / 1e12
let r_stack_n_tohm = r_stack_n / 1e12
let r_switch_p_tohm = r_switch_p / 1e12
let r_switch_n_tohm = r_switch_n / 1e12
let r_short_tohm = r_short / 1e12
print fs_v vref_v vocm_op_v vout_dm_mv
print r_stack_p_tohm r_stack_n_tohm r_switch_p_tohm r_switch_n_tohm r_short_tohm
if fs_v > 0.2
  echo "noise: FS is not low at the operating point"
  quit 1
end

* Gate offset at DC, from the balance at each gate. The power-up leaves the gates where FS
* released them, and they reach their DC point only over minutes, through the stacks and
* the off switches. Newton does not converge here, so each gate takes one Newton step of
* its own from the operating point: the net DC current into it, over the conductance of
* its stack and switch above. The stack's middle nodes are still settling at the end of
* the power-up, so its DC current is its voltage over its resistance. The switch has no
* inner node, so its current is read as it stands, drain current less drain junction
* current, and a leak in it shows. Nothing else passes DC into a gate: the kit's FET models
* carry no gate current (igcmod = igbmod = 0) and Cin, Cf and the wires are capacitors.
let vgp = v(xbench.xdut.xcore.gp)
let vgn = v(xbench.xdut.xcore.gn)
let i_gate_p = (v(outn) - vgp) / r_stack_p + @m.{$fbnet}.xmsp.{$pcl}[id] - @m.{$fbnet}.xmsp.{$pcl}[ibd]
let i_gate_n = (v(outp) - vgn) / r_stack_n + @m.{$fbnet}.xmsn.{$pcl}[id] - @m.{$fbnet}.xmsn.{$pcl}[ibd]
let gate_p_dc = vgp + i_gate_p / (1 / r_stack_p + 1 / r_switch_p)
let gate_n_dc = vgn + i_gate_n / (1 / r_stack_n + 1 / r_switch_n)
let gate_offset_mv = 1000 * ((gate_p_dc + gate_n_dc) / 2 - vocm_op_v)
let gate_offset_powerup_mv = 1000 * ((vgp + vgn) / 2 - vocm_op_v)
let i_gate_p_aa = i_gate_p * 1e18
let i_gate_n_aa = i_gate_n * 1e18
print i_gate_p_aa i_gate_n_aa gate_offset_mv gate_offset_powerup_mv

* Zero-bias terms at the resistances above. Their contributions come out of the same run
* by name, so the kit's models alone are the rest of the total.
let g_stack_p = 1 / sqrt(r_stack_p)
let g_stack_n = 1 / sqrt(r_stack_n)
let g_switch_p = 1 / sqrt(r_switch_p)
let g_switch_n = 1 / sqrt(r_switch_n)
let g_short = 1 / sqrt(r_short)
alter @gstackp[gain] = $&g_stack_p
alter @gstackn[gain] = $&g_stack_n
alter @gswitchp[gain] = $&g_switch_p
alter @gswitchn[gain] = $&g_switch_n
alter @gshort[gain] = $&g_short
noise v(outp, outn) vsp dec 50 0.5 100 1
let vn_in_uvrms = inoise_total * 1e6
let vn_out_uvrms = onoise_total * 1e6
let zero_bias_sq = inoise_total_rzsp^2 + inoise_total_rzsn^2 + inoise_total_rzwp^2 + inoise_total_rzwn^2 + inoise_total_rzwo^2
if zero_bias_sq = 0
  echo "noise: the zero-bias terms made no noise"
  quit 1
end
let vn_in_zero_bias_uvrms = sqrt(zero_bias_sq) * 1e6
let vn_in_kit_uvrms = sqrt(inoise_total^2 - zero_bias_sq) * 1e6
print vn_in_uvrms vn_out_uvrms vn_in_zero_bias_uvrms vn_in_kit_uvrms
print all > noise_contributions.txt
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end

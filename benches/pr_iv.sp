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
VGP GP CM 0
VCM CM 0 0.8
xfb VDD 0 INP INP GP GN OUTP OUTN VREF FS FSB 0 af_fbnet

.control
* A dc sweep's slope drowns in the solver's tolerance above 100 TOhm, so each resistance is the
* small-signal one at an operating point with the gate at 0 V and +-100 mV from the output:
* the sum over the stack's sixteen devices of 1 / (gds + gbd), as each device's drain junction
* lies beside its channel, and the same for the switch, whose well is VREF, its source.
set pch = msky130_fd_pr__pfet_01v8
set pcl = msky130_fd_pr__pfet_01v8_lvt

* Below 70 C the elements pass 100 TOhm each and their femtoampere currents lie far under the
* default tolerances, so Newton can stop with the middle nodes hundreds of mV off. Each
* operating point is checked: every middle node must lie between the gate and the output
* within 20 mV. A point that fails is solved again with tight tolerances, which ngspice meets
* through its transient fallback. Tight tolerances are not the default, as at ff_hot that
* fallback is the worse solution.
foreach g 15 18 21
  option gmin=1e-$g
  foreach bias 0 0.1 -0.1
    if $bias > 0.05
      set label = rp
    else
      if $bias < -0.05
        set label = rn
      else
        set label = r0
      end
    end
    alter @vgp[dc] = $bias

    foreach tight 0 1
      if $tight = 0
        option reltol=1e-3 vntol=1e-6 abstol=1e-12
      else
        option reltol=1e-6 vntol=1e-12 abstol=1e-18
      end
      op
      let low = v(gp) - 20e-3
      let high = v(gp) + 20e-3
      if v(outn) < v(gp)
        let low = v(outn) - 20e-3
      else
        let high = v(outn) + 20e-3
      end
      let stray = 0
      foreach node rp1 xp1 rp2 xp2 rp3 xp3 rp4 xp4 rp5 xp5 rp6 xp6 rp7 xp7 rp8
        if v(xfb.$node) < low
          let stray = 1
        end
        if v(xfb.$node) > high
          let stray = 1
        end
      end
      if stray = 0
        break
      end
    end
    if stray = 1
      echo "pr_iv: the stack's middle nodes leave the span of its ends at gmin 1e-$g, $bias V"
      quit 1
    end

    let r_stack = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let r_stack = r_stack + 1 / (abs(@m.xfb.xmrp{$k}.{$pch}[gds]) + abs(@m.xfb.xmrp{$k}.{$pch}[gbd]))
    end
    let r_switch = 1 / (abs(@m.xfb.xmsp.{$pcl}[gds]) + abs(@m.xfb.xmsp.{$pcl}[gbd]))
    let r_tohm = r_stack / 1e12
    let sw_tohm = r_switch / 1e12
    echo {$label}_g{$g}_tohm = $&r_tohm
    echo sw_{$label}_g{$g}_tohm = $&sw_tohm
    if $bias = 0
      set r0_g$g = $&r_stack
      set sw_r0_g$g = $&r_switch
    end
  end
end

* how far gmin 1e-18 (the configuration's) moves each from gmin 1e-21
let pr_gmin_pct = 100 * abs($r0_g18 / $r0_g21 - 1)
let sw_gmin_pct = 100 * abs($sw_r0_g18 / $sw_r0_g21 - 1)
print pr_gmin_pct sw_gmin_pct
.endc
.end

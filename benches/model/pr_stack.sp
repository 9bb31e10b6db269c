atrial-front model fit: pseudo-resistor stack I-V, af_fbnet alone with FS low

VDD VDD 0 {vdd}
VREF VREF 0 0.8
VFS FS 0 0
VFSB FSB 0 {vdd}
VIN INP 0 0.9
VOUT OUTN 0 0.8
VOTHER OUTP 0 0.8
VGN GN 0 0.8
VGP GP CM 0
VCM CM 0 0.8
xfb VDD 0 INP INP GP GN OUTP OUTN VREF FS FSB 0 af_fbnet

.control
set pch = msky130_fd_pr__pfet_01v8
set pcl = msky130_fd_pr__pfet_01v8_lvt

* small-signal stack and switch resistance at 0 V, as the pr_iv bench takes them
op
let r_stack = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let r_stack = r_stack + 1 / (abs(@m.xfb.xmrp{$k}.{$pch}[gds]) + abs(@m.xfb.xmrp{$k}.{$pch}[gbd]))
end
let r_switch = 1 / (abs(@m.xfb.xmsp.{$pcl}[gds]) + abs(@m.xfb.xmsp.{$pcl}[gbd]))
print r_stack r_switch

* Large-signal current into the stack at the gate end, the channel and drain junction of
* its first device. The femtoampere currents lie far under the default tolerances, so each
* point is checked as pr_iv does: a middle node outside the span of the ends by more than
* 20 mV gets the point solved again with tight tolerances.
echo "bias current" > pr_stack_iv.txt
foreach bias 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 -0.05 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8
  alter @vgp[dc] = $bias
  foreach tight 0 1
    if $tight = 0
      option reltol=1e-3 vntol=1e-6 abstol=1e-12
    else
      option reltol=1e-6 vntol=1e-12 abstol=1e-20
    end
    op
    let low = v(gp) - 20e-3
    let high = v(outn) + 20e-3
    if v(outn) < v(gp)
      let low = v(outn) - 20e-3
      let high = v(gp) + 20e-3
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
    echo "pr_stack: the stack's middle nodes leave the span of its ends at $bias V"
    quit 1
  end
  let current = abs(@m.xfb.xmrp1.{$pch}[id]) + abs(@m.xfb.xmrp1.{$pch}[ibd])
  if $bias < 0
    let current = -current
  end
  echo "$bias $&current" >> pr_stack_iv.txt
end
.endc
.end

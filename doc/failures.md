# Design failures

Each note gives what went wrong, its cause and the fix. Every run here is made with `signoff sim signoff/atrial_front.toml BENCH --corner C` on the commit named in the note, unless the note says otherwise. From commit f863816 on (so for the runs of commits a72c131, 099be93, d13ea95, 2cf29e2 and every later one), the whole preamplifier is simulated with af_ota from its extracted layout and the other blocks from their schematics; runs of earlier commits are on the schematic alone.

## Gates left at 0.62 V after power-up

The first power-up at tt (startup, commit 3233ef1) released FS with the gates at 0.62 V instead of 0.8 V, so the pair ran 180 mV away from its intended common mode. The reset switches were standard pfet_01v8 devices with 0.8 V of gate drive, and a single device (W/L = 4/0.5, in a scratch deck of that device alone on the kit's models) carried only 75 nA at tt and 9 nA at ss_cold. Charging 100 pF of input capacitance through them took longer than the one-shot. The switches are now pfet_01v8_lvt (W/L = 1/0.5), which pass microamperes at every corner, and the gates reach VREF within a few microseconds.

The same run showed that the standard pfet_01v8 threshold is near 1 V here. The latch-up detector in af_settle compares a pfet against a 10 nA load with about 1 V of drive, so it also became an lvt device.

## Newton cannot find the operating point

With FS low (ac and startup at tt, on the working tree between commits 3233ef1 and 2ed6a9e), every `.op` failed through gmin and source stepping, and ngspice silently fell back to a transient operating point with the supply ramp at 0 V. The gate nodes are held only by the pseudo-resistors, whose current at tt is a few femtoamperes, far below the solver's current tolerance, so Newton steps on the gate voltage diverge. With the gates tied to a source the operating point converged at once. Every bench now takes its operating point from a 4 ms power-up (`optran`), which is how the circuit itself reaches it. The start-up bench holds the supply steady for that step and turns it into a ramp with `alter` before its transient.

## A second power-up in one session finds a dead circuit

The loop benches (stb_dm and stb_cm at tt, commit 2ed6a9e) run the voltage and the current injection one after the other. The second `optran` in an ngspice session returned an operating point with every node near 0 V, so the current run read the loads alone and the loop gain never crossed unity. Each further run now starts with `reset`, which keeps the mismatch draw of the run.

## Phase margin of the outer Miller loop read as -283 deg

The outer Miller loop passes through a capacitor, so its gain rises from DC, peaks in mid band and crosses unity near 3 MHz. In stb_miller at tt, on the working tree just before commit edb4a0a, the margin script took its phase reference at the lowest frequency, where the phase is +90 deg, and wrapped it to -270 deg. It now takes the reference where the loop gain is largest, and a test with a band-pass loop of known margin covers it. The loop read 77 deg at tt (commit edb4a0a).

## Held samples 0.2% away from the output

The sine bench (tran at tt, commit 2ed6a9e) showed held samples up to 0.8 mV away from v(OUTP, OUTN) at the opening instants, with the sign jumping from sample to sample. A smaller ADC switch did not change it. The trapezoidal rule rang at every clock edge with 10 us steps. Gear integration with 5 us steps brings the error to 0.018% at tt (commit 1d4ea0a).

## Start-up bench read the supply current with the wrong sign

The bench printed -12.6 uA (startup at tt, commit 3233ef1), because ngspice's branch current flows from the positive node through the source. The sign was fixed in the deck.

## Thin margin of the outer Miller loop at ss_cold

With a 50 kOhm outer nulling resistor, pm_miller was 62 deg at ss_cold (CI run of commit 9bb2621), 2 deg above its limit. Below 50 kOhm the margin fell further (59 deg with the resistor shorted, in scratch copies of commit 9bb2621). At 200 kOhm the zero moves down to about 35 kHz and the worst margin over the corners is 76 deg, so the resistor is now 200 kOhm.

## Lower corner not found by the ac bench

The ac sweep started at 10 mHz, and the lower -3 dB corner lies near 1 mHz at tt and near 65 uHz at ss_cold, so its measure failed there (CI run of commit 98c6fe6). The sweep now starts at 10 uHz.

With eight elements a side and gmin 1e-18 S, the lower corner at ss_cold fell below 10 uHz, and the measure failed again (the fault run's clean pass, `signoff run signoff/atrial_front.toml --only faults`, commit d453f00, and `make crossings` at ss_passives_low and ff_cold_highv on the same commit). The sweep now starts at 1 nHz, and `signoff sim signoff/atrial_front.toml ac --corner ss_cold` read 3.6 uHz.

## Output common mode spread over 170 mV under mismatch

The first mismatch run of the start-up bench (`signoff sim signoff/atrial_front.toml startup --corner tt --samples 30`, commit 7192119) put the output common mode between 0.685 V and 0.860 V, and 14 of the 30 samples missed the vocm limits. Half the samples never settled, because settling needs the output common mode inside 0.8 V +- 30 mV. Two causes added up. VREF itself spread with a sigma of 32 mV, because af_vref's error amplifier pair was 16 um2 a device and its offset reaches VREF multiplied by R3/R0, about 7, and its mirror and buffer devices were 12 um2 to 16 um2. The common-mode loop added a sigma of 27 mV (the gate offset under mismatch), because its error amplifier was degenerated by 200 kOhm. The loop must absorb the mismatch between the OTA's PMOS tail and its NMOS loads, about 2% of 0.8 uA, and the error voltage it needs for that is the current error divided by the share's transconductance, about 0.6 uS.

Without the degeneration the common-mode sigma fell to 9.5 mV and the loop crosses at 7.5 kHz with 85.7 deg at tt (scratch copy of commit 7192119). With af_bias's mirror units about six times larger as well, it fell to 5.9 mV. The degeneration is gone in commit 83e8dff.

The mismatch run of commit a72c131 (af_vref's and af_bias's units scaled in area; `signoff sim signoff/atrial_front.toml startup --corner tt --samples 30`) still had one sample of 30 outside the limits, at 0.767 V, and that sample never settled. The output common mode spread with a sigma of 14.2 mV. From each sample's printed gate common mode (which sits on VREF), VREF contributed 8.8 mV and the common-mode loop 8.2 mV.

We then ran a threshold sensitivity in scratch decks on the schematic at tt: each transistor's `delvto` was moved by 1 mV or 2 mV in turn, and the shift of VREF (af_vref alone) or of the output common mode less VREF (the whole preamplifier, operating point from the 4 ms power-up) was multiplied by the kit's Vt mismatch for that device's area. In af_vref the PTAT branch's mirror device MP2 led (5.5 mV), as its current error reaches VREF multiplied by about 12, then MP3 (3.6 mV), the error amplifier pair (3.1 mV) and its loads (3.1 mV). In the common-mode loop af_ota's PMOS bias diode M1 and tail M3 led (4.6 mV and 3.7 mV), then af_bias's single NMOS unit MNU7 (2.0 mV) and af_cmfb's loads, tail and pair (1.2 mV to 1.7 mV each).

Three fixes followed (commit 099be93). af_vref's core runs at four times the branch current (1.4 uA) with its resistors split into parallel chains of the same units, so every ratio stays, and with four and 32 PNP units. Its mirror devices keep L = 24 um at 768 um2, the error amplifier pair doubled to 800 um2 and its loads grew to 216 um2. af_cmfb's error amplifier, its loads and its tail grew 4 to 9 times at the same W/L. af_bias's NMOS units became pairs in series at twice the width. The mismatch run on that commit put the output common mode between 0.789 V and 0.814 V (sigma 6.1 mV, 4.2 mV of it from VREF and 5.0 mV from the loop), and every sample settled by 1.5 ms.

The loop's 5.0 mV came mostly from af_ota's PMOS bias diode M1 and its tail M3 (from the threshold sensitivity above), so both went to four times their area at the same W/L, and the stage-2 loads M12 and M13 took the tail's unit (commit d6ef3c0). The same mismatch run on commit d453f00 (`signoff sim signoff/atrial_front.toml startup --corner tt --samples 30 -j3`, af_ota extracted, the other blocks from their schematics) put the output common mode between 0.789 V and 0.814 V with a sigma of 6.2 mV: VREF 4.5 mV and the loop 3.7 mV (the output common mode less VREF, sample by sample). The loop's share fell by a quarter, but the total did not fall (6.1 mV before), as VREF, which this change did not touch, drew 4.5 mV in this run against 4.2 mV. VREF now leads. Every sample settled by 1.5 ms, and FS fell between 407 us and 535 us.

## Reference loop margin lost to the mirror's channel delay

After commit a72c131 stb_vref read 57.5 deg at tt, 57.4 deg at ss_cold and 60.0 deg at ff_hot, below the 60 deg limit (`signoff sim signoff/atrial_front.toml stb_vref --corner C`). Growing the mirror devices to four 12 um units in series for matching made it worse, 53.1 deg at 29 kHz, although the crossover halved. A 48 um channel at 0.35 uA has its transit pole near the crossover. A mirror of the same matching at four times the current needs only half the length, so the core now runs at 1.4 uA with L = 24 um. The margin rose to 79 deg to 80 deg, and to 67.4 deg to 70.6 deg with the larger error amplifier pair and loads (scratch runs on the working tree before commit 099be93).

## Reference moved by its error amplifier's load density

With the error amplifier loads at a quarter of the mirror's current density (W/L = 16/24), N1 sat 115 mV above the mirror gates, and the pair's unequal drain voltages shifted VREF by -6 mV at tt and the output common mode to 0.786 V at ff_hot (same scratch runs). The loads are back at the mirror's current density (W/L = 6/36), which puts N1 on the mirror gates, and VREF returned to 0.800 V.

## Output common mode moved by a stacked bias unit

Stacking only af_bias's MNU7 (two units in series at twice the width, for area) moved the output common mode by -14 mV at tt and -25 mV at ff_hot, because the stack carried several percent less current than the plain units it must match at the same gate voltage and a cascoded drain near 0.2 V. Every NMOS unit of af_bias is now built the same way (commit 099be93), and the output common mode sits at 0.801 V at tt.

## Headroom bench lost its devices

When af_vref's and af_bias's sources became units in series (commit a72c131), headroom stopped with "no such device", as it named the devices of the old netlist. It now reads the drain-side unit of each stack (`_1`), which saturates first and takes every extra millivolt of drain voltage (commit b5c3d57).

## gmin shunted the pseudo-resistors at ss_cold

With gmin 1e-15 S the stack alone read 11,164 TOhm at ss_cold against 37,182 TOhm at gmin 1e-18 S, so the pr_gmin row missed by 70% (pr_iv on commit 868d720). At 0 C each of the sixteen elements is above 2,000 TOhm, and 1e-15 S is about half of its conductance. The configuration now uses gmin 1e-18 S, and pr_iv compares it with 1e-21 S: 0.35% at ss_cold, 0.003% at tt and 0.0004% at ff_hot (`signoff sim signoff/atrial_front.toml pr_iv --corner C`, commit d13ea95).

## Outer Miller margin with af_ota extracted

The first extracted af_ota (commit 59753ad) missed the 60 deg pm_miller limit at two corners, with 54.35 deg and 57.81 deg. Signal spines placed side by side coupled 20 fF to 50 fF across stages and took about 12 deg from the outer Miller loop at ss_cold. The spines now run in a fixed order with a quiet net or a grounded shield between signal nets (commit f863816), the output stage sits beside the passives with the stage outputs' spines nearest the rows (commit edf802a), and the channel tracks are thinner (commit 2cf29e2). Extracted, pm_miller was then 74.2 deg at tt, 69.65 deg at ss_cold and 67.65 deg at ff_hot, against 83.4 deg, 81.9 deg and 76.1 deg on the schematic.

## Overload restore stored 144 mV at the fast, cold, high-supply crossing

`make crossings` on commit d4ed065 gave overload 302 ms (never back within 10 mV) at ff, 1.9 V, 0 C: after the restore the differential output sat at -144 mV. A scratch copy of that run's deck with more nodes saved showed why. While FS was high the shorted outputs and VREF alternated by about 35 mV from one 50 us step to the next, the ringing of the trapezoidal rule on a stiff node, and FS fell inside one such step, which left the gates 3 mV apart. The same deck with Gear integration held both gates within 0.1 mV of each other and of VREF through the release and ended 0.35 mV from its value before the step. The overload, overload_ecg and no_false_restore decks now use Gear, as the sampled benches already did, and the overload bench at every crossing then recovered in 40 ms to 58 ms (`python3 tools/crossings.py -j2 overload`, working tree after commit d4ed065).

## Output common mode left 70 mV high by a body step at sf

`make crossings` on commit d4ed065 gave recover 7000 us at sf (1.8 V, 27 C): after the lasting 0.5 V body step the gates sat at 1.29 V, the OTA's tail had 64 mV left and the common-mode loop lost 70 mV, so the output common mode read 0.870 V and was still 0.842 V at 10 ms (a scratch copy of that run's deck with more nodes saved). The latch-up detector fires only within about 0.5 V of VDD, so FS stayed low; the gates came down only through the reset switches' junctions, at about 2 mV/ms. af_settle now has a comparator of the output common mode against VREF (commit 9ad8034): its pair is 1 to 3 in width, which trips 45 mV to 59 mV above VREF (a DC sweep of af_settle alone in scratch decks at tt, ss, ff, sf and fs), well above the loop's offset under mismatch. In its first cut it charged the one-shot's capacitor at about 30 nA, and a scratch copy of the sf deck with it fired FS 0.15 ms after the step and had the output common mode back at 0.800 V by 3.5 ms.

That first cut broke the overload restore at two crossings (`make crossings` on commit 9ad8034: overload 302 ms at ff_hot_lowv and sf, with 127 mV and 109 mV left at the end). A 50 mV electrode step moves the output common mode for a moment as the output saturates, the comparator fired within 0.2 ms, and since it released as soon as the gates were reset, the capacitor went only just past the Schmitt inverter's threshold and FS was high for 23 us, too short to bring 50 pF gates to VREF. The output then sat at about 130 mV, no longer overloaded, so the overload timer never fired. The comparator now sinks 50 nA from the overload timer's node D instead (commit 60f541c), so a trip lasting about 0.17 ms retriggers FS through MRT and CQ holds it about 12 ms, the same restore as an overload. `python3 tools/crossings.py -j8 overload recover` on the working tree after commit 9ad8034 then gave overload 21 ms to 53 ms and recover 500 us at every crossing.

## Time step too small at the Schmitt inverter's flip

With the comparator in place, sample 4 of the start-up mismatch run stopped at 468 us with "Timestep too small" on a PNP of af_vref, just as the Schmitt inverter began to flip (`signoff sim signoff/atrial_front.toml startup --corner tt`, working tree after commit 2418b77). Nothing in the circuit moved there; the added devices had only changed the mismatch draw. Gear integration stopped at the same point, and raising ngspice's iteration limit per time point (itl4) from 10 to 200 let the run go through. The configuration now sets itl4=200 for every bench, and the 30 samples all settled by 1.5 ms.

## Results table written with its placeholders

`python3 tools/readme_table.py` on the CI run of commit 6d7e61d wrote `{table}` and `{END}` into the README in place of the table: the second half of its header line was a plain string beside an f-string, so nothing in it was filled in. Both halves are f-strings now, and tests/test_readme_table.py checks that a known table lands between the markers and that a README without its end marker fails.

## Open-loop gain read as zero at ff_hot

The model bench's OTA run (ota_open at ff_hot, commit 1a4c883) read an open-loop gain of 1e-15 at 1 mHz, rising as f squared, while the printed operating point looked normal. The pair's devices reported zero gm and zero drain current in the ac analysis: with `optran 1 0 0` the first Newton iteration converged there to a state whose small-signal matrix had the pair off. The same deck also held its operating point with a 1e12 F low-pass on the output offset, which a transient operating point never charges, so at tt the ac was taken 4 ms into a drift. The deck now closes a loop of gain 100 around the OTA with the bench's own sources, takes the operating point from the power-up alone (`optran 0 0 0`) and reads the gain as the output over the gate difference, which that loop leaves exact. The preamplifier noise run of the same bench kept `optran 1 0 0`: with `optran 0 0 0` its power-up stopped at ss_cold with "timestep too small".

## DC transfer sweep took 9 minutes and measured a step response

A `dc` sweep of af_ota in open loop (ota_dc at tt, commit 1a4c883) solves each point afresh. Newton failed at every point and ngspice fell back to a transient operating point, so 201 points took 9 minutes and each "DC" point was the output 4 ms after a step, with a slope of 1,380 against the open-loop gain of 1.9e6. The sweep now runs the OTA inside the bench's loop of gain 100, with VREF from a source, and reads the open-loop curve as the output against the gate difference: plain Newton converges, and 41 points take 37 s.

## Stack current read from the source was the input capacitor's charge

The pseudo-resistor I-V (pr_stack at tt, commit 1a4c883) read 90 pA at every bias, of either sign, from the current of the source on GP. With tight tolerances Newton fails and the transient fallback ends with the 50 pF input capacitor still charging. The current is now that of the stack's first device at the gate end (channel plus drain junction), after the check of the middle nodes that pr_iv uses. It reads 57 fA at 50 mV and 1.7 fA at 800 mV at tt.

## Model distortion 50 dB above the transistors'

The first model put the OTA's DC transfer curve after its poles. Its THD at 10 mV and 10 Hz was -60 dB (model_records at tt, on the working tree after commit 5ddda30), where the transistors give -114 dB (a copy of the thd deck at 10 mV, outside signoff). In a Miller OTA the output stage sits inside the Miller loop, so its compression lowers only the DC gain, and above the dominant pole the gain is set by the input pair and the Miller capacitor. The model now puts the compression in the leak of the dominant node.

## Model never recovered from an electrode step

In the same records run every step from 20 mV to 300 mV left the model's output saturated for the whole 400 ms. The restore fired, but the OTA's dominant state had wound up to the swing during the overload and was still there when FS fell. FS now holds that state at zero, as the output short does to the transistors' Miller node.

## Model missed the distortion at ff_hot

With the stack's I-V fitted as an exponential, the model's THD at 4 mV and 10 Hz was -153 dB at ff_hot (model bench at ff_hot in `make records` on commit 08a8fab), where the transistors give -100.4 dB (thd bench in `make datasheet` on the same commit), mostly third harmonic. At tt the current at the gate end grows when the gate is above the output and levels off below it, as the wells leak to the substrate. At ff_hot it levels off both ways (56 fA at +-0.8 V against 82 fA for the small-signal resistance), which an exponential cannot follow, so the fit ran to its linear end. Part of the signal current flows through the stack at 10 Hz, and that compression is the transistors' third harmonic. The stack is now fitted as g0 ve (exp(u / ve) - 1) with u = vc tanh(v / vc). The model then gives -100.1 dB at ff_hot (model bench at ff_hot on the working tree after commit 08a8fab).

## Power-up read as settled while FS still held the gates

The first cut of the ramp bench (powerup at tt, on the working tree just before commit 2ccd57b, with af_settle as it stood at f107436) read 500 us of settling after a 10 ms supply ramp, yet FS was still high at the end of the 14 ms run. While FS is high the gates sit on VREF and the outputs are shorted at the common-mode loop's level, so the three settle tests (output common mode, gate common mode against VREF, supply current) all pass while the preamplifier does not amplify. Settled now also requires FS low at the sampling instant (commit 2ccd57b), and a test of the post script covers a run whose FS stays high.

## Start-up took its initial state from a transient operating point

The start-up bench took a 4 ms transient operating point at full supply and then stepped the supply to 0 V before its ramp, so the power-up did not begin from a discharged circuit (the gates started at 0.45 V to 0.75 V), and in mismatch sample 26 the second operating point failed and ngspice's transient fallback ran for about 15 minutes of CI. An earlier `uic` trial kept the body source fixed at 0.9 V, which put the electrodes at 0.9 V from t = 0. Every power-up bench now runs `tran ... uic` with no operating point, with the body, the ADC's supply and the bias reference ramping with VDD (commits 2ccd57b and e379549). The start-up run at tt takes about 10 s instead of about a minute. The gate offset row, which needs the true DC point, moved to the noise bench's operating point.

## af_ota's gate nets drawn unequally

Both gates shared one channel under each pair row, with GP always on the track nearest the row below and its spine one shield further out. In af_ota's extraction GP to VSS was 32.1 fF against GN's 28.6 fF and GP to O1N 1.3 fF against GN to O1P 0.2 fF, and the CMRR row's worst of 30 fell to 78.95 dB (CI run of ff2873c). Each pair row's gate channel is now shield, gate, shield, gate, shield, the gates in the opposite order in the second row, with equal track lengths and equal spines between shield spines. A first cut of that still had GP's track 5 um longer in one row (0.52 fF more to VSS), because the channel heights were stored unrounded while the taps sat on the 5 nm grid; the heights are now rounded the same way. `tools/gate_symmetry.py` holds every gate-to-net pair within 0.5 fF in the unit tests.

## Power-down from operation kept af_ota's output stage on

With PD raised from operation (powerdown at tt, working tree before commit 337057a), af_ota's PMOS bias diode kept its gate charge, so the stage-2 loads kept feeding the stage-3 driver and the output stage drove the pull-downs: 1.8 uA 10 ms after PD, still rising. af_bias now takes IB_OTA_N to VDD in power-down (MPO).

## Power-down bench at ff_hot did not finish

af_bias's input stack floated in power-down. Channel charge drove it about 50 mV below VSS as its gate fell, and it then crept back on femtoamperes while ngspice's steps fell to nanoseconds, so the run passed 30 minutes (scratch copy, working tree before commit 337057a). MNC and MPC now hold the NMOS input stack at VSS and the PMOS diode stack at VDD. Clamping af_ota's and af_cmfb's NMOS diodes to VSS as well slowed the run again (214 s at ff_hot), through the floating midpoints of af_ota's load stacks, so those diodes are left to discharge through themselves (54 s, and 0.17 nA more at ff_hot).

## FSB's driver leaked 25 nA in power-down

af_settle's FSB pull-up (MP5, W=1 L=0.15) is off while FS is high, which is always the case in power-down, and at ff_hot it leaked 25.1 nA of the 26.3 nA the powerdown bench read (commit 337057a). At L=1 it leaks picoamperes.

## Supply-good replica trusted VREF

A first replica of af_vref's output stage, with its pair's gate on VREF, tripped at 1.16 V at tt while VREF was still 0.37 V, and at ff_hot VREF regulated 60 mV after the output stage had its margin (af_settle alone in scratch decks). af_vref's error-amplifier pair is what limits regulation. A second replica of that pair, with its input on a PNP's Vbe and no use of VREF, is now ANDed with the output-stage replica.

## Gates left 115 mV off VREF after a 10 ms ramp

Releasing on supply-good alone let FS fall at 1.58 V on a 10 ms ramp at tt, while the body kept ramping and coupled through Cin into the floating gates (scratch decks). A ramp detector now holds FS high while VDD rises faster than about 0.12 V/ms. It can only hold an FS that is already high, so a supply step in operation cannot start a reset.

## FS released late after the ramp detector went in

With the ramp detector presetting CT, FS fell 1.09 ms after the start of the 100 us ramp at tt and 1.17 ms at ss_cold (startup at tt on the working tree, fs_release row at most 1 ms), because the one-shot started only after the detector released. The detector now holds FS at the output driver while the one-shot runs, and fs_release is 543 us to 634 us over the corners.

## Replica outputs read from the Schmitt inverter's node

A new inverter's output was named NA, the name of the Schmitt inverter's internal node, so the xschem netlist joined the two and the replicas seemed to trip at the wrong supply and chatter (scratch runs of af_settle). The nets are now STAGE_BAD and CORE_BAD.

## Entering power-down left the core replica on

The core replica's PNP emitter kept its charge when PD rose from operation, so 50 nA ran through its load and pair (powerdown at tt, scratch copy). MOV empties the emitter in power-down.

## PD input stage's falling trip point below the CMOS low level

The first cut of af_pdin, a Schmitt inverter of standard devices at W/L = 0.42/1 with its feedback devices at L=4 and L=2, fell at 0.51 V at tt and 0.48 V at ss_cold, 28% of the supply, below the 30% that a CMOS low may reach (`signoff sim signoff/atrial_front.toml pdin --corner tt,ss_cold,ff_hot`, working tree after commit b57ee46). The standard pfet's threshold near 1 V leaves the pull-up side too weak, and wider pfets hardly moved it. MP1 and MP2 are now pfet_01v8_lvt, which puts the trip points near 40% and 60% of the supply at every corner. At L=1 the lvt pair leaked 0.95 nA at ff_hot with PD high, so it is at L=2 (0.3 nA).

## PD stage bench printed its hysteresis as a waveform

In the first pdin deck the thresholds were divided by `{vdd}` inside the control block, where `vdd` names the supply node, so each figure became a vector over the whole run and signoff read none of them (same run as above). The deck now takes the supply from a measure.

## Core replica's margin read as negative

The first cut of the start-up bench's margins read the core replica at -0.35% at tt (`signoff sim signoff/atrial_front.toml startup --corner tt --samples 0`, commit 933baa5), although it trips in every run. It read MNC's current with CORE_OK near VDD, as it sits once tripped, and MNC's output conductance adds about 1.1 nA to its 5 nA there. At the trip CORE_OK is near the inverter's threshold, so the bench now takes each sink back along its own gds to half the supply, and the core replica reads 17.5% at tt.

## af_settle's new stacks slow every power-up

recover at tt took 38.6 s of CPU on commit b57ee46 against 15.6 s with af_settle as it stood at 9c72657, the same tree otherwise (each run folder's deck rerun under /usr/bin/time with ngspice's `rusage`, two runs side by side on a shared machine, so the seconds move by about 15% from run to run). The number of time points hardly changed (3106 against 3021), but the Newton iterations rose from 10786 to 17753, and 6676 of the 6967 extra ones fall in the first 0.2 ms, where the supply ramp ends and the bias comes up. Saving every node of af_settle there showed the inner nodes of its nanoampere stacks (RGATE's MRD, MRA and MRE, the core replica's load MRC, and the bias-good reference MBR) jumping by up to 2 V from one step to the next, some to -1.8 V. At a few picoamperes and with gmin at 1e-18 S such a node is held by almost nothing, so Newton can place it almost anywhere within its current tolerance, and the stacks' neighbours then fail to converge. Taking out all four new groups (replicas, bias-good, ramp detector) brought the first 0.2 ms back to 2142 iterations, against 2088 with the old af_settle.

We tried building the pfet stacks on RGATE and MRC of L=20 units, the longest the kit's models take (L=40 finds no model), at the same width and total length, which halves their inner nodes and keeps every ratio. Without af_pdin the run fell to 14308 iterations. With af_pdin in place it rose to 20782, against 18217 with the stacks as they were (commits 5659dbc and c21a187, side by side), so the count follows small changes of the power-up's path more than the number of nodes, and the stacks are back in L=10 units. Moving MBS below MBR, so that MBR's channels hold its inner nodes at VDD once released, cut the first 0.3 ms by 12% but added iterations over the whole run, and was left out too. This finding stays open: a fix must give these nodes a real conductance or fewer of them without moving any ratio, and it should be judged by ngspice's iteration count over several benches, as one bench's count moves by 15% with unrelated changes.

## The transient operating point stalled at the typical corner

The noise bench took 959 s at tt against 56 s at ff_hot on commit b57ee46, nearly all of it in `optran 1 0 0 2u 2m 100u`. That command first runs Newton, which fails here, and then a 2 ms op transient. ngspice keeps the op transient's time to itself, so every PWL or PULSE source holds its t = 0 value, and its ramp argument only empties the starting state: the source factor it ramps is applied to voltage sources in the transient operating point alone, never in optran's transient. A scratch RC deck (1 MOhm, 1 nF, 1 V) with a 100 us ramp read exactly the step response after 2 ms. So every bench's operating point was a power-up from a supply step, which the circuit was never designed for and which is slow at tt: the same deck from the same discharged start took 51 s over 1.2 ms with the supplies stepped and 14 s with them rising through an RC (scratch decks at tt on branch ops). The ramp factor is also left at zero after 20 half periods of its raised cosine, so the next analysis's Newton solved a circuit with every source at zero; that was the dead circuit behind the `reset` before each further run.

Every bench now includes benches/operating_point.spice, whose supplies and body ramp linearly over 100 us as a circuit, and takes `optran 0 0 0 2u 1.2m 0`: Newton skipped, a 1.2 ms power-up from a discharged circuit for each analysis, with no reset between runs. The noise bench went to 42 s at tt (commit 0176b2d). RC ramps gave the same figures but were erratic in time: a single 33 us stage took 98,000 Newton iterations in the ac deck's power-up at ss_cold, two 15 us stages 26,000 in the noise deck's at tt, and the linear ramp 9,300 and 8,700.

Newton from a `.nodeset` of a 2 ms power-up's end state (written by `wrnodev`) still fails at tt: the gates and every stack node swing between two iterates 9 mV apart for as many iterations as it is given (scratch deck, itl1 = 2000). gate_offset is therefore the DC balance at each gate, computed at the operating point in the noise bench.

## No-false-restore run stopped at an 800 us step

With the synthetic ECG as a B source, which sets no breakpoints, no_false_restore at tt with KLU ran through at a maximum step of 200 us and 400 us, with the same FS count (0) and the largest output after the step within 0.1 mV (1199.4 mV and 1199.3 mV). At 800 us it stopped at 1.996 s, just before the third R wave, with "Timestep too small" (scratch runs of the deck that signoff composes, working tree after commit f3a9f0c). The bench runs at 400 us, which leaves a factor of two to that failure.

## Overload bench read nothing before the step at 100 us steps

overload at tt with a maximum step of 100 us, 200 us or 400 us stopped in its post script with "too little of the run before the step", as the reference value needs two points in the last 100 us before the electrode step (scratch runs, working tree after commit 2830bdb). Those runs were no faster anyway (40 s to 51 s against 48 s at 50 us), because Newton needed more iterations a step. The bench stays at 50 us.

## Power-down bench crawled on KLU

With `option klu`, the powerdown bench's first run (PD held high through the power-up, 8 ms) was still inside its transient after 280 s at tt, where the whole bench with the default sparse solver takes about 150 s in CI (scratch runs, working tree after commit 550f5dc; the run was ended there). The recover and overload benches ran about a quarter faster on KLU with the same figures. In power-down most nodes float on femtoamperes, the case that made this bench crawl before (see "Power-down bench at ff_hot did not finish"), and KLU's pivoting evidently copes worse there. The model bench's settle_timing deck, af_settle and af_bias alone, did the same on KLU: more than 290 s against 31 s with the sparse solver (model bench at tt, working tree after commit ee7c2b2). The powerdown bench and the model bench's af_settle deck keep the sparse solver.

## Start-up bench stopped on KLU at ff_hot

With `option klu`, the start-up bench at ff_hot stopped at 4.95 ms, on the ADC's reset edge, with "Timestep too small" and af_vref's PNP Q1 named as the trouble (`signoff sim signoff/atrial_front.toml startup ... --corner ss_cold,ff_hot --samples 0`, working tree after commit ee7c2b2). At tt, all 30 mismatch samples and the nominal run gave the same figures as the sparse solver (settle equal, output common mode within 1 uV, FS release within 4.1 us), and ss_cold ran through. With the planted CMFB fault applied, the KLU run stopped at 160 us at tt, where the sparse solver reads the output common mode at 0.15 uV and so catches the fault with a measured value. The powerup bench on KLU stopped the same way at ff_hot, 108 us into the 10 us ramp on af_vref's Q1 and at 551 us of the 1 ms ramp on af_settle's QR (same run). The start-up, powerup and recover benches, which power up with the ADC's clock, keep the sparse solver. KLU stays in tran and ecg (operating point from optran) and in the plain-load overload benches, which ran through at all three corners.

## Bench times stopped on the model bench's folder

The first CI run with the new `tools/bench_times.py` (commit 70ad344, fresh clone) passed both sign-offs and then failed in its last step, because the model bench is a command and writes `command.log`, not `run.log`, and the script looked only for the latter. It now takes whichever of the two a run folder holds and fails on a folder with neither or both, and its test has a command bench's folder. The CI run of commit 06cc8cb printed the whole table.

## Gate drift bench's ramp cases had a body PWL running backwards

The first gate_drift deck kept the body step at 5 ms in every case, so in the 30 ms and 100 ms ramp cases the body's PWL went from the ramp's end back to 5 ms, and ngspice warned of non-increasing time points (`signoff sim signoff/atrial_front.toml gate_drift --corner tt`, working tree after commit a30ca58). The post script also refused an event at 0 s, as the first written time point is 0.1 us. Each case now places its (zero) step after its ramp, and the event may be anywhere from 0 s to the reading.

## CI over its simulation budget on a slower machine

The CI run of commit 6af0819 took 2.11 core-hours of simulation, against the 1.69 core-hours of 06cc8cb's run with the same benches but for the ecg bench's operating point, as every bench of more than 10 s ran 1.05 to 1.38 times as long on that machine. The 0.3 core-hours of margin left by 06cc8cb's run were less than the spread between machines. No fix is in yet. The cmrr and start-up mismatch samples (1,461 s and 1,308 s in that run) are the place to gain, and a cmrr sample powers up twice, once for each ac analysis.

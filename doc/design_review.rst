Design review
=============

This file keeps the findings of the design reviews of atrial-front, with the fix for each and the run that now covers it. Unless a line says otherwise, the figures come from the CI run (``.ci/run``, which calls ``signoff run signoff/atrial_front.toml``) of commit ff2873c on 2026-12-25, at tt, ss_cold and ff_hot. That run printed the same results table as the CI runs of commit a90a9fd and of commit 247716e (green in 36 min 32 s, after which only documents changed), and its transistor figures are the same as those of the CI run of commit 6d7e61d, which the earlier sections were written from. In that run af_ota is simulated from its layout, extracted by Magic with its wiring capacitance, and every other block from its schematic. The printed figures are in that run's folder, ``build/signoff/atrial_front/spec/BENCH/CORNER/``.

Findings on the plan
--------------------

The findings of the plan's review (atrial-front design review of the plan, first table), each carried into the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - 1
     - The gates have no fast path to 0.8 V at power-up, so the pair sits near triode while the outputs look settled.
     - blocking
     - af_settle holds FS high for about 0.45 ms. Switches tie the gates to VREF and a switch shorts the outputs. Settled also requires the gate common mode.
     - startup, every corner: gate common mode at 2 ms 0.7997 V (tt), 0.8047 V (ss_cold) and 0.7914 V (ff_hot), each within 0.1 mV of its final value. Settle row met, 1500 us worst; FS falls at 417 us to 491 us (fs_release row).
   * - 2
     - The PR floor is too low at ff_hot, so the gain at 1 Hz drops by more than 1 dB.
     - blocking
     - Eight balanced pfet elements a side, each well on its own middle node.
     - pr_iv at ff_hot: the stack alone is 9.79 TOhm at 0 V. Flatness row met, 0.18 dB worst; lower corner 0.037 Hz at ff_hot (lower_corner row, at most 0.05 Hz).
   * - 3
     - The default gmin of 1e-12 S shunts the PRs.
     - serious
     - gmin 1e-18 S in the configuration; PR wells on their own middle nodes.
     - pr_iv: the stack alone at gmin 1e-18 S against 1e-21 S differs by 0.35% at ss_cold, 0.003% at tt and 0.0004% at ff_hot (pr_gmin row, at most 5%). At 1e-15 S it read 11,164 TOhm at ss_cold against 37,182 TOhm, which is why 1e-15 S was dropped.
   * - 4
     - A shorted outer nulling resistor cannot fail pm_dm, and the output break never opens the outer Miller loop.
     - blocking (for the fault)
     - A third split pin in the outer Miller branch and the stb_miller bench with the pm_miller row (60 deg).
     - stb_miller: 73.73 deg at tt, 68.24 deg at ss_cold, 67.26 deg at ff_hot with af_ota extracted. The shorted resistor is not the planted fault: it missed pm_miller by about 1 deg at ss_cold alone (scratch copy of commit 9bb2621), so a polarity slip in the common-mode error amplifier was planted in its place (below).
   * - 5
     - The ADC fixture destroyed its own samples and idd was read on a reset spike.
     - serious
     - Track, hold and a 50 us reset; the held value is read 10 us into the hold; idd averaged over whole clock periods.
     - tran: held samples within 0.018% of v(OUTP, OUTN) at the opening instants at tt (hold_error row, limit 0.1%).
   * - 6
     - The ADC kick of up to 0.36 V defeats a settle test read continuously.
     - serious
     - Settled and vocm are read at the ADC's sampling instants.
     - startup: output common mode at every sampling instant from 1 ms on within 1 mV of its final value at each corner.
   * - 7
     - With a 15 kHz common-mode crossover the common-mode margin falls to 47 deg to 57 deg.
     - serious
     - The plan asked for a crossover at or below 5 kHz with the other poles spaced above it.
     - stb_cm: 83.4 deg at 7.1 kHz (tt), 85.4 deg at 6.4 kHz (ss_cold), 81.0 deg at 7.7 kHz (ff_hot), and 80.6 deg to 85.9 deg at 5.7 kHz to 8.6 kHz at the crossings (below). This departs from the plan's 5 kHz, see "Common-mode crossover" below.
   * - 8
     - The noise budget put the flicker noise in the wrong devices.
     - minor
     - Loads of at least 1,000 um2 and a pair of 2,000 um2.
     - noise at ff_hot: 2.08 uVrms with the PRs' and off switches' zero-bias thermal noise (1.98 uVrms from the kit's models alone).
   * - 9
     - Cf polarity was not shown.
     - minor
     - Cf crosses, from each gate to the opposite output.
     - ac: the gain at 20 Hz is 39.99 dB with -2.3 deg of phase at tt.
   * - 10
     - A lasting 0.5 V upward step of the body after FS release can lift both gates by about 0.45 V, turn the pair off and latch both outputs at VDD.
     - serious
     - af_settle retriggers FS while the output common mode sits within about 0.5 V of VDD, and, since the sf crossing showed a case that stops short of that, also once the output common mode passes VREF by 45 mV to 59 mV for about 0.17 ms (a comparator on VREF, commit 60f541c).
     - recover (own row: output common mode back within 0.8 V +- 30 mV within 3 ms): 500 us at every corner and every crossing.
   * - 11
     - No bench showed the stability of af_vref's own loop, with FS high or low.
     - serious
     - af_vref brings its loop out as a split pin pair, and stb_vref breaks it with FS low and with FS high.
     - stb_vref: 67.3 deg to 69.9 deg over the corners with FS low and FS high (pm_vref and pm_vref_reset rows, limit 60 deg).

Repairs after the first landing
-------------------------------

The review of the first landing (atrial-front design review of the plan, "Review of the first landing and of the next two work orders") and the runs made for it found the cases below. Each was fixed at its cause; no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - ``make tt`` with an empty HOME exited 2 and printed no table: ``--corner tt`` also judged pr_gmin, which missed at tt, and the table's path was wrong because signoff shortens the run folder's name. xschem wrote ``/.xschem`` at the root. plots.py needed matplotlib, which nothing installed.
     - serious
     - ``make tt`` runs every bench with a typical-corner row and prints the table from the path that signoff prints (commit 7192119). xschem runs with a HOME inside build/. ``.ci/run`` and the README's set-up install NumPy and matplotlib.
     - ``HOME= make tt`` in a fresh clone of commit 6d7e61d printed the typical corner's table (exit 0 after 23 minutes; no ``/.xschem`` was written). CI itself runs with an empty HOME.
   * - R2
     - The lower corner sat on the stretch row's 0.1 Hz at ff_hot, and pr_iv read the stack and the off reset switch together.
     - serious
     - Eight elements a side (commit 43a3aff), so the stack alone is 9.8 TOhm at ff_hot. pr_iv reads the stack alone and the switch alone from the devices' conductances at a checked operating point (commit 868d720). The switch's well stays on VREF, never on a rail. An own row holds the lower corner at 0.05 Hz.
     - ac: lower corner 0.037 Hz at ff_hot, 0.3 mHz at tt, 2.6 uHz at ss_cold (lower_corner row). pr_iv at ff_hot: stack 9.79 TOhm, switch 3.36 TOhm to VREF. startup: gate offset -1.82 mV worst (gate_offset row, +-5 mV), and -2.2 mV to +0.8 mV at the crossings.
   * - R3
     - ``.noise`` is blind to the zero-bias thermal noise of the PRs and the off switches.
     - serious
     - The noise bench adds a noise-only 4kT/R source across each stack and each off switch, sized from the same run's small-signal resistance, and prints the kit-only figure beside it (commit 292fd8d).
     - noise: vn_in_uvrms 2.079 at ff_hot against vn_in_kit_uvrms 1.980; at tt 1.893 against 1.892. The noise row reads vn_in_uvrms.
   * - R4
     - af_vref ran its tails in triode at ss_cold, 1.7 V, and VREF moved 7.6 mV from 1.7 V to 1.9 V; af_bias MP1 had 36 mV of margin at ff_hot.
     - serious
     - af_vref's error amplifier moved to an NMOS pair with PMOS loads that follow VDD, with wider mirror and buffer devices (commit 4462079); af_bias's cascode resistor was set for margin with res high and low (commits 057a563, a9d3d33). Own rows: headroom (every current source of af_vref and af_bias at 1.7 V and 1.9 V, at least 50 mV) and vref_line (at most 5 mV).
     - headroom: least margin 96.6 mV at ss_cold (af_vref's MP5 at 1.7 V), 66 mV at the ss_passives_low crossing. vref_line: 0.096 mV worst.
   * - R5
     - The settle row was met with one ADC period to spare, and FS's release was not printed.
     - serious
     - startup prints FS's release time (fs_release row, at most 1 ms, commit 14c68b9), also over the mismatch run (fs_release_mismatch). The datasheet's start-up curve shows FS and the ADC's sampling instants.
     - startup: FS falls at 417 us to 491 us over the corners and 383 us to 509 us at the crossings; 410 us to 529 us over the 30 mismatch samples; settle 1500 us worst everywhere.
   * - R6
     - An electrode step blinded the preamplifier for more than 10 s: a lasting step above about 16 mV saturates the differential output, which only the PRs bring back.
     - blocking
     - af_settle got an overload restore (commit eaedfe8): a comparator on the differential output (about +-1.2 V), a 45 ms timer on a MIM capacitor that ignores the ADC's kicks and anything short, and a retrigger of FS that holds about 12 ms. Own rows overload, overload_ecg and no_false_restore.
     - overload: 35.2 ms (tt), 65.8 ms (ss_cold), 27.2 ms (ff_hot), one FS pulse each, and 21 ms to 53 ms at the crossings. overload_ecg: R-wave gain 39.968 dB to 39.987 dB. no_false_restore: 0 FS pulses at every corner.

Modes and power-up repairs
--------------------------

The review of main f107436 and of the plan for modes (atrial-front design review of the plan, third table) found the cases below. The figures come from the CI run of commit cd44a81 (green in 53 min 4 s) unless a line says otherwise; the rows of the next section changed some of them, and the README's table has the current ones.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 16
     - af_ota's gate nets were drawn unequally (GP to VSS 32.1 fF against GN's 28.6 fF), which cost about 25 dB of CMRR.
     - serious
     - Under each pair row the gate channel is now shield, gate, shield, gate, shield, with the gates' order reversed in the second row, equal track lengths and equal spines between shield spines.
     - tests/test_gate_symmetry.py on af_ota's extraction: every gate-to-net capacitance within 0.011 fF of its partner's (limit 0.5 fF), and the planted tests/cases/gate_asymmetric.spice rejected. cmrr row: 96.92 dB worst of 30 at tt (sample 7) with af_ota extracted, against 78.95 dB before.
   * - 17
     - A slow supply ramp held FS for many milliseconds, because af_settle's timing nodes hang from VDD and lagged the supply.
     - serious
     - af_settle holds FS high and presets CT and D until PD is low, its bias copy is good and the supply-good replica has tripped.
     - powerup bench, every corner: settled 490 us to 1490 us after the end of 10 us, 1 ms and 10 ms ramps (rows settle_ramp_10us, settle_ramp_1ms, settle_ramp_10ms, at most 2000 us).
   * - 18
     - A one-shot started on bias alone would release the gates at a VREF near 0.35 V on a 10 ms ramp.
     - blocking
     - Two supply-good replicas, one of af_vref's error-amplifier pair (on a PNP's Vbe, not on VREF) and one of its output stage, each with about 50 mV of margin; af_ota's tail is not copied, as at 1.7 V and ss_cold it keeps 355 mV of margin against the output stage's 97 mV (af_settle's scratch runs), and settled now judges the gate common mode against VREF and requires FS low.
     - powerup, 10 ms ramp: gate common mode within 0.04 mV of VREF at the end at every corner; tests/test_sampling.py holds a run whose gates sit 0.4 V off VREF and one whose FS stays high as unsettled.
   * - 19
     - The start-up bench did not start from a discharged circuit, and one mismatch sample needed a 15-minute transient operating point.
     - serious
     - Every power-up bench runs ``tran ... uic`` with no operating point, the body, the ADC's supply and the bias reference ramping with VDD. gate_offset moved to the noise bench's operating point.
     - startup, every corner and 30 mismatch samples: settle 1500 us at every corner and in every sample, FS released 544 us to 635 us over the corners and 560 us to 657 us over the samples, output common mode 0.788 V to 0.813 V over the samples. gate_offset: -1.82 mV to +0.17 mV.
   * - 22
     - CI ran 39 to 41 minutes against its 30-minute aim.
     - serious
     - The ecg bench runs one beat up to its R wave and saves four nodes, the power-ups start discharged, transient operating points run 2 ms, and af_ota's configuration runs beside the main one.
     - The bench-time table below, from the CI run named in the README.
   * - 25
     - New pins on af_preamp would fail the symbol's test and the model's wrapper.
     - serious
     - The symbol carries PD, its test schematic labels it, and the model's af_preamp wrapper takes PD unread.
     - tests/test_preamp_symbol.py (the symbol's pins equal af_preamp's); the model bench at every corner.
   * - 27
     - Moving every start-up row to a discharged start would blind gate_offset.
     - serious
     - gate_offset reads the noise bench's operating point, which comes from a transient power-up followed by Newton at full supply.
     - noise, every corner: -1.82 mV to +0.17 mV.

Review of b57ee46: CI time, operating points and modes
--------------------------------------------------------

The review of main b57ee46 (atrial-front design review of the plan, "Review of main b57ee46") found the cases below. Unless a line says otherwise, the figures come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 29
     - CI took 62 min on 8 cores and about 5.3 core-hours, the faults' reruns included, so a 2-core machine could not land it within 120 minutes.
     - blocking
     - The operating points and the long transients below. stb_dm and stb_cm each run only their own loop (benches/stb_dm.sp and stb_cm.sp on one circuit, stb_loop.spice). The planted Cf fault on the model reads the new model_midband row, which runs the Verilog-A model with af_fbnet's Cin and Cf and no fit in about 2 s a corner; model_gain stays on the whole model bench. The other faults already sat on their shortest benches (ac, startup and powerdown). ``tools/bench_times.py`` now times each run from when its log was opened and covers the faults' reruns and af_ota's configuration.
     - The bench-time table below: the CI run of commit 06cc8cb took 17 min 58 s on 8 cores and 6,098 s of simulation (1.69 core-hours: 5,621 s in the rows' benches and 477 s in the faults' reruns), against 62 min and about 5.3 core-hours for b57ee46.
   * - 30
     - Every operating point came from ``optran 1 0 0 2u 2m 100u``, which stalled at tt (the noise bench 959 s at tt against 56 s at ff_hot).
     - serious
     - optran keeps its own time, so PWL and PULSE sources hold their t = 0 values through the op transient, and its ramp argument scales no source there. Each op was a power-up from a supply step, which is slow at tt, and the ramp factor left at zero afterwards made the next analysis's Newton solve a dead circuit, which is why every later analysis needed ``reset``. benches/operating_point.spice now ramps VDD, the ADC's supply and the body linearly over 100 us as a circuit, exact at DC, and each analysis takes ``optran 0 0 0 2u 1.2m 0``: a 1.2 ms power-up from a discharged circuit, FS falling by about 0.66 ms at every corner and sample.
     - noise alone at tt: 42 s (``signoff sim signoff/atrial_front.toml noise --corner tt`` on commit 0176b2d, noise 1.893 uVrms as before). In the CI run: the noise bench took 47 s, 47 s and 40 s (tt, ss_cold, ff_hot), and the cmrr samples 27 s to 53 s each. cmrr, stb_dm, stb_cm and stb_vref fail if FS is not low at their operating point.
   * - 31
     - The long transients ran at a 5 us maximum step throughout.
     - serious
     - The synthetic ECG is now a B source on a pwl table, which sets no breakpoints (the PWL source forced a step at each of its 2,000 corners a second), so overload_ecg and no_false_restore run at a 400 us maximum step. tran, ecg, overload, overload_ecg and no_false_restore run on KLU. tran runs 60 ms, of which its figures read the last sine period, at 10 us. The power-ups (startup, powerup, powerdown, recover) keep the sparse solver and 5 us: on KLU, startup and powerup stopped with a time step too small at ff_hot and powerdown crawled, and a longer step costs more Newton iterations than it saves, as the ADC clock's edges force about 80 steps a millisecond anyway.
     - Halving and doubling at tt (scratch runs of each deck on commits 2830bdb to ee7c2b2, schematic with af_ota extracted): tran 39.9928 dB and a hold error of 0.0177851% at 2.5 us, 5 us, 10 us and 20 us; overload_ecg 39.9864 dB, 39.9869 dB and 39.9799 dB at 200 us, 400 us and 800 us; ecg 39.9885 dB at 10 us and 20 us, 39.9886 dB at 40 us (it runs at 20 us); overload 38.287 ms and 38.289 ms at 25 us and 50 us; no_false_restore 0 pulses at 200 us and 400 us, and at 800 us a time step too small at 1.996 s; startup FS release 591.4 us, 590.1 us and 589.0 us at 2.5 us, 5 us and 10 us with settle unchanged; recover 500 us from 2.5 us to 50 us; powerup and powerdown unchanged from 2.5 us to 10 us.
   * - 32
     - Nothing watched the gates' common mode once FS had fallen: after a lasting 0.5 V body step or a 30 ms to 100 ms supply ramp the gates sat up to 0.43 V above VREF with no FS pulse, while the output common mode, held by af_cmfb, showed nothing.
     - moderate
     - The recover bench prints the gates against VREF at its end (gate_vref_end_mv) and the FS pulses after the step (fs_pulses_after_step) beside its row. The gate_drift bench (``make datasheet``) records the gates against VREF, the FS pulses and the gain of a 4 mV, 20 Hz sine after the body step and after 30 ms and 100 ms ramps with the body at half the supply. The datasheet states the self-start for supply ramps up to 10 ms and asks the SoC to hold PD high through slower ones.
     - recover in the CI run: the gates sit 480 mV, 0.5 mV and 398 mV above VREF at the run's end, 7 ms after the step (tt, ss_cold, ff_hot), with 0, 1 and 0 FS pulses after the step. gate_drift (datasheet, Overload and body step): 429 mV, 0.5 mV and 306 mV after the body step (tt, ss_cold, ff_hot), gain 39.975 dB to 39.990 dB.
   * - 33
     - The core replica's trip margin rests on two mirror chains, about 11% by design values, and was not on record.
     - minor
     - The start-up bench prints each supply-good replica's margin at full supply as a share of its trip level (replica_core_margin_pct, replica_stage_margin_pct). The source side is MRD's current scaled by the design ratios, and each sink is taken back along its gds to half the supply, so the figures are estimates that leave out MRE's and MRA's own mismatch.
     - startup in the CI run: core replica 17.5%, 15.8% and 18.9% (tt, ss_cold, ff_hot) and 10.4% to 21.7% over the 30 samples at tt (sigma 2.7%); output-stage replica 29.3%, 29.0% and 28.9%, and 24.3% to 34.0% over the samples (sigma 2.4%). FS fell in every sample.
   * - 34
     - Sixteen gates across four leaves read PD directly, some through inverters near half the supply and some against nanoampere nodes, so a PD a few hundred millivolts up acted on some blocks and not others.
     - minor
     - PD enters through af_pdin, a Schmitt inverter and a buffer, whose output drives every one of those gates and the leaves' own inverters.
     - pdin bench alone (datasheet, Power-down): rising at 59% to 60% of the supply, falling at 39% to 40%, 320 mV to 352 mV of hysteresis. idd_pd in the CI run: 0.34 nA, 0.37 nA and 1.49 nA (tt, ss_cold, ff_hot). fault_vref_pd_switch still caught.
   * - 35
     - gate_offset read the gates 2 ms after FS released them, not their DC point, so a leak into a gate would not show.
     - minor
     - Newton does not converge on this circuit, even from a ``.nodeset`` of the power-up's end state (the gates and stack nodes swing between two iterates 9 mV apart). The noise deck therefore gives each gate one Newton step of its own from the operating point: the net DC current into the gate (the stack's voltage over its resistance, and the switch's drain current less its drain-junction current as read, so that a leak in it shows) over the conductance of stack and switch. The deck says so, and prints the power-up's value beside it.
     - noise in the CI run: gate_offset -0.55 mV, +0.08 mV and -1.42 mV (tt, ss_cold, ff_hot) against -0.71 mV, +0.13 mV and -1.88 mV read straight off the power-up. The net DC current into each gate is 0.6 aA at tt and 184 aA at ff_hot.

CI time
-------

The CI run of commit 06cc8cb (fresh clone, empty HOME, 8 cores) was green in 17 min 58 s: about 1 minute of build and tests, 819 s for the rows and 237 s for the faults. Each run's time below is from when its log was opened to its last file, as ``tools/bench_times.py`` prints it in CI; each run is one ngspice thread. af_ota's own configuration adds 3 s.

.. code-block:: text

   | Bench | tt | ss_cold | ff_hot | Samples | Samples (s) | Longest sample (s) | Total (s) |
   |---|---|---|---|---|---|---|---|
   | cmrr |  |  |  | 30 | 1238 | 53 | 1238 |
   | startup | 33 | 45 | 29 | 30 | 925 | 45 | 1033 |
   | model | 225 | 229 | 196 |  |  |  | 649 |
   | powerup | 109 | 151 | 105 |  |  |  | 364 |
   | powerdown | 96 | 120 | 77 |  |  |  | 293 |
   | tran | 93 | 92 | 88 |  |  |  | 273 |
   | stb_vref | 80 | 91 | 58 |  |  |  | 229 |
   | overload | 64 | 72 | 54 |  |  |  | 191 |
   | overload_ecg | 66 | 58 | 46 |  |  |  | 171 |
   | no_false_restore | 56 | 72 | 40 |  |  |  | 168 |
   | recover | 47 | 72 | 44 |  |  |  | 163 |
   | ecg | 157 |  |  |  |  |  | 157 |
   | noise | 47 | 47 | 40 |  |  |  | 133 |
   | stb_cm | 44 | 46 | 38 |  |  |  | 127 |
   | stb_dm | 49 | 46 | 30 |  |  |  | 125 |
   | stb_miller | 39 | 47 | 32 |  |  |  | 118 |
   | headroom | 32 | 38 | 26 |  |  |  | 97 |
   | ac | 30 | 25 | 25 |  |  |  | 79 |
   | pr_iv | 3 | 3 | 0 |  |  |  | 6 |
   | model_midband | 1 | 1 | 1 |  |  |  | 4 |
   | rows' benches | | | | | | | 5618 |

   | Fault | Bench | tt | ss_cold | ff_hot | Total (s) |
   |---|---|---|---|---|---|
   | fault_cf_two_units | ac | 18 | 19 | 14 | 51 |
   | fault_cf_two_units_model | model_midband | 1 | 1 | 1 | 3 |
   | fault_cmfb_polarity | startup | 23 | 53 | 16 | 92 |
   | fault_vref_pd_switch | powerdown | 173 | 100 | 58 | 331 |
   | faults' reruns | | | | | 477 |

The start-up and cmrr mismatch samples are now the largest items, at 31 s and 41 s a sample on average. Each is mostly power-up: a cmrr sample powers up twice, once for each ac run, because every analysis takes its own operating point. The faults' critical path is fault_vref_pd_switch, whose powerdown runs at the three corners took 331 s one after another. The ecg bench then moved to the ramped power-up for its operating point (R-wave gain 39.9885 dB at tt as before, 149 s alone). CI of that commit (93c92a1, fresh clone in a temporary folder with an empty HOME, no shared/ beside it) was green in 17 min 11 s with 5,691 s of simulation (1.58 core-hours: 5,182 s in the rows' benches with af_ota's 3 s, 510 s in the faults' reruns), the ecg bench taking 151 s, and printed the same results table.

The CI run of commit 6af0819 (fresh clone, empty HOME, 8 cores), whose benches differ from 06cc8cb's only in the ecg bench's operating point, was green in 23 min 34 s with 7,607 s of simulation (2.11 core-hours: 6,857 s in the rows' benches with af_ota's 3 s, 750 s in the faults' reruns), over CI's budget of 2 core-hours. Every bench of more than 10 s took 1.05 to 1.38 times as long as in the run of 06cc8cb, and the results table was the same. Its table, as ``tools/bench_times.py`` printed it:

.. code-block:: text

   | Bench | tt | ss_cold | ff_hot | Samples | Samples (s) | Longest sample (s) | Total (s) |
   |---|---|---|---|---|---|---|---|
   | cmrr |  |  |  | 30 | 1461 | 63 | 1461 |
   | startup | 40 | 46 | 32 | 30 | 1308 | 58 | 1427 |
   | model | 239 | 237 | 206 |  |  |  | 682 |
   | powerup | 141 | 178 | 131 |  |  |  | 450 |
   | powerdown | 125 | 143 | 100 |  |  |  | 368 |
   | tran | 108 | 106 | 115 |  |  |  | 329 |
   | stb_vref | 85 | 103 | 69 |  |  |  | 257 |
   | overload_ecg | 88 | 78 | 54 |  |  |  | 220 |
   | overload | 68 | 83 | 65 |  |  |  | 215 |
   | ecg | 206 |  |  |  |  |  | 206 |
   | recover | 56 | 99 | 40 |  |  |  | 196 |
   | no_false_restore | 62 | 67 | 57 |  |  |  | 186 |
   | noise | 60 | 77 | 47 |  |  |  | 184 |
   | stb_dm | 51 | 74 | 44 |  |  |  | 169 |
   | stb_cm | 55 | 56 | 43 |  |  |  | 153 |
   | stb_miller | 34 | 62 | 36 |  |  |  | 132 |
   | headroom | 36 | 47 | 28 |  |  |  | 110 |
   | ac | 35 | 31 | 30 |  |  |  | 96 |
   | pr_iv | 5 | 4 | 1 |  |  |  | 9 |
   | model_midband | 1 | 1 | 1 |  |  |  | 4 |
   | rows' benches | | | | | | | 6854 |

   | Fault | Bench | tt | ss_cold | ff_hot | Total (s) |
   |---|---|---|---|---|---|
   | fault_cf_two_units | ac | 26 | 28 | 21 | 75 |
   | fault_cf_two_units_model | model_midband | 1 | 1 | 1 | 4 |
   | fault_cmfb_polarity | startup | 99 | 47 | 38 | 185 |
   | fault_vref_pd_switch | powerdown | 119 | 289 | 79 | 486 |
   | faults' reruns | | | | | 750 |

Power-down
----------

PD high turns af_bias's input diode off and holds IBIAS at VSS, takes every mirror gate and af_ota's and af_settle's bias diodes to their off rails, holds af_vref's core and start-up branch off, and pulls both outputs to VSS while af_settle holds FS high. The powerdown bench runs two cases at every corner from a discharged circuit: PD held high through the power-up and released at 4 ms, and PD raised for 10 ms from operation. idd_pd reads the worse of the two, over the last clock period before PD falls, and wake_settle the slower wake-up. In the CI run of commit cd44a81, before af_pdin, idd_pd read 0.32 nA (tt), 0.35 nA (ss_cold) and 1.19 nA (ff_hot) against 100 nA, and wake_settle 1500 us, 1500 us and 500 us against 2000 us. The pd_ecg bench (``make datasheet``, not in CI) raises PD for 10 ms in a heartbeat's flat segment; it was run only with af_settle's earlier cut, before power-down was built, so its figure is not a record yet.

PD enters through af_pdin, a Schmitt inverter and a buffer, and the buffered level drives every gate that used to read the pin: af_bias's reference sink and stack clamps and its inverter, af_vref's start-up gates and its inverter, af_settle's bias-good reference and replica clamps, and af_fbnet's output pull-downs. So every block changes mode at one input level. Alone (``signoff sim signoff/atrial_front.toml pdin --corner tt,ss_cold,ff_hot``), the stage rises at 59% to 60% of the supply and falls at 39% to 40%, with 320 mV to 352 mV of hysteresis. It adds about 0.3 nA at ff_hot to the supply current in power-down: on commit c21a187 idd_pd read 0.34 nA, 0.37 nA and 1.49 nA (tt, ss_cold, ff_hot; ``signoff sim signoff/atrial_front.toml powerdown --corner C``), and wake_settle was unchanged.

The planted fault ``fault_vref_pd_switch`` (tests/faults/pd_switch.patch) leaves out af_vref's mirror-gate switch. Its core then keeps running when PD rises from operation. In scratch copies of the tree with the patch applied (af_ota from its schematic), the supply current in power-down read 5.6 uA, 5.2 uA and 6.2 uA (tt, ss_cold, ff_hot), and the CI run's faults group caught it.

Model
-----

Finding 14 of the plan's review (the second table) was that a model fitted to the closed-loop ac agrees with it by construction, so a model without the input pair's gate capacitance would still read about 0% on the upper corner. The model bench never reads the closed-loop ac for its fit. It builds the band from parts, each read in the model bench's own run at the corner (figures from the CI run named above):

* Cin and Cf from af_fbnet's capacitor instances in the run's netlist, each unit measured alone at the corner (49.6 pF and 0.496 pF at tt).
* The pair's gate capacitance from the operating point, as the sum of cgg over the transistors whose gate is on GP in af_ota's netlist (the extracted one), plus the plain capacitors on GP in af_ota and af_fbnet (4.06 pF and 0.14 pF at tt). With it, 1/beta is 109.5.
* The OTA's open-loop response, loaded by the ADC's sampling load, af_cmfb and af_fbnet, from a run of af_ota inside a loop of gain 100 that the bench closes with its own sources, read as the output over the gate difference. The fit gives a0 1.95e6, a dominant pole at 0.028 Hz (GBW 55 kHz), a zero at 28.5 kHz and poles at 2.0 MHz and 2.5 MHz at tt.

The closed-loop ac (the ac bench's own deck, run again by the model bench on the transistors) is the reference that model_fh compares with. The model then runs that same deck with its subcircuit in place of af_preamp's. In the CI run named above the upper corners agree within 0.053% (tt, ff_hot) and 0.148% (ss_cold) (model_fh, at most 10%), and the model's midband gain is 39.990 dB to 39.993 dB (own row model_gain, 39.5 dB to 40.5 dB). The stretch rows read a lower corner of 0.037 Hz at worst (ff_hot, against 0.1 Hz) and THD at 4 mV of -100.1 dB at worst (ff_hot, against -60 dB). The datasheet compares the model with the transistors on the rest. By arithmetic, not by a run, leaving out the gate capacitance would raise the model's corner by about 8.5% (1/beta 101 instead of 109.5), which the 10% row alone would not catch. The gate capacitance is in the model because it is in the circuit, and the bench prints it.

Planted circuit faults
----------------------

Each is a patch that ``signoff run`` applies to a copy of the project; the product never carries it.

* ``fault_cf_two_units`` (tests/faults/cf_two_units.patch): each Cf is two units. gain_20hz failed at every corner, 33.98 dB against 39.5 dB to 40.5 dB.
* ``fault_cf_two_units_model``, the same patch against the model's gain row: the model reads Cf from the patched netlist, and model_gain failed at every corner, 33.976 dB to 33.977 dB against 39.5 dB to 40.5 dB. The fault now reads the model_midband bench's own row (model_midband_gain, the same limits), which runs the model with af_fbnet's Cin and Cf and every other parameter at its default, in about 2 s a corner instead of the whole model bench. With the patch applied in a scratch copy of commit f3a9f0c (`signoff sim signoff/atrial_front.toml model_midband --corner tt,ss_cold,ff_hot`) it read 33.972 dB at every corner, and 39.982 dB without it at tt.
* ``fault_cmfb_polarity`` (tests/faults/cmfb_polarity.patch): the common-mode error amplifier's inputs are swapped, so the common-mode loop is positive feedback. vocm failed at every corner, with the output common mode near 0 V against 0.77 V to 0.83 V.
* ``af_ota``'s layout fault (tests/faults/layout_strap.patch, in signoff/af_ota.toml): one stage-1 load unit's drain strap crossed to the opposite output; LVS failed.
* The placement test (tests/test_layout_matching.py) applies tests/cases/layout_swap.patch, which swaps two units of the input pair, and requires the matching check to fail.

All five were caught in the CI run named above.

Crossings
---------

``make crossings`` runs the short benches at the crossings of the specification's ranges, judging every row there except the mismatch rows, which stay at typical where CI runs them. It was run on commit 60f541c (``make crossings JOBS=8``; ``tools/crossings.py`` writes ``build/crossings.toml`` with the seven crossings as corners and prints this table from ``build/signoff/crossings/spec/table.md``), with af_ota extracted.

The crossings are ss_hot_lowv (ss, 1.7 V, 70 C, passives high), ff_hot_lowv (ff, 1.7 V, 70 C, passives low), ff_cold_highv (ff, 1.9 V, 0 C, passives low), ss_passives_low (ss, 1.7 V, 0 C, passives low), ff_passives_high (ff, 1.9 V, 70 C, passives high), sf and fs (1.8 V, 27 C, passives typical). The benches are ac, noise, stb_dm, stb_cm, stb_miller, stb_vref, pr_iv, headroom, startup, recover and overload. Every row they feed was met; "Where" names the worst crossing, and "on the schematic" is signoff's wording for a run in which af_ota is extracted and the other blocks are schematics.

.. code-block:: text

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Midband gain at 20 Hz | at least 39.5, at most 40.5 | 39.989 | dB | ff_passives_high | 39.989 | 39.993 | met on the schematic |
   | Largest gain deviation from the 20 Hz gain, 1 Hz to 100 Hz | at most 1 | 0.22091 | dB | ff_passives_high | 0.11748 | 0.22091 | met on the schematic |
   | Input-referred noise, 0.5 Hz to 100 Hz, from .noise with the electrode model in place | at most 5 | 2.0809 | uVrms | ff_hot_lowv | 1.8645 | 2.0809 | met on the schematic |
   | Phase margin of the differential loop | at least 60 | 90.77 | deg | ff_hot_lowv | 90.77 | 91.07 | met on the schematic |
   | Phase margin of the common-mode loop | at least 60 | 80.64 | deg | ss_passives_low | 80.64 | 85.87 | met on the schematic |
   | Output common mode at the operating point | at least 0.77, at most 0.83 | 0.79298 | V | ff_hot_lowv | 0.79298 | 0.80376 | met on the schematic |
   | Time from the start of the supply ramp until bias and output common mode have settled | at most 2000 | 1500 | us | ss_hot_lowv | 500 | 1500 | met on the schematic |
   | Supply current, idle, from a transient | at most 40 | 17.24 | uA | ss_passives_low | 15.122 | 17.24 | met on the schematic |
   | Phase margin of the outer Miller loop, broken in its branch | at least 60 | 67.46 | deg | ss_passives_low | 67.46 | 85.49 | met on the schematic |
   | Phase margin of af_vref's loop, broken between its error amplifier and its mirror gates, FS low | at least 60 | 66.89 | deg | ff_cold_highv | 66.89 | 70.28 | met on the schematic |
   | Phase margin of af_vref's loop while FS holds the gates on VREF | at least 60 | 66.84 | deg | ff_cold_highv | 66.84 | 70.08 | met on the schematic |
   | Pseudo-resistor stack alone at 0 V, gmin 1e-18 (the configuration's) against gmin 1e-21 | at most 5 | 0.35492 | % | ss_passives_low | 0.00040874 | 0.35492 | met on the schematic |
   | Lower -3 dB corner of the closed loop, set by the pseudo-resistor stack and Cf | at most 0.05 | 0.037308 | Hz | ff_hot_lowv | 3.7755e-06 | 0.037308 | met on the schematic |
   | Least saturation margin, \|vds\| - \|vdsat\|, over every current source of af_vref and af_bias, at VDD 1.7 V and 1.9 V | at least 50 | 66.014 | mV | ss_passives_low | 66.014 | 118.44 | met on the schematic |
   | VREF at VDD 1.9 V minus VREF at 1.7 V. VREF sets the output common mode, and 5 mV of the vocm row's 30 mV leaves the rest to the reference's spread over the corners, the CMFB's offset and the mismatch | at least -5, at most 5 | 0.12 | mV | ss_passives_low | 0.074 | 0.12 | met on the schematic |
   | Output common mode back within 0.8 V +- 30 mV after a lasting 0.5 V upward body step | at most 3000 | 500 | us | ss_hot_lowv | 500 | 500 | met on the schematic |
   | Time from the start of the supply ramp until FS falls for the last time | at most 1000 | 508.96 | us | ff_passives_high | 383.44 | 508.96 | met on the schematic |
   | Differential output back within 10 mV of its value before a lasting 50 mV step on one electrode, for good in a 300 ms run | at most 100 | 53.046 | ms | ss_hot_lowv | 21.036 | 53.046 | met on the schematic |
   | Gate common mode minus output common mode at the operating point | at least -5, at most 5 | -2.1577 | mV | sf | -2.1577 | 0.83859 | met on the schematic |


Two cases missed on the first run of ``make crossings`` (commit d4ed065, stopped before its start-up bench had finished, as it then still ran the mismatch rows at every crossing), and both were mended. The ac bench also found no lower corner at the two cold crossings there, as its sweep started at 10 uHz; it now starts at 1 nHz (doc/failures.md, "Lower corner not found by the ac bench").

* overload at ff_cold_highv (ff, 1.9 V, 0 C) read 302 ms: the restore released on a step where the trapezoidal rule rang on the shorted outputs, which stored 144 mV. A bench fault, not the circuit's: the overload decks now use Gear integration, as the sampled benches did (doc/failures.md, "Overload restore stored 144 mV").
* recover at sf (1.8 V, 27 C) read 7000 us: after the 0.5 V body step the output common mode sat at 0.870 V, below the latch-up detector's threshold near VDD. af_settle now also retriggers FS once the output common mode passes VREF by about 50 mV (doc/failures.md, "Output common mode left 70 mV high by a body step at sf"). With that comparator's first cut, which charged the one-shot's capacitor directly, overload then missed at ff_hot_lowv and sf (302 ms, 127 mV and 109 mV left): the comparator fired on the step's own common-mode excursion and gave FS a pulse of only 23 us, too short to reset the gates, after which the output was no longer overloaded. The comparator now pulls the overload timer's node instead, so a trip gives the same 12 ms restore as an overload.

Neither case can be a row of its own in CI: signoff's ``at`` key varies supply, temperature and load, not the process, and a full sf corner would run every bench there. The crossings runner keeps both cases, and its table above is the record.

Mismatch
--------

The fixed-seed mismatch rows run 30 samples at tt in CI (vocm_mismatch, settle_mismatch, fs_release_mismatch and the locked cmrr row). In the CI run named above:

* output common mode 0.7890 V to 0.8097 V, sigma 5.6 mV (limits 0.77 V to 0.83 V). Sample by sample, VREF spread with a sigma of 4.5 mV and the output common mode less VREF, the common-mode loop's part, with 3.9 mV (-6.6 mV to +9.3 mV);
* settle 500 us to 1500 us, FS release 410 us to 529 us;
* CMRR at 50 Hz 79.0 dB worst (limit 50 dB);
* differential output offset at the operating point (vout_dm_mv, printed by startup, not a row): -90.4 mV to +117.8 mV, sigma 43.0 mV, mean -1.4 mV. It is the DC point that the outputs reach only after the PRs' time constant, minutes at tt, and it is 10% of the 1.2 V differential swing at which the overload detector fires.

One sample stands out for run time, not for its figures: sample 26's power-up transient needs a transient operating point at its start, which takes about 15 minutes. The mismatch samples run after every corner's nominal runs, so it started about 14 minutes in, and CI took 34 min 12 s.

af_ota drawn
------------

af_ota is drawn by layout/af_ota.tcl, which places the kit's devices through Magic's SKY130 generators: the input pair as a common centroid of four units a side with dummies, the stage-1 loads and the common-mode shares as interdigitated multiplier-split mirrors with dummies, the Miller capacitors and nulling resistors as matched pairs, guard rings and taps. The cell is 449.6 um x 390.4 um. In the CI run named above, signoff/af_ota.toml passed DRC, LVS, extraction (capacitance) and its ota_p2 row (the OTA alone, with its next stages as load, must reach -135 deg above 60 kHz), and the planted crossed strap failed LVS. tests/test_layout_matching.py reads the script's placement table and checks equal units a side and centroids within one pitch for the pair, the stage-1 loads, the shares, the Miller capacitors and the nulling resistors, and a dummy at each row end for the transistor groups.

Extraction cost the outer Miller loop margin: pm_miller is 73.73 deg at tt, 68.24 deg at ss_cold and 67.26 deg at ff_hot extracted, against 83.4 deg, 81.9 deg and 76.1 deg on the schematic (doc/failures.md, "Outer Miller margin with af_ota extracted").

After the mismatch run of commit 099be93, af_ota's PMOS bias diode M1 and tail M3 went to four times their area (commit d6ef3c0), which cut the common-mode loop's share of the output common mode's sigma from 5.0 mV to 3.7 mV in the mismatch run of commit d453f00 (3.9 mV in the CI run above, whose mismatch draw differs, as af_settle has more devices).

Common-mode crossover
---------------------

The plan put the common-mode crossover at or below 5 kHz at the fastest corner. The circuit crosses at 6.4 kHz to 7.7 kHz at the corners and 5.7 kHz to 8.6 kHz at the crossings, with 80.6 deg of margin or more. This is a deliberate departure: the common-mode error amplifier lost its 200 kOhm degeneration (commit 83e8dff), because the loop must absorb the mismatch between the OTA's PMOS tail and NMOS loads, and its share of the output common mode's offset scales inversely with the loop's transconductance. Halving the loop gain to bring the crossover under 5 kHz would double that share of the vocm spread (3.9 mV sigma now). The margin the plan wanted the 5 kHz for is met: af_ota alone reaches -135 deg above 60 kHz (ota_p2 row) and the measured margin is above 80 deg everywhere.

Open
----

* af_pdin, af_bias, af_vref, af_settle, af_cmfb and af_fbnet are simulated from their schematics with estimated wire loads; they are not drawn yet.
* Lead-off detection (af_leadoff, LOD, LOFFP and LOFFN) is not built.
* CI's simulation was within its budget of 2 core-hours in the run of 06cc8cb (1.69 core-hours, first table above), but the CI run of commit 6af0819, with the same benches but for the ecg bench's operating point, took 2.11 core-hours (every bench of more than 10 s took 1.05 to 1.38 times as long, the ecg bench 1.31 times), so the budget is not met with the margin that a slower machine needs. The start-up mismatch samples and the cmrr samples are the largest items, 44 s and 49 s each on average in that run. Most of a power-up's Newton iterations fall in its first 0.3 ms, on the inner nodes of af_settle's nanoampere stacks (doc/failures.md, "af_settle's new stacks slow every power-up"). Longer units in those stacks did not lower it reliably, and no other fix has been tried.
* Newton does not converge on the whole circuit at any corner, so every AC and noise bench takes its operating point from a power-up, and gate_offset is a one-step DC balance at each gate rather than a converged DC point.

Design review
=============

The plan of atrial-front was reviewed before any circuit existed, and every fix below was carried into the circuit. This table keeps the findings with the run that now covers each. Unless a line says otherwise, the figures come from the CI run (``.ci/run``, which calls ``signoff run signoff/atrial_front.toml``) of commit 9e22546, on the schematic at tt, ss_cold and ff_hot. The printed figures are in that run's folder, ``build/signoff/atrial_front/spec/BENCH/CORNER/``.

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
     - af_settle holds FS high for about 0.4 ms. T-switches tie the gates to VREF and a switch shorts the outputs. Settled also requires the gate common mode.
     - startup, every corner. Gate common mode at 2 ms is 0.8016 V (tt), 0.7994 V (ss_cold) and 0.8012 V (ff_hot). Settle row met, 1500 us worst.
   * - 2
     - The PR floor is too low at ff_hot, so the gain at 1 Hz drops by more than 1 dB.
     - blocking
     - Three balanced pfet elements a side, each well on its own middle node, at least 1 TOhm at ff_hot.
     - pr_iv at ff_hot: 1.33 TOhm at 0 V. Flatness row met, 0.16 dB worst.
   * - 3
     - The default gmin of 1e-12 S shunts the PRs.
     - serious
     - gmin 1e-15 in the configuration. PR wells on their own middle nodes.
     - pr_iv, below. The stack agrees within 0.63% between gmin 1e-15 and 1e-18 at ss_cold and ff_hot (pr_gmin row). At tt it differs by 28% (105 against 135 TOhm), which moves only the lower corner, already below 0.01 Hz. Gate offset row met, -2.9 mV worst.
   * - 4
     - A shorted outer nulling resistor cannot fail pm_dm, and the output break never opens the outer Miller loop.
     - blocking (for the fault)
     - A third split pin in the outer Miller branch and the stb_miller bench with the pm_miller row (60 deg).
     - stb_dm and stb_miller at tt, below. The planted fault is not written yet. In a scratch copy of commit 9bb2621 with the resistors shorted, pm_miller read 58.9 deg at ss_cold and 89 deg at tt, so the fault is caught at ss_cold only. It stays pending.
   * - 5
     - The ADC fixture destroyed its own samples and idd was read on a reset spike.
     - serious
     - Track, hold and a 50 us reset. The held value is read 10 us into the hold. The clock inverter has its own supply. idd is averaged over whole clock periods.
     - tran at tt: held samples within 0.018% of v(OUTP, OUTN) at the opening instants (hold_error row, limit 0.1%).
   * - 6
     - The ADC kick of up to 0.36 V defeats a settle test read continuously.
     - serious
     - Settled and vocm are read at the ADC's sampling instants.
     - startup, below. Output common mode at every sampling instant is within 0.800 V to 0.804 V. The minimum within each track is 0.26 V to 0.28 V after the first period.
   * - 7
     - With a 15 kHz common-mode crossover the common-mode margin falls to 47 deg to 57 deg.
     - serious
     - Common-mode crossover at or below 5 kHz with the other poles spaced above it.
     - stb_cm at every corner: 85.0 deg to 85.3 deg at 2.7 kHz to 3.7 kHz. af_ota alone (ota_ol) has its -135 deg point at 3.2 MHz to 4.5 MHz.
   * - 8
     - The noise budget put the flicker noise in the wrong devices.
     - minor
     - Loads of at least 1,000 um2 and a pair of 2,000 um2.
     - noise at ff_hot, below: 1.97 uVrms. The stage-1 loads lead, then the pair.
   * - 9
     - Cf polarity was not shown.
     - minor
     - Cf crosses, from each gate to the opposite output.
     - ac: the gain at 20 Hz is 39.99 dB with -2.2 deg of phase at tt.
   * - 10
     - A lasting 0.5 V upward step of the body after FS release can lift both gates by about 0.45 V, turn the pair off and latch both outputs at VDD.
     - serious
     - af_settle retriggers FS while the output common mode sits within about 0.5 V of VDD. The recover row requires the output common mode back within 0.8 V +- 30 mV within 3 ms at every corner.
     - recover, below. At ss_cold the outputs rose to 1.31 V, FS retriggered and the first sample after the step was back at 0.800 V. At tt and ff_hot the loop held (outputs at most 0.99 V) and FS stayed low.
   * - 11
     - No bench showed the stability of af_vref's own loop, with FS high or low.
     - serious
     - af_vref brings its loop out as a split pin pair (LOOP_D, LOOP_L), and stb_vref breaks it with FS low and with FS high.
     - stb_vref at every corner: 89.4 deg to 90.5 deg with FS low and FS high (pm_vref and pm_vref_reset rows, limit 60 deg).

Findings 10 and 11 come from a second reading of the plan.

Recorded runs
-------------

Start-up at each corner (findings 1 and 6). ``signoff run`` ran the startup bench, and its post printed, at tt:

.. code-block:: text

   settle_us = 1500  idd_ua = 12.6131  gate_cm_final_v = 0.801649  gate_cm_2ms_v = 0.801621
   vocm_sample0_v = 0.803296 ... vocm_sample4_v = 0.803174
   vocm_track1_min_v = 0.264531 (and the same for tracks 2 to 4)

at ss_cold ``gate_cm_2ms_v = 0.799374``, samples 0.80054 to 0.800365, track minimum 0.280304, and at ff_hot ``gate_cm_2ms_v = 0.801192``, samples 0.804106 to 0.803804, track minimum 0.255123, settle 500 us. The first track starts with the supply ramp, so its minimum is near 0 V at every corner.

Pseudo-resistor I-V (finding 3). ``signoff run`` ran pr_iv, which sweeps one gate 200 mV about the output with af_fbnet alone. It printed, in TOhm at 0 V, +100 mV and -100 mV:

.. code-block:: text

   ss_cold  gmin 1e-12: 0.858 0.858 0.854   gmin 1e-15: 77.51 73.49 78.33   gmin 1e-18: 78.00 57.11 100.53   pr_gmin_pct = 0.63
   ff_hot   gmin 1e-12: 0.522 0.141 0.686   gmin 1e-15:  1.333 0.170 3.638  gmin 1e-18:  1.335 0.170  3.750  pr_gmin_pct = 0.12

At +100 mV the gate's reset-switch junction to its well on VREF is forward biased, so the resistance falls to 0.17 TOhm at ff_hot. The gate sits within 3 mV of the output common mode in operation.

Loops at tt (finding 4). stb_dm printed ``pm_deg = 90.94, ugf_hz = 530.4``, and stb_miller printed ``pm_deg = 83.31, ugf_hz = 1.517e+06``. With the outer nulling resistor at 50 kOhm, pm_miller was 62.2 deg at ss_cold. We swept the resistor in scratch copies of commit 9bb2621 with ``signoff sim signoff/atrial_front.toml stb_miller --corner C``. At ss_cold, 0, 13 and 25 kOhm gave 58.9, 56.6 and 57.7 deg. Over all three corners, 100 kOhm gave 71.0 deg at worst and 200 kOhm gave 76.1 deg, so the cell now uses 200 kOhm. With the resistors shorted the same command printed ``pm_deg=58.9`` at ss_cold and ``pm_deg=89.35`` at tt.

Held samples (finding 5). tran at tt printed ``gain_db = 39.9931, samples = 50, hold_error_pct = 0.017806``.

Common-mode loop and af_ota alone (finding 7). stb_cm printed ``pm_deg = 85.27, ugf_hz = 3175`` (tt), ``85.33, 2700`` (ss_cold) and ``84.99, 3728`` (ff_hot). ``signoff sim signoff/atrial_front.toml ota_ol --corner C``, run on commit 98c6fe6 (the same af_ota and af_cmfb), printed:

.. code-block:: text

   ota_ol tt:      a0_db=125.31, gbw_hz=2.1014e+06, pm_ol_deg=82.461, p2_hz=3.9152e+06
   ota_ol ss_cold: a0_db=125.44, gbw_hz=2.5089e+06, pm_ol_deg=80.37,  p2_hz=4.4744e+06
   ota_ol ff_hot:  a0_db=124.39, gbw_hz=1.6193e+06, pm_ol_deg=84.366, p2_hz=3.155e+06

The 200 kOhm nulling resistor puts a zero near 35 kHz, so the open-loop gain levels off above it and crosses unity near 2 MHz. The closed loops cross at 530 Hz (differential) and 3.2 kHz (common mode).

Noise at ff_hot (finding 8). The noise bench printed ``vn_in_uvrms = 1.9712`` and wrote each device's input-referred share to ``noise_contributions.txt``. Per device, in uVrms: stage-1 fixed loads M6 and M7 0.850, pair M4 and M5 0.628, lower load halves M23 and M24 0.611, CMFB shares M8 and M9 0.481 and M25 and M26 0.347, stage-2 drivers M10 and M11 0.195. Everything else is below 0.03 uVrms. The pair's share is mostly flicker (0.50 uVrms), as is M6's (0.79 uVrms).

The kit's model gives the PR devices almost no noise (2e-11 V each), because its channel noise vanishes at zero drain current. A 4kT/R estimate for 1.33 TOhm a side at 70 C adds 0.76 uVrms, which makes 2.1 uVrms in all against the specification's 5 uVrms. The model will carry that term.

Body step (finding 10). recover steps the body from 0.9 V to 1.4 V at 3 ms and keeps it there. From its data file: at ss_cold the output common mode rose to 1.307 V, FS went to 1.70 V and the post printed ``recover_us = 500, vocm_end_v = 0.800374``. At tt it printed ``recover_us = 500, vocm_end_v = 0.814326`` with FS low throughout.

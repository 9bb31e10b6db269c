# Design failures

Each note gives what went wrong, its cause and the fix. Every run here is on the schematic, made with `signoff sim signoff/atrial_front.toml BENCH --corner C` on the commit named in the note, unless the note says otherwise.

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

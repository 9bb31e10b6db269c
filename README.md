# atrial-front

atrial-front is a fully differential, capacitively coupled ECG preamplifier for SKY130. It takes two electrodes through 50 pF input capacitors, gives 40 dB from a capacitor ratio, and drives the chip's 1 kS/s SAR ADC (2 pF per side). It runs from 1.7 V to 1.9 V over 0 C to 70 C on a 1 uA reference current and draws 16.0 uA at tt (the run below), and about 1 nA with PD high. After a lasting electrode step that overloads its output, it restores itself within 70 ms.

```
            Cin                    +-----------+
 INP o-----||-----+---- g+ --------| +       + |--------+-----o OUTP
                  |                |  af_ota   |        |
 INN o-----||-----|--+-- g- -------| -       - |----+---|-----o OUTN
            Cin   |  |             +-----------+    |   |
                  |  +------[ Cf || PR ]------------|---+
                  +---------[ Cf || PR ]------------+

 af_bias (IBIAS in) feeds every block. af_cmfb senses OUTP and OUTN and holds
 them at af_vref's 0.8 V. af_settle resets the gates and outputs at power-up,
 after PD falls and after an overload. PD turns every block off.
```

## Results

<!-- results: typed in by tools/readme_table.py -->
From the CI run (.ci/run) of commit 6af0819 on 2026-12-26, in a fresh clone with an empty HOME (green, 23 min 34 s on 8 cores, 2.11 core-hours of simulation; both configurations SIGNOFF PASS). af_ota is simulated from its layout, extracted by Magic with its wiring capacitance, and every other block from its schematic. The rows on the model (the model's corner, gain, lower corner and THD) are figures of the Verilog-A model fitted in the same run, which signoff's status column calls schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband gain at 20 Hz | at least 39.5, at most 40.5 | 39.99 | dB | ss_cold | 39.99 | 39.992 | met on the schematic |
| Largest gain deviation from the 20 Hz gain, 1 Hz to 100 Hz | at most 1 | 0.17841 | dB | ss_cold | 0.14592 | 0.17841 | met on the schematic |
| Input-referred noise, 0.5 Hz to 100 Hz, from .noise with the electrode model in place | at most 5 | 2.0796 | uVrms | ff_hot | 1.8467 | 2.0796 | met on the schematic |
| Phase margin of the differential loop | at least 60 | 90.78 | deg | ff_hot | 90.78 | 91.08 | met on the schematic |
| Phase margin of the common-mode loop | at least 60 | 80.96 | deg | ff_hot | 80.96 | 85.35 | met on the schematic |
| CMRR at 50 Hz, worst of the fixed-seed mismatch run at typical, untrimmed | at least 50 | 95.113 | dB | tt sample 5 | 95.113 | 125.52 | met on the schematic |
| Output common mode at the operating point | at least 0.77, at most 0.83 | 0.79324 | V | ff_hot | 0.79324 | 0.80454 | met on the schematic |
| Time from the start of the supply ramp until bias and output common mode have settled | at most 2000 | 1500 | us | tt | 1500 | 1500 | met on the schematic |
| Supply current, idle, from a transient | at most 40 | 16.028 | uA | tt | 16.028 | 16.028 | met on the schematic |
| Gain of a 4 mV, 20 Hz differential sine at the ADC's held samples | at least 39.5, at most 40.5 | 39.991 | dB | ss_cold | 39.991 | 39.994 | met on the schematic |
| R-wave gain of a synthetic ECG at the ADC's held samples | at least 39.5, at most 40.5 | 39.989 | dB | tt | 39.989 | 39.989 | met on the schematic |
| Model's upper -3 dB corner against the transistors' at the same corner | at most 10 | 0.14611 | % | ss_cold | 0.051331 | 0.14611 | met on the schematic |
| Lower -3 dB corner, on the model | at most 0.1 | 0.037268 | Hz | ff_hot | 8.2178e-06 | 0.037268 | met on the schematic (stretch) |
| THD of a 4 mV, 10 Hz input, on the model | at most -60 | -100.19 | dB | ff_hot | -167.15 | -100.19 | met on the schematic (stretch) |
| Phase margin of the outer Miller loop, broken in its branch | at least 60 | 67.19 | deg | ff_hot | 67.19 | 73.65 | met on the schematic |
| Phase margin of af_vref's loop, broken between its error amplifier and its mirror gates, FS low | at least 60 | 67.51 | deg | ss_cold | 67.51 | 69.84 | met on the schematic |
| Phase margin of af_vref's loop while FS holds the gates on VREF | at least 60 | 67.36 | deg | ss_cold | 67.36 | 71.45 | met on the schematic |
| Pseudo-resistor stack alone at 0 V, gmin 1e-18 (the configuration's) against gmin 1e-21 | at most 5 | 0.050047 | % | ss_cold | 0.0039589 | 0.050047 | met on the schematic |
| Lower -3 dB corner of the closed loop, set by the pseudo-resistor stack and Cf | at most 0.05 | 0.037241 | Hz | ff_hot | 3.5195e-06 | 0.037241 | met on the schematic |
| Least saturation margin, \|vds\| - \|vdsat\|, over every current source of af_vref and af_bias, at VDD 1.7 V and 1.9 V | at least 50 | 96.638 | mV | ss_cold | 96.638 | 120.09 | met on the schematic |
| VREF at VDD 1.9 V minus VREF at 1.7 V. VREF sets the output common mode, and 5 mV of the vocm row's 30 mV leaves the rest to the reference's spread over the corners, the CMFB's offset and the mismatch | at least -5, at most 5 | 0.096 | mV | ss_cold | 0.076 | 0.096 | met on the schematic |
| Output common mode back within 0.8 V +- 30 mV after a lasting 0.5 V upward body step | at most 3000 | 500 | us | tt | 500 | 500 | met on the schematic |
| Time from the start of the supply ramp until FS falls for the last time | at most 1000 | 634.93 | us | ss_cold | 541.63 | 634.93 | met on the schematic |
| Differential output back within 10 mV of its value before a lasting 50 mV step on one electrode, for good in a 300 ms run | at most 100 | 66.883 | ms | ss_cold | 32.583 | 66.883 | met on the schematic |
| R-wave gain of a synthetic ECG on a lasting 14 mV electrode step, second beat after the step | at least 39.5, at most 40.5 | 39.967 | dB | ff_hot | 39.967 | 39.985 | met on the schematic |
| FS pulses over three beats of a synthetic ECG on a lasting 8 mV electrode step | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gate common mode minus output common mode at the operating point | at least -5, at most 5 | -1.4194 | mV | ff_hot | -1.4194 | 0.081557 | met on the schematic |
| Held ADC samples against v(OUTP,OUTN) at the opening instants, share of the output amplitude | at most 0.1 | 0.017785 | % | tt | 0.017785 | 0.017785 | met on the schematic |
| Settled after a 10 us supply ramp from a discharged circuit, counted from the ramp's end | at most 2000 | 1490 | us | tt | 490 | 1490 | met on the schematic |
| Settled after a 1 ms supply ramp from a discharged circuit, counted from the ramp's end | at most 2000 | 500 | us | tt | 500 | 500 | met on the schematic |
| Settled after a 10 ms supply ramp from a discharged circuit, counted from the ramp's end | at most 2000 | 500 | us | tt | 500 | 500 | met on the schematic |
| Settled after a supply dip to 1.0 V for 100 us, counted from the dip's end | at most 2000 | 1380 | us | tt | 1380 | 1380 | met on the schematic |
| af_preamp's own supply current with PD high, from a transient, worst of PD held through power-up and PD raised from operation | at most 100 | 1.4882 | nA | ff_hot | 0.33534 | 1.4882 | met on the schematic |
| Settled after PD falls, worst of PD held through power-up and a 10 ms PD pulse from operation | at most 2000 | 1500 | us | tt | 500 | 1500 | met on the schematic |
| Midband gain of the Verilog-A model at 20 Hz, from the capacitors that af_fbnet holds | at least 39.5, at most 40.5 | 39.99 | dB | ss_cold | 39.99 | 39.993 | met on the schematic |
| Midband gain of the Verilog-A model at 20 Hz with af_fbnet's Cin and Cf and every other parameter at the model's default | at least 39.5, at most 40.5 | 39.982 | dB | ff_hot | 39.982 | 39.982 | met on the schematic |
| Output common mode at the operating point, every sample of the fixed-seed mismatch run at typical (af_vref and the common-mode loop's offsets together) | at least 0.77, at most 0.83 | 0.81151 | V | tt sample 9 | 0.78899 | 0.81151 | met on the schematic |
| Settling after power-up, every sample of the fixed-seed mismatch run at typical (af_vref's start-up and the one-shot under mismatch) | at most 2000 | 1500 | us | tt sample 1 | 1500 | 1500 | met on the schematic |
| FS release after power-up, every sample of the fixed-seed mismatch run at typical, so that the first settled ADC sample stays at 1.5 ms | at most 1000 | 652.02 | us | tt sample 28 | 563.61 | 652.02 | met on the schematic |
<!-- end of results -->

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | electrodes, AC coupled |
| OUTP, OUTN | output | to the ADC, 0.8 V common mode; pulled to VSS in power-down |
| IBIAS | input | 1 uA into the pin; held at VSS through a switch in power-down |
| PD | input | high for power-down; a CMOS level in the VDD domain through a Schmitt input (rises at about 60% of VDD, falls at about 40%), never left floating |
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |

## Modes

| Mode | PD | Supply current | Outputs |
|---|---|---|---|
| Amplify | low | 16 uA at tt | signal, 0.8 V common mode |
| Power-down | high | at most 100 nA at every corner | at VSS |

In power-down every bias current is off, af_settle holds FS high (the output short closed) and both outputs are pulled to VSS. The gates float on Cin. PD falling runs the power-up sequence, so the ADC's samples are valid again within 2 ms. Lead-off detection (LOD, LOFFP and LOFFN) is not built yet.

## Use

The project needs the tools of the machine image: xschem, ngspice, Magic, Netgen, KLayout's Python module, OpenVAF, the SKY130 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command. Install the Python packages that the scripts import:

    python3 -m pip install numpy matplotlib

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

`make` builds the netlists from the schematics, af_ota's layout from its Magic script (`build/af_ota.gds`, never committed) and the Verilog-A model (`build/af_preamp.osdi`).

To place the preamplifier in an xschem schematic, add `cells` to `XSCHEM_LIBRARY_PATH` and place `af_preamp.sym` (picture in `doc/af_preamp_symbol.png`, remade by `make doc/af_preamp_symbol.png` with ImageMagick's `convert`). An instance netlists as `X<name> VDD VSS INP INN OUTP OUTN IBIAS PD af_preamp`, and the netlist includes `cells/af_preamp.spice`; the leaves' netlists, `build/af_*.spice` from `make`, are for the simulation to include.

Simulate every bench that a row reads at the typical corner, with the 30 mismatch samples, and print the table (9 minutes on 8 cores in a fresh clone of commit aef5f3a with an empty HOME):

    make tt

Run the tests (the command that CI runs):

    python3 -m unittest discover -s tests

`.ci/run` installs the Python packages, builds the netlists and the layout, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints each simulation run's time (the planted faults' reruns included, from `tools/bench_times.py`) and its own. Three longer runs stay outside CI, and their results are recorded in the docs:

| Target | What it runs |
|---|---|
| `make crossings` | the short benches at the crossings of the supply, temperature, process and passive ranges (table in the design review) |
| `make datasheet` | supply rejection, input impedance, electrode offset range, THD, PD raised for 10 ms in a heartbeat, the PD input stage alone, and the gates against VREF after a body step and after slow supply ramps, on transistors at the three corners, and supply rejection over 30 mismatch samples |
| `make records` | the model fitted at each corner, then THD against amplitude, recovery against electrode step and the noise at the ADC's samples on it (`build/records/CORNER`) |

## Behavioural model

`model/af_preamp.va` is a Verilog-A model of the whole preamplifier for system simulation, compiled with OpenVAF. It has af_preamp's pins but no power-down yet: its af_preamp wrapper takes PD and leaves it unread, so the model's decks and the transistor benches share one set of fixtures. It holds the input and feedback capacitors, the pair's gate capacitance, the OTA as a Miller integrator with its poles, zero, compression and clipping, the pseudo-resistor stacks' I-V curve and thermal noise, the input-referred white and 1/f noise, and the overload restore as RC states. The `model` bench (`model/bench.py`, run by signoff at every corner) simulates the blocks on transistors at the corner, fits the parameters (`model/fit.py`), compiles the model, runs it through the same fixtures as the transistors, and prints the rows. Its fitted card, `af_preamp_fitted.spice` in the bench's run folder, wraps the model as a subcircuit named af_preamp, so a deck that includes it in place of `cells/af_preamp.spice` runs on the model. What the model leaves out is listed in the datasheet.

The preamplifier has no digital logic: its reset timing is the analog one-shot in af_settle, and PD is a static level. So there is no RTL, no logic testbench or reset test, and no OpenROAD flow.

## What is open

In the CI run named under Results, both configurations end with SIGNOFF PASS and the pending list in `signoff/pending` is empty. That run took 23 min 34 s on 8 cores and 2.11 core-hours of simulation: 1.90 in the rows' benches and 0.21 in the planted faults' reruns, each run timed from when its log was opened by `tools/bench_times.py`, which CI prints. The wall time is inside CI's 30 minutes, but the simulation is over its budget of 2 core-hours. The benches are those of the CI run of commit 06cc8cb (17 min 58 s, 1.69 core-hours, per-bench table in the design review), but for the ecg bench's operating point, and in the later run each bench of more than 10 s took 1.05 to 1.38 times as long, so the budget leaves no room for a slower machine or for the lead-off benches.

Still open:

- Lead-off detection (af_leadoff, LOD, LOFFP, LOFFN) is not built.
- af_pdin, af_bias, af_vref, af_settle, af_cmfb and af_fbnet are simulated from their schematics with estimated wire loads. Only af_ota is drawn.
- CI's simulation is over its 2 core-hour budget (above). The largest items are the cmrr and start-up mismatch samples, 49 s and 44 s a sample on average in the run named under Results, most of it in the power-up's first 0.3 ms on af_settle's nanoampere stacks. A cmrr sample powers up twice, once for each of its two ac analyses.
- The self-start is specified for supply ramps up to 10 ms at tt, ss_cold and ff_hot. At 1.7 V with fast transistors at 70 C, FS fell before the end of a 10 ms ramp, so there PD must be held high through a ramp that slow too, as through every slower one. After a slower ramp, or a lasting body step, the gates can sit up to about 0.25 V (ramps) or 0.48 V (body step) above VREF with the output common mode at 0.8 V. 75 ms after a body step the gain is within 0.02 dB of normal, and in the first milliseconds it is lower, below the midband gain row's 39.5 dB at 70 C. The datasheet gives the figures.
- The Verilog-A model has no power-down.

The datasheet is in `doc/datasheet.md`, the review findings with the runs that cover them in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/*.cell | device list of each leaf, with the reason for each size |
| cells/*.sch | xschem schematics, typed out from the device lists by `cells/schgen.py` |
| cells/af_preamp.spice | the top level, connecting the leaves |
| cells/af_preamp.sym | xschem symbol of the top level, for placing it in a schematic |
| benches/ | ngspice testbenches, fixtures and the measurement scripts in benches/post |
| layout/af_ota.tcl | af_ota's layout: a Magic script placing the kit's device generators, with its placement table |
| tests/ | unit tests of the measurement scripts, the placement check, the gate-net symmetry check on af_ota's extraction and the symbol; planted faults in tests/faults, test inputs in tests/cases |
| signoff/ | the sign-off configurations (the whole preamplifier, and af_ota as drawn), the locked limits and the pending list |
| doc/ | datasheet with its curves, design review, failures |
| model/ | the Verilog-A model, its fit and the model bench |
| tools/ | datasheet curves, the layout picture, the placement check, the gate-net symmetry check, the crossings runner, the model records, the bench times and the README's results table |

# atrial-front datasheet

atrial-front is a fully differential ECG preamplifier for SKY130. It amplifies the difference of two electrodes by 100 (40 dB), set by the ratio of 50 pF input capacitors to 0.5 pF feedback capacitors, and drives the chip's 2 pF, 1 kS/s sampling ADC at a 0.8 V output common mode. The inputs are AC coupled, so an electrode's DC offset of up to +-300 mV is blocked, and pseudo-resistors bias the OTA's gates so that the band starts far below 0.5 Hz. A one-shot resets the gates and outputs at power-up, on waking from power-down and after a lasting overload. The block needs a 1 uA reference current and no clock or logic.

## Sources of the figures

Every figure names where it comes from:

| Mark | Source |
|---|---|
| CI | the CI run (`.ci/run`) of commit 06cc8cb on 2026-12-26 in a fresh clone with an empty HOME: `signoff run signoff/atrial_front.toml`, transistors. The differential offset under mismatch is from the CI run of ff2873c, as the start-up bench no longer prints it |
| DS | `make datasheet` on commit 08a8fab: the psrr, zin, offset and thd benches on transistors, and psrr over 30 mismatch samples at tt |
| MB | the model bench in `make records` on commit a90a9fd: block runs on transistors at each corner, and the Verilog-A model fitted to them |
| RC | the records of the same `make records` run, on the fitted model |
| L | af_ota's layout from `make layout` |
| PI | `signoff sim signoff/atrial_front.toml pdin --corner tt,ss_cold,ff_hot` on commit c21a187: af_pdin alone, PD raised and lowered over 1 ms each, on transistors |
| GD | `signoff sim signoff/atrial_front.toml gate_drift --corner tt,ss_cold,ff_hot` (one of `make datasheet`'s benches) on the tree of commit 70ad344: the whole preamplifier on transistors with plain 2 pF loads, from a discharged circuit |

In every transistor run af_ota is simulated from its layout, extracted by Magic with its wiring capacitance, and af_pdin, af_bias, af_vref, af_settle, af_cmfb and af_fbnet from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 70 C, resistors and capacitors low). Min and max are over those corners unless a line names a mismatch run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | electrodes, through the on-chip 50 pF capacitors |
| OUTP, OUTN | output | differential output to the ADC, 0.8 V common mode; a 4 mV R wave gives 0.4 V differential |
| IBIAS | input | 1 uA from the chip's bias block, flowing into the pin; held at VSS through a switch in power-down |
| PD | input | high for power-down; a CMOS level in the VDD domain, which must never float |
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |

An xschem symbol is in `cells/af_preamp.sym`.

![af_preamp symbol](af_preamp_symbol.png)

## Operating conditions

| Quantity | Min | Max |
|---|---|---|
| Supply VDD | 1.7 V | 1.9 V |
| Temperature | 0 C | 70 C |
| Reference current into IBIAS | 1 uA, through the bias block's own source impedance (50 MOhm, 1 pF in the benches) | |
| IBIAS pin voltage, in operation | one gate-source voltage of af_bias's NMOS input mirror plus 0.19 V above VSS. The pin is the gate of the mirror's cascode, 1 uA through 186 kOhm above the mirror's gate (design values), so the chip's bias block must still deliver its 1 uA with its output at that voltage, which leaves it VDD less that voltage of headroom | |
| Load per output | the ADC's track-and-hold: kit transmission gate and 2 pF, tracking 0 to 500 us of each 1 ms, held to 950 us, reset to ground to 1 ms | |
| Electrode, per lead | 51 kOhm in parallel with 47 nF, half-cell offset up to +-300 mV | |

## Electrical characteristics

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Gain | 20 Hz, differential | 39.990 | 39.991 | 39.992 | dB | CI |
| Gain flatness | largest deviation from the 20 Hz gain, 1 Hz to 100 Hz | 0.146 | 0.158 | 0.178 | dB | CI |
| Upper -3 dB corner | | 463.8 | 493.9 | 513.3 | Hz | MB (transistors) |
| Lower -3 dB corner | | 3.5e-6 | 3.2e-4 | 0.037 | Hz | CI |
| Input-referred noise | 0.5 Hz to 100 Hz, electrode model in place, with the pseudo-resistors' and off switches' zero-bias thermal noise | 1.846 | 1.893 | 2.079 | uVrms | CI |
| Input-referred noise, kit's models alone | same band, without that term | | | 1.98 | uVrms | CI (noise bench, ff_hot) |
| Input-referred noise at the ADC's samples, estimate | all output noise up to 100 kHz folded into the samples, over the 40 dB gain, electrode not included | 3.09 | 3.28 | 3.57 | uVrms | MB (transistors' .noise) |
| Same, with the 2 pF sampling capacitor's kT/C | | 3.15 | 3.35 | 3.64 | uVrms | RC |
| CMRR | 50 Hz, 30 mismatch samples at tt, untrimmed | 95.11 | | | dB | CI |
| PSRR, differential | 50 Hz, 30 mismatch samples at tt | 111.7 | | | dB | DS |
| PSRR, output common mode | 50 Hz, supply to (OUTP + OUTN) / 2 against the differential gain | 97.0 | 99.1 | 104.3 | dB | DS |
| Output common mode | operating point | 0.793 | 0.800 | 0.805 | V | CI |
| Output common mode, mismatch | 30 samples at tt | 0.789 | | 0.812 | V | CI |
| Differential output offset | DC operating point, 30 samples at tt | -90 | sigma 43 | +118 | mV | CI run of ff2873c |
| Output swing, differential | clipping level of the OTA's DC transfer | 1.602 | 1.604 | 1.605 | V | MB (transistors, ota_dc) |
| Supply current | idle, averaged over the last ADC period of the power-up run | 15.5 | 16.0 | 16.7 | uA | CI |
| Input impedance, differential | 50 Hz, per lead at INP | 57.2 | 64.5 | 73.3 | MOhm | DS |
| Input impedance, common mode | 50 Hz, per lead | 4854 | 5367 | 5940 | MOhm | DS |
| Electrode DC offset range | gain at 20 Hz with +300 mV and -300 mV on one lead | 39.990 | 39.991 | 39.992 | dB | DS |
| THD, transistors | 4 mV, 10 Hz, plain 2 pF loads | | below -130 | -100.4 (ff_hot) | dB | DS |
| THD, model | 4 mV, 10 Hz | | below -130 | -100.1 (ff_hot) | dB | MB |
| Start-up | supply ramp start to settled at the ADC's samples | 1500 | 1500 | 1500 | us | CI |
| FS release after power-up | | 542 | 590 | 635 | us | CI |
| FS release, mismatch | 30 samples at tt | 564 | | 652 | us | CI |
| Supply current, power-down | PD high | 0.34 | 0.34 | 1.49 | nA | CI |
| Overload recovery | lasting 50 mV step on one electrode, back within 10 mV | 32.6 | 37.5 | 66.9 | ms | CI |
| Area of af_ota | drawn | | 449.6 x 390.4 | | um | L |

Notes on the table:

- The noise figure includes the zero-bias thermal noise of the pseudo-resistor stacks and the off reset switches. The kit's MOS models give these devices no channel noise at zero current, so the noise bench adds 4kT/R for each, with R read from the same run. At tt the term is negligible (1.893 against 1.892 uVrms); at ff_hot, where the stacks are lowest, it adds 0.1 uVrms.
- The noise at the ADC's samples is an estimate. ngspice has no periodic noise analysis, and its devices are silent in transient, so the estimate integrates the `.noise` output spectrum from 0.1 Hz to 100 kHz and refers it to the input. Above the 500 Hz upper corner the spectrum falls with one pole, so most of it folds into the 0 Hz to 500 Hz band of the samples.
- Below about -130 dB the THD figures are the bench's numerical floor (in a separate run at tt with the time step halved, the transistors' figure moved by less than 1 dB), so they are given as a bound.
- The output offset is the DC point with the pseudo-resistors settled, which takes minutes at tt. In a recording it is a slow baseline, well under the 1.2 V at which the overload detector fires.
- The lowest input impedance is at ss_cold, where Cin is highest (capacitors high).
- The area of the other blocks is not known yet, as they are not drawn. The MIM capacitors of af_fbnet alone are 202 units of 15.6 um x 15.6 um (49,200 um2, counted from its device list).

## Reset and timing

At power-up af_settle holds FS high while a 3.2 pF capacitor discharges through 10 nA (design values). While FS is high, both gates are tied to VREF and the outputs are shorted together, so both plates of every feedback capacitor start defined. The one-shot starts only once three things hold together: PD is low, af_settle's copy of the bias current is good, and two supply-good replicas have tripped (one of af_vref's error-amplifier pair, which needs no VREF, and one of af_vref's output stage). A ramp detector also holds FS while VDD is still rising faster than about 0.12 V/ms (typical, design value), so the gates are not released while the body, which ramps with the supply, is still moving them through Cin. The replicas trip at 1.52 V, 1.64 V and 1.42 V of VDD (tt, ss_cold, ff_hot, af_settle alone in scratch decks), where af_vref regulates within 3 mV. The start-up bench prints each replica's margin at full supply, as a share of its trip level:

| Replica | tt | ss_cold | ff_hot | 30 mismatch samples at tt |
|---|---|---|---|---|
| af_vref's error-amplifier pair (core) | 17.5 | 15.8 | 18.9 | 10.4 to 21.7, sigma 2.7 |
| af_vref's output stage | 29.3 | 29.0 | 28.9 | 24.3 to 34.0, sigma 2.4 |

(%, CI.) These are estimates: the source side of each comparison is the bias copy's current scaled by its design ratio, so the mismatch of the replica's own source devices is left out, and each sink is taken back along its output conductance to half the supply, the inverter's threshold. FS fell in every sample.

FS falls 542 us to 635 us after the start of a 100 us supply ramp from a discharged circuit (CI), and 564 us to 652 us over 30 mismatch samples at tt. The first ADC sample that meets the settle definition is the one at 1.5 ms at every corner and in every mismatch sample (CI). Settled means, at an ADC sampling instant: FS low, the output common mode within 0.8 V +- 30 mV, the gate common mode within 30 mV of VREF, and the supply current within 5% of its final value.

| Supply event, from a discharged circuit | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 us ramp, settled after the ramp's end | 1490 | 1490 | 490 |
| 1 ms ramp | 500 | 500 | 500 |
| 10 ms ramp | 500 | 500 | 500 |
| dip to 1.0 V for 100 us, after the dip's end | 1380 | 1380 | 1380 |

(us, CI, powerup bench.) The self-start is specified for supply ramps of up to 10 ms at tt, ss_cold and ff_hot, where the powerup bench runs them. On a slower ramp FS can fall while the body, which follows the supply, is still moving the gates through Cin. The detector's threshold moves with process, supply and temperature. At 1.7 V with fast transistors at 70 C and capacitors low, FS fell before the end of a 10 ms ramp and left the gates above VREF (a transistor run outside CI and the make targets), so under those conditions a 10 ms ramp is already too slow. For slower ramps, and for a 10 ms ramp at 1.7 V where fast transistors at 70 C cannot be ruled out, the SoC must hold PD high until VDD is within 1.7 V to 1.9 V. PD falling then runs the same power-up sequence (see Power-down). What a 30 ms or 100 ms ramp leaves behind without that is in the table under Overload and body step.

Three detectors retrigger the same reset:

| Detector | Fires when | Reset |
|---|---|---|
| Overload | the differential output stays beyond about +-1.2 V (1.11 V to 1.18 V, MB) for 29 ms to 52 ms in af_settle alone with a 1.6 V step (MB). In the whole preamplifier a step that clips the output fires it sooner, because the outputs overshoot at the step's onset and lift the output common mode past the common-mode detector's trip for a moment, which takes the overload timer part of the way down before it starts. The overload recovery of 32.6 ms at ff_hot (CI), which contains the 13 ms to 15 ms reset, shows the shorter delay | FS high for 13 ms to 15 ms (MB), then the samples are valid again |
| Output common mode high | the output common mode passes VREF by 45 mV to 59 mV (scratch DC sweeps of af_settle's schematic alone, noted in doc/failures.md) for about 0.17 ms (design value: 50 nA taking the timer node 0.7 V down) | the same restore |
| Latch-up | the output common mode sits within about 0.5 V of VDD (design value of the detector, not measured alone) | FS retriggered directly |

The overload detector ignores the ADC's kicks and the ECG itself. A synthetic ECG on a lasting 8 mV electrode step gave no FS pulse over three beats at any corner, and the R wave's gain on a lasting 14 mV step was 39.967 dB to 39.985 dB from the second beat after the step (CI).

## Power-down

PD enters through one Schmitt inverter (af_pdin), whose buffered output drives every power-down gate in af_bias, af_vref, af_settle and af_fbnet, so every block changes mode at the same input level. PD high takes every bias current to zero: af_bias turns its input diode off and holds IBIAS at VSS through a switch, so a bias source that stays on sinks its 1 uA there, outside af_preamp's own supply. Every mirror gate goes to its off rail, af_vref's core and start-up branch are held off, af_settle holds FS high (the output short closed) and both outputs are pulled to VSS. The gates float on Cin. PD falling runs the power-up sequence.

| Parameter | Conditions | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Supply current, PD high | worst of PD held through power-up and PD raised from operation, last clock period before PD falls | 0.34 | 0.37 | 1.49 | nA | CI |
| Settled after PD falls | ADC samples, settle definition above | 1500 | 1500 | 500 | us | CI |
| PD rising trip point | af_pdin alone, PD raised over 1 ms | 1.064 | 1.022 | 1.085 | V | PI |
| PD falling trip point | af_pdin alone, PD lowered over 1 ms | 0.728 | 0.670 | 0.765 | V | PI |
| PD hysteresis | | 336 | 352 | 320 | mV | PI |
| af_pdin's own supply current | PD low, PD high | 0.7, 1.6 | 0.4, 0.1 | 3.1, 299 | pA | PI |

The Verilog-A model has no power-down yet: its af_preamp wrapper takes PD and leaves it unread, so the model always amplifies.

## Overload and body step

A lasting electrode step larger than about 16 mV drives the differential output to its clipping level (design review, finding R6). The overload detector then fires, the gates return to VREF with the new electrode offset stored on Cin, and the output comes back. On transistors a 50 mV step recovers in 32.6 ms to 66.9 ms (CI). On the model, steps from 20 mV to 300 mV recover in the same time at each corner, because the detector's timer, not the step's size, sets it:

| Step on one lead | tt | ss_cold | ff_hot |
|---|---|---|---|
| 20 mV | 39.8 | 49.8 | 27.8 |
| 300 mV | 39.6 | 49.6 | 27.5 |

(ms, back within 10 mV for good in a 400 ms run, RC; 50 mV, 100 mV and 200 mV fall between these.) The model's times are within 5 ms of the transistors' 50 mV figures at tt and ff_hot and 16 ms shorter at ss_cold. Its timer is fitted to af_settle alone with a 1.6 V step, and it leaves out the common-mode detector.

A lasting upward step of the body potential lifts the gates with it. The common-mode detector catches it: after a 0.5 V body step the output common mode is back within 0.8 V +- 30 mV in 500 us (CI, recover row). The gates are not restored with it. af_cmfb holds the output common mode at 0.8 V, so the output-side detectors see nothing, and at tt and ff_hot no FS pulse follows. The gates then sit above VREF and creep back only through the pseudo-resistors, over minutes. 75 ms after the step the gain is within 0.02 dB of normal (GD, figures below). In the first milliseconds after the step, while the gates sit higher, the gain is lower, and at 70 C it fell below the 39.5 dB lower limit of the midband gain row (transistor runs outside CI and the make targets, body stepped by 0.5 V from half the supply). At ss_cold the common-mode detector does fire once and the gates come back to VREF. A slow supply ramp with the body at half the supply leaves a similar offset.

| Gates' common mode minus VREF | tt | ss_cold | ff_hot |
|---|---|---|---|
| 75 ms after a lasting 0.5 V body step (body 0.9 V to 1.4 V) | 429 | 0.5 | 306 |
| 20 ms after the end of a 30 ms supply ramp | 142 | 19 | 243 |
| 20 ms after the end of a 100 ms supply ramp | 149 | 29 | 246 |

(mV, GD.) FS pulses after the body step: 0, 1 and 0; one FS pulse, the power-up's own, during each ramp. The gain of a 4 mV, 20 Hz sine that starts at those instants is 39.975 dB, 39.990 dB and 39.976 dB after the body step and 39.986 dB to 39.991 dB after either ramp (GD), against 39.990 dB to 39.994 dB in normal operation (CI, function row). The recover bench prints the gates against VREF at its end, 7 ms after the step, beside its row (README results).

## Curves

Gain at the three corners (CI).

![Gain](gain.png)

Input-referred noise density at the three corners (CI).

![Noise](noise.png)

Power-up with FS from a discharged circuit, every node at 0 V and the body and bias reference ramping with the supply (CI). The dotted lines mark the ADC's sampling instants at 0.5 ms and 1.5 ms. The spike at 1 ms is the ADC's first reset kick.

![Start-up](startup.png)

Recovery from a lasting 50 mV electrode step with FS (CI). Plain 2 pF loads stand in for the ADC here, as the output is read continuously.

![Overload](overload.png)

One synthetic heartbeat (R wave 4 mV) at tt as the ADC holds it, from after its P wave up to the sample of its R wave (CI).

![ECG](ecg.png)

The same beat through the model against the transistors at tt, at the ADC's held samples (CI). The model runs five beats with R waves of 0.5 mV, 1 mV, 2 mV, 3 mV and 4 mV through the electrode model and the ADC; the fifth is drawn. Over all five, its held samples stay within 0.037% of the R wave's 0.4 V (0.15 mV) from 100 times the input filtered by the transistors' measured band edges (MB). Against the transistors' own beat, the model's held samples sit 0.052 mV to 0.070 mV lower (lower panel).

![Model ECG](model_ecg.png)

THD against amplitude at 10 Hz, on the model (RC). It grows by about 40 dB a decade of amplitude. Below about -130 dB the transistors' thd bench reaches its numerical floor, so there the model's figures cannot be compared with the transistors'.

![Model THD](model_thd.png)

af_ota's layout (L), drawn in Magic from the kit's device generators: the common-centroid input pair in the middle rows, the interdigitated loads and common-mode shares with dummies, and the Miller capacitors and nulling resistors in matched pairs beside the output stage. The other blocks are not drawn yet.

![af_ota layout](af_ota_layout.png)

The curves are drawn by `tools/plots.py` from the CI run's data files, the THD curve by `tools/model_records.py`, and the layout picture by `tools/layout_png.py`.

## Behavioural model

`model/af_preamp.va` (module af_preamp_va, compiled by OpenVAF) has af_preamp's pins. It contains:

- the input, feedback and gate capacitors, read from the netlist and the operating point at the corner;
- the OTA as a Miller integrator: DC gain, dominant pole, a zero and two higher poles from the loaded open-loop run, slew set by the input pair's tanh, and the DC transfer's compression and clipping in the integrator's leak;
- the pseudo-resistor stacks' I-V at their gate end, g0 ve (exp(u / ve) - 1) with u = vc tanh(v / vc), and their thermal noise 4kT dI/dV, which the kit's models omit (switchable with pr_noise);
- the off gate switches' leakage and its thermal noise;
- the input-referred white and 1/f noise fitted to the preamplifier's `.noise` from 0.5 Hz to 200 Hz;
- the overload restore as RC states: a timer that runs while the outputs are apart by more than the trip level, a kick when FS rises, and a one-shot that holds FS, with the trip level and times from af_settle alone;
- the supply current and a diode at IBIAS.

It leaves out the latch-up and common-mode detectors, the power-up pulse of FS, the output common-mode loop (the outputs sit at the fitted common mode), supply rejection and mismatch. The model bench (`model/bench.py`) fits it at the corner and writes its card, `af_preamp_fitted.spice`, which defines a subcircuit af_preamp around the model, so a deck can include it in place of the transistors.

Agreement with the transistors at each corner (MB):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Upper corner, model (transistors), Hz | 493.7 (493.9) | 464.5 (463.8) | 513.6 (513.3) |
| Upper corner error, model_fh row | 0.05% | 0.15% | 0.05% |
| Gain at 20 Hz, model, dB | 39.992 | 39.990 | 39.993 |
| Lower corner, model (transistors), Hz | 3.18e-4 (3.17e-4) | 7.7e-6 (2.6e-6) | 0.0373 (0.0373) |
| Noise 0.5 Hz to 100 Hz, model with the pseudo-resistor term (transistors, CI), uVrms | 1.850 (1.893) | 1.802 (1.846) | 2.039 (2.079) |
| THD at 4 mV, 10 Hz, model (transistors, DS), dB | -144.6 (-139.6) | -167.4 (-135.8) | -100.1 (-100.4) |
| Synthetic ECG, largest error of the held samples, share of 0.4 V | 0.032% | 0.031% | 0.037% |

Below -130 dB the transistors' THD is the bench's numerical floor. At ss_cold the model's lower corner is about three times the transistors'. Both are microhertz. The cause is not found; the stack's small-signal resistance that the model uses there (37 POhm) comes from af_fbnet alone, with its gate and output at 0.8 V.

## Logic

The preamplifier has no digital logic: its reset timing is the analog one-shot in af_settle. There is no RTL, no logic testbench or reset test, and no OpenROAD flow.

# atrial-front datasheet

atrial-front amplifies the difference of two ECG electrodes by 100 (40 dB) and drives a 2 pF, 1 kS/s sampling ADC with a 0.8 V output common mode. The inputs are AC coupled through 50 pF, so the electrodes' DC offset is blocked, and a lasting electrode step that overloads the output is restored within 70 ms. It needs a 1 uA reference current and nothing else from the chip.

Every figure here is from the CI run (`.ci/run`) of commit 6d7e61d on 2026-12-25. In that run af_ota is simulated from its layout, extracted by Magic with its wiring capacitance; af_bias, af_vref, af_settle, af_cmfb and af_fbnet are simulated from their schematics, which carry estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | electrodes, through the on-chip 50 pF capacitors |
| OUTP, OUTN | output | differential output, 0.8 V common mode; the R wave of a 4 mV ECG is 0.4 V differential |
| IBIAS | input | 1 uA into the pin |
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 V to 1.9 V |
| Temperature | 0 C to 70 C |
| Load | the ADC's 2 pF track-and-hold per side |

## Performance

The worst case is over tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, resistors and capacitors high) and ff_hot (1.9 V, 70 C, resistors and capacitors low). Mismatch figures are over 30 fixed-seed samples at tt.

| Quantity | Typical (tt) | Worst | Specification |
|---|---|---|---|
| Gain at 20 Hz | 39.99 dB | 39.99 dB | 39.5 dB to 40.5 dB |
| Gain deviation, 1 Hz to 100 Hz | 0.16 dB | 0.18 dB | at most 1 dB |
| Upper -3 dB corner | 494 Hz | 464 Hz to 513 Hz | |
| Lower -3 dB corner | 0.3 mHz | 0.037 Hz (ff_hot) | own row: at most 0.05 Hz |
| Input-referred noise, 0.5 Hz to 100 Hz | 1.89 uVrms | 2.08 uVrms | at most 5 uVrms |
| CMRR at 50 Hz, 30 mismatch samples | | 79.0 dB | at least 50 dB |
| Output common mode | 0.800 V | 0.793 V to 0.805 V; 0.789 V to 0.810 V with mismatch | 0.77 V to 0.83 V |
| Differential output offset at the DC operating point, 30 mismatch samples | | -90 mV to +118 mV (sigma 43 mV) | |
| Supply current | 16.0 uA | | at most 40 uA |
| Start-up, to settled at the ADC's samples | 1.5 ms | 1.5 ms | at most 2 ms |
| Overload recovery after a lasting 50 mV electrode step | 35 ms | 66 ms (ss_cold) | own row: at most 100 ms |
| Differential loop phase margin | 90.9 deg | 90.8 deg | at least 60 deg |
| Common-mode loop phase margin | 83.4 deg | 81.0 deg | at least 60 deg |

The noise figure includes the zero-bias thermal noise of the pseudo-resistors and the off reset switches, which the kit's device models leave out: the bench adds 4kT/R for each, with R read from the same run. From the kit's models alone it is 1.89 uVrms at tt and 1.98 uVrms at ff_hot.

The output offset is the DC point with the pseudo-resistors settled, which takes minutes at tt; in a recording it is a slow baseline. It leaves at least 1.08 V below the differential output's 1.2 V overload threshold.

## Curves

Gain at the three corners. The lower corner is 0.037 Hz at ff_hot, where the pseudo-resistors are lowest, and far lower at the other corners.

![Gain](gain.png)

Input-referred noise density.

![Noise](noise.png)

Power-up. FS (lower panel) holds the gates on the 0.8 V reference until 417 us to 491 us, after which the gate and output common modes stay within a few millivolts of their final values. The dotted lines mark the ADC's sampling instants at 0.5 ms and 1.5 ms: settling is counted at those instants, and the first settled sample is the one at 1.5 ms at tt and ss_cold (0.5 ms at ff_hot). The spike at 1 ms is the ADC's first reset kick. The bench starts from the circuit's operating point with the supply stepped to 0 V and then ramped, so the gates begin partly charged rather than at 0 V; a start from a fully discharged circuit is not simulated yet.

![Start-up](startup.png)

Overload. A lasting 50 mV step on INP at 2 ms drives the differential output to the rail; after 15 ms to 52 ms there the restore fires FS (lower panel), the gates return to VREF with the new electrode offset stored on Cin, and the output comes back to within 10 mV of its value before the step. Plain 2 pF loads stand in for the ADC here.

![Overload](overload.png)

One synthetic heartbeat (R wave 4 mV) at tt, as the ADC holds it.

![ECG](ecg.png)

## Start-up and fault recovery

At power-up, af_settle holds FS high while a 3.2 pF capacitor discharges through 10 nA. While FS is high, both gates are tied to the reference and the outputs are shorted together, so both plates of every feedback capacitor start defined.

Three detectors retrigger the same reset:

- Overload: when the differential output stays beyond about +-1.2 V for about 45 ms, FS is held high for about 12 ms. Anything shorter, such as the ADC's kicks or the ECG itself, does not fire it: a synthetic ECG on a lasting 8 mV step gave no FS pulse over three beats at any corner, and the R wave's gain on a lasting 14 mV step was 39.97 dB to 39.99 dB from the second beat after the step.
- Output common mode high: when the output common mode passes VREF by 45 mV to 59 mV for about 0.17 ms, the same 12 ms restore follows. This catches a lasting upward step of the body potential that lifts the gates out of the input pair's range, which at sf (1.8 V, 27 C) left the output common mode 70 mV high without this detector. It also fires on the common-mode excursion of a large electrode step, which shortens that overload.
- Latch-up: if the output common mode sits within about 0.5 V of VDD, FS is retriggered directly.

## Layout

af_ota, drawn in Magic from the kit's device generators (449.6 um x 390.4 um): the common-centroid input pair in the middle rows, the interdigitated loads and common-mode shares with dummies, and the Miller capacitors and nulling resistors in matched pairs beside the output stage. The other blocks are not drawn yet.

![af_ota layout](af_ota_layout.png)

The curves are drawn by `tools/plots.py` from the run's data files, and the layout picture by `tools/layout_png.py` from the GDS that `make layout` writes.

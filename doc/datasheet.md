# atrial-front datasheet

atrial-front amplifies the difference of two ECG electrodes by 100 (40 dB) and drives a 2 pF, 1 kS/s sampling ADC with a 0.8 V output common mode. The inputs are AC coupled through 50 pF, so the electrodes' DC offset is blocked. No bench applies an offset yet (every run here uses 0 V half-cell sources). It needs a 1 uA reference current and nothing else from the chip.

Every figure here is from the schematic, in the CI run (`.ci/run`) of commit 9e22546. No block is drawn yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | electrodes, through the on-chip 50 pF capacitors |
| OUTP, OUTN | output | differential output, 0.8 V common mode, up to 0.2 V peak per side |
| IBIAS | input | 1 uA into the pin |
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 V to 1.9 V |
| Temperature | 0 C to 70 C |
| Load | the ADC's 2 pF track-and-hold per side |

## Performance

The worst case is over tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C, resistors and capacitors high) and ff_hot (1.9 V, 70 C, resistors and capacitors low).

| Quantity | Typical (tt) | Worst | Specification |
|---|---|---|---|
| Gain at 20 Hz | 39.99 dB | 39.99 dB | 39.5 dB to 40.5 dB |
| Gain deviation, 1 Hz to 100 Hz | 0.14 dB | 0.16 dB | at most 1 dB |
| Upper -3 dB corner | 521 Hz | 488 Hz to 542 Hz | |
| Lower -3 dB corner | 0.9 mHz | 0.10 Hz | |
| Input-referred noise, 0.5 Hz to 100 Hz | 1.88 uVrms | 1.97 uVrms | at most 5 uVrms |
| CMRR at 50 Hz, 30 mismatch samples | | 97.2 dB | at least 50 dB |
| Output common mode | 0.803 V | 0.804 V | 0.77 V to 0.83 V |
| Supply current | 12.6 uA | | at most 40 uA |
| Start-up, to settled at the ADC's samples | 1.5 ms | 1.5 ms | at most 2 ms |
| Differential loop phase margin | 90.9 deg | 90.8 deg | at least 60 deg |
| Common-mode loop phase margin | 85.3 deg | 85.0 deg | at least 60 deg |

The noise figure comes from the kit's device models, which give the pseudo-resistors almost no noise. A 4kT/R estimate for them adds 0.76 uVrms at ff_hot, for 2.1 uVrms in all.

## Curves

Gain at the three corners. The lower corner is 0.10 Hz at ff_hot, where the pseudo-resistors are lowest, and far lower at the other corners.

![Gain](gain.png)

Input-referred noise density.

![Noise](noise.png)

Power-up. FS holds the gates on the 0.8 V reference for about 0.4 ms, after which the gate and output common modes stay within a few millivolts of 0.8 V. The spike at 1 ms is the ADC's first reset-to-track kick.

![Start-up](startup.png)

One synthetic heartbeat (R wave 4 mV) at tt, as the ADC holds it.

![ECG](ecg.png)

## Start-up and fault recovery

At power-up, af_settle holds FS high while a 3.2 pF capacitor discharges through 10 nA. While FS is high, both gates are tied to the reference and the outputs are shorted together, so both plates of every feedback capacitor start defined. If the output common mode later sits within about 0.5 V of VDD, as it can after a lasting upward step of the body potential at ss_cold, af_settle recharges the capacitor and repeats the reset.

The curves are drawn by `tools/plots.py` from the run's data files.

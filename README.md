# atrial-front

atrial-front is a fully differential, capacitively coupled ECG preamplifier for SKY130. It takes two electrodes through 50 pF input capacitors, gives 40 dB from a capacitor ratio, and drives the chip's 1 kS/s SAR ADC (2 pF per side). It runs from 1.7 V to 1.9 V over 0 C to 70 C on a 1 uA reference current and draws about 13 uA.

```
 INP --||-- g+ --+-------------+                +--> OUTP
      Cin        |  +-------+  |   +--------+   |
                 +--| Cf,PR |--+---|+      -|---+
                    +-------+  |   | af_ota |
 INN --||-- g- --+-------------+---|-      +|---+--> OUTN
      Cin        |  +-------+      +--------+   |
                 +--| Cf,PR |-------------------+
                    +-------+
 Cf and the pseudo-resistors (PR) cross: g+ feeds back from OUTN, g- from OUTP.
 af_cmfb holds the outputs at af_vref's 0.8 V; af_settle resets gates and outputs at power-up.
 af_bias feeds every block from IBIAS.
```

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | electrodes, AC coupled |
| OUTP, OUTN | output | to the ADC, 0.8 V common mode |
| IBIAS | input | 1 uA into the pin |
| VDD, VSS | supply | 1.7 V to 1.9 V, ground |

## Results

<!-- results: typed in by tools/readme_table.py -->
<!-- end of results -->

## Use

The project needs the tools of the machine image: xschem, ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

Simulate every bench at the typical corner and print the table:

    make tt

Run the tests (the command that CI runs):

    python3 -m unittest discover -s tests

`.ci/run` builds the netlists, runs the tests and runs `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/*.cell | device list of each leaf, with the reason for each size |
| cells/*.sch | xschem schematics, typed out from the device lists by `cells/schgen.py` |
| cells/af_preamp.spice | the top level, connecting the leaves |
| benches/ | ngspice testbenches, fixtures and the measurement scripts in benches/post |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and the failures met on the way |

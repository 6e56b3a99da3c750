# patgyr

patgyr is a third-order elliptic anti-alias low-pass filter for the vibration and acoustic channel of a sensor chip, on IHP SG13G2. It holds its passband within 1 dB from 0 to 7 kHz and rejects by at least 20 dB from 11 kHz up, from 1.08 V to 1.32 V and -20 C to 85 C after trim. The filter is a transconductor-capacitor simulation of a doubly terminated LC ladder, so the passband keeps the ladder's low sensitivity to element values. Its one floating inductor is replaced by two grounded gyrators and a capacitor (Holt-Taylor). A 5-bit trim from static pins moves every trimmed transconductor together and centres the -1 dB edge at 7.3 kHz at every corner.

```
                     +------------------- C2 --------------------+
                     |                                           |
  inp, inn --> gin --+-- in -- gyrator a -- mid -- gyrator b -- out --+--> outp, outn
                     |                      |                    |
                gsrc, C_in           C_mid / 2 in each      gload, C_out
                                         core

  bias: constant-gm reference (R_B), start-up, en, vcm = vdd / 3
  trim: trim0..trim4 set the current of gsrc, gload and both gyrator cores
```

Each ladder node is fully differential and carries about 3 pF per side to vss, which sets the dominant pole of its common-mode loops. Every transconductor has its own common-mode feedback.

## Results

Figures from the whole filter on transistors, simulated from the schematics of the leaf cells with junction areas and estimated wire loads. Each comes from the full sign-off run of the models configuration (`signoff run signoff/patgyr.toml`) on this revision, whose report is `build/signoff/patgyr/report.json`. The layout is not drawn yet, so no figure comes from an extracted netlist.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ripple after trim (dB) | at most 1.0 | 0.685 | 0.696 | 0.664 |
| attenuation from 11 kHz after trim (dB) | at least 20 | 22.94 | 22.94 | 22.89 |
| -1 dB edge after trim (kHz) | 7.081 to 7.519 | 7.342 | 7.254 | 7.296 |
| -1 dB edge at code 16, before trim (kHz) | reported | 7.189 | 5.988 | 8.741 |
| trim code | | 17 | 26 | 6 |
| input-referred noise, 100 Hz to 7 kHz (uVrms) | at most 150 | 80.9 | 89.2 | 74.3 |
| THD, 1 kHz, 100 mV peak (dBc) | at most -35 | -51.9 | -58.8 | -46.4 |
| supply current (uA) | at most 50 at tt | 8.70 | | |
| model edge against transistors (%) | at most 2 | 0.16 | 0.22 | 0.23 |

The common-mode loops, the start-up rows, the mismatch samples and the block figures are in the datasheet in doc/. Rows that are not met or not built yet stand in `signoff/pending`, which `make test` prints.

## Use

The filter at typical and its mid trim code, printing ripple, attenuation, edge and mask margin:

    make response

The tests: pytest on the model and the measurements, then `signoff run` whole on each configuration in `signoff/`, then the list in `signoff/pending`:

    make test

Other targets run one bench at one corner (`make sim BENCH=trimmed CORNER=fast_hot`), the block characterisation (`make blocks`) and the datasheet plots (`make datasheet`).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input at common mode vcm, from a 10 kOhm differential source |
| outp, outn | output | differential output at common mode vcm, for a 2 pF per side converter load |
| vcm | output | common-mode reference for the driver, vdd / 3, high impedance |
| en | input | static enable, high on; low removes all bias current |
| trim0..trim4 | input | static trim code, trim4 the MSB; code 16 is the middle of the range |

## Files

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block: gm, cmfb, bias, trim (leaf cells), gyrator, patgyr |
| benches | ngspice decks and the command benches of the sign-off configuration |
| model | the ladder's state-space model, the trim search and the measurements |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds inputs written for them |
| doc | datasheet, design review table, design notes |
| scripts | datasheet plots |

## Tools

The project needs ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, rsync and Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` makes the venv). It also needs `signoff`, the sign-off command of this machine, which runs the benches at the locked corners and judges every row of the specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

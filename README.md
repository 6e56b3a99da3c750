# patgyr

patgyr is a third-order elliptic anti-alias low-pass filter for the vibration and acoustic channel of a sensor chip, on IHP SG13G2. It holds its passband within 1 dB from 0 to 7 kHz and rejects by at least 20 dB from 11 kHz up, from 1.08 V to 1.32 V and -20 C to 85 C after trim. The filter is a transconductor-capacitor simulation of a doubly terminated LC ladder, so the passband keeps the ladder's low sensitivity to element values. Its one floating inductor is replaced by two grounded gyrators and a capacitor (Holt-Taylor). A 5-bit trim from static pins moves every trimmed transconductor together and centres the -1 dB edge at 7.3 kHz at every corner. Two static band pins multiply every transconductance by 1 to 4 while the capacitors stay, which moves the same response to an edge of 14.6, 21.9 or 29.2 kHz for faster sensors and converters.

```
                     +------------------- C2 --------------------+
                     |                                           |
  inp, inn --> gin --+-- in -- gyrator a -- mid -- gyrator b -- out --+--> outp, outn
                     |                      |                    |
                gsrc, C_in           C_mid / 2 in each      gload, C_out
                                         core

  bias: constant-gm reference (R_B), start-up, en, vcm = 4 I_B into 1.5 R_B (about 0.44 V)
  trim: trim0..trim4 set the current of gsrc, gload and both gyrator cores
```

Each ladder node is fully differential and carries about 3 pF per side to vss, which sets the dominant pole of its common-mode loops. Every transconductor has its own common-mode feedback. Every transconductor carries two band sections beside its main section, switched at their gates and wells, and every cmfb a diode and fixed leg for each section. One gyrator core is drawn in Magic from the kit's device generators and both instances simulate from its extraction.

## Results

From the sign-off runs `signoff run signoff/patgyr.toml` and `signoff run signoff/gyrator.toml` in a fresh-clone CI run on commit 33d9494. The core's last line is SIGNOFF PASS. The filter's is SIGNOFF OPEN: 36 of its 39 rows are met, and the band-3 start-up rows at slow_cold and the operating-point row stand in `signoff/pending` with their attempts (the datasheet's Sign-off section names every run). The trim code is searched at 27 C and 1.2 V with each corner's process and passives and then held at the corner's own temperature and supply, as a part keeps its code after the production trim. In the whole-filter rows both gyrator instances are the extracted core (devices, MIM units and wiring capacitance from Magic), while gin, gsrc, gload, their cmfb, bias and trim are schematics with junction areas and estimated wire loads; the rows of single gm blocks are on schematics.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| ripple after trim (dB) | at most 1.0 | 0.686 | 0.696 | 0.677 | extracted core |
| attenuation from 11 kHz after trim (dB) | at least 20 | 23.15 | 23.13 | 23.14 | extracted core |
| -1 dB edge after trim, held code (kHz) | 7.081 to 7.519 | 7.322 | 7.373 | 7.210 | extracted core |
| -1 dB edge at the trim condition, 27 C and 1.2 V (kHz) | | 7.322 | 7.342 | 7.274 | extracted core |
| -1 dB edge at code 16, before trim (kHz) | reported | 7.045 | 5.839 | 8.519 | extracted core |
| held trim code | | 18 | 28 | 7 | extracted core |
| margin to the mask after trim (dB) | at least 0 | 0.314 | 0.304 | 0.323 | extracted core |
| margin to the mask at code 16 (dB) | at least 0 at tt | 0.090 | | | extracted core |
| input-referred noise, 100 Hz to 7 kHz (uVrms) | at most 150 | 87.8 | 98.3 | 80.6 | extracted core, .noise |
| THD, 1 kHz, 100 mV peak (dBc) | at most -35 | -53.5 | -60.9 | -47.5 | extracted core |
| spread of 100 mV tones from 1 kHz to 7 kHz (dB) | at most 1.0 | 0.665 | 0.685 | 0.953 | extracted core |
| supply current (uA) | at most 50 at tt | 9.52 | | | extracted core |
| supply current with en low (uA) | at most 1 | 0.030 | 0.0016 | 0.520 | extracted core |
| least stack margin above vdss, 1.08 V and 1.32 V (U_T) | at least 0 | 1.18 | 1.35 | 1.08 | schematic |
| output common mode of one gm less vcm, band codes 0 and 3 (mV) | at most 20 | 13.4 | 7.88 | 12.9 | schematic |
| common-mode phase margin, worst node (deg) | at least 45 | 80.2 | 81.1 | 78.3 | extracted core |
| common-mode phase margin, core alone, band codes 0 and 3 (deg) | at least 45 | 84.6 | 85.1 | 83.6 | extracted core |
| bias after a supply ramp, over operating state | at least 0.95 | 1.000 | 1.000 | 1.000 | extracted core |
| bias after en rises with the supply up, over operating state | at least 0.95 | 1.000 | 1.000 | 1.000 | extracted core |
| band code 3: bias after a supply ramp and after en | at least 0.95 | 1.000 | no figure, pending | 1.000 | extracted core |
| plain operating point at band codes 0 to 3 | all converge | all | 0 and 2 only, pending | all | extracted core |
| THD excess 1 ms after overload (dB) | within 1 | -0.014 | -0.018 | -0.019 | extracted core |
| model edge against transistors (%) | at most 2 | 0.13 | 0.14 | 0.05 | model against extracted core |
| a-to-b Gm sigma of the gyrator cores (%) | at most 1 | 0.547 | | | schematic, two mismatch samples |
| band code 3: ripple to 28 kHz (dB) | at most 1.0 | 0.733 | 0.728 | 0.714 | extracted core |
| band code 3: attenuation from 44 kHz (dB) | at least 20 | 23.16 | 23.11 | 23.18 | extracted core |
| band code 3: -1 dB edge after its trim (kHz) | 28.324 to 30.076 | 29.43 | 29.09 | 28.95 | extracted core |
| band code 3: input-referred noise, 100 Hz to 28 kHz (uVrms) | at most 150 | 74.3 | 80.7 | 69.2 | extracted core, .noise |
| band code 3: THD, 4 kHz, 100 mV peak (dBc) | at most -35 | -53.4 | -60.0 | -47.1 | extracted core |
| band code 3: supply current (uA) | at most 50 at tt | 20.5 | | | extracted core |
| band code 3: common-mode phase margin, worst node (deg) | at least 45 | 80.7 | 81.7 | 79.4 | extracted core |
| band code 3: model edge against transistors (%) | at most 2 | 0.48 | 0.29 | 0.42 | model against extracted core |
| band codes 1 and 2: least mask margin (dB) | at least 0 | 0.294 | 0.292 | 0.310 | extracted core |
| band codes 1 and 2: -1 dB edge (kHz) | within 3% of 14.6 and 21.9 | 14.68, 22.06 | 14.80, 21.78 | 14.46, 21.71 | extracted core |
| band switch: output common mode back within 5 mV (us) | at most 200 | 19.5 | 20.9 | 16.8 | extracted core |

At slow_cold and band code 3 the bias starts (15.449 uA after both ramps and after en), but the start-up decks' reference `.op` falls back to ngspice's transient there, so those rows have no figure; a plain `.op` of the filter falls back at slow_cold at band codes 1 and 3. The datasheet says what a testbench must seed. Over ten mismatch samples at tt the least mask margin is 0.291 dB and the trimmed edge lies from 7.271 kHz to 7.371 kHz. The full-scale spread meets its row at the three corners and fails it with ff transistors and bcs passives at -20 C, at 1.08 V and at 1.32 V. The plan's budget of 0.15 dB of compression per tone is not met at fast_hot (0.42 dB at 7 kHz); it stands in `signoff/pending` with the attempts that the design notes record, and so does the plan's typical code of 16 (tt holds code 18). A converter sampling up to 438 kS/s on the outputs keeps 0.2 dB of mask margin at tt, and each band code keeps at least 0.306 dB at its own converter rate of 24 kS/s times k + 1 (`make loading` on dd32169).

The fresh-clone CI run with an empty HOME took 6,038 s of user CPU and 16 min 59 s on 8 cores, within the plan's 8,000 CPU-s and 20 minutes; no bench reads or writes a result outside its own run folder. A later fresh-clone run of the same benches on fcc03e9 took 6,703 CPU-s and 21 min 13 s, over the 20 minutes, so the wall time stands in `signoff/pending` (ci_time).

| gyrator core | value |
|---|---|
| area | 71,717 um2 (453.4 um by 158.2 um), within the 85,000 um2 budget |
| extracted wiring capacitance | 4,584 fF |
| DRC errors, LVS | 0, match (346 devices, 19 ports) |

Area, DRC, LVS and the wiring capacitance come from the core sign-off run.

The datasheet in doc/ gives the plots, the mismatch samples, the model records, the block figures, the crossings and the layout. `signoff/pending` lists what is not met or not built, and `make test` prints it.

## Use

The filter at typical and its mid trim code, printing ripple, attenuation, edge and mask margin (the first run makes the Python venv and draws the core):

    make response

The tests: pytest on the model, the measurements and the layout rule script, the drawn core and its rule check, then `signoff run` whole on each configuration in `signoff/`, then the list in `signoff/pending`:

    make test

The model records run with `make montecarlo` (needs a full sign-off run first) and `make large-signal`. Other targets run one bench at one corner (`make sim BENCH=trimmed CORNER=fast_hot`), the block characterisation (`make blocks`), the runs at the crossings of the specified ranges and of the held trim code (`make -j4 crossings`), the output-loading record (`make loading`), the 7 kHz tone at fast_hot (`make edge-tone`), the core layout alone (`make layout`, GDS in build/layout) and the datasheet's response, band, noise, THD spectrum and trim-law plots (`make datasheet`).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input at common mode vcm, from a 10 kOhm differential source |
| outp, outn | output | differential output at common mode vcm, for a 2 pF per side converter load |
| vcm | output | common-mode reference for the driver, about 0.44 V at 27 C (6 n U_T ln 8), output resistance near 1 MOhm; 0 V with en low |
| en | input | static enable, high on; low removes all bias current |
| trim0..trim4 | input | static trim code, trim4 the MSB; code 16 is the middle of the range |
| band0, band1 | input | static band code k = 2 band1 + band0; the response moves to (k + 1) times its band-0 frequencies (7.3, 14.6, 21.9 or 29.2 kHz edge); tie both low for the specified filter |

## Files

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block: gm, cmfb, bias, trim (leaf cells), gyrator, patgyr; ladder_caps typed out by its script |
| layout | Magic script of the gyrator core, its LVS netlist and generator, the EXTBlock step, the LU.b and wide-line spacing check |
| benches | ngspice decks and the command benches of the sign-off configuration |
| model | the ladder's state-space model, the trim search and the measurements |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds inputs written for them, tests/faults the planted faults |
| doc | datasheet, design review table, design notes, crossings record; doc/records holds the model records |
| scripts | datasheet plots, Monte Carlo and large-signal records, layout picture, crossings record |

## Tools

The project needs ngspice (45), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make, rsync, GNU time (which `.ci/run` uses to print its own CPU and wall time) and Python 3 with venv. The Makefile makes a venv in .venv with numpy, scipy, matplotlib, pytest and klayout from PyPI on first use. It also needs `signoff`, the sign-off command of this machine, which runs the benches at the locked corners, checks DRC and LVS of the drawn core and judges every row of the specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

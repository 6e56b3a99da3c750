# patgyr

patgyr is a third-order elliptic anti-alias low-pass filter for the vibration and acoustic channel of a sensor chip, on IHP SG13G2. It holds its passband within 1 dB from 0 to 7 kHz and rejects by at least 20 dB from 11 kHz up, from 1.08 V to 1.32 V and -20 C to 85 C after trim. The filter is a transconductor-capacitor simulation of a doubly terminated LC ladder, so the passband keeps the ladder's low sensitivity to element values. Its one floating inductor is replaced by two grounded gyrators and a capacitor (Holt-Taylor). A 5-bit trim from static pins moves every trimmed transconductor together and centres the -1 dB edge at 7.3 kHz at every corner.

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

Each ladder node is fully differential and carries about 3 pF per side to vss, which sets the dominant pole of its common-mode loops. Every transconductor has its own common-mode feedback. One gyrator core is drawn in Magic from the kit's device generators and both instances simulate from its extraction.

## Results

From the sign-off runs `signoff run signoff/patgyr.toml` and `signoff run signoff/gyrator.toml`, whose last lines are SIGNOFF PASS (the datasheet's Sign-off section names the commit and every other run). The trim code is searched at 27 C and 1.2 V with each corner's process and passives and then held at the corner's own temperature and supply, as a part keeps its code after the production trim. In the whole-filter rows both gyrator instances are the extracted core (devices, MIM units and wiring capacitance from Magic), while gin, gsrc, gload, their cmfb, bias and trim are schematics with junction areas and estimated wire loads.

| row | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| ripple after trim (dB) | at most 1.0 | 0.683 | 0.692 | 0.677 | extracted core |
| attenuation from 11 kHz after trim (dB) | at least 20 | 22.94 | 22.94 | 22.94 | extracted core |
| -1 dB edge after trim, held code (kHz) | 7.081 to 7.519 | 7.286 | 7.345 | 7.224 | extracted core |
| -1 dB edge at the trim condition, 27 C and 1.2 V (kHz) | | 7.286 | 7.313 | 7.277 | extracted core |
| -1 dB edge at code 16, before trim (kHz) | reported | 7.146 | 5.956 | 8.670 | extracted core |
| held trim code | | 17 | 27 | 6 | extracted core |
| margin to the mask after trim (dB) | at least 0 | 0.317 | 0.308 | 0.323 | extracted core |
| input-referred noise, 100 Hz to 7 kHz (uVrms) | at most 150 | 86.7 | 96.7 | 79.7 | extracted core, .noise |
| THD, 1 kHz, 100 mV peak (dBc) | at most -35 | -52.3 | -60.3 | -46.5 | extracted core |
| spread of 100 mV tones from 1 kHz to 7 kHz (dB) | at most 1.0 | 0.650 | 0.685 | 0.967 | extracted core |
| supply current (uA) | at most 50 at tt | 9.21 | | | extracted core |
| supply current with en low (uA) | at most 1 | 0.019 | 0.0004 | 0.417 | extracted core |
| least stack margin above vdss, 1.08 V and 1.32 V (U_T) | at least 0 | 1.18 | 1.36 | 1.10 | schematic |
| common-mode phase margin, worst node (deg) | at least 45 | 79.4 | 80.8 | 77.6 | extracted core |
| common-mode phase margin, core alone (deg) | at least 45 | 84.7 | 85.2 | 84.0 | extracted core |
| bias after a supply ramp, over operating state | at least 0.95 | 1.000 | 1.000 | 1.000 | extracted core |
| bias after en rises with the supply up, over operating state | at least 0.95 | 1.000 | 1.000 | 1.000 | extracted core |
| THD excess 1 ms after overload (dB) | within 1 | -0.000 | -0.001 | -0.000 | extracted core |
| model edge against transistors (%) | at most 2 | 0.16 | 0.13 | 0.12 | model against extracted core |
| a-to-b Gm sigma of the gyrator cores (%) | at most 1 | 0.524 | | | schematic, two mismatch samples |

Over ten mismatch samples at tt the least mask margin is 0.287 dB and the trimmed edge lies from 7.244 kHz to 7.369 kHz. The full-scale spread meets its row, but the plan's budget of 0.15 dB of compression per tone is not met at fast_hot (0.45 dB at 7 kHz) and tt (0.19 dB); it stands in `signoff/pending` with the attempts that the design notes record. A converter sampling up to 389 kS/s on the outputs keeps 0.2 dB of mask margin at tt (`make loading`).

| gyrator core | value |
|---|---|
| area | 35,205 um2 (247.3 um by 142.4 um) |
| extracted wiring capacitance | 1,292 fF |
| DRC errors, LVS | 0, match |

Area, DRC and LVS come from the core sign-off run. The wiring capacitance is summed over the gyrator in the extracted netlist that the sign-off run of the filter simulates.

The datasheet in doc/ gives the plots, the mismatch samples, the model records, the block figures, the crossings and the layout. `signoff/pending` lists what is not met or not built, and `make test` prints it.

## Use

The filter at typical and its mid trim code, printing ripple, attenuation, edge and mask margin (the first run makes the Python venv and draws the core):

    make response

The tests: pytest on the model, the measurements and the layout rule script, the drawn core and its rule check, then `signoff run` whole on each configuration in `signoff/`, then the list in `signoff/pending`:

    make test

The model records run with `make montecarlo` (needs a full sign-off run first) and `make large-signal`. Other targets run one bench at one corner (`make sim BENCH=trimmed CORNER=fast_hot`), the block characterisation (`make blocks`), the runs at the crossings of the specified ranges and of the held trim code (`make -j4 crossings`), the output-loading record (`make loading`), the 7 kHz tone at fast_hot (`make edge-tone`), the core layout alone (`make layout`, GDS in build/layout) and the datasheet's response, noise, THD spectrum and trim-law plots (`make datasheet`).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | differential input at common mode vcm, from a 10 kOhm differential source |
| outp, outn | output | differential output at common mode vcm, for a 2 pF per side converter load |
| vcm | output | common-mode reference for the driver, about 0.44 V at 27 C (6 n U_T ln 8), output resistance near 1 MOhm; 0 V with en low |
| en | input | static enable, high on; low removes all bias current |
| trim0..trim4 | input | static trim code, trim4 the MSB; code 16 is the middle of the range |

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

The project needs ngspice (45), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make, rsync and Python 3 with venv. The Makefile makes a venv in .venv with numpy, scipy, matplotlib, pytest and klayout from PyPI on first use. It also needs `signoff`, the sign-off command of this machine, which runs the benches at the locked corners, checks DRC and LVS of the drawn core and judges every row of the specification. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

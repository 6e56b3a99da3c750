patgyr
======

patgyr is a fully differential third-order elliptic low-pass filter for the
vibration and acoustic channel of a sensor chip, on IHP SG13G2. It holds its
passband within 1 dB from 0 to 7 kHz and rejects by at least 20 dB from
11 kHz up, from 1.08 V to 1.32 V and -20 C to 85 C, after trim. It draws
9.2 uA at 1.2 V (sign-off run, see Sign-off). Two band pins move the same
response to 2, 3 or 4 times its frequencies.

The filter simulates a doubly terminated LC ladder with source-degenerated
transconductors and MIM capacitors, so its passband keeps the ladder's low
sensitivity to element values. The ladder's one floating inductor is two
grounded gyrators and a capacitor (Holt-Taylor). A 5-bit code on static pins
sets the current of the trimmed transconductors and centres the -1 dB edge at
7.3 kHz at every corner.

Circuit
-------

The ladder has two capacitive nodes, in and out, joined by C2 and by the
simulated inductor, which is node mid between two gyrator cores. The input
transconductor gin drives node in, and gsrc and gload are the source and load
terminations. Every ladder node is differential and carries about 3 pF per
side to vss, which sets the dominant pole of its common-mode loops.

=============  ==============================================================
cell           function
=============  ==============================================================
gm             source-degenerated differential transconductor, R_D as 20
               rppd segments, NMOS loads with cascodes
cmfb           continuous-time common-mode feedback, one for every
               transconductor, with degenerated sense pairs
gyrator        one gyrator core: two transconductors, their two cmfb and
               half of C_mid, drawn in Magic
bias           constant-gm reference that makes Gm track an rppd resistor
               (R_B), with start-up, enable and the vcm reference
trim           5-bit current array that biases gsrc, gload and the four
               transconductors of the two gyrator cores
ladder_caps    the ladder's MIM capacitors as unit squares, typed out by
               ``cells/ladder_caps.py``
patgyr         the filter
=============  ==============================================================

gin is not trimmed, so the passband gain follows the R C product of the
corner (-9.39 dB at tt, -10.98 dB at slow_cold, -7.69 dB at fast_hot, from the
sign-off run's trimmed bench). Every
capacitor is the kit's cap_cmim and every resistor the kit's rppd.

Operating conditions
--------------------

======================  =========================================
supply                  1.08 V to 1.32 V
temperature             -20 C to 85 C
source                  10 kOhm differential, at vcm
load                    2 pF per output to vss
input common mode       vcm, about 0.44 V, from the filter's vcm pin
input amplitude         100 mV peak differential full scale
======================  =========================================

Three corners are used throughout.

=========  =======  =============  =======  ======
corner     MOS      rppd and MIM   supply   temp
=========  =======  =============  =======  ======
tt         typical  typical        1.2 V    27 C
slow_cold  ss       wcs            1.08 V   -20 C
fast_hot   ff       bcs            1.32 V   85 C
=========  =======  =============  =======  ======

Ports
-----

======================  ==========  ===============================================
port                    direction   description
======================  ==========  ===============================================
vdd, vss                supply      1.08 V to 1.32 V
inp, inn                input       differential input at vcm
outp, outn              output      differential output at vcm, 2 pF per side
vcm                     output      common-mode reference, about 0.44 V
en                      input       static enable, high on
trim0 to trim4          input       static trim code, trim4 the MSB
band0, band1            input       static band code k = 2 band1 + band0, response at (k + 1) times band code 0's
======================  ==========  ===============================================

Operation
---------

With en high the bias starts from the supply ramp, and every transconductor
settles with its own common-mode feedback to vcm. When en rises with the
supply already up, the supply current spends at most 41 us below 95% of its
final value at band code 0 at every corner, and at most 35 us at band code 3
at tt and fast_hot (see Stability and start-up for slow_cold). With en low
every bias current stops, vcm falls to vss through its resistor and the
outputs follow. The whole filter then draws 0.030 uA at tt, 0.0016 uA at
slow_cold and 0.52 uA at fast_hot, vcm sits within 57 mV of vss and the
output common mode at 29 to 164 mV (powerdown bench, sign-off run). With the
band pins high and en low the off sections leak more: 0.039 uA at tt and
0.97 uA at fast_hot (startup_enable bench before en rises, sign-off run),
within 1 uA but with 3% to spare at fast_hot. The driver of inp and inn must
take its common mode from vcm.

vcm is four times the bias current I_B into 1.5 times R_B of the same rppd,
so it is 6 n U_T ln(8), about 0.44 V at 27 C. It follows U_T and not the
supply or the sheet resistance, which keeps the output stack of every
transconductor out of triode at 1.08 V. vcm has an output resistance near
1 MOhm, so the driver must take it at a gate and draw no current from it.

The output is the load termination, about 1 MOhm, so a sampling converter,
which draws f_s C from each output, adds load conductance. With 2 pF sampled
at f_s, taken as 1 / (f_s 2 pF) from each output to vcm beside the 2 pF, the
mask margin at tt stays at or above 0.2 dB up to 438 kS/s (``make loading``
on commit dd32169, doc/records/output_loading.csv). It rises from 0.314 dB
unloaded to 0.485 dB at 192 kS/s, because the added conductance damps the
passband, and falls to 0.280 dB at 384 kS/s and -0.140 dB at 768 kS/s. Each
other band code at its own converter rate, 24 kS/s times k + 1, keeps a
margin of 0.349 dB (band code 1 at 48 kS/s), 0.332 dB (band code 2 at
72 kS/s) and 0.306 dB (band code 3 at 96 kS/s) at its own held code.

The trim code is chosen once for each part, at 27 C and 1.2 V, by measuring
the -1 dB edge and stepping the code toward 7.3 kHz, and the part keeps its
code over temperature and supply. Raising the code raises the edge, and
code 16 is the middle of the range. In simulation the model proposes a code
from the block figures of the corner's process and passives at 27 C and
1.2 V, the code nearest 7.3 kHz among the proposal and its two neighbours on
transistors is kept, and the filter is then judged at the corner's own
temperature and supply with that code held. The search bisects on the
model's trim law and characterises only the codes it visits, seven in all
with codes 0, 16 and 31. The held codes are 18 (tt), 28 (slow_cold) and 7
(fast_hot). Held at their corners, the edges lie at 7.322, 7.373 and
7.210 kHz against 7.322, 7.342 and 7.274 kHz at the trim condition (sign-off
run). ``make crossings`` held the codes of band codes 0 and 3 at both ends
of temperature and supply (Crossings).

trim4 and trim3 choose one of four segments, each with its own base current
and LSB unit, and trim2 to trim0 add up to seven units. The unit grows from
3.6% of the base in the lowest segment to 5.4% in the highest, because Gm
loses degeneration as its current rises. The sign-off run gives the trim law
below: the reach from the sign-off run's trimmed bench, the largest step
from the datasheet run's trim_table bench, which characterises all 32 codes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - Gm at code 0 over Gm at code 16
     - 0.737
     - 0.736
     - 0.739
   * - Gm at code 31 over Gm at code 16
     - 1.316
     - 1.318
     - 1.314
   * - largest Gm step between codes (%)
     - 2.32
     - 2.34
     - 2.31

.. image:: trim_law.png

Gm against code for a unit (G) and a gyrator (g) transconductor, from the
trim_table bench of the datasheet run. The grey lines mark 0.75 and 1.30.

Programmable band
-----------------

The static pins band0 and band1 give the band code k = 2 band1 + band0.
Every transconductor carries two band sections beside its main section,
section A as wide as the main section and section B twice as wide, each a
copy of its pair, R_D, tails and cascoded loads at the same current density.
band0 turns section A on and band1 section B, so every transconductance of
the ladder, gin's included, scales by k + 1 while every capacitor stays. The
response keeps its shape at k + 1 times the frequencies of band code 0, and
the passband gain stays G_in / 2G. Each cmfb adds a diode leg as wide as its
transconductor's section loads and a fixed leg that carries their current,
which keeps loop gain, crossover and the cmc pole as in band code 0. The
sections are switched at their gates and wells only. An off section's pair
has its well at vdd and its sources held at vcm, and band0_n and band1_n come
from two inverters in the trim cell.

.. list-table::
   :header-rows: 1

   * - band code
     - band1, band0
     - -1 dB edge at tt after trim
     - ripple to
     - attenuation from
     - converter
     - supply current at tt
     - input noise at tt
   * - 0
     - 0, 0
     - 7.322 kHz
     - 7 kHz
     - 11 kHz
     - 24 kS/s
     - 9.52 uA
     - 87.8 uVrms, 100 Hz to 7 kHz
   * - 1
     - 0, 1
     - 14.68 kHz
     - 14 kHz
     - 22 kHz
     - 48 kS/s
     - not run
     - not run
   * - 2
     - 1, 0
     - 22.06 kHz
     - 21 kHz
     - 33 kHz
     - 72 kS/s
     - not run
     - not run
   * - 3
     - 1, 1
     - 29.43 kHz
     - 28 kHz
     - 44 kHz
     - 96 kS/s
     - 20.5 uA
     - 74.3 uVrms, 100 Hz to 28 kHz

The supply current and the noise are run at band codes 0 and 3 only. Input
noise density falls as 1 / sqrt(k + 1) while the band widens by k + 1, and
the flicker share of the band falls, so the integrated noise at band code 3
lies below band code 0's.

Each band code keeps a code of its own, found at test as band code 0's is.
At the trim condition the transistors check band code 0's code and its two
neighbours at the band code and keep the edge nearest (k + 1) 7.3 kHz. The
search fails when the target lies beyond the edges of those three codes.
The codes are held at the corner, as band code 0's is.

.. list-table::
   :header-rows: 1

   * - corner
     - band code 0
     - band code 1
     - band code 2
     - band code 3
   * - tt
     - 18
     - 18
     - 18
     - 18
   * - slow_cold
     - 28
     - 28
     - 27
     - 27
   * - fast_hot
     - 7
     - 7
     - 7
     - 7

Codes from the sign-off run: band code 0 from the trimmed bench, band codes
1 and 3 from the noise bench and band code 2 from the thd bench. Across the
crossings (``make crossings``) band code 3 holds band code 0's code or the
one below it.

.. image:: bands.png

Response of the four band codes at tt, each at its own trim code, from the
noise bench (band codes 0 and 3) and the thd bench (band codes 1 and 2) of
the datasheet run (see Sign-off).

When band0 or band1 changes while the filter runs, the output common mode
steps by up to 8 mV (fast_hot, band1) and is back within 5 mV of its new
settled value within 21 us at every corner, in both directions of each bit
(band_switch bench of the sign-off run, from the operating point with a
1 kHz, 100 mV tone running).

Characteristics
---------------

Every figure below is simulated with both gyrator instances taken from the
extraction of the drawn core (devices, MIM units and wiring capacitance),
while gin, gsrc, gload, their cmfb, the bias and the trim are schematics with
junction areas and estimated wire loads. The model row compares the model
with those transistors. Ripple is taken from 1 Hz to 7 kHz and attenuation
from 11 kHz to 10 MHz, both against the passband maximum. All figures are
from the sign-off run (see Sign-off), at the trimmed code unless the row says
otherwise. The sign-off command reports these rows as met on the schematic,
because gin, gsrc, gload, their cmfb, the bias and the trim stay schematics.
Its notes name the leaf cells gm, cmfb, bias and trim, and not the gyrator,
as simulated without a layout. Every bench behind these rows stops when the
gyrator in its netlist is not the extraction.

.. list-table::
   :header-rows: 1
   :widths: 36 16 10 10 10 8 10

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - unit
     - view
   * - passband ripple, 0 to 7 kHz
     - at most 1.0
     - 0.686
     - 0.696
     - 0.677
     - dB
     - extracted core
   * - attenuation from 11 kHz
     - at least 20
     - 23.15
     - 23.13
     - 23.14
     - dB
     - extracted core
   * - -1 dB edge after trim
     - 7.081 to 7.519
     - 7.322
     - 7.373
     - 7.210
     - kHz
     - extracted core
   * - -1 dB edge at code 16, before trim
     - reported
     - 7.045
     - 5.839
     - 8.519
     - kHz
     - extracted core
   * - margin to the mask after trim
     - at least 0
     - 0.314
     - 0.304
     - 0.323
     - dB
     - extracted core
   * - margin to the mask at code 16, tt
     - at least 0
     - 0.090
     -
     -
     - dB
     - extracted core
   * - input-referred noise, 100 Hz to 7 kHz
     - at most 150
     - 87.8
     - 98.3
     - 80.6
     - uVrms
     - extracted core, .noise
   * - THD, 1 kHz, 100 mV peak
     - at most -35 (stretch -40)
     - -53.5
     - -60.9
     - -47.5
     - dBc
     - extracted core
   * - supply current
     - at most 50 at tt
     - 9.52
     -
     -
     - uA
     - extracted core
   * - common-mode phase margin, node in
     - at least 45
     - 102.2
     - 103.1
     - 100.2
     - deg
     - extracted core
   * - common-mode phase margin, node mid
     - at least 45
     - 80.2
     - 81.1
     - 78.3
     - deg
     - extracted core
   * - common-mode phase margin, node out
     - at least 45
     - 107.0
     - 107.4
     - 106.2
     - deg
     - extracted core
   * - bias after a 1 us or 1 ms supply ramp, over operating state
     - at least 0.95
     - 1.000
     - 1.000
     - 1.000
     -
     - extracted core
   * - bias 3.5 ms after en rises with the supply up, over operating state
     - at least 0.95
     - 1.000
     - 1.000
     - 1.000
     -
     - extracted core
   * - THD 1 ms after a 300 mV overload, less THD without it
     - within 1
     - -0.014
     - -0.018
     - -0.019
     - dB
     - extracted core
   * - spread of the gain of 100 mV tones at 1, 4, 6.5 and 7 kHz
     - at most 1.0
     - 0.665
     - 0.685
     - 0.953
     - dB
     - extracted core
   * - compression of a 100 mV tone at 7 kHz against the AC gain
     - reported
     - 0.148
     - 0.061
     - 0.418
     - dB
     - extracted core
   * - least stack margin above vdss, every gm kind, 1.08 V and 1.32 V
     - at least 0
     - 1.18
     - 1.35
     - 1.08
     - U_T
     - schematic
   * - supply current with en low
     - at most 1
     - 0.030
     - 0.0016
     - 0.520
     - uA
     - extracted core
   * - model edge against transistors
     - at most 2
     - 0.13
     - 0.14
     - 0.05
     - %
     - model
   * - a-to-b Gm sigma of the gyrator cores
     - at most 1
     - 0.547
     -
     -
     - %
     - schematic

The noise figure is an estimate from ``.noise``: output noise over the
passband gain. The common-mode phase margin is the worst of codes 0, 16 and
31, with every loop of the node broken at once at the sense inputs of the
cmfb cells and of the cores. The start-up row takes the worse of the two
ramps. The a-to-b Gm sigma is the larger of two mismatch samples at tt, on
the block schematics (see Matching). The edge at code 16 has no limit of its
own, and its spread is what the trim removes.

The band codes have rows of the project's own, each after the band's own
trim (band codes 1 and 3 in the noise bench, band code 2 in the thd bench)
and from the same sign-off run and views. The ripple is
taken to (k + 1) 7 kHz and the attenuation from (k + 1) 11 kHz.

.. list-table::
   :header-rows: 1
   :widths: 36 16 10 10 10 8 10

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - unit
     - view
   * - band code 3, ripple to 28 kHz
     - at most 1.0
     - 0.733
     - 0.728
     - 0.714
     - dB
     - extracted core
   * - band code 3, attenuation from 44 kHz
     - at least 20
     - 23.16
     - 23.11
     - 23.18
     - dB
     - extracted core
   * - band code 3, -1 dB edge
     - 28.324 to 30.076
     - 29.43
     - 29.09
     - 28.95
     - kHz
     - extracted core
   * - band code 3, margin to its mask
     - at least 0
     - 0.267
     - 0.272
     - 0.286
     - dB
     - extracted core
   * - band code 3, input-referred noise, 100 Hz to 28 kHz
     - at most 150
     - 74.3
     - 80.7
     - 69.2
     - uVrms
     - extracted core, .noise
   * - band code 3, THD, 4 kHz, 100 mV peak
     - at most -35
     - -53.4
     - -60.0
     - -47.1
     - dBc
     - extracted core
   * - band code 3, supply current
     - at most 50 at tt
     - 20.5
     -
     -
     - uA
     - extracted core
   * - band code 3, common-mode phase margin, worst node
     - at least 45
     - 80.7
     - 81.7
     - 79.4
     - deg
     - extracted core
   * - band code 3, model edge against transistors
     - at most 2
     - 0.48
     - 0.29
     - 0.42
     - %
     - model
   * - band code 1, margin to its mask (14 kHz, 22 kHz)
     - at least 0
     - 0.319
     - 0.309
     - 0.327
     - dB
     - extracted core
   * - band code 1, -1 dB edge
     - 14.162 to 15.038
     - 14.68
     - 14.80
     - 14.46
     - kHz
     - extracted core
   * - band code 2, margin to its mask (21 kHz, 33 kHz)
     - at least 0
     - 0.294
     - 0.292
     - 0.310
     - dB
     - extracted core
   * - band code 2, -1 dB edge
     - 21.243 to 22.557
     - 22.06
     - 21.78
     - 21.71
     - kHz
     - extracted core
   * - output common mode after a band pin edge, back within 5 mV
     - at most 200
     - 19.5
     - 20.9
     - 16.8
     - us
     - extracted core
   * - output common mode of one gm less vcm, worst of unit, gyrator and input gm, codes 0, 16 and 31, band codes 0 and 3, 1.08 V and 1.32 V
     - at most 20
     - 13.4
     - 7.88
     - 12.9
     - mV
     - schematic
   * - band code 3, bias after a 1 us or 1 ms supply ramp, over operating state
     - at least 0.95
     - 1.000
     - no figure
     - 1.000
     -
     - extracted core
   * - band code 3, bias 150 us to 200 us after en rises, over operating state
     - at least 0.95
     - 1.000
     - no figure
     - 1.000
     -
     - extracted core
   * - band codes at which a plain operating point converges, code 16
     - all of 0 to 3
     - 0 to 3
     - 0 and 2
     - 0 to 3
     -
     - extracted core
   * - band code 3, a-to-b Gm sigma of the gyrator cores
     - reported
     - 0.476
     -
     -
     - %
     - schematic

The common-mode offset row holds each gm with its cmfb at its node's
full-scale swing (gm_block). The band-3 start-up rows divide the current
after start-up by the current of a plain ``.op`` of the same deck. At
slow_cold that ``.op`` falls back to ngspice's transient at band code 3, so
those rows have no figure there, although the bias starts there (15.449 uA
150 us to 200 us after both ramps and after en). The operating-point row
runs a plain ``.op`` at each band code in turn; at slow_cold band codes 1
and 3 fall back. These three rows are unmet and stand in signoff/pending
with their attempts (see Operating point in a simulation).

Response
--------

.. image:: response.png

Response after trim at the three corners, from the trimmed bench of the
datasheet run. The grey lines mark 7 kHz and 11 kHz.

Noise
-----

.. image:: noise.png

Input-referred noise density at the trimmed code, output noise over the
passband gain, from the noise bench of the datasheet run. The model's curve, from each transconductor's fitted white
and flicker noise current and the source resistor, lies on the transistors'
curve at this scale. The curve is output noise over the passband gain at
every frequency, so it falls above the band edge with the filter's response.

The noise bench's block runs give a white noise current of 190 to 267
fA/rtHz for each transconductor and flicker corners of 0.69 kHz to
1.94 kHz. The model's figures are printed by the sign-off run's noise bench.

=========  ==================  ===================  =======
corner     model, uVrms        transistors, uVrms   ratio
=========  ==================  ===================  =======
tt         87.78               87.83                0.999
slow_cold  98.24               98.28                1.000
fast_hot   80.51               80.56                0.999
=========  ==================  ===================  =======

Linearity
---------

.. image:: thd_spectrum.png

Harmonics of a 1 kHz, 100 mV peak tone at fast_hot, the worst of the three
corners for THD, at the trimmed code, from the datasheet run's thd bench.
HD3 dominates, and even harmonics stay below -110 dBc.

The thd bench also solves the model in time with each transconductor's DC
transfer curve (differential output current against differential input, with
its cmfb closed) at the same tone and code (sign-off run).

=========  ===============  ====================
corner     THD model, dBc   THD transistors, dBc
=========  ===============  ====================
tt         -53.54           -53.47
slow_cold  -60.86           -60.86
fast_hot   -47.22           -47.52
=========  ===============  ====================

With ff transistors and bcs passives at -20 C and 1.08 V the THD is worse.
It meets the -35 dBc row there and fails the -40 dBc stretch row.

The records below (``make large-signal`` on commit dd32169) solve the same
model at fast_hot and the held code 7 over frequency and amplitude, and
compare it with the transistor transients at 1 kHz and 7 kHz.

=========  ===========  =================  ==========  ================
frequency  gain, model  gain, transistors  HD3, model  HD3, transistors
=========  ===========  =================  ==========  ================
1 kHz      -7.847 dB    -7.852 dB          -47.22 dBc  -47.52 dBc
7 kHz      -8.850 dB    -8.805 dB          -42.99 dBc  -42.91 dBc
=========  ===========  =================  ==========  ================

.. image:: large_signal_frequency.png

Gain and HD3 of a 100 mV peak tone from 100 Hz to 7 kHz at fast_hot. HD3 is
worst near the band edge, where node mid peaks at 70 mV, and the gain drops
0.45 dB below the model's AC response at 7 kHz. Up to 6 kHz the gain at this
level lies 0.08 dB to 0.15 dB above the AC gain instead. The transistors show
the same at 1 kHz, where the thd bench gives -7.947 dB in AC and -7.852 dB
in the transient. The transistor transient at 7 kHz (edge_tone
bench in the same record) gives an AC gain of -8.39 dB, a large-signal gain
of -8.81 dB, a compression of 0.42 dB and HD3 of -42.9 dBc.

.. image:: thd_amplitude.png

THD of a 1 kHz tone from 10 mV to 300 mV peak at fast_hot, from the model
(large-signal record).
THD reaches 1% at 147 mV peak, which is a dynamic range of 62.2 dB against
the input-referred noise of the same corner.

Full-scale passband
~~~~~~~~~~~~~~~~~~~

The thd bench drives 100 mV peak tones at 1, 4, 6.5 and 7 kHz one after
another in one transient from the operating point at the held code, and
compares each tone's gain with the AC gain at the same frequency (sign-off
run). The first tone also gives the THD row.

=========  =========  ==========  ============  ============  ======
corner     1 kHz, dB  4 kHz, dB   6.5 kHz, dB   7 kHz, dB     spread
=========  =========  ==========  ============  ============  ======
tt         -9.619     -10.219     -9.554        -10.060       0.665
slow_cold  -11.240    -11.847     -11.162       -11.493       0.685
fast_hot   -7.852     -8.443      -7.936        -8.805        0.953
=========  =========  ==========  ============  ============  ======

The gain at 7 kHz falls 0.148 dB (tt), 0.061 dB (slow_cold) and 0.418 dB
(fast_hot) below the AC gain, because node mid compresses the gyrator pairs,
and at fast_hot the gain at 1 kHz and 4 kHz lies about 0.09 dB above the AC
gain. The spread meets the 1 dB row at the three corners. With ff
transistors and bcs passives at -20 C it fails the row, at 1.08 V and at
1.32 V. The plan's budgets of 0.15 dB of compression and 0.85 dB of spread
are not met at fast_hot. This stands in signoff/pending, and the design
notes record the five attempts that were run and why lower D, which met the
budget, was not kept.

After a 1 kHz tone at 300 mV peak, three times full scale, for 2 ms from
the operating point, the tone steps to 100 mV at a zero crossing at code 16.
THD over two periods from 1 ms after the step is compared with the THD of
the same window 1 ms after the start of a run with the 100 mV tone alone, in
the sign-off run's overload bench.

=========  ===============  ===================  ==========
corner     THD plain, dBc   THD recovered, dBc   excess, dB
=========  ===============  ===================  ==========
tt         -50.91           -50.93               -0.014
slow_cold  -46.66           -46.68               -0.018
fast_hot   -55.77           -55.79               -0.019
=========  ===============  ===================  ==========

No oscillation or latch is left after the overload.

Matching
--------

Ten fixed-seed mismatch samples at tt, each trimmed by the full search, from
the sign-off run. The least mask margin is 0.291 dB and the trimmed edge lies
between 7.271 kHz and 7.371 kHz. The transistor check kept the model's code
in nine samples and moved sample 2 from code 17 to 18. The check runs in
every sample, because the block benches draw their own mismatch and not the
filter's.

======  ==========  ====  =========  ===============
sample  model code  code  edge, kHz  model error, %
======  ==========  ====  =========  ===============
1       18          18    7.271      0.11
2       17          18    7.371      0.12
3       18          18    7.345      0.02
4       18          18    7.310      0.07
5       18          18    7.316      0.18
6       18          18    7.271      0.63
7       17          17    7.277      0.26
8       18          18    7.317      0.13
9       18          18    7.306      0.33
10      18          18    7.317      0.12
======  ==========  ====  =========  ===============

The mismatch bench places 10 bias and trim sets, 70 transconductors each
with its own cmfb, in one mismatch sample, so every copy draws its own
mismatch. Two samples at tt in the sign-off run give these sigmas. Each
band code has its own deck with the same draw (band codes 0, 1 and 3).
Section A is Gm at band code 1 less band code 0 and section B band code 3
less band code 1, each over band code 0's Gm, over the 70 copies.

=============================================  ==============
figure                                         sigma, %
=============================================  ==============
Gm, unit transconductor                        1.22 to 1.49
Gm, gyrator transconductor                     1.10 to 1.39
Gm, input transconductor                       0.33 to 0.41
output conductance, unit transconductor        2.79
output conductance, gyrator transconductor     2.30 to 2.65
output conductance, input transconductor       1.53 to 1.77
a-to-b Gm, gyrator cores                       0.420 to 0.547
a-to-b Gm, gyrator cores, band code 3          0.413 to 0.476
section A over main section                    0.204 to 0.225
section B over main section                    0.186 to 0.200
=============================================  ==============

``make montecarlo`` trimmed 1000 model samples at each corner, at band
codes 0 and 3, with the sigmas of the mismatch bench (commit dd32169). Every
sample met the specification's limits, at band code 3 with its own mask and
an edge within 3% of 29.2 kHz.

==================  ==============  ===============  ================  ==========  =======
corner              edge mean, kHz  edge sigma, Hz   least margin, dB  codes       yield
==================  ==============  ===============  ================  ==========  =======
tt                  7.300           42               0.269             16 to 20    100%
slow_cold           7.300           38               0.260             26 to 30    100%
fast_hot            7.299           40               0.275             5 to 9      100%
tt, band 3          29.196          167              0.270             16 to 20    100%
slow_cold, band 3   29.197          151              0.262             26 to 30    100%
fast_hot, band 3    29.196          162              0.276             5 to 9      100%
==================  ==============  ===============  ================  ==========  =======

The ten transistor samples at tt of the sign-off run gave an edge sigma of
32 Hz and a least margin of 0.291 dB, against 42 Hz and 0.269 dB from the
model. The least margin at fast_hot is 0.048 dB under the nominal filter's,
about the 0.047 dB left between the full-scale spread at fast_hot and its
1 dB row (Full-scale passband).

.. image:: montecarlo.png

Blocks
------

From the block runs on the schematics of the leaf cells (``make blocks`` at
each corner on commit dd32169, band code 0 with the band sections off). The gm block bench takes every R_D length and device length
from the filter netlists and biases each cell from the filter's own bias and
trim cells at codes 0, 16 and 31. It runs at 1.08 V and 1.32 V, as the
stack_margin row does, with its output holds on a buffered copy of vcm, and holds the outputs of the gyrator transconductor
37 mV a side apart (node mid at full scale) and those of the unit and input
transconductors 18 mV apart (nodes in and out). The stack figures are the
least over the three kinds and the three codes, the others are at code 16.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.08 V
     - slow_cold, 1.08 V
     - fast_hot, 1.32 V
     - fast_hot, 1.08 V
     - unit
   * - Gm, unit transconductor (G)
     - 0.980
     - 0.895
     - 1.080
     - 1.073
     - uS
   * - Gm, gyrator transconductor (g)
     - 1.467
     - 1.342
     - 1.616
     - 1.606
     - uS
   * - Gm, input transconductor (gin)
     - 0.686
     - 0.628
     - 0.751
     - 0.755
     - uS
   * - degeneration factor D, unit
     - 0.562
     - 0.563
     - 0.560
     - 0.563
     -
   * - degeneration factor D, gyrator
     - 0.586
     - 0.587
     - 0.584
     - 0.587
     -
   * - degeneration factor D, input
     - 0.229
     - 0.229
     - 0.229
     - 0.232
     -
   * - least G over output conductance, every kind and code, band sections off
     - 189
     - 224
     - 109
     - 77
     -
   * - least cascode vds at full-scale swing, over U_T
     - 6.7
     - 6.1
     - 6.7
     - 6.3
     -
   * - least vds over vdss in every output stack, at that swing
     - 1.18
     - 1.35
     - 1.09
     - 1.08
     - U_T
   * - tail headroom, unit
     - 0.345
     - 0.347
     - 0.563
     - 0.333
     - V
   * - tail headroom, input
     - 0.291
     - 0.303
     - 0.497
     - 0.266
     - V
   * - unit bias current at code 16
     - 120.3
     - 91.0
     - 161.5
     - 160.2
     - nA
   * - common-mode phase margin, three unit loops on 1 pF
     - 74.6
     - 75.6
     - 73.0
     - 72.8
     - deg
   * - input-referred noise of a unit cell, 100 Hz to 7 kHz
     - 18.6
     - 17.8
     - 19.4
     - 19.4
     - uVrms

The bias and trim blocks run at each corner's own supply.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - bias reference current I_B
     - 129.7
     - 98.0
     - 173.5
     - nA
   * - vcm
     - 0.440
     - 0.363
     - 0.537
     - V
   * - vcm change from 1.08 V to 1.32 V
     - 3.88
     - 3.19
     - 5.67
     - mV
   * - bias cell current with en low
     - 4.28
     - 0.67
     - 35.60
     - nA
   * - trim array current ratio, code 31 over code 0
     - 3.207
     - 3.203
     - 3.201
     -
   * - largest current step between codes
     - 5.43
     - 5.40
     - 5.45
     - %
   * - smallest current step between codes
     - 2.59
     - 2.71
     - 2.27
     - %

Stability and start-up
----------------------

Each ladder node's common-mode loops are broken at once at every sense input
that closes them, at codes 0, 16 and 31, and the characteristics give the
worst margin. The gyrator core alone, biased at code 16 with its ports loaded
by capacitors only, keeps 84.6 deg (tt), 85.1 deg (slow_cold) and 83.6 deg
(fast_hot) in the worse of its two loops and of band codes 0 and 3, from the
core sign-off run.

The filter starts in two ways, and both are rows at band codes 0 and 3,
since band code 3 draws the most from the bias lines and a part may power
up with its band pins tied high. The startup bench ramps the supply, with
en and the band pins tied to it, from zero in 1 us and in 1 ms. The
startup_enable bench holds en low for 1 ms with the supply up, which keeps
the supply current below 1 uA, and then raises en in 10 us. Each averages
the supply current from 150 us to 200 us after the ramp or after en and
divides it by the current of a plain ``.op`` of the same deck. At slow_cold
the current comes within 0.1% of its final value about 60 us after a fast
ramp or after en.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - band code
     - tt
     - slow_cold
     - fast_hot
   * - bias after a 1 us or 1 ms supply ramp, over operating state, worse
       ramp
     - 0
     - 1.000
     - 1.000
     - 1.000
   * -
     - 3
     - 1.000
     - no figure
     - 1.000
   * - bias 150 us to 200 us after en rises, over operating state
     - 0
     - 1.000
     - 1.000
     - 1.000
   * -
     - 3
     - 1.000
     - no figure
     - 1.000
   * - time after en below 95% of the final current (us)
     - 0
     - 32.3
     - 40.1
     - 27.2
   * -
     - 3
     - 34.7
     - no figure
     - 29.6
   * - supply current in the operating state, from the ``.op`` (uA)
     - 0
     - 9.52
     - 7.16
     - 12.81
   * -
     - 3
     - 20.54
     - falls back
     - 27.55
   * - supply current 150 us to 200 us after the ramp (uA)
     - 3
     - 20.54
     - 15.45
     - 27.55

These figures are from the sign-off run's startup and startup_enable
benches, with the extracted core. At slow_cold and band code 3 the decks'
``.op`` falls back to ngspice's transient and ends with the bias off, so the
post script stops and the rows have no figure there; the supply current
after both ramps and after en is 15.449 uA, and an ``.op`` of the same deck
solved with KLU gives 15.450 uA. The rows stand in signoff/pending with the
attempts that the design notes record (Reference operating point at band
code 3).

The start-up circuit pulls the PMOS gate of the constant-gm core low until
the core conducts. Without it the core still starts from leakage at tt and
fast_hot, but at slow_cold it stays off after a 1 ms ramp and after en. The
design notes give the start-up slips that were run.

Operating point in a simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain ``.op`` of the filter at code 16 converges at every band code at tt
and fast_hot and at band codes 0 and 2 at slow_cold. At slow_cold with band
code 1 or 3 it defeats gmin and source stepping, and ngspice then
substitutes a 10 us transient that ends mid start-up, with 1.55 uA and
3.31 uA drawn and the outputs 178 mV and 260 mV below vcm (operating_point
bench of the sign-off run, which stands in signoff/pending). Raised
iteration limits, seeds of the bias lines and the KLU solver each leave at
least one band code falling back at some corner. A testbench that needs the
operating point at any band code must seed it from a transient:

1. Run a transient of at least 300 us from a supply ramp (``uic``), with
   the band pins at the code in use and en high.
2. Write every node voltage at its end as a ``.nodeset`` line of the
   ``.op`` deck, or give them as ``.ic`` to a transient that starts there.

Seeded this way the ``.op`` converges in a few seconds at every band code.
Seeds taken from band code 0's operating point do not converge at band
codes 1 to 3. Every transient that starts from the supply ramp needs no
seed.

Gyrator core layout
-------------------

One gyrator core is drawn by ``layout/gyrator.tcl`` in Magic from the kit's
device generators, and both instances of the filter simulate from its
extraction. The core sign-off run finds zero DRC errors, an LVS match against
the netlist that ``layout/gyrator_lvs.py`` types out, and the planted layout
fault caught by LVS.

==================================  ==========================================
area                                71,717 um2, 453.4 um by 158.2 um
extracted wiring capacitance        4,584 fF
devices                             454, with 160 rppd segments and 16 MIM units
worst LU.b distance (own check)     8.32 um, limit 20 um
==================================  ==========================================

The area is the core sign-off run's figure. The wiring capacitance and the
device count are summed over the gyrator subcircuit of the extracted netlist
that the sign-off run simulates. The LU.b figure and the spacing beside wide
lines are measured by ``layout/rules.py`` on the GDS, in ``make test``.

The devices lie on the west side, forward transconductor and its cmfb in the
lower half and backward in the upper, with a bus of Metal4 straps, one for
each port, between the gm and cmfb columns. Each transconductor has band
section B and then section A to the west of its main section, on the same
row lines, each with its own R_D chains, loads, cascodes, pair and tails
and with dummies at the row ends. Each input pair is four fingers in ABBA
order, each finger in its own well tied to its source. Section A's pair is
ABBA and section B's ABBAABBA, each finger in its own well that its switches
tie to the source or lift to vdd. The cmfb's section fixed legs stand in a
stack beside its bias stack, and its section diode legs above the
degeneration. The section loads and cascodes have rows of their own beside
the main rows rather than interleaved with them. Tails, loads
and cascodes of each transconductor stand in symmetric rows with dummies at
the ends, and the cmfb sense devices take the ends of their row with the
reference devices in the middle. The cmfb's diode-leg cascodes and their
replica stand in a column of their own east of the band legs' trunks. The
MIM field on the east side holds the two
C_mid halves as columns a a b b with swapped plates (seven units each) and
one grounded unit from each of mid_p and mid_n.

.. image:: gyrator_layout.png

Layout of the gyrator core from ``scripts/plot_layout.py`` on the GDS that
``make layout`` draws on commit dd32169.

Model
-----

The model in ``model/`` is the ladder's state-space equations with one
element per transconductor and capacitor. Each transconductor's Gm, output
admittance, noise current and DC transfer curve, and each capacitor's MIM
units, come from block benches that run at the same corner as the filter. It
chooses the trim code, bisecting on its trim law, and its -1 dB edge at
that code agrees with the transistors within 0.15% at every corner and
within 0.48% at band code 3. Its noise and THD print beside the
transistor figures in every sign-off run, and its Monte Carlo and
large-signal records are above.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the
specified ranges: slow_cold, fast_hot at 1.08 V, and rppd and MIM at the
opposite corner to the transistors, with the band sections and the
common-mode repair in place (``make -j8 crossings`` on commit a3cd1ad). The
noise bench also ran at those two passives crossings and with the codes of
band codes 0 and 3 held at both ends of temperature and supply for each
process. 34 of 38 runs passed. The four that failed are the start-up runs
at band code 3 at slow_cold and at ss with bcs passives, whose reference
``.op`` falls back to a transient (see Operating point in a simulation); the
bias ratio at band code 3 there has no figure, as at slow_cold in the
sign-off run.

With the held codes band code 0's edge lies from 7.147 kHz (fast_hot
process, 85 C, 1.08 V) to 7.422 kHz (slow_cold process, -20 C, 1.32 V),
ripple stays at or below 0.702 dB and the mask margin at or above
0.298 dB. Band code 3's edge lies from 28.68 kHz (slow_cold process, 85 C,
1.08 V) to 29.77 kHz (tt, -20 C, 1.32 V), within 28.324 to 30.076 kHz, with
its mask margin at or above 0.251 dB and THD at 4 kHz at or below -39.7 dBc
(fast_hot process, -20 C, 1.08 V). Against the runs before the band
sections (commit f8004f8, trimmed bench) band code 0's held edge spread by
0.06 kHz and its least margin fell by 0.005 dB. At ff with wcs passives the
unit gm at code 0 sits 0.948 U_T above vdss at 1.08 V (0.96 before), under
the plan's 1 U_T, and G / g_out of the gyrator gm there fell from 137 to 67,
since the off sections still conduct (design review, P1); the filter there
keeps 0.695 dB of ripple and 0.305 dB of margin. The output common-mode
offset of a gm stays within 12.9 mV at every crossing. The Crossings record
gives every figure and command and lists what moved against the earlier
record.

Sign-off
--------

``signoff`` is the sign-off command of this machine. Only SIGNOFF PASS, the
last line of ``signoff run``, is signed off. The core's configuration ends
SIGNOFF PASS. The filter's ends SIGNOFF OPEN: 36 of its 39 rows are met, and
the three that are not (the band-3 start-up rows at slow_cold and the
operating point) stand in signoff/pending with their attempts, with the
other open items of the plan. The figures on this page come from the runs
below, each made on the commit in its row.

.. list-table::
   :header-rows: 1
   :widths: 20 44 26 10

   * - run
     - command
     - gives
     - commit
   * - sign-off run
     - ``signoff run signoff/patgyr.toml``, in the fresh-clone CI run
     - characteristics, band rows and codes, start-up, overload, full scale,
       power-down, stack, common-mode offset, operating point, matching
       samples and sigmas, trim reach, planted circuit faults
     - 33d9494
   * - core run
     - ``signoff run signoff/gyrator.toml``, in the same CI run
     - DRC, LVS, core phase margin, area, wiring, planted layout fault
     - 33d9494
   * - datasheet run
     - ``make datasheet``
     - response, band, noise, THD spectrum and trim-law plots, largest trim
       step
     - dd32169
   * - crossings
     - ``make -j8 crossings``
     - the Crossings record
     - a3cd1ad
   * - block runs
     - ``make blocks CORNER=tt`` (and slow_cold, fast_hot)
     - blocks
     - dd32169
   * - output loading
     - ``make loading``
     - ``doc/records/output_loading.csv``
     - dd32169
   * - Monte Carlo record
     - ``make montecarlo``
     - ``doc/records/montecarlo.csv``, montecarlo.png
     - dd32169
   * - large-signal record
     - ``make large-signal``
     - ``doc/records/large_signal_frequency.csv``,
       ``doc/records/thd_amplitude.csv`` and their plots
     - dd32169

The datasheet run's folder gave the plots through ``python3
scripts/plot_datasheet.py`` with that folder and doc as arguments, as
``make datasheet`` runs it. The whole CI run, with an empty HOME in a fresh
clone, took 6,038 s of user and 54 s of system CPU and 16 min 59 s on 8
cores, as ``.ci/run`` printed it, within the plan's 8,000 CPU-s and 20
minutes. The filter's sign-off run in it took 719 s for its rows and 196 s
for its three planted faults, and its longest single run was the noise bench
at slow_cold (398 s). No bench reads or writes a result outside its own run
folder. The records on dd32169 ran before band code 1 moved from the thd
bench to the noise bench; a fresh-clone CI run on dd32169 printed every
value of both sign-off runs as on 33d9494. A later fresh-clone CI run of the
same benches on fcc03e9 printed 6,703 s of user CPU and 21 min 13 s of wall
time, over the plan's 20 minutes, with noise at slow_cold its longest run
(516 s); the wall time stands in signoff/pending (ci_time).

The last lines of the runs:

.. code-block:: text

   SIGNOFF PASS gyrator: 5 passed; not applicable: lock, lef, rebuilt, goals
   SIGNOFF OPEN patgyr (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

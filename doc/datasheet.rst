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
supply already up, the supply current spends at most 44 us below 95% of its
final value at every corner and at band codes 0 and 3. With en low every bias current stops, vcm falls
to vss through its resistor and the outputs follow. The whole filter then
draws 0.038 uA at tt, 0.0024 uA at slow_cold and 0.58 uA at fast_hot, vcm
sits within 57 mV of vss and the output common mode at 33 to 164 mV (powerdown
bench, sign-off run). The driver
of inp and inn must take its common mode from vcm.

vcm is four times the bias current I_B into 1.5 times R_B of the same rppd,
so it is 6 n U_T ln(8), about 0.44 V at 27 C. It follows U_T and not the
supply or the sheet resistance, which keeps the output stack of every
transconductor out of triode at 1.08 V. vcm has an output resistance near
1 MOhm, so the driver must take it at a gate and draw no current from it.

The output is the load termination, about 1 MOhm, so a sampling converter,
which draws f_s C from each output, adds load conductance. With 2 pF sampled
at f_s, taken as 1 / (f_s 2 pF) from each output to vcm beside the 2 pF, the
mask margin at tt stays at or above 0.2 dB up to 438 kS/s (``make loading``
on commit 4223307, doc/records/output_loading.csv). It rises from 0.314 dB
unloaded to 0.485 dB at 192 kS/s, because the added conductance damps the
passband, and falls to 0.280 dB at 384 kS/s and -0.141 dB at 768 kS/s. Each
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
temperature and supply with that code held. The held codes are
18 (tt), 28 (slow_cold) and 7 (fast_hot). Held at their corners, the edges
lie at 7.322, 7.371 and 7.208 kHz against 7.322, 7.343 and 7.274 kHz at the
trim condition (sign-off run). ``make crossings`` held the codes of the
design before its band sections at both ends of temperature and supply
(Crossings).

trim4 and trim3 choose one of four segments, each with its own base current
and LSB unit, and trim2 to trim0 add up to seven units. The unit grows from
3.6% of the base in the lowest segment to 5.4% in the highest, because Gm
loses degeneration as its current rises. The sign-off run gives the trim law
below.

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
block characterisation of the sign-off run's trimmed bench. The grey lines
mark 0.75 and 1.30.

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
     - 9.22 uA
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
     - 22.05 kHz
     - 21 kHz
     - 33 kHz
     - 72 kS/s
     - not run
     - not run
   * - 3
     - 1, 1
     - 29.42 kHz
     - 28 kHz
     - 44 kHz
     - 96 kS/s
     - 20.2 uA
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
BAND_CODE_ROWS

.. image:: bands.png

Response of the four band codes at tt, each at its own trim code, from the
bands bench of the sign-off run on 4223307, before the common-mode repair.

When band0 or band1 changes while the filter runs, the output common mode
steps by up to 27 mV (fast_hot) and is back within 5 mV of its new settled
value within 24 us at every corner, in both directions of each bit
(band_switch bench, with a 1 kHz, 100 mV tone running).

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
     - 0.678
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
     - 7.371
     - 7.208
     - kHz
     - extracted core
   * - -1 dB edge at code 16, before trim
     - reported
     - 7.045
     - 5.839
     - 8.518
     - kHz
     - extracted core
   * - margin to the mask after trim
     - at least 0
     - 0.314
     - 0.304
     - 0.322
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
     - -47.6
     - dBc
     - extracted core
   * - supply current
     - at most 50 at tt
     - 9.22
     -
     -
     - uA
     - extracted core
   * - common-mode phase margin, node in
     - at least 45
     - 102.8
     - 103.6
     - 101.3
     - deg
     - extracted core
   * - common-mode phase margin, node mid
     - at least 45
     - 81.3
     - 82.3
     - 80.0
     - deg
     - extracted core
   * - common-mode phase margin, node out
     - at least 45
     - 107.0
     - 107.3
     - 106.4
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
     - -0.001
     - -0.002
     - 0.000
     - dB
     - extracted core
   * - spread of the gain of 100 mV tones at 1, 4, 6.5 and 7 kHz
     - at most 1.0
     - 0.665
     - 0.684
     - 0.958
     - dB
     - extracted core
   * - compression of a 100 mV tone at 7 kHz against the AC gain
     - reported
     - 0.147
     - 0.061
     - 0.420
     - dB
     - extracted core
   * - least stack margin above vdss, every gm kind, 1.08 V and 1.32 V
     - at least 0
     - 1.19
     - 1.36
     - 1.10
     - U_T
     - schematic
   * - supply current with en low
     - at most 1
     - 0.038
     - 0.0024
     - 0.577
     - uA
     - extracted core
   * - model edge against transistors
     - at most 2
     - 0.12
     - 0.15
     - 0.01
     - %
     - model
   * - a-to-b Gm sigma of the gyrator cores
     - at most 1
     - 0.527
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
trim (bands bench) and from the same sign-off run and views. The ripple is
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
     - 0.729
     - 0.709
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
     - 29.42
     - 29.07
     - 28.96
     - kHz
     - extracted core
   * - band code 3, margin to its mask
     - at least 0
     - 0.267
     - 0.271
     - 0.291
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
     - 20.2
     -
     -
     - uA
     - extracted core
   * - band code 3, common-mode phase margin, worst node
     - at least 45
     - 80.1
     - 80.8
     - 79.4
     - deg
     - extracted core
   * - band code 3, model edge against transistors
     - at most 2
     - 0.50
     - 0.32
     - 0.27
     - %
     - model
   * - band code 1, margin to its mask (14 kHz, 22 kHz)
     - at least 0
     - 0.319
     - 0.308
     - 0.326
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
     - 0.291
     - 0.313
     - dB
     - extracted core
   * - band code 2, -1 dB edge
     - 21.243 to 22.557
     - 22.05
     - 21.78
     - 21.71
     - kHz
     - extracted core
   * - output common mode after a band pin edge, back within 5 mV
     - at most 200
     - 21.1
     - 23.9
     - 16.7
     - us
     - extracted core

Response
--------

.. image:: response.png

Response after trim at the three corners. The grey lines mark 7 kHz and
11 kHz.

Noise
-----

.. image:: noise.png

Input-referred noise density at the trimmed code, output noise over the
passband gain. The model's curve, from each transconductor's fitted white
and flicker noise current and the source resistor, lies on the transistors'
curve at this scale. The curve is output noise over the passband gain at
every frequency, so it falls above the band edge with the filter's response.

The block benches give a white noise current of 190 to 267 fA/rtHz for each
transconductor and flicker corners of 0.69 kHz to 1.93 kHz. The model's
figures are printed by the sign-off run's noise bench.

=========  ==================  ===================  =======
corner     model, uVrms        transistors, uVrms   ratio
=========  ==================  ===================  =======
tt         87.78               87.83                0.999
slow_cold  98.25               98.27                1.000
fast_hot   80.53               80.58                0.999
=========  ==================  ===================  =======

Linearity
---------

.. image:: thd_spectrum.png

Harmonics of a 1 kHz, 100 mV peak tone at fast_hot, the worst corner for
THD, at the trimmed code, from the sign-off run's thd bench. HD3 dominates,
and even harmonics stay below -110 dBc.

The thd bench also solves the model in time with each transconductor's DC
transfer curve (differential output current against differential input, with
its cmfb closed) at the same tone and code.

=========  ===============  ====================
corner     THD model, dBc   THD transistors, dBc
=========  ===============  ====================
tt         -53.54           -53.47
slow_cold  -60.86           -60.86
fast_hot   -47.23           -47.56
=========  ===============  ====================

The records below (``make large-signal`` on commit 4223307) solve the same
model at fast_hot and the held code 7 over frequency and amplitude, and
compare it with the transistor transients at 1 kHz and 7 kHz.

=========  ===========  =================  ==========  ================
frequency  gain, model  gain, transistors  HD3, model  HD3, transistors
=========  ===========  =================  ==========  ================
1 kHz      -7.854 dB    -7.854 dB          -47.24 dBc  -47.56 dBc
7 kHz      -8.870 dB    -8.812 dB          -43.01 dBc  -42.91 dBc
=========  ===========  =================  ==========  ================

.. image:: large_signal_frequency.png

Gain and HD3 of a 100 mV peak tone from 100 Hz to 7 kHz at fast_hot. HD3 is
worst near the band edge, where node mid peaks at 70 mV, and the gain drops
0.45 dB below the model's AC response at 7 kHz. Up to 6 kHz the gain at this
level lies 0.08 dB to 0.15 dB above the AC gain instead. The transistors show
the same at 1 kHz, where the fullscale bench gives -7.949 dB in AC and
-7.854 dB in the transient. The transistor transient at 7 kHz (edge_tone
bench in the same record) gives an AC gain of -8.39 dB, a large-signal gain
of -8.81 dB, a compression of 0.42 dB and HD3 of -42.9 dBc.

.. image:: thd_amplitude.png

THD of a 1 kHz tone from 10 mV to 300 mV peak at fast_hot, from the model
(large-signal record).
THD reaches 1% at 147 mV peak, which is a dynamic range of 62.2 dB against
the input-referred noise of the same corner.

Full-scale passband
~~~~~~~~~~~~~~~~~~~

The fullscale bench drives 100 mV peak tones at 1, 4, 6.5 and 7 kHz one
after another in one transient at the held code and compares each tone's
gain with the AC gain at the same frequency (sign-off run).

=========  =========  ==========  ============  ============  ======
corner     1 kHz, dB  4 kHz, dB   6.5 kHz, dB   7 kHz, dB     spread
=========  =========  ==========  ============  ============  ======
tt         -9.619     -10.219     -9.554        -10.060       0.665
slow_cold  -11.240    -11.847     -11.164       -11.494       0.684
fast_hot   -7.854     -8.446      -7.940        -8.812        0.958
=========  =========  ==========  ============  ============  ======

The gain at 7 kHz falls 0.147 dB (tt), 0.061 dB (slow_cold) and 0.420 dB
(fast_hot) below the AC gain, because node mid compresses the gyrator pairs,
and at fast_hot the gain at 1 kHz and 4 kHz lies about 0.09 dB above the AC
gain. The spread meets the 1 dB row at every corner, but the plan's budgets
of 0.15 dB of compression and 0.85 dB of spread are not met at fast_hot. This stands in signoff/pending, and the design
notes record the five attempts that were run and why lower D, which met the
budget, was not kept.

After a 1 kHz tone at 300 mV peak, three times full scale, for 2 ms, the
tone steps to 100 mV at a zero crossing at code 16. THD over four periods from
1 ms after the step is compared with the THD of the same window in a run
without the overload, in the sign-off run's overload bench.

=========  ===============  ===================  ==========
corner     THD plain, dBc   THD recovered, dBc   excess, dB
=========  ===============  ===================  ==========
tt         -51.05           -51.05               -0.000
slow_cold  -46.76           -46.76               -0.001
fast_hot   -55.38           -55.38               0.000
=========  ===============  ===================  ==========

No oscillation or latch is left after the overload.

Matching
--------

Ten fixed-seed mismatch samples at tt, each trimmed by the full search, from
the sign-off run. The least mask margin is 0.292 dB and the trimmed edge lies
between 7.227 kHz and 7.331 kHz. The transistor check kept the model's code
in every sample. The check runs in every
sample, because the block benches draw their own mismatch and not the
filter's.

======  ==========  ====  =========  ===============
sample  model code  code  edge, kHz  model error, %
======  ==========  ====  =========  ===============
1       18          18    7.283      0.52
2       17          17    7.227      0.07
3       18          18    7.331      0.38
4       18          18    7.308      0.05
5       18          18    7.263      0.64
6       18          18    7.282      0.21
7       17          17    7.265      0.40
8       18          18    7.289      0.56
9       18          18    7.291      0.31
10      18          18    7.312      0.49
======  ==========  ====  =========  ===============

The mismatch bench places 10 bias and trim sets, 70 transconductors each
with its own cmfb, in one mismatch sample, so every copy draws its own
mismatch. Two samples at tt in the sign-off run give these sigmas.

=============================================  ==============
figure                                         sigma, %
=============================================  ==============
Gm, unit transconductor                        1.16 to 1.68
Gm, gyrator transconductor                     0.95 to 1.73
Gm, input transconductor                       0.40 to 0.44
output conductance, unit transconductor        2.40 to 2.86
output conductance, gyrator transconductor     1.92 to 3.29
output conductance, input transconductor       1.46 to 1.78
a-to-b Gm, gyrator cores                       0.504 to 0.527
=============================================  ==============

``make montecarlo`` trimmed 1000 model samples at each corner, at band
codes 0 and 3, with the sigmas of the mismatch bench (commit 4223307). Every
sample met the specification's limits, at band code 3 with its own mask and
an edge within 3% of 29.2 kHz.

==================  ==============  ===============  ================  ==========  =======
corner              edge mean, kHz  edge sigma, Hz   least margin, dB  codes       yield
==================  ==============  ===============  ================  ==========  =======
tt                  7.298           42               0.258             16 to 19    100%
slow_cold           7.301           38               0.250             26 to 29    100%
fast_hot            7.299           41               0.264             5 to 9      100%
tt, band 3          29.193          168              0.260             16 to 20    100%
slow_cold, band 3   29.204          151              0.251             26 to 30    100%
fast_hot, band 3    29.198          164              0.265             6 to 9      100%
==================  ==============  ===============  ================  ==========  =======

The ten transistor samples at tt of the sign-off run gave an edge sigma of
29 Hz and a least margin of 0.292 dB, against 42 Hz and 0.258 dB from the
model. The least margin at fast_hot is 0.058 dB under the nominal filter's,
more than the 0.042 dB left between the full-scale spread at fast_hot and
its 1 dB row (Full-scale passband).

.. image:: montecarlo.png

Blocks
------

From the block runs on the schematics of the leaf cells (``make blocks`` at
each corner, band code 0 with the band sections off). The gm block bench takes every R_D length and device length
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
     - 190
     - 226
     - 89
     - 61
     -
   * - least cascode vds at full-scale swing, over U_T
     - 6.7
     - 6.7
     - 6.9
     - 6.6
     -
   * - least vds over vdss in every output stack, at that swing
     - 1.19
     - 1.36
     - 1.10
     - 1.11
     - U_T
   * - tail headroom, unit
     - 0.345
     - 0.347
     - 0.563
     - 0.332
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
     - 76.5
     - 77.7
     - 75.4
     - 75.4
     - deg
   * - input-referred noise of a unit cell, 100 Hz to 7 kHz
     - 18.5
     - 17.7
     - 19.3
     - 19.3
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
by capacitors only, keeps 84.8 deg (tt), 85.4 deg (slow_cold) and 84.7 deg
(fast_hot) in the worse of its two loops and of band codes 0 and 3, from the
core sign-off run.

The filter starts in two ways, and both are rows at band codes 0 and 3,
since band code 3 draws the most from the bias lines and a part may power
up with its band pins tied high. The startup bench ramps the supply, with
en and the band pins tied to it, from zero in 1 us and in 1 ms. The
startup_enable bench holds en low for 1 ms with the supply up, which keeps
the supply current below 1 uA, and then raises en in 10 us. Each averages
the supply current from 150 us to 200 us after the ramp or after en and
divides it by its operating-state value. At slow_cold the current comes
within 0.1% of its final value about 60 us after a fast ramp or after en.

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
     - 1.000
     - 1.000
   * - bias 150 us to 200 us after en rises, over operating state
     - 0
     - 1.000
     - 1.000
     - 1.000
   * -
     - 3
     - 1.000
     - 1.000
     - 1.000
   * - time after en below 95% of the final current (us)
     - 0
     - 31.9
     - 40.4
     - 26.3
   * -
     - 3
     - 34.0
     - 43.5
     - 29.9
   * - supply current in the operating state (uA)
     - 0
     - 9.22
     - 6.93
     - 12.47
   * -
     - 3
     - 20.23
     - 15.21
     - 27.14

These figures are from ``signoff sim signoff/patgyr.toml startup
startup_enable`` at each corner with ``--at band=0`` and ``--at band=3``
(and ``--at tramp=1u``, ``--at tramp=1m`` for startup) on commit d004596,
with the extracted core.

The start-up circuit pulls the PMOS gate of the constant-gm core low until
the core conducts. Without it the core still starts from leakage at tt and
fast_hot, but at slow_cold it stays off after a 1 ms ramp and after en. The
design notes give the start-up slips that were run.

Operating point in a simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plain ``.op`` of the filter converges at every band code at tt and
fast_hot and at band codes 0 and 3 at slow_cold. At slow_cold with band
code 1 or 2 it defeats gmin and source stepping, and ngspice then
substitutes a 10 us transient that ends mid start-up, with the outputs
about 0.18 V to 0.2 V below vcm (operating_point bench, which stands in
signoff/pending). Raised iteration limits and seeds of the bias lines do
not help. A testbench that needs the operating point at any band code must
seed it from a transient:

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
area                                67,605 um2, 427.4 um by 158.2 um
extracted wiring capacitance        4,362 fF
devices                             432, with 160 rppd segments and 16 MIM units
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
reference devices in the middle. The MIM field on the east side holds the two
C_mid halves as columns a a b b with swapped plates (seven units each) and
one grounded unit from each of mid_p and mid_n.

.. image:: gyrator_layout.png

Layout of the gyrator core from ``scripts/plot_layout.py``.

Model
-----

The model in ``model/`` is the ladder's state-space equations with one
element per transconductor and capacitor. Each transconductor's Gm, output
admittance, noise current and DC transfer curve, and each capacitor's MIM
units, come from block benches that run at the same corner as the filter. It
chooses the trim code, and its -1 dB edge at that code agrees with the
transistors within 0.16% at every corner. Its noise and THD print beside the
transistor figures in every sign-off run, and its Monte Carlo and
large-signal records are above.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the
specified ranges: slow_cold, fast_hot at 1.08 V, and rppd and MIM at the
opposite corner to the transistors. These runs were made before the band
sections were added and were not run again on them, so they describe the
filter without its sections. The trimmed bench also ran with its code
held at both ends of temperature and supply for each process. All 38 runs
passed (``make crossings`` on commit f8004f8). With the held code the edge
lies from 7.176 kHz (fast_hot process, 85 C, 1.08 V) to 7.389 kHz (slow_cold
process, -20 C, 1.32 V), ripple stays at or below 0.697 dB and the mask
margin at or above 0.303 dB. At ff with wcs passives the gyrator pair at
code 0 sits 0.96 U_T above vdss and G / g_out is 137, under the plan's 1 U_T
and 150, with a ripple of 0.694 dB there. The Crossings record gives every
figure and command, with the startup_enable bench at every crossing.

Sign-off
--------

``signoff`` is the sign-off command of this machine. Only SIGNOFF PASS, the
last line of ``signoff run``, is signed off. The figures on this page come
from the runs below, each made on the commit in its row.

.. list-table::
   :header-rows: 1
   :widths: 20 44 26 10

   * - run
     - command
     - gives
     - commit
   * - sign-off run
     - ``signoff run signoff/patgyr.toml``, in the fresh-clone CI run
     - characteristics, band rows, start-up, overload, full scale,
       power-down, stack, matching samples and sigmas, trim law, planted
       circuit faults, response, band, noise, THD spectrum and trim-law plots
     - 4223307
   * - core run
     - ``signoff run signoff/gyrator.toml``, in the same CI run
     - DRC, LVS, core phase margin, area, planted layout fault
     - 4223307
   * - crossings
     - ``make -j4 crossings``
     - the Crossings record, before the band sections
     - f8004f8
   * - block runs
     - ``make blocks CORNER=tt`` (and slow_cold, fast_hot)
     - blocks
     - 4223307
   * - output loading
     - ``make loading``
     - ``doc/records/output_loading.csv``
     - 4223307
   * - Monte Carlo record
     - ``make montecarlo``
     - ``doc/records/montecarlo.csv``, montecarlo.png
     - 4223307
   * - large-signal record
     - ``make large-signal``
     - ``doc/records/large_signal_frequency.csv``,
       ``doc/records/thd_amplitude.csv`` and their plots
     - 4223307

The response, band, noise, THD spectrum and trim-law plots were drawn from
the sign-off run's folder by ``python3 scripts/plot_datasheet.py`` with that
folder and doc as arguments. The whole CI run, with an empty HOME in a fresh
clone, took 28 min 34 s on 8 cores, and the filter's sign-off run in it 24
min of spec rows and 3.4 min of planted faults. A second fresh-clone CI run
on commit 444b9b0, which changed documents only, took 31 min 36 s, over the
plan's 30 minutes, so the CI time stands in signoff/pending.

The last lines of the runs:

.. code-block:: text

   SIGNOFF PASS gyrator: 5 passed; not applicable: lock, lef, rebuilt, goals
   SIGNOFF PASS patgyr: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals

patgyr datasheet
================

patgyr is a fully differential third-order elliptic low-pass filter for the
vibration and acoustic channel of a sensor chip, on IHP SG13G2. It simulates a
doubly terminated LC ladder with source-degenerated transconductors and MIM
capacitors. The ladder's floating inductor is two grounded gyrators and a
capacitor, so the passband keeps the ladder's low sensitivity to element
values. A 5-bit trim code from static pins sets the current of the trimmed
transconductors and centres the -1 dB edge at 7.3 kHz.

Figures are simulated with both gyrator instances taken from the extraction
of the drawn core (devices, MIM units and wiring capacitance), while the other
cells are schematics with junction areas and estimated wire loads. Block
figures are simulated on schematics, and the model's figures say so.

Operating conditions
--------------------

======================  =========================================
supply                  1.08 V to 1.32 V
temperature             -20 C to 85 C
source                  10 kOhm differential, at vcm
load                    2 pF per output to vss
input common mode       vcm, vdd / 3, from the filter's vcm pin
======================  =========================================

Corners used throughout: tt (typical, 1.2 V, 27 C), slow_cold (ss, rppd and
MIM at wcs, 1.08 V, -20 C) and fast_hot (ff, rppd and MIM at bcs, 1.32 V,
85 C).

Filter characteristics
----------------------

From the full sign-off run of the models configuration
(``signoff run signoff/patgyr.toml``, report ``build/signoff/patgyr``) on this
revision, which ends SIGNOFF PASS. Ripple is taken from 1 Hz to 7 kHz and
attenuation from 11 kHz to 10 MHz, both against the passband maximum.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - trim code
     -
     - 17
     - 27
     - 6
     -
   * - passband ripple, 0 to 7 kHz
     - at most 1.0
     - 0.684
     - 0.693
     - 0.676
     - dB
   * - attenuation from 11 kHz
     - at least 20
     - 22.94
     - 22.95
     - 22.93
     - dB
   * - -1 dB edge after trim
     - 7.081 to 7.519
     - 7.283
     - 7.345
     - 7.251
     - kHz
   * - -1 dB edge at code 16, before trim
     - reported
     - 7.144
     - 5.955
     - 8.702
     - kHz
   * - margin to the mask after trim
     - at least 0
     - 0.316
     - 0.307
     - 0.324
     - dB
   * - input-referred noise, 100 Hz to 7 kHz
     - at most 150
     - 81.1
     - 90.6
     - 74.2
     - uVrms
   * - THD, 1 kHz, 100 mV peak differential
     - at most -35
     - -51.8
     - -59.8
     - -46.2
     - dBc
   * - common-mode phase margin, node in
     - at least 45
     - 105.8
     - 101.8
     - 105.9
     - deg
   * - common-mode phase margin, node mid
     - at least 45
     - 81.6
     - 78.9
     - 81.3
     - deg
   * - common-mode phase margin, node out
     - at least 45
     - 108.9
     - 108.6
     - 108.9
     - deg
   * - bias after a 1 us or 1 ms supply ramp, over operating state
     - at least 0.95
     - 1.000
     - 1.000
     - 1.000
     -
   * - THD 1 ms after a 300 mV overload, less THD without it
     - within 1
     - 0.000
     - -0.001
     - 0.000
     - dB
   * - model edge against transistors
     - at most 2
     - 0.16
     - 0.13
     - 0.13
     - %
   * - supply current
     - at most 50 at tt
     - 8.70
     -
     -
     - uA

The noise figure is an estimate from ``.noise``: output noise over the
passband gain. The common-mode phase margin is the worst of codes 0, 16 and
31, with every loop of the node broken at once at the sense inputs of the
cmfb cells and of the cores. The overload row is taken at code 16 (see
Overload). Passband gain follows the R C product of the corner because the
input transconductor is not trimmed (-9.15 dB at tt, -10.75 dB at slow_cold,
-7.48 dB at fast_hot, printed by the trimmed bench of the same run).

Mismatch
--------

Ten fixed-seed mismatch samples at tt, each trimmed by the full search, from
the same sign-off run. The least mask margin is 0.306 dB and the trimmed edge
lies between 7.234 kHz and 7.364 kHz. The transistor check kept the model's
code in nine samples and moved it by one code in sample 7. The check runs in
every sample, because the block benches draw their own mismatch and not the
filter's.

======  ==========  ====  =========  ===============
sample  model code  code  edge, kHz  model error, %
======  ==========  ====  =========  ===============
1       17          17    7.262      0.35
2       16          16    7.276      0.11
3       17          17    7.319      0.03
4       17          17    7.306      0.20
5       17          17    7.258      0.28
6       17          17    7.234      0.05
7       15          16    7.335      0.28
8       17          17    7.289      0.21
9       17          17    7.330      0.28
10      17          17    7.364      0.10
======  ==========  ====  =========  ===============

.. image:: response.png

Response after trim at the three corners, from the trimmed bench of the same
sign-off run. The grey lines mark 7 kHz and 11 kHz.

Trim
----

The trim array scales the bias current of gsrc, gload and the four
transconductors of the two gyrator cores together. trim4 and trim3 choose one
of four segments, each with its own base current and LSB unit, and trim2 to
trim0 add up to seven units. The unit grows from 3.6% of the base in the
lowest segment to 5.4% in the highest, because Gm loses degeneration as its
current rises. The code is chosen once per part by measuring the -1 dB edge.
Raising the code raises the edge.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - Gm at code 0 over Gm at code 16
     - 0.737
     - 0.735
     - 0.740
   * - Gm at code 31 over Gm at code 16
     - 1.316
     - 1.320
     - 1.312
   * - largest Gm step between codes (%)
     - 2.32
     - 2.34
     - 2.31

Figures of the trimmed bench, ``gm_code0_ratio``, ``gm_code31_ratio`` and
``gm_step_max_pct``, taken over every trimmed transconductor, from the same
sign-off run.

.. image:: trim_law.png

Gm against code for a unit (G) and a gyrator (g) transconductor, from the
block characterisation of the same sign-off run's trimmed bench.

Blocks
------

From ``make blocks`` at each corner on this revision, on the schematics of the
leaf cells. The gm block bench takes every R_D length from the filter
netlists and biases each cell from the filter's own bias and trim cells at
code 16. The swing figures hold the gyrator transconductor's outputs 30 mV
above and below vcm, the peak of node mid at a 100 mV input.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - Gm, unit transconductor (G)
     - 0.981
     - 0.893
     - 1.080
     - uS
   * - Gm, gyrator transconductor (g)
     - 1.469
     - 1.339
     - 1.616
     - uS
   * - Gm, input transconductor (gin)
     - 0.704
     - 0.651
     - 0.773
     - uS
   * - degeneration factor D, unit
     - 0.561
     - 0.564
     - 0.559
     - 
   * - degeneration factor D, input
     - 0.206
     - 0.209
     - 0.205
     - 
   * - G over output conductance, unit
     - 343
     - 465
     - 192
     - 
   * - cascode vds at a 30 mV swing, over U_T
     - 7.4
     - 12.0
     - 5.3
     - 
   * - least vds over vdss in the output stack, at that swing
     - 1.37
     - 1.62
     - 1.02
     - U_T
   * - tail headroom, unit
     - 0.482
     - 0.252
     - 0.668
     - V
   * - unit bias current at code 16
     - 120.3
     - 90.9
     - 161.8
     - nA
   * - common-mode phase margin, three unit loops on 1 pF
     - 78.5
     - 77.4
     - 79.2
     - deg
   * - input-referred noise of a unit cell, 100 Hz to 7 kHz
     - 18.3
     - 17.5
     - 19.1
     - uVrms
   * - bias reference current I_B
     - 129.7
     - 98.0
     - 175.1
     - nA
   * - vcm error from vdd / 3
     - 0.43
     - 0.80
     - 1.04
     - mV
   * - bias cell current with en low
     - 0.81
     - 0.03
     - 21.6
     - nA

Drawn core
----------

One gyrator core is drawn by ``layout/gyrator.tcl`` in Magic from the kit's
device generators, and both instances of the filter simulate from its
extraction. ``signoff run signoff/gyrator.toml`` on this revision ends
SIGNOFF PASS: zero DRC errors, an LVS match against the netlist that
``layout/gyrator_lvs.py`` types out, and the planted layout fault caught by
LVS.

==================================  ==========================================
area                                35,010 um2, 247.3 um by 141.6 um
extracted wiring capacitance        1,256 fF
devices                             134, with 40 rppd segments and 16 MIM units
worst LU.b distance (own check)     4.44 um, limit 20 um
core common-mode phase margin       85.8 deg (tt), 84.6 (slow_cold), 85.9 (fast_hot)
==================================  ==========================================

The core phase margin is the worst of its two loops, each broken at its own
sense pins, with the core biased at code 16 by the filter's bias and trim
cells and its ports loaded by capacitors only. The LU.b figure and the
spacing beside wide lines are measured by ``layout/rules.py`` on the GDS, in
``make test``.

The devices lie on the west side, forward transconductor and its cmfb in the
lower half and backward in the upper, with a bus of Metal4 straps, one for
each port, between the gm and cmfb columns. Each input pair is four fingers
in ABBA order, each finger in its own well tied to its source. Tails, loads
and cascodes of each transconductor stand in symmetric rows with dummies at
the ends, and the cmfb sense devices take the ends of their row with the
reference devices in the middle. The MIM field on the east side holds the two
C_mid halves as columns a a b b with swapped plates (seven units each) and
one grounded unit from each of mid_p and mid_n.

.. image:: gyrator_layout.png

Layout of the gyrator core from ``scripts/plot_layout.py``.

Tone at the band edge
---------------------

A 7 kHz tone of 100 mV peak at fast_hot and the trimmed code 6, from
``make edge-tone`` on this revision with the extracted core. Node mid peaks
near the band edge, so this is where the gyrator pairs see their largest
swing.

======================================  =========
large-signal gain at 7 kHz              -8.38 dB
AC gain at 7 kHz                        -7.93 dB
compression                             0.45 dB
HD3                                     -41.7 dBc
======================================  =========

Overload
--------

The overload bench drives a 1 kHz tone at 300 mV peak, three times full
scale, for 2 ms and then steps it to 100 mV at a zero crossing, at code 16.
THD over four periods from 1 ms after the step is compared with the THD of
the same window in a run without the overload. From the full sign-off run:

=========  ===============  ===================  ==========
corner     THD plain, dBc   THD recovered, dBc   excess, dB
=========  ===============  ===================  ==========
tt         -50.56           -50.56               0.000
slow_cold  -46.25           -46.25               -0.001
fast_hot   -55.26           -55.26               0.000
=========  ===============  ===================  ==========

No oscillation or latch is left after the overload.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the
specified ranges: slow_cold, fast_hot at 1.08 V, and rppd and MIM at the
opposite corner to the transistors. Every run passed, and the trim still
reaches 7.3 kHz at both passives crossings. The full record, with every
figure and command, is in ``doc/crossings.rst`` from ``make crossings``.

Ports
-----

======================  ==========  ===============================================
port                    direction   description
======================  ==========  ===============================================
vdd, vss                supply      1.08 V to 1.32 V
inp, inn                input       differential input at vcm
outp, outn              output      differential output at vcm, 2 pF per side
vcm                     output      common-mode reference, vdd / 3, high impedance
en                      input       static enable, high on
trim0 to trim4          input       static trim code, trim4 the MSB
======================  ==========  ===============================================

Model records
-------------

The model is the ladder's state-space equations with one element per
transconductor, each measured by a block bench at the corner. The noise and
thd benches print the model beside the transistors at every corner (runs of
``signoff sim signoff/patgyr.toml noise thd`` at tt and fast_hot on this
revision):

=========  ==================  ===========  ===================  ===========
corner     noise model, uVrms  transistors  THD model, dBc       transistors
=========  ==================  ===========  ===================  ===========
tt         81.07               81.12        -51.88               -51.80
fast_hot   74.15               74.21        -46.13               -46.22
=========  ==================  ===========  ===================  ===========

The mismatch bench holds 20 bias and trim sets in one mismatch sample. Its
a-to-b Gm sigma of the gyrator cores was 0.456% and 0.453% in two samples
(row gm_match_ab, at most 1%).

``make montecarlo`` trims 1000 model samples at each corner with the measured
sigmas. Every sample met the limits, and at tt the edge sigma is 44 Hz against
41 Hz over the ten transistor samples (``doc/records/montecarlo.csv``).

.. image:: montecarlo.png

``make large-signal`` solves the ladder in time with each transconductor's DC
transfer curve at fast_hot. 1% THD at 1 kHz is reached at 138 mV peak, a
dynamic range of 62.4 dB against the noise figure
(``doc/records/thd_amplitude.csv``, ``doc/records/large_signal_frequency.csv``).

.. image:: large_signal_frequency.png

.. image:: thd_amplitude.png

Not yet shown
-------------

This page is not yet rewritten as the reference manual, and the release runs
are not recorded here. Both stand in ``signoff/pending``.

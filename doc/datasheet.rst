patgyr datasheet
================

patgyr is a fully differential third-order elliptic low-pass filter for the
vibration and acoustic channel of a sensor chip, on IHP SG13G2. It simulates a
doubly terminated LC ladder with source-degenerated transconductors and MIM
capacitors. The ladder's floating inductor is two grounded gyrators and a
capacitor, so the passband keeps the ladder's low sensitivity to element
values. A 5-bit trim code from static pins sets the current of the trimmed
transconductors and centres the -1 dB edge at 7.3 kHz.

All figures below are simulated on the schematics of the leaf cells with
junction areas and estimated wire loads. The gyrator core is not drawn yet, so
no figure comes from an extracted netlist.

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
revision. Ripple is taken from 1 Hz to 7 kHz and attenuation from 11 kHz to
10 MHz, both against the passband maximum.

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
     - 26
     - 6
     -
   * - passband ripple, 0 to 7 kHz
     - at most 1.0
     - 0.685
     - 0.696
     - 0.664
     - dB
   * - attenuation from 11 kHz
     - at least 20
     - 22.94
     - 22.94
     - 22.89
     - dB
   * - -1 dB edge after trim
     - 7.081 to 7.519
     - 7.342
     - 7.254
     - 7.296
     - kHz
   * - -1 dB edge at code 16, before trim
     - reported
     - 7.189
     - 5.988
     - 8.741
     - kHz
   * - margin to the mask after trim
     - at least 0
     - 0.315
     - 0.304
     - 0.336
     - dB
   * - input-referred noise, 100 Hz to 7 kHz
     - at most 150
     - 80.9
     - 89.2
     - 74.3
     - uVrms
   * - THD, 1 kHz, 100 mV peak differential
     - at most -35
     - -51.9
     - -58.8
     - -46.4
     - dBc
   * - common-mode phase margin, node in
     - at least 45
     - 106.1
     - 102.3
     - 107.2
     - deg
   * - common-mode phase margin, node mid
     - at least 45
     - 82.4
     - 80.4
     - 82.0
     - deg
   * - common-mode phase margin, node out
     - at least 45
     - 108.9
     - 108.7
     - 108.6
     - deg
   * - bias after a 1 us or 1 ms supply ramp, over operating state
     - at least 0.95
     - 1.000
     - 1.000
     - 1.000
     -
   * - model edge against transistors
     - at most 2
     - 0.16
     - 0.22
     - 0.23
     - %
   * - supply current
     - at most 50 at tt
     - 8.70
     -
     -
     - uA

The noise figure is an estimate from ``.noise``: output noise over the
passband gain. The common-mode phase margin is the worst of codes 0, 16 and
31, with every loop of the node broken at once. Passband gain follows the
R C product of the corner because the input transconductor is not trimmed
(-9.17 dB at tt, -10.59 dB at slow_cold, -7.54 dB at fast_hot, printed by the
trimmed bench of the same run).

Mismatch
--------

Ten fixed-seed mismatch samples at tt, each trimmed by the full search, from
the same sign-off run. The least mask margin is 0.291 dB and the trimmed edge
lies between 7.222 kHz and 7.380 kHz. In every sample the transistor check
kept the model's code. The check still runs, because the block benches draw
their own mismatch and not the filter's.

======  ==========  ====  =========  ===============
sample  model code  code  edge, kHz  model error, %
======  ==========  ====  =========  ===============
1       17          17    7.319      0.01
2       16          16    7.357      0.25
3       17          17    7.361      0.23
4       17          17    7.380      0.20
5       17          17    7.339      0.43
6       17          17    7.268      0.24
7       15          15    7.302      0.52
8       17          17    7.327      0.23
9       16          16    7.222      0.21
10      16          16    7.241      0.51
======  ==========  ====  =========  ===============
1       17          17    7.324      0.00
2       16          15    7.247      0.20
3       16          17    7.367      0.21
4       17          16    7.216      0.13
5       17          17    7.345      0.44
6       17          17    7.273      0.24
7       15          15    7.307      0.52
8       17          17    7.332      0.22
9       16          16    7.226      0.22
10      16          16    7.245      0.51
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
     - 0.734
     - 0.739
   * - Gm at code 31 over Gm at code 16
     - 1.317
     - 1.321
     - 1.313
   * - largest Gm step between codes (%)
     - 2.34
     - 2.35
     - 2.32

Figures of the trimmed bench, ``gm_code0_ratio``, ``gm_code31_ratio`` and
``gm_step_max_pct``, taken over every trimmed transconductor, from the same
sign-off run.

.. image:: trim_law.png

Gm against code for a unit (G) and a gyrator (g) transconductor, from the
block characterisation of the same sign-off run's trimmed bench.

Blocks
------

From ``make blocks`` at each corner on this revision. The block benches bias
each cell from ideal sources at its nominal current.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - unit
   * - Gm, unit transconductor (G)
     - 1.002
     - 1.044
     - 0.941
     - uS
   * - Gm, gyrator transconductor (g)
     - 1.503
     - 1.570
     - 1.409
     - uS
   * - Gm, input transconductor (gin)
     - 0.701
     - 0.673
     - 0.725
     - uS
   * - degeneration factor D, unit
     - 0.554
     - 0.493
     - 0.618
     -
   * - degeneration factor D, input
     - 0.211
     - 0.175
     - 0.256
     -
   * - G over output conductance, unit
     - 349
     - 406
     - 191
     -
   * - tail headroom, unit
     - 0.502
     - 0.341
     - 0.683
     - V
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

Not yet shown
-------------

The items in ``signoff/pending`` are open in this revision: the drawn and
extracted gyrator core with THD and the node-mid common-mode loop on it, the
planted faults, the model's mismatch and noise terms with its Monte Carlo
record, the large-signal record near the band edge, the overload recovery run,
and the runs at the crossings of the specification's ranges.

Design review
=============

The plan was reviewed by reading it against the specification, with hand
calculation on the ideal ladder equations. Nothing was simulated in that
review. Every finding below was fixed in the plan before the circuits were
drawn, and each row names the test or run that covers it now.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A linear trim law (a base count plus the code) cannot cover the
       corners in small steps. With the mid code at 16 and D = 0.55, reaching
       1.27 times the typical Gm needs a base of at most 7.8 units, which
       makes steps of 3.4 to 4.3% near the fast_hot code. Holding steps to
       2.5% needs a base of 24 or more, and then code 31 reaches only 1.17,
       so slow_cold trims no higher than 7.05 kHz.
     - high
     - Piecewise-geometric law. trim4 and trim3 choose a base current and
       the unit of the three LSB legs. The unit grows from 3.6% of the base
       in the lowest segment to 5.4% in the highest, because Gm loses
       degeneration as its current rises, so Gm spans 0.75 to 1.30 of its
       mid-code value in steps of at most 2.5%.
     - The trimmed bench characterises Gm at all 32 codes at every corner and
       prints the code-0 and code-31 ratios and the largest step
       (``gm_code0_ratio``, ``gm_code31_ratio``, ``gm_step_max_pct``, tested
       in ``tests/test_trim_law.py``). The
       trim search fails when the model or the transistors pick code 0 or
       31 (``tests/test_trim.py``). The trimmed bench at both passives
       crossings is part of ``make crossings``, whose record is in the
       crossings section of this documentation.
   * - R2
     - The error chain of the trimmed edge does not close. Half a 2.5% step,
       a model error within 2%, and the unrelated 0.8% sigma that block
       benches carry in a mismatch sample exceed 3% together, so one sample
       in ten falls outside with about 13% probability.
     - high
     - The model proposes a code, and the whole filter on transistors is
       simulated at that code and both neighbours. The code nearest 7.3 kHz
       is kept, and both codes are printed.
     - Rows edge_mismatch and function_mismatch over ten fixed seeds, which
       print ``model_code`` and ``code``. ``make montecarlo`` trims 1000
       model samples at each corner with the measured Gm sigmas and records
       the trimmed edge, the mask margin, the code and the yield.
   * - R3
     - The common-mode loops have no margin when all MIM is differential.
       Node mid then has about 0.3 pF per side to ground, PMOS loads sized
       for flicker noise put about 1.6 pF on cmc, and a cmfb with
       common-mode gain near 1 leaves 20 deg at mid and 36 deg at in and
       out.
     - high
     - NMOS loads, PMOS pairs, a cmfb with degenerated sensing pairs and a
       reduced loop gain, and about 3 pF per side from every ladder node to
       vss as the dominant common-mode pole.
     - Rows cm_stability_in, cm_stability_mid and cm_stability_out at the
       three corners, at codes 0, 16 and 31, with the extracted core in both
       gyrator instances, and the cmfb bench at the crossings.
   * - R4
     - At g = G node mid peaks at 0.9 times the input near the edge. A 100 mV
       tone at 7.0 kHz then comes out 1.33 dB (typical) and 2.0 dB
       (fast_hot) low with HD3 of -34 dBc, which no AC row can see.
     - medium
     - g = 1.5 G, so node mid peaks at 0.6 times the input. C_mid grows to
       37.6 pF.
     - One transistor transient at 7 kHz and 100 mV at fast_hot at the
       trimmed code (``make edge-tone``), and the model's record of
       large-signal gain and HD3 from 100 Hz to 7 kHz at fast_hot
       (``make large-signal``), which is compared with the transistor
       transients at 1 kHz and 7 kHz. Both are in the datasheet.
   * - R5
     - Breaking one cmc of a node that carries k loops reads
       L / (1 + (k - 1) L), not the node's loop. For loops of DC gain 200
       with poles at 300 Hz, 60 kHz and 200 kHz, a real 20 deg at out reads
       175 deg and a real 9 deg at in reads 135 deg.
     - medium
     - The cmfb bench flattens the filter and feeds every cmfb that senses
       the node from one injected signal, so all k loops open at once and
       the node's return ratio is read directly.
     - ``tests/test_measure.py`` checks the phase margin code on fixture
       loops with k = 1, 2 and 3 and known margins. The cmfb bench itself
       runs at every corner.
   * - R6
     - A failed operating point silently becomes the state after a short
       transient. ngspice exits 0 and logs only "Transient op started", so a
       slow self-biased circuit is judged mid start-up.
     - medium
     - Every bench checks its log and fails on that line. Supply current and
       start-up come from transients that ramp the supply from zero.
     - ``tests/test_fallback.py`` forces the fallback on the response deck
       and on a command bench, and both must fail.
   * - R7
     - Overload of a gyrator-capacitor resonator can latch into a large
       oscillation (doctoral thesis on electronic gyrators and their
       monolithic design, section 1.14). The review did not show it failing.
     - low
     - None needed. The overload run shows no latch-up.
     - Row overload_recovery (overload bench): a 1 kHz tone at 300 mV peak
       for 2 ms, then at 100 mV. THD from 1 ms after the step must lie
       within 1 dB of the THD without the overload, at every corner.
   * - R8
     - The thd row stays on the schematic gyrator once the core is drawn.
       A schematic filter at -38 dBc could hide an extracted one at -34 dBc.
     - medium
     - The models configuration gives the gyrator cell its layout, so every
       bench simulates the extracted core in both instances at every corner.
       Every bench whose row is given on the extracted core stops when the
       gyrator in its netlist is not a flat extraction with wiring
       capacitors (F6).
     - ``tests/test_core_view.py`` feeds the check a schematic and an
       extracted core. ``signoff sim signoff/patgyr.toml cmfb --schematic``
       stops with that message.

Drawn core
----------

The drawn-core plan (floorplan, matching, LVS netlist and checks) was reviewed
by reading it against the first-cut netlists, the kit's generators,
extraction rules and LVS setup. Nothing was simulated, checked for DRC or run
through LVS in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Each C_mid half was one 77.3 um MIM. The cap_cmim generator clamps a
       side to 30 um and reports it only on its console, and one MIM device
       above 5,625 um2 breaks MIM.g. Drawn as units it still fails LVS,
       because netgen adds area and perimeter of the units.
     - high
     - Every MIM of the filter is written as unit squares of at most 30 um,
       one instance each: 16 units of 29.22 um in the core, 90 units in
       ``cells/ladder_caps.spice``. The layout script stops when a generator
       draws a size other than the one asked for.
     - LVS of the drawn core (``signoff run signoff/gyrator.toml``).
       ``tests/test_netlists.py`` holds every unit to 30 um and each bank to
       the area of the capacitor it replaces. The model reads the units.
   * - D2
     - At node out, core b's backward cmfb closes a second loop beside
       gload's, so breaking gload's loop alone reads a gain that peaks near
       -3.5 dB and never crosses 0 dB.
     - medium
     - The cmfb bench breaks every loop of a node at once: mid at both
       cores' forward sense pins, in at core a's backward sense pins and
       the cmfb of gin and gsrc, out at core b's backward sense pins and the
       cmfb of gload. A loop gain below 1 at the first point is an error.
     - Rows cm_stability_in, _mid and _out on the extracted core, and row
       cm_stability_core of the core alone (``benches/core_loops.py``).
       ``tests/test_measure.py`` has a half-broken node, which must fail.
   * - D3
     - Dropping the wire loads from gm and cmfb for LVS would also drop them
       from gin, gsrc, gload and their cmfb, which are not drawn.
     - medium
     - ``layout/gyrator_lvs.py`` types out the core's LVS netlist from
       cells/gyrator.spice, gm.spice and cmfb.spice without plain
       capacitors, with the leaves renamed gyrator_gm and gyrator_cmfb.
     - LVS of the drawn core. ``tests/test_netlists.py`` checks that the
       committed netlist is the generator's output and holds no capacitor.
   * - D4
     - The matching plan paired forward against backward inside one core,
       which only scales L2 and is trimmed away. The floating inductor needs
       g_a1 = g_b1 and g_a2 = g_b2 across the two instances.
     - medium
     - Matching is planned across the two instances, placed mirrored and
       adjacent in the top level, with trim's a1/b1 and a2/b2 outputs as
       matched pairs.
     - Row gm_match_ab: the a-to-b Gm sigma over 20 bias and trim sets in
       one mismatch sample, at most the plan's 1% in each of two samples. The
       model's Monte Carlo draws the gyrator Gm errors from it. The top level
       is not drawn, so the mirrored placement is not checked.
   * - D5
     - R_D drawn as 20 rppd segments carries about 70 ohm of end resistance
       per segment, which one schematic device does not.
     - low
     - R_D is 20 equal segments in cells/gm.spice, in every transconductor,
       so the block benches that feed the model see the drawn resistor.
     - Row model_agreement with the extracted core at every corner.

First-cut repairs
-----------------

Found by reading the netlists and benches of the first cut and by runs of
it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - ``make response`` on a fresh clone with an empty HOME stopped on a
       missing scipy, because only the CI script made the Python venv.
     - medium
     - Every make target that runs Python depends on the venv, which make
       builds on first use and refuses with a clear message where
       python3-venv is missing.
     - ``make response`` and ``.ci/run`` on a fresh clone with an empty HOME.
   * - F2
     - This page described the review of the plan as work of named groups of
       people and claimed more than was done.
     - low
     - The text says what was done: reading with hand calculation on the
       ideal ladder, and no simulation.
     - Reading of this page against the review record.
   * - F3
     - The datasheet's mismatch table held two runs of the same samples with
       different codes, and its text contradicted the second.
     - low
     - One run, named, with the codes that the transistor check changed.
     - The mismatch table of the datasheet.
   * - F4
     - At fast_hot the cascodes of every transconductor kept 0.11 V, below
       their saturation voltage, while the loads had 0.33 V. G / g_out fell
       to 191 and THD was worst there.
     - medium
     - The cascode replica is 0.5 um by 16 um in place of 40 um, so cascode
       and load both stay above saturation at the swing of a 100 mV input.
     - gm_block prints ``cascode_vds_ut`` and ``stack_margin_ut`` at every
       corner. Before and after are in the design notes.
   * - F5
     - The gm block bench typed again the R_D lengths and bias currents of
       the netlists, so a change to the cells did not reach it.
     - low
     - ``benches/gm_block.py`` reads the lengths from the netlists and biases
       every cell from the filter's bias and trim cells at codes 0, 16 and
       31. The trim block bench takes its reference from the bias cell.
     - ``make blocks``.
   * - F6
     - Only the thd and cmfb benches refused a schematic gyrator core. The
       trimmed, noise, response, supply, startup, startup_enable and
       overload benches and the core's loop bench ran on one without a word,
       although the datasheet gives their rows on the extracted core.
     - low
     - Every one of them stops with the same message when the gyrator in
       its netlist is the schematic. The deck benches do it in their post
       scripts, which the sign-off configuration calls with
       ``--extracted-core``.
     - ``signoff sim ... --corner tt --schematic`` on these benches stops
       each with that message, and every row that they carry is not
       measured. ``tests/test_core_view.py`` runs each post script on a
       schematic core.
   * - F7
     - Every start-up run ramped the supply with en high. Starting the filter
       by raising en with the supply up was not simulated, and a note claimed
       that the startup bench passed without the kick, which a rerun did
       not reproduce.
     - medium
     - A startup_enable bench holds the bias off for 1 ms with the supply up
       and then raises en. The start-up slips were run again on both benches
       and the note now gives those runs.
     - Row startup_enable at every corner. The planted fault
       startup_kick_gate (pull-down gate on en_n) is caught by the startup
       row at slow_cold.

Landed filter
-------------

The filter as landed, with every locked row met at the three corners on the
extracted core, was reviewed by reading the netlists, the extracted core, the
testbenches and the documents, and by runs at the crossings of the specified
ranges. No locked row was missed. The rows below are the margins and modes
that the testbenches could not see.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - At ff, 85 C and 1.08 V the gm block bench printed a stack margin of
       -1.34 U_T at code 16 and -2.92 U_T at code 31, a cascode vds of
       1.5 U_T and G / g_out of 126 at code 31. gin's stack was measured by
       no bench, and its cascode had 0.082 V across it against a vdss of
       0.133 V. The crossing record read PASS because gm_block had no row.
     - high
     - vcm is four unit currents into 1.5 R_B, about 0.44 V at 27 C and following U_T, not vdd / 3. The loads are 2 um wide with the cmfb diode, the tails 3 um by 14 um and the cascode replica 13 um long, and gin has its own pair, tail and replica lengths. The core was redrawn.
     - Row stack_margin (gm_block.stack_margin_ut over the unit, gyrator and input gm at codes 0, 16 and 31, node swings of 37 mV and 18 mV a side) with vdd at 1.08 V and 1.32 V at every corner: 1.10 U_T at the worst (fast_hot, 1.08 V), over the plan's 1 U_T (sign-off run on f8004f8). ``tests/test_gm_block.py``.
   * - L2
     - At fast_hot a 100 mV tone at 7 kHz came out 0.45 dB below the AC gain
       and the gain expanded by about 0.1 dB at 1 kHz, so the passband at
       full scale spread about 0.9 dB, which the small-signal ripple row
       cannot see.
     - medium
     - A testbench of 100 mV tones at 1, 4, 6.5 and 7 kHz in one transient at
       the held code. The spread meets the 1 dB row at the three corners.
       With ff transistors and bcs passives at -20 C it fails the row, at
       1.08 V and at 1.32 V. The plan's budgets of 0.15 dB of compression
       and 0.85 dB of spread are not met at fast_hot. Five attempts were
       run. Lower D in every trimmed gm met the budgets but failed the
       stack_margin row at fast_hot and 1.08 V and the noise budget, and
       longer or wider pairs did not help at a centred edge (design notes,
       Full-scale compression).
     - Row fullscale_spread at every corner: 0.967 dB at fast_hot (sign-off
       run on f8004f8), compression printed per tone. The budget stands in
       signoff/pending with its best figures and attempts.
   * - L3
     - The testbenches searched the trim code at each corner's own temperature
       and supply, where a chip is trimmed once and keeps its code.
     - medium
     - The search runs at 27 C and 1.2 V with the corner's process and
       passives, and every row is judged at the held code. The noise, thd
       and fullscale testbenches use the same held code.
     - The trimmed bench prints ``edge_trim_khz`` beside the held
       ``edge_khz``. ``make crossings`` runs the held code at both ends of
       temperature and supply for each process (Crossings).
   * - L4
     - With the start-up kick held off, bias_ratio stayed 1.000 at tt and
       fast_hot, and at fast_hot the kick node sat at 6.3 mV once the core
       conducted, so the start-up device leaked about 3 nA into pgate.
     - medium
     - The kick is a PMOS into ncas, released by a copy of the unit diode against a 4:1 mirrored pull-down, so it leaks 0.02 nA when off.
     - The startup and startup_enable benches print ``kick_residual_pct``: at most 0.014% of I_B (fast_hot). The planted fault startup_kick_gate fails the startup row at slow_cold (0.0076).
   * - L5
     - Every ladder MIM bank faced one way, so node in had no bottom plate
       on its p side and 23 on its n side, and node out 16 against 38.
     - medium
     - Each bank across a node is two equal halves with swapped plates (C_in
       24 units), and each plate off vss carries a 13 fF estimate to vss.
     - ``tests/test_bottom_plates.py`` counts the plates per side of every
       node and fails on the old netlist. The model reads the estimates.
   * - L6
     - The output is the load termination, about 1 MOhm, and a sampling
       converter draws f_s C from it. No record gave the rate it tolerates.
     - medium
     - The datasheet states the highest converter rate that keeps 0.2 dB of
       mask margin.
     - ``make loading``, recorded in doc/records/output_loading.csv.
   * - L7
     - Both core instances use one extraction, so the a-to-b match has no
       layout behind it.
     - medium
     - The trim cell's a1/b1 and a2/b2 legs are to be drawn as matched pairs,
       and the two cores mirrored and adjacent in the top level.
     - Not run yet. The trim cell and the top level are not drawn, and both
       stand in signoff/pending.
   * - L8
     - The extracted core holds 40 floating nets near the R_D segments, each
       tied down by 1e15 ohm, and ngspice warns about vmax on the segments.
     - low
     - The nets are the poly bodies of the R_D segments, which the extraction
       writes as nodes of their own. The bulk terminal is vss as in the
       schematic, and no layout change can tie a body without shorting the
       segment. The vmax warnings come from the operating-point search and
       appear in schematic decks too.
     - Listed in signoff/pending as a tool item. Every bench that loads the
       extracted core stops when a floating net is a device terminal
       (``tests/test_core_view.py``).

Band and drawn-block plan
-------------------------

The plan's production trim, its new budgets, the programmable band and the
drawn leaf blocks were reviewed by reading and hand calculation on the ideal
ladder. The rows that the present filter answers are below. The others wait
for the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - An off band section's pair, with gate, drain and held sources at vcm,
       is a conductance and not an open, 24.6 nS for one main-sized device
       at ff and 85 C with its bulk at its source. The sections would add
       about 37 nS to every transconductor and take attenuation at band
       code 0 below 20 dB at fast_hot.
     - high
     - Each section pair device has a well of its own, tied to its source
       through a PMOS while on and to vdd while off, and the off sources are
       held at vcm by an NMOS each. The off pass devices at cmc are 10 um
       long, because at 1 um their leakage moved the output common mode by
       26 mV (design notes, Band sections leaking at cmc).
     - gm_block prints G / g_out with the sections off at every corner and
       both supplies. The least is 77 at fast_hot and 1.08 V and 109 at
       fast_hot and 1.32 V (block runs on dd32169; 61 and 89 on 4223307,
       before the common-mode repair), against 155 without the sections,
       since the off pairs still conduct. The locked rows at band code 0
       hold at fast_hot, with 23.1 dB of attenuation (sign-off run on
       33d9494).
   * - P2
     - The prototype alone spans 0.70 dB over the full-scale tones, which
       used up a spread budget of 0.7 dB, and lowering D in the gyrator gms
       alone makes g / G move with the trim code.
     - high
     - Spread budget 0.85 dB under the 1 dB row and 0.15 dB of compression
       per tone, with one D in every trimmed gm.
     - Row fullscale_spread. The budget is not met and stands in
       signoff/pending (L2).
   * - P3
     - Scaling every cmfb device by the band code + 1 raises each node's
       common-mode crossover by 4 at band code 3 while the device
       capacitance poles stay, which leaves 47 to 52 deg at mid.
     - medium
     - The cmfb sections add only diode legs and fixed legs, and the sense
       pairs keep their band-0 size. The fixed legs carry the whole current
       of their gm section's loads, since the fixed share alone scaled by
       the band code + 1 cannot balance the loop (design notes, Fixed share
       of the cmfb sections).
     - Row cm_stability_band3 in the cmfb bench, every node at codes 0, 16
       and 31, and core_loops at band codes 0 and 3 in the core's own
       configuration. At band code 3 the worst node keeps 80.7, 81.7 and
       79.4 deg at tt, slow_cold and fast_hot against 80.2, 81.1 and 78.3
       deg at band code 0, and the core 84.6, 85.1 and 83.6 deg (sign-off
       and core runs on 33d9494).
   * - P4
     - With vcm at vdd / 3 and the load drains fixed against vss, the
       cascode kept 164 mV at 1.32 V but 84 mV (2.7 U_T) at 1.08 V, and node
       mid swings 37 mV per side.
     - medium
     - vcm is a fixed reference near 0.44 V, and the stack was resized for the tails at fast_hot (L1). The gyrator gm is held apart by 37 mV a side in the stack bench.
     - Row stack_margin with vdd at 1.08 V and 1.32 V at every corner.
   * - P5
     - The budgets undercounted the band sections, and C_in's 23 units could
       not be split evenly.
     - low
     - C_in is 24 units in two swapped halves. The core with its sections is
       drawn within the 85,000 um2 budget. The AC rows of band codes 1 and 3
       sit in the noise bench and band code 2's in the thd bench, each band
       checked near band code 0's code, and noise and THD run at band code 3
       only.
     - ``tests/test_bottom_plates.py``. The core run gives 71,717 um2 on
       33d9494 (67,605 um2 before the common-mode repair). The CI time is in
       the datasheet's Sign-off section.

Band revision
-------------

Findings of the plan's design review (Review of the band revision), which
read the band revision's netlists, layout, benches, model and records and ran
small decks at the crossings and the project's own decks from a fresh clone.
Each row gives the fix made here and the test or run that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The trimmed, noise, thd, fullscale and bands benches handed one
       32-code characterisation to each other through a store in the build
       folder. The store outlived the run, was copied into each copy in
       which a fault was planted, and was keyed on the deck text only, so it
       could answer for processing that never ran.
     - high
     - The store is gone and no result passes between benches or runs. The
       model's search bisects on the trim law and characterises only the
       codes it visits and codes 0, 16 and 31; the fullscale bench is part
       of thd, the band rows sit in the thd and noise benches, and the tone,
       overload and band-switch transients start from the operating point
       (design notes, Results kept between benches).
     - ``tests/test_run_folder.py`` runs a command bench on a small deck and
       finds nothing written outside its run folder. ``tests/test_trim.py``
       tests the bisection against the full search and at the ends.
       The fresh-clone ``.ci/run`` with an empty HOME on 33d9494
       took 6,038 CPU-s of user time and 16 min 59 s on 8 cores, its longest
       run 398 s (noise at slow_cold); the design notes keep its ledger
       (Verification cost ledger). The run on fcc03e9 took 6,703 CPU-s
       and 21 min 13 s, over the 20 minutes, and the wall time stands in
       signoff/pending (ci_time).
   * - B2
     - One gyrator gm with its cmfb sat up to 46.6 mV above vcm at band
       code 3 against 11.7 mV at band code 0 (slow_cold, 1.08 V), and the
       filter's output 52 mV below vcm at band code 3, fast_hot, 1.32 V.
     - medium
     - Every cmfb diode leg has a cascode biased from a copy of the gm's
       cascode replica, so its drain follows the loads' drains, and the
       switch passes and shunts at the load and diode gates are 0.6 um by
       0.13 um, which cuts their gate tunnelling and their off leakage into
       cmc (design notes, Output common mode at band code 3).
     - gm_block prints the offset and the stack of the unit, gyrator and
       input gm at band codes 0 and 3 and codes 0, 16 and 31, and the row
       cm_offset holds the worst at 20 mV with vdd at 1.08 V and 1.32 V at
       every corner. Worst 13.4 mV (gin, band code 3, code 0,
       tt, 1.32 V), 3.8 mV at band code 0, and a least stack margin of
       1.08 U_T (fast_hot, 1.08 V) in the sign-off run on 33d9494; at most
       12.9 mV at the crossings (``make crossings`` on a3cd1ad).
   * - B3
     - The off sections' capacitance took the untrimmed typical edge to
       7.045 kHz, the held codes to 18, 28 and 7, and function_tt to
       0.090 dB of margin.
     - medium
     - Every MIM unit 1.8% smaller on a side brought tt back to code 16
       with 0.313 dB of margin at code 16, but at fast_hot the held code
       fell to 5 and the full-scale spread reached 1.080 dB against the
       1 dB of fullscale_spread, so the cut was taken back (design notes,
       MIM re-centring taken back).
     - function_tt and the tt code in the sign-off run. In the sign-off run on 33d9494 tt trims to
       code 18, and function_tt is met with 0.090 dB of margin at code 16. The
       typical code stands in signoff/pending (typical_code) until the
       full-scale compression is repaired.
   * - B4
     - Start-up at band codes 1 to 3 had no row, and a cold ``.op`` of the
       filter at band code 3, slow_cold, fell back to a transient that ended
       with the outputs at 0.118 V.
     - medium
     - The startup and startup_enable decks take the band code, with rows at
       band code 3 at every corner for both ramps and en. The operating_point
       deck runs a plain ``.op`` at band codes 0 to 3 and fails on a
       fallback; the attempts to make it converge are in the design notes
       (Operating point of the top level), and the datasheet gives
       integrators the seed that converges.
     - Rows startup_band3, startup_enable_band3 and operating_point.
       In the sign-off run on 33d9494 both band-3
       start-up rows are met at tt and fast_hot (bias ratio 1.000). At
       slow_cold the bias starts (15.449 uA 150 us to 200 us after the ramp
       or after en), but the decks' reference ``.op`` falls back to a
       transient, so the rows have no figure there. The operating_point deck
       falls back at slow_cold at band codes 1 and 3 (1.55 uA and 3.31 uA,
       outputs 178 mV and 260 mV below vcm). All three stand in
       signoff/pending with their attempts.
   * - B5
     - The crossings record predated the sections, and band code 3 had no
       crossing runs.
     - low
     - ``make crossings`` runs the noise bench, which holds the codes of band
       codes 0 and 3, at both ends of temperature and supply for each
       process.
     - The crossings record. ``make -j8 crossings`` on a3cd1ad: 34 of 38 runs
       passed, and the four that failed are the band-3 start-up runs at
       slow_cold and at ss with bcs passives, for the reason of B4. With the
       held codes band code 3's edge lies from 28.68 to 29.77 kHz with at
       least 0.251 dB of margin, and band code 0's from 7.147 to 7.422 kHz
       with at least 0.298 dB. The record lists what moved against the
       record before the band sections.

Verification cost
-----------------

Findings of the plan's design review (Review of the verification-cost plan),
which read the plan's verification cost, one code for every band and the
typical code and checked them by hand calculation against the CI timings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - One stored code for every band does not fit band code 3's window at
       ss with wcs passives, -20 C and 1.32 V (30.04 kHz against 30.076
       kHz, with nothing left for mismatch).
     - high
     - Each band code keeps a code of its own. At the trim condition the
       transistors check band code 0's code and its two neighbours at the
       band code and keep the edge nearest (k + 1) 7.3 kHz; the search fails
       when the target lies beyond the edges of the three.
     - The band rows at every corner, the crossings at band code 3 with the
       held codes, and gm_mismatch at band code 3. In the sign-off run on 33d9494 the codes of
       band codes 1, 2 and 3 are 18, 18, 18 (tt), 28, 27, 27 (slow_cold)
       and 7, 7, 7 (fast_hot), and the least band margin is 0.267 dB (band
       code 3, tt). At ss with wcs passives, -20 C and 1.32 V band code 3
       holds code 27 at 29.26 kHz (crossings on a3cd1ad). gm_mismatch at
       band code 3 gives an a-to-b sigma of 0.413% and 0.476% in its two
       samples, and each section over the main section spreads by 0.19% to
       0.23%.
   * - V2
     - With nothing shared the benches made 25 trim searches, and about
       1,800 CPU-s lay in benches that the named means do not touch.
     - medium
     - Each search bisects; one command bench per corner trims once for
       several rows (trimmed, noise, thd); transients start from the
       operating point; start-up windows end at 200 us; the mismatch and
       common-mode benches seed only named nets.
     - ``.ci/run`` prints its CPU and wall time, and the design notes keep
       the per-bench ledger of one fresh-clone run (Verification cost
       ledger). On 33d9494: 6,038 CPU-s of user time, 16 min
       59 s, longest run 398 s. Two earlier fresh-clone runs took 5,877 and
       6,627 CPU-s and 16 min 31 s and 18 min 26 s (dd32169 and a1653f3,
       band code 1 still in the thd bench).
   * - V3
     - Starting the transients from the operating point removes the only
       start-up coverage at band codes 1 to 3, and a converging ``.op``
       tests the simulator and not the chip.
     - medium
     - Start-up rows at band code 3, the largest load on the bias lines, at
       every corner, both ramps and en; the ``.op`` deck is a check of its
       own.
     - startup and startup_enable at band code 3 (see B4).
   * - V4
     - A fixed leg that only tracks supply cannot hold 20 mV at band code 3;
       the band-0 error per unit had to fall about three times.
     - medium
     - The error was found in the cmfb diode's drain voltage and in the
       passes at cmc, and repaired there (see B2).
     - gm_block at band codes 0 and 3, codes 0, 16 and 31, both supplies,
       every corner, with the row cm_offset (see B2).
   * - V5
     - Subtracting only the sections' capacitance would return tt to code
       17, where the upward reach is 1.285; and a bisecting search no longer
       characterises codes 0 and 31.
     - low
     - The search characterises codes 0, 16 and 31 in one run for the reach
       figures. The MIM cut was run and taken back (see B3).
     - The trimmed bench's tt code, untrimmed edge and reach figures.
       Gm at codes 0 and 31 over code 16 is 0.737 and
       1.316 at tt (sign-off run on 33d9494), within the plan's reach; tt
       trims to code 18 (see B3).

Design review
=============

The plan was read against the specification by people outside the design, who
worked concrete cases through it by hand with the ideal ladder equations. No
transistor circuit was simulated in that review. Every finding below was fixed
in the plan before the circuits were drawn, and each has the test or run that
covers it now. Where that test is not built yet, the row says so and the item
stands in ``signoff/pending``.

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
       31 (``tests/test_trim.py``). The run at the passives crossings is not
       built yet.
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
       print ``model_code`` and ``code``. The model Monte Carlo record of
       the trimmed-edge error is not built yet.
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
       three corners, at codes 0, 16 and 31. The rerun of node mid with the
       extracted core is not built yet.
   * - R4
     - At g = G node mid peaks at 0.9 times the input near the edge. A 100 mV
       tone at 7.0 kHz then comes out 1.33 dB (typical) and 2.0 dB
       (fast_hot) low with HD3 of -34 dBc, which no AC row can see.
     - medium
     - g = 1.5 G, so node mid peaks at 0.6 times the input. C_mid grows to
       37.6 pF.
     - Not built yet: the model record of large-signal gain and HD3 against
       frequency at fast_hot, and one transistor transient at 7 kHz and
       100 mV at fast_hot.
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
       oscillation (the gyrator thesis, section 1.14). The reviewers did not
       show it failing.
     - low
     - None needed yet.
     - Not built yet: a tone at three times full scale, removed, after which
       the output must be linear again within 1 ms.
   * - R8
     - The thd row stays on the schematic gyrator once the core is drawn.
       A schematic filter at -38 dBc could hide an extracted one at -34 dBc.
     - medium
     - Once drawn, the thd bench must load the extracted netlist for both
       gyrator instances at every corner and fail when it is missing.
     - Not built yet, because the core is not drawn. The rule stands in
       ``signoff/pending``.

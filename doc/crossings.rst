.. typed out by scripts/crossings_record.py from build/crossings, which make crossings fills

Crossings
=========

The locked corners pair ss transistors with rppd and MIM at wcs, 1.08 V and -20 C, and ff transistors with rppd and MIM at bcs, 1.32 V and 85 C. The specification's ranges also allow the crossings below, where the shortest testbench of each block is run once outside CI by ``make crossings``. The crossings of passives against transistors are corners of ``benches/crossings.toml``, which includes the sign-off configuration. Schematics are simulated with their estimated wire loads, and a drawn cell from its extraction once its layout is built. The netlists of each run are named in its row below.

The trimmed testbench also runs at both ends of temperature and supply for the process and passives of each locked corner (crossings named CORNER_at_TEMP_VDD), with the code that the trim at 27 C and 1.2 V chose held there, as a part keeps its code after the production trim. Its figures give the edge at the trim condition (``edge_trim_khz``) and the held edge, ripple and mask margin.

.. list-table::
   :header-rows: 1

   * - crossing
     - conditions
   * - slow_cold
     - ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
   * - fast_hot_vdd_1.08
     - ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs
   * - fast_hot_passives_wcs
     - ff, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs
   * - slow_cold_passives_bcs
     - ss, 1.08 V, -20 C, res bcs, cap bcs, hbt bcs
   * - tt_at_-20C_1.08V
     - process and passives of tt, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - tt_at_-20C_1.32V
     - process and passives of tt, 1.32 V, -20 C, code held from 27 C and 1.2 V
   * - tt_at_85C_1.08V
     - process and passives of tt, 1.08 V, 85 C, code held from 27 C and 1.2 V
   * - tt_at_85C_1.32V
     - process and passives of tt, 1.32 V, 85 C, code held from 27 C and 1.2 V
   * - slow_cold_at_-20C_1.08V
     - process and passives of slow_cold, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - slow_cold_at_-20C_1.32V
     - process and passives of slow_cold, 1.32 V, -20 C, code held from 27 C and 1.2 V
   * - slow_cold_at_85C_1.08V
     - process and passives of slow_cold, 1.08 V, 85 C, code held from 27 C and 1.2 V
   * - slow_cold_at_85C_1.32V
     - process and passives of slow_cold, 1.32 V, 85 C, code held from 27 C and 1.2 V
   * - fast_hot_at_-20C_1.08V
     - process and passives of fast_hot, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - fast_hot_at_-20C_1.32V
     - process and passives of fast_hot, 1.32 V, -20 C, code held from 27 C and 1.2 V
   * - fast_hot_at_85C_1.08V
     - process and passives of fast_hot, 1.08 V, 85 C, code held from 27 C and 1.2 V
   * - fast_hot_at_85C_1.32V
     - process and passives of fast_hot, 1.32 V, 85 C, code held from 27 C and 1.2 V

Runs
----

A run passes when ``signoff sim`` exits with 0, which it does only when every binding row that it judged is met. Each command is given exactly as it was run from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 10 18 6 22 44

   * - bench
     - crossing
     - result
     - netlists
     - command
   * - gm_block
     - slow_cold
     - PASS
     - bias, cmfb, gm, trim schematic
     - ``signoff sim benches/crossings.toml gm_block --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/gm_block/sim``
   * - cmfb
     - slow_cold
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml cmfb --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/cmfb/sim``
   * - bias_block
     - slow_cold
     - PASS
     - bias schematic
     - ``signoff sim benches/crossings.toml bias_block --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/bias_block/sim``
   * - startup
     - slow_cold
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup/sim``
   * - startup_enable
     - slow_cold
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup_enable --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup_enable/sim``
   * - trim_block
     - slow_cold
     - PASS
     - bias, trim schematic
     - ``signoff sim benches/crossings.toml trim_block --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/trim_block/sim``
   * - gm_block
     - fast_hot_vdd_1.08
     - PASS
     - bias, cmfb, gm, trim schematic
     - ``signoff sim benches/crossings.toml gm_block --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/gm_block/sim``
   * - cmfb
     - fast_hot_vdd_1.08
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml cmfb --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/cmfb/sim``
   * - bias_block
     - fast_hot_vdd_1.08
     - PASS
     - bias schematic
     - ``signoff sim benches/crossings.toml bias_block --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/bias_block/sim``
   * - startup
     - fast_hot_vdd_1.08
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/startup/sim``
   * - startup_enable
     - fast_hot_vdd_1.08
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup_enable --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/startup_enable/sim``
   * - trim_block
     - fast_hot_vdd_1.08
     - PASS
     - bias, trim schematic
     - ``signoff sim benches/crossings.toml trim_block --corner fast_hot --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_vdd_1.08/trim_block/sim``
   * - gm_block
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic
     - ``signoff sim benches/crossings.toml gm_block --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/gm_block/sim``
   * - cmfb
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml cmfb --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/cmfb/sim``
   * - bias_block
     - fast_hot_passives_wcs
     - PASS
     - bias schematic
     - ``signoff sim benches/crossings.toml bias_block --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/bias_block/sim``
   * - startup
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/startup/sim``
   * - startup_enable
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup_enable --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/startup_enable/sim``
   * - trim_block
     - fast_hot_passives_wcs
     - PASS
     - bias, trim schematic
     - ``signoff sim benches/crossings.toml trim_block --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/trim_block/sim``
   * - gm_block
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic
     - ``signoff sim benches/crossings.toml gm_block --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/gm_block/sim``
   * - cmfb
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml cmfb --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/cmfb/sim``
   * - bias_block
     - slow_cold_passives_bcs
     - PASS
     - bias schematic
     - ``signoff sim benches/crossings.toml bias_block --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/bias_block/sim``
   * - startup
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/startup/sim``
   * - startup_enable
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup_enable --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/startup_enable/sim``
   * - trim_block
     - slow_cold_passives_bcs
     - PASS
     - bias, trim schematic
     - ``signoff sim benches/crossings.toml trim_block --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/trim_block/sim``
   * - trimmed
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/trimmed/sim``
   * - trimmed
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/trimmed/sim``
   * - trimmed
     - tt_at_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner tt --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/tt_at_-20C_1.08V/trimmed/sim``
   * - trimmed
     - tt_at_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner tt --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/tt_at_-20C_1.32V/trimmed/sim``
   * - trimmed
     - tt_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner tt --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/tt_at_85C_1.08V/trimmed/sim``
   * - trimmed
     - tt_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner tt --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/tt_at_85C_1.32V/trimmed/sim``
   * - trimmed
     - slow_cold_at_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner slow_cold --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/slow_cold_at_-20C_1.08V/trimmed/sim``
   * - trimmed
     - slow_cold_at_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner slow_cold --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/slow_cold_at_-20C_1.32V/trimmed/sim``
   * - trimmed
     - slow_cold_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner slow_cold --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/slow_cold_at_85C_1.08V/trimmed/sim``
   * - trimmed
     - slow_cold_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner slow_cold --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/slow_cold_at_85C_1.32V/trimmed/sim``
   * - trimmed
     - fast_hot_at_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner fast_hot --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_at_-20C_1.08V/trimmed/sim``
   * - trimmed
     - fast_hot_at_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner fast_hot --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/fast_hot_at_-20C_1.32V/trimmed/sim``
   * - trimmed
     - fast_hot_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner fast_hot --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_at_85C_1.08V/trimmed/sim``
   * - trimmed
     - fast_hot_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml trimmed --corner fast_hot --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/fast_hot_at_85C_1.32V/trimmed/sim``

Failures
--------

Every run passed.

Rows
----

Rows of the sign-off configuration that these testbenches carry, as ``signoff sim`` judged them at each crossing. A stretch row is printed and gates nothing.

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - kind
     - where
     - value
     - status
   * - gm_block
     - stack_margin
     - binding
     - slow_cold vdd=1.08
     - 1.387
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold vdd=1.32
     - 1.394
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold
     - 105.1
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold
     - 80.77
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - slow_cold
     - 108.6
     - met on the schematic
   * - startup
     - startup
     - binding
     - slow_cold tramp=1u
     - 1
     - met on the schematic
   * - startup
     - startup
     - binding
     - slow_cold tramp=1m
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - slow_cold
     - 1
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot vdd=1.08
     - 1.091
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot vdd=1.08
     - 102.9
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot vdd=1.08
     - 76.92
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot vdd=1.08
     - 107.9
     - met on the schematic
   * - startup
     - startup
     - binding
     - fast_hot tramp=1u vdd=1.08
     - 1
     - met on the schematic
   * - startup
     - startup
     - binding
     - fast_hot tramp=1m vdd=1.08
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - fast_hot vdd=1.08
     - 1
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot_passives_wcs vdd=1.08
     - 0.9549
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot_passives_wcs vdd=1.32
     - 0.9636
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot_passives_wcs
     - 104.8
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot_passives_wcs
     - 79.64
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot_passives_wcs
     - 108.8
     - met on the schematic
   * - startup
     - startup
     - binding
     - fast_hot_passives_wcs tramp=1u
     - 1
     - met on the schematic
   * - startup
     - startup
     - binding
     - fast_hot_passives_wcs tramp=1m
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - fast_hot_passives_wcs
     - 1
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold_passives_bcs vdd=1.08
     - 1.516
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold_passives_bcs vdd=1.32
     - 1.524
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold_passives_bcs
     - 103.8
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold_passives_bcs
     - 78.87
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - slow_cold_passives_bcs
     - 108
     - met on the schematic
   * - startup
     - startup
     - binding
     - slow_cold_passives_bcs tramp=1u
     - 1
     - met on the schematic
   * - startup
     - startup
     - binding
     - slow_cold_passives_bcs tramp=1m
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - slow_cold_passives_bcs
     - 1
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot_passives_wcs
     - 0.6939
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot_passives_wcs
     - 22.92
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot_passives_wcs
     - 7.259
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot_passives_wcs
     - 5.868
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot_passives_wcs
     - 0.3061
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot_passives_wcs
     - 0.1805
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold_passives_bcs
     - 0.6763
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold_passives_bcs
     - 22.96
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold_passives_bcs
     - 7.282
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold_passives_bcs
     - 8.784
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold_passives_bcs
     - 0.3237
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold_passives_bcs
     - 0.1712
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.683
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - tt temp=-20.0 vdd=1.08
     - 22.95
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - tt temp=-20.0 vdd=1.08
     - 7.314
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=-20.0 vdd=1.08
     - 7.168
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.317
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.1477
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.6829
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - tt temp=-20.0 vdd=1.32
     - 22.95
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - tt temp=-20.0 vdd=1.32
     - 7.358
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=-20.0 vdd=1.32
     - 7.201
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.3171
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.0786
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.6821
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - tt temp=85.0 vdd=1.08
     - 22.93
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - tt temp=85.0 vdd=1.08
     - 7.193
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=85.0 vdd=1.08
     - 7.063
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.3179
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.07739
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.6833
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - tt temp=85.0 vdd=1.32
     - 22.93
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - tt temp=85.0 vdd=1.32
     - 7.231
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=85.0 vdd=1.32
     - 7.103
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.3167
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.1382
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.6917
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 22.94
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 7.344
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=-20.0 vdd=1.08
     - 5.954
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.3083
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.1321
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.6917
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 22.95
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 7.387
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=-20.0 vdd=1.32
     - 5.982
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.3083
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.03707
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.6994
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 22.95
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 7.256
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=85.0 vdd=1.08
     - 5.826
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.3006
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.2579
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.692
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 22.93
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 7.255
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=85.0 vdd=1.32
     - 5.873
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.308
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.1778
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.6778
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 22.97
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 7.31
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=-20.0 vdd=1.08
     - 8.822
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.3222
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.1388
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.6775
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 22.97
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 7.363
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=-20.0 vdd=1.32
     - 8.886
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.3225
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.05885
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.6764
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 22.93
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 7.173
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=85.0 vdd=1.08
     - 8.613
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.3236
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.02581
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.677
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 22.94
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 7.221
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=85.0 vdd=1.32
     - 8.666
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.323
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.1212
     - met on the schematic

Figures
-------

Every figure that each run printed, four significant digits, one column for each run folder. An empty cell means that the run printed no such figure.

gm_block
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold_vdd_1.08
     - slow_cold_vdd_1.32
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs_vdd_1.08
     - fast_hot_passives_wcs_vdd_1.32
     - slow_cold_passives_bcs_vdd_1.08
     - slow_cold_passives_bcs_vdd_1.32
   * - headroom_v
     - 0.3168
     - 0.5506
     - 0.3488
     - 0.3678
     - 0.5998
     - 0.3047
     - 0.538
   * - load_drain_v
     - 0.1491
     - 0.1494
     - 0.2112
     - 0.1996
     - 0.2003
     - 0.1566
     - 0.157
   * - cascode_vds_v
     - 0.2537
     - 0.2602
     - 0.312
     - 0.3134
     - 0.3206
     - 0.2522
     - 0.2592
   * - cm_offset_mv
     - 9.864
     - 10.91
     - -0.3278
     - -0.49
     - -0.01603
     - 10.09
     - 11.23
   * - cm_offset_gyrator_mv
     - 10.54
     - 11.84
     - -0.2718
     - -0.2125
     - 0.4579
     - 10.79
     - 12.22
   * - i_gm_ua
     - 0.3635
     - 0.3672
     - 0.6422
     - 0.5167
     - 0.5225
     - 0.4534
     - 0.4581
   * - i_cmfb_ua
     - 0.2274
     - 0.2295
     - 0.4017
     - 0.3231
     - 0.3264
     - 0.2837
     - 0.2863
   * - ibias_unit_na
     - 91.01
     - 91.63
     - 160.4
     - 129
     - 130.2
     - 113.6
     - 114.4
   * - vcm_v
     - 0.3929
     - 0.3988
     - 0.5235
     - 0.5135
     - 0.5209
     - 0.3987
     - 0.405
   * - headroom_unit_v
     - 0.3168
     - 0.5506
     - 0.3487
     - 0.3677
     - 0.5998
     - 0.3047
     - 0.538
   * - headroom_gyrator_v
     - 0.305
     - 0.5388
     - 0.3315
     - 0.3508
     - 0.5828
     - 0.2926
     - 0.5259
   * - headroom_input_v
     - 0.2723
     - 0.5061
     - 0.2826
     - 0.3038
     - 0.5358
     - 0.2586
     - 0.4918
   * - gm_unit_us
     - 0.8943
     - 0.8998
     - 1.074
     - 0.8802
     - 0.8858
     - 1.092
     - 1.099
   * - gm_gyrator_us
     - 1.341
     - 1.349
     - 1.606
     - 1.322
     - 1.331
     - 1.631
     - 1.641
   * - gm_input_us
     - 0.6282
     - 0.6278
     - 0.7566
     - 0.6201
     - 0.6184
     - 0.763
     - 0.7619
   * - d_unit
     - 0.5634
     - 0.5606
     - 0.5624
     - 0.562
     - 0.5591
     - 0.5631
     - 0.5603
   * - d_gyrator
     - 0.5869
     - 0.5842
     - 0.5871
     - 0.5852
     - 0.5823
     - 0.5882
     - 0.5854
   * - d_input
     - 0.229
     - 0.2267
     - 0.2328
     - 0.2264
     - 0.2239
     - 0.2345
     - 0.2319
   * - gout_unit_ns
     - 2.167
     - 2.189
     - 5.839
     - 5.011
     - 5.048
     - 2.799
     - 2.829
   * - gout_gyrator_ns
     - 3.594
     - 3.632
     - 9.252
     - 7.867
     - 7.936
     - 4.664
     - 4.717
   * - gout_input_ns
     - 2.738
     - 2.755
     - 4.725
     - 3.871
     - 3.885
     - 3.392
     - 3.415
   * - noise_unit_1k_nv
     - 244.4
     - 244.4
     - 269.1
     - 288.7
     - 288.6
     - 228.9
     - 228.9
   * - noise_unit_7k_nv
     - 188.6
     - 188.3
     - 206.3
     - 227.8
     - 227.5
     - 171.2
     - 170.9
   * - noise_unit_uvrms
     - 17.68
     - 17.67
     - 19.44
     - 21.02
     - 21.01
     - 16.42
     - 16.41
   * - headroom_v_code0
     - 0.3383
     - 0.5727
     - 0.3708
     - 0.3898
     - 0.6224
     - 0.3259
     - 0.5599
   * - load_drain_v_code0
     - 0.1346
     - 0.1349
     - 0.186
     - 0.1775
     - 0.178
     - 0.1401
     - 0.1405
   * - cascode_vds_v_code0
     - 0.2609
     - 0.2667
     - 0.3363
     - 0.334
     - 0.3407
     - 0.2619
     - 0.2681
   * - cm_offset_mv_code0
     - 9.205
     - 10.03
     - -0.8674
     - -1.276
     - -0.9491
     - 9.406
     - 10.31
   * - cm_offset_gyrator_mv_code0
     - 9.801
     - 10.82
     - -0.4221
     - -0.6338
     - -0.2014
     - 10.02
     - 11.12
   * - i_gm_ua_code0
     - 0.2136
     - 0.2157
     - 0.378
     - 0.3042
     - 0.3077
     - 0.2664
     - 0.2691
   * - i_cmfb_ua_code0
     - 0.1336
     - 0.1347
     - 0.2363
     - 0.1901
     - 0.1921
     - 0.1666
     - 0.1681
   * - ibias_unit_na_code0
     - 53.42
     - 53.79
     - 94.32
     - 75.87
     - 76.58
     - 66.66
     - 67.14
   * - vcm_v_code0
     - 0.3863
     - 0.3916
     - 0.5232
     - 0.5128
     - 0.5197
     - 0.3926
     - 0.3983
   * - headroom_unit_v_code0
     - 0.3383
     - 0.5727
     - 0.3707
     - 0.3897
     - 0.6224
     - 0.3259
     - 0.5598
   * - headroom_gyrator_v_code0
     - 0.327
     - 0.5614
     - 0.3543
     - 0.3735
     - 0.6061
     - 0.3144
     - 0.5484
   * - headroom_input_v_code0
     - 0.279
     - 0.5133
     - 0.2829
     - 0.3045
     - 0.537
     - 0.2647
     - 0.4985
   * - gm_unit_us_code0
     - 0.6572
     - 0.6622
     - 0.7925
     - 0.6467
     - 0.652
     - 0.8066
     - 0.8129
   * - gm_gyrator_us_code0
     - 0.9843
     - 0.9919
     - 1.184
     - 0.9701
     - 0.9782
     - 1.204
     - 1.213
   * - gm_input_us_code0
     - 0.6281
     - 0.6278
     - 0.7566
     - 0.6201
     - 0.6184
     - 0.7628
     - 0.7619
   * - d_unit_code0
     - 0.6791
     - 0.6766
     - 0.6768
     - 0.6779
     - 0.6752
     - 0.6773
     - 0.6747
   * - d_gyrator_code0
     - 0.6968
     - 0.6944
     - 0.6953
     - 0.6955
     - 0.6929
     - 0.696
     - 0.6936
   * - d_input_code0
     - 0.2289
     - 0.2267
     - 0.2328
     - 0.2264
     - 0.2239
     - 0.2343
     - 0.2318
   * - gout_unit_ns_code0
     - 1.313
     - 1.326
     - 4.903
     - 4.563
     - 4.583
     - 1.687
     - 1.705
   * - gout_gyrator_ns_code0
     - 2.152
     - 2.174
     - 7.593
     - 7.039
     - 7.065
     - 2.787
     - 2.818
   * - gout_input_ns_code0
     - 2.744
     - 2.763
     - 4.725
     - 3.872
     - 3.887
     - 3.398
     - 3.422
   * - headroom_v_code31
     - 0.2879
     - 0.5202
     - 0.325
     - 0.3418
     - 0.5714
     - 0.277
     - 0.5082
   * - load_drain_v_code31
     - 0.1732
     - 0.1738
     - 0.2532
     - 0.2368
     - 0.2378
     - 0.1839
     - 0.1846
   * - cascode_vds_v_code31
     - 0.2407
     - 0.2488
     - 0.2663
     - 0.2758
     - 0.2855
     - 0.2344
     - 0.2436
   * - cm_offset_mv_code31
     - 10.67
     - 12.07
     - -0.473
     - -0.1843
     - 0.6741
     - 10.92
     - 12.49
   * - cm_offset_gyrator_mv_code31
     - 11.32
     - 13.19
     - -2.922
     - -0.8883
     - 0.9232
     - 11.32
     - 13.66
   * - i_gm_ua_code31
     - 0.6826
     - 0.6907
     - 1.206
     - 0.9709
     - 0.9827
     - 0.851
     - 0.8617
   * - i_cmfb_ua_code31
     - 0.4274
     - 0.4318
     - 0.7549
     - 0.6075
     - 0.6142
     - 0.533
     - 0.5388
   * - ibias_unit_na_code31
     - 171.1
     - 172.6
     - 301.8
     - 242.8
     - 245.1
     - 213.5
     - 215.3
   * - vcm_v_code31
     - 0.4033
     - 0.4106
     - 0.52
     - 0.5128
     - 0.5226
     - 0.4074
     - 0.4158
   * - headroom_unit_v_code31
     - 0.2879
     - 0.5202
     - 0.325
     - 0.3418
     - 0.5714
     - 0.2769
     - 0.5081
   * - headroom_gyrator_v_code31
     - 0.2752
     - 0.5074
     - 0.3063
     - 0.3236
     - 0.5531
     - 0.2638
     - 0.4949
   * - headroom_input_v_code31
     - 0.262
     - 0.4943
     - 0.2861
     - 0.3045
     - 0.5342
     - 0.2499
     - 0.4811
   * - gm_unit_us_code31
     - 1.18
     - 1.186
     - 1.413
     - 1.163
     - 1.168
     - 1.434
     - 1.441
   * - gm_gyrator_us_code31
     - 1.777
     - 1.785
     - 2.125
     - 1.755
     - 1.762
     - 2.149
     - 2.159
   * - gm_input_us_code31
     - 0.6284
     - 0.6278
     - 0.7561
     - 0.6201
     - 0.6184
     - 0.7633
     - 0.7619
   * - d_unit_code31
     - 0.4241
     - 0.4209
     - 0.4253
     - 0.4218
     - 0.4186
     - 0.4268
     - 0.4234
   * - d_gyrator_code31
     - 0.4533
     - 0.45
     - 0.4579
     - 0.451
     - 0.447
     - 0.4584
     - 0.4544
   * - d_input_code31
     - 0.2292
     - 0.2268
     - 0.2326
     - 0.2264
     - 0.2239
     - 0.2347
     - 0.2319
   * - gout_unit_ns_code31
     - 3.755
     - 3.794
     - 8.18
     - 6.667
     - 6.731
     - 4.842
     - 4.896
   * - gout_gyrator_ns_code31
     - 6.228
     - 6.302
     - 13.05
     - 10.68
     - 10.85
     - 8.019
     - 8.128
   * - gout_input_ns_code31
     - 2.726
     - 2.741
     - 4.732
     - 3.872
     - 3.882
     - 3.382
     - 3.401
   * - pm_unit_k1_deg
     - 85.75
     - 85.93
     - 84.96
     - 85.1
     - 85.29
     - 85.6
     - 85.8
   * - pm_unit_k3_deg
     - 76.22
     - 76.8
     - 73.94
     - 74.23
     - 74.8
     - 75.85
     - 76.48
   * - pm_gyrator_k3_deg
     - 75.06
     - 75.85
     - 73.19
     - 73.17
     - 73.92
     - 74.96
     - 75.76
   * - stack_margin_unit_ut
     - 1.713
     - 1.721
     - 1.467
     - 1.292
     - 1.302
     - 1.878
     - 1.887
   * - cascode_vds_unit_ut
     - 10.82
     - 11.12
     - 9.532
     - 9.578
     - 9.812
     - 10.75
     - 11.07
   * - gm_over_gout_unit
     - 412.6
     - 411.1
     - 183.9
     - 175.7
     - 175.5
     - 390.1
     - 388.4
   * - stack_margin_gyrator_ut
     - 1.997
     - 2.006
     - 1.81
     - 1.599
     - 1.61
     - 2.195
     - 2.205
   * - cascode_vds_gyrator_ut
     - 9.325
     - 9.618
     - 8.092
     - 8.242
     - 8.475
     - 9.155
     - 9.476
   * - gm_over_gout_gyrator
     - 373.1
     - 371.5
     - 173.6
     - 168.1
     - 167.7
     - 349.6
     - 347.8
   * - stack_margin_input_ut
     - 3.567
     - 3.578
     - 1.612
     - 2.119
     - 2.376
     - 3.392
     - 3.749
   * - cascode_vds_input_ut
     - 8.148
     - 8.474
     - 5.898
     - 6.369
     - 6.627
     - 7.716
     - 8.073
   * - gm_over_gout_input
     - 229.5
     - 227.9
     - 160.1
     - 160.2
     - 159.2
     - 224.9
     - 223.1
   * - pm_unit_k1_deg_code0
     - 86.13
     - 86.27
     - 85.24
     - 85.44
     - 85.58
     - 85.95
     - 86.09
   * - pm_unit_k3_deg_code0
     - 77.73
     - 78.13
     - 75.05
     - 75.59
     - 75.99
     - 77.19
     - 77.65
   * - pm_gyrator_k3_deg_code0
     - 76.42
     - 77.01
     - 73.89
     - 74.2
     - 74.79
     - 76.03
     - 76.64
   * - stack_margin_unit_ut_code0
     - 1.387
     - 1.394
     - 1.091
     - 0.9549
     - 0.9636
     - 1.516
     - 1.524
   * - cascode_vds_unit_ut_code0
     - 11.16
     - 11.42
     - 10.32
     - 10.25
     - 10.46
     - 11.2
     - 11.49
   * - gm_over_gout_unit_code0
     - 500.6
     - 499.4
     - 161.6
     - 141.7
     - 142.3
     - 478.2
     - 476.8
   * - stack_margin_gyrator_ut_code0
     - 1.603
     - 1.61
     - 1.353
     - 1.12
     - 1.125
     - 1.759
     - 1.767
   * - cascode_vds_gyrator_ut_code0
     - 9.856
     - 10.12
     - 9.116
     - 9.122
     - 9.336
     - 9.821
     - 10.1
   * - gm_over_gout_gyrator_code0
     - 457.5
     - 456.2
     - 156
     - 137.8
     - 138.4
     - 431.8
     - 430.4
   * - stack_margin_input_ut_code0
     - 3.559
     - 3.57
     - 1.603
     - 2.099
     - 2.338
     - 3.127
     - 3.457
   * - cascode_vds_input_ut_code0
     - 7.859
     - 8.161
     - 5.888
     - 6.349
     - 6.589
     - 7.451
     - 7.782
   * - gm_over_gout_input_code0
     - 228.9
     - 227.2
     - 160.1
     - 160.1
     - 159.1
     - 224.5
     - 222.6
   * - pm_unit_k1_deg_code31
     - 85.47
     - 85.69
     - 84.97
     - 84.99
     - 85.24
     - 85.42
     - 85.65
   * - pm_unit_k3_deg_code31
     - 74.82
     - 75.57
     - 73.65
     - 73.44
     - 74.14
     - 74.85
     - 75.58
   * - pm_gyrator_k3_deg_code31
     - 74.02
     - 74.96
     - 73.58
     - 72.93
     - 73.74
     - 74.42
     - 75.26
   * - stack_margin_unit_ut_code31
     - 2.226
     - 2.237
     - 2.059
     - 1.826
     - 1.84
     - 2.444
     - 2.457
   * - cascode_vds_unit_ut_code31
     - 10.22
     - 10.59
     - 8.053
     - 8.36
     - 8.673
     - 9.93
     - 10.35
   * - gm_over_gout_unit_code31
     - 314.3
     - 312.5
     - 172.8
     - 174.5
     - 173.6
     - 296.2
     - 294.3
   * - stack_margin_gyrator_ut_code31
     - 2.614
     - 2.625
     - 1.207
     - 2.25
     - 2.262
     - 2.879
     - 2.89
   * - cascode_vds_gyrator_ut_code31
     - 8.422
     - 8.8
     - 6.178
     - 6.677
     - 7.012
     - 7.995
     - 8.438
   * - gm_over_gout_gyrator_code31
     - 285.3
     - 283.2
     - 162.8
     - 164.4
     - 162.4
     - 268
     - 265.6
   * - stack_margin_input_ut_code31
     - 3.579
     - 3.591
     - 1.505
     - 2.096
     - 2.428
     - 3.77
     - 3.979
   * - cascode_vds_input_ut_code31
     - 8.597
     - 8.988
     - 5.791
     - 6.347
     - 6.679
     - 8.093
     - 8.54
   * - gm_over_gout_input_code31
     - 230.5
     - 229.1
     - 159.8
     - 160.1
     - 159.3
     - 225.7
     - 224
   * - stack_margin_ut
     - 1.387
     - 1.394
     - 1.091
     - 0.9549
     - 0.9636
     - 1.516
     - 1.524
   * - cascode_vds_ut
     - 7.859
     - 8.161
     - 5.791
     - 6.347
     - 6.589
     - 7.451
     - 7.782
   * - gm_over_gout_min
     - 228.9
     - 227.2
     - 156
     - 137.8
     - 138.4
     - 224.5
     - 222.6

cmfb
~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - pm_in_deg
     - 105.1
     - 102.9
     - 104.8
     - 103.8
   * - pm_mid_deg
     - 80.77
     - 76.92
     - 79.64
     - 78.87
   * - pm_out_deg
     - 108.6
     - 107.9
     - 108.8
     - 108

bias_block
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - iref_start
     - 9.798e-08
     - 1.728e-07
     - 1.392e-07
     - 1.223e-07
   * - iref_settled
     - 9.798e-08
     - 1.728e-07
     - 1.392e-07
     - 1.223e-07
   * - g_in_settled
     - 1.959e-07
     - 3.455e-07
     - 2.783e-07
     - 2.445e-07
   * - c_in_settled
     - 1.959e-07
     - 3.455e-07
     - 2.783e-07
     - 2.445e-07
   * - vcm_v
     - 0.3625
     - 0.531
     - 0.5262
     - 0.3703
   * - vcm_low
     - 0.3625
     - 0.531
     - 0.5202
     - 0.3703
   * - vcm_high
     - 0.3657
     - 0.5367
     - 0.5262
     - 0.3737
   * - idd_on
     - -6.164e-07
     - -1.067e-06
     - -9.129e-07
     - -7.619e-07
   * - idd_off
     - -1.049e-10
     - -8.482e-09
     - -1.02e-08
     - -1.05e-10
   * - iload_off
     - -5.681e-10
     - -1.66e-08
     - -2.521e-08
     - -5.683e-10
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
   * - i_b_na
     - 97.98
     - 172.8
     - 139.2
     - 122.3
   * - g_in_na
     - 195.9
     - 345.5
     - 278.3
     - 244.5
   * - c_in_na
     - 195.9
     - 345.5
     - 278.3
     - 244.5
   * - vcm_shift_mv
     - 3.192
     - 5.673
     - 5.98
     - 3.393
   * - idd_ua
     - 0.6164
     - 1.067
     - 0.9129
     - 0.7619
   * - idd_off_na
     - 0.6729
     - 25.09
     - 35.41
     - 0.6733

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold_tramp_1m
     - slow_cold_tramp_1u
     - fast_hot_tramp_1m_vdd_1.08
     - fast_hot_tramp_1u_vdd_1.08
     - fast_hot_passives_wcs_tramp_1m
     - fast_hot_passives_wcs_tramp_1u
     - slow_cold_passives_bcs_tramp_1m
     - slow_cold_passives_bcs_tramp_1u
   * - idle_ua
     - 6.926
     - 6.926
     - 12.21
     - 12.21
     - 9.971
     - 9.971
     - 8.633
     - 8.633
   * - ramped
     - -6.926e-06
     - -6.926e-06
     - -1.221e-05
     - -1.221e-05
     - -9.971e-06
     - -9.971e-06
     - -8.633e-06
     - -8.633e-06
   * - kick_left
     - 1.045e-15
     - 1.045e-15
     - 2.266e-11
     - 2.266e-11
     - 2.549e-11
     - 2.549e-11
     - 1.034e-15
     - 1.034e-15
   * - unit
     - 9.799e-08
     - 9.799e-08
     - 1.72e-07
     - 1.72e-07
     - 1.385e-07
     - 1.385e-07
     - 1.223e-07
     - 1.223e-07
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - kick_residual_pct
     - 1.067e-06
     - 1.067e-06
     - 0.01318
     - 0.01318
     - 0.01841
     - 0.01841
     - 8.451e-07
     - 8.451e-07

startup_enable
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - idle_ua
     - 6.926
     - 12.21
     - 9.971
     - 8.633
   * - held
     - -3.177e-10
     - -3.759e-07
     - -4.169e-07
     - -3.179e-10
   * - enabled
     - -6.926e-06
     - -1.221e-05
     - -9.971e-06
     - -8.633e-06
   * - kick_left
     - 1.045e-15
     - 2.266e-11
     - 2.549e-11
     - 1.034e-15
   * - unit
     - 9.799e-08
     - 1.72e-07
     - 1.385e-07
     - 1.223e-07
   * - waited
     - 4.02e-05
     - 2.994e-05
     - 2.662e-05
     - 3.596e-05
   * - held_ua
     - 0.0003177
     - 0.3759
     - 0.4169
     - 0.0003179
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
   * - t_on_us
     - 40.2
     - 29.94
     - 26.62
     - 35.96
   * - kick_residual_pct
     - 1.067e-06
     - 0.01318
     - 0.01841
     - 8.451e-07

trim_block
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - step_max_pct
     - 5.4
     - 5.432
     - 5.455
     - 5.396
   * - step_min_pct
     - 2.714
     - 2.356
     - 2.138
     - 2.722
   * - trim_ratio
     - 3.203
     - 3.199
     - 3.2
     - 3.202
   * - g_a1_ratio
     - 3.203
     - 3.199
     - 3.2
     - 3.202
   * - g_src_code16_na
     - 91.09
     - 160.7
     - 130.4
     - 113.7
   * - g_a1_code16_na
     - 136.6
     - 241.1
     - 195.6
     - 170.5
   * - idd_code16_ua
     - 0.9307
     - 1.632
     - 1.373
     - 1.154

trimmed
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
     - tt_temp_-20.0_vdd_1.08
     - tt_temp_-20.0_vdd_1.32
     - tt_temp_85.0_vdd_1.08
     - tt_temp_85.0_vdd_1.32
     - slow_cold_temp_-20.0_vdd_1.08
     - slow_cold_temp_-20.0_vdd_1.32
     - slow_cold_temp_85.0_vdd_1.08
     - slow_cold_temp_85.0_vdd_1.32
     - fast_hot_temp_-20.0_vdd_1.08
     - fast_hot_temp_-20.0_vdd_1.32
     - fast_hot_temp_85.0_vdd_1.08
     - fast_hot_temp_85.0_vdd_1.32
   * - ripple_db
     - 0.6939
     - 0.6763
     - 0.683
     - 0.6829
     - 0.6821
     - 0.6833
     - 0.6917
     - 0.6917
     - 0.6994
     - 0.692
     - 0.6778
     - 0.6775
     - 0.6764
     - 0.677
   * - atten_db
     - 22.92
     - 22.96
     - 22.95
     - 22.95
     - 22.93
     - 22.93
     - 22.94
     - 22.95
     - 22.95
     - 22.93
     - 22.97
     - 22.97
     - 22.93
     - 22.94
   * - edge_khz
     - 7.259
     - 7.282
     - 7.314
     - 7.358
     - 7.193
     - 7.231
     - 7.344
     - 7.387
     - 7.256
     - 7.255
     - 7.31
     - 7.363
     - 7.173
     - 7.221
   * - mask_margin_db
     - 0.3061
     - 0.3237
     - 0.317
     - 0.3171
     - 0.3179
     - 0.3167
     - 0.3083
     - 0.3083
     - 0.3006
     - 0.308
     - 0.3222
     - 0.3225
     - 0.3236
     - 0.323
   * - passband_db
     - -11.06
     - -7.58
     - -9.367
     - -9.412
     - -9.146
     - -9.431
     - -10.98
     - -11.03
     - -10.4
     - -11.04
     - -7.603
     - -7.657
     - -7.541
     - -7.687
   * - edge_trim_khz
     - 7.33
     - 7.265
     - 7.283
     - 7.283
     - 7.283
     - 7.283
     - 7.311
     - 7.311
     - 7.311
     - 7.311
     - 7.274
     - 7.274
     - 7.274
     - 7.274
   * - model_edge_khz
     - 7.272
     - 7.295
     - 7.325
     - 7.364
     - 7.198
     - 7.241
     - 7.354
     - 7.39
     - 7.275
     - 7.268
     - 7.32
     - 7.367
     - 7.175
     - 7.23
   * - model_error_pct
     - 0.1805
     - 0.1712
     - 0.1477
     - 0.0786
     - 0.07739
     - 0.1382
     - 0.1321
     - 0.03707
     - 0.2579
     - 0.1778
     - 0.1388
     - 0.05885
     - 0.02581
     - 0.1212
   * - model_code
     - 27
     - 6
     - 17
     - 17
     - 17
     - 17
     - 27
     - 27
     - 27
     - 27
     - 6
     - 6
     - 6
     - 6
   * - code
     - 27
     - 6
     - 17
     - 17
     - 17
     - 17
     - 27
     - 27
     - 27
     - 27
     - 6
     - 6
     - 6
     - 6
   * - gm_code0_ratio
     - 0.7351
     - 0.7394
     - 0.7372
     - 0.7372
     - 0.7372
     - 0.7372
     - 0.7357
     - 0.7357
     - 0.7357
     - 0.7357
     - 0.7386
     - 0.7386
     - 0.7386
     - 0.7386
   * - gm_code31_ratio
     - 1.32
     - 1.312
     - 1.316
     - 1.316
     - 1.316
     - 1.316
     - 1.318
     - 1.318
     - 1.318
     - 1.318
     - 1.314
     - 1.314
     - 1.314
     - 1.314
   * - gm_step_max_pct
     - 2.354
     - 2.294
     - 2.324
     - 2.324
     - 2.324
     - 2.324
     - 2.338
     - 2.338
     - 2.338
     - 2.338
     - 2.311
     - 2.311
     - 2.311
     - 2.311
   * - edge_untrimmed_khz
     - 5.868
     - 8.784
     - 7.168
     - 7.201
     - 7.063
     - 7.103
     - 5.954
     - 5.982
     - 5.826
     - 5.873
     - 8.822
     - 8.886
     - 8.613
     - 8.666

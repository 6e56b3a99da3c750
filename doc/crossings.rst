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
     - 1.363
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold vdd=1.32
     - 1.368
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
     - 80.81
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
     - 1.098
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
     - 76.98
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
     - 0.961
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot_passives_wcs vdd=1.32
     - 0.9678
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
     - 79.69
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
     - 1.493
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold_passives_bcs vdd=1.32
     - 1.499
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
     - 78.93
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
     - 0.694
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
     - 7.262
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot_passives_wcs
     - 5.871
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot_passives_wcs
     - 0.306
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot_passives_wcs
     - 0.1813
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
     - 7.284
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold_passives_bcs
     - 8.786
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
     - 0.1716
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.6831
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
     - 7.316
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=-20.0 vdd=1.08
     - 7.169
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.3169
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.1474
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.683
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
     - 7.361
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=-20.0 vdd=1.32
     - 7.203
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.317
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.07421
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.6826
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
     - 7.196
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=85.0 vdd=1.08
     - 7.069
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.3174
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.08415
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.6834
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
     - 7.234
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - tt temp=85.0 vdd=1.32
     - 7.105
     - met on the schematic
   * - trimmed
     - function
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.3166
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.1417
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.6918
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
     - 7.345
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=-20.0 vdd=1.08
     - 5.956
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.3082
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.132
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
     - 7.389
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=-20.0 vdd=1.32
     - 5.983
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
     - 0.03374
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.6973
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 22.94
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 7.245
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=85.0 vdd=1.08
     - 5.831
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.3027
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.1953
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.6921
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
     - 7.257
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold temp=85.0 vdd=1.32
     - 5.875
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.3079
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.1801
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.6779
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
     - 7.312
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=-20.0 vdd=1.08
     - 8.825
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.3221
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.1379
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.6777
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
     - 7.367
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=-20.0 vdd=1.32
     - 8.89
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.3223
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.05225
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.6767
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 22.94
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 7.176
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=85.0 vdd=1.08
     - 8.617
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.3233
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.03249
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.6772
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
     - 7.224
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot temp=85.0 vdd=1.32
     - 8.67
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.3228
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.1241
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
     - 0.3472
     - 0.5839
     - 0.3413
     - 0.3612
     - 0.5962
     - 0.333
     - 0.5695
   * - load_drain_v
     - 0.1484
     - 0.1487
     - 0.2114
     - 0.1998
     - 0.2004
     - 0.156
     - 0.1564
   * - cascode_vds_v
     - 0.2247
     - 0.2287
     - 0.3194
     - 0.3199
     - 0.3243
     - 0.2252
     - 0.2294
   * - cm_offset_mv
     - 10.68
     - 11.96
     - -0.1104
     - -0.3001
     - 0.1843
     - 10.91
     - 12.29
   * - cm_offset_gyrator_mv
     - 11.54
     - 13.12
     - 0.08377
     - 0.04896
     - 0.7196
     - 11.8
     - 13.5
   * - i_gm_ua
     - 0.3638
     - 0.3675
     - 0.6425
     - 0.517
     - 0.5229
     - 0.4538
     - 0.4585
   * - i_cmfb_ua
     - 0.2275
     - 0.2295
     - 0.4016
     - 0.3231
     - 0.3264
     - 0.2838
     - 0.2864
   * - ibias_unit_na
     - 91.02
     - 91.64
     - 160.5
     - 129
     - 130.2
     - 113.6
     - 114.4
   * - vcm_v
     - 0.3625
     - 0.3654
     - 0.531
     - 0.5201
     - 0.5245
     - 0.3703
     - 0.3735
   * - headroom_unit_v
     - 0.3472
     - 0.5839
     - 0.3412
     - 0.3611
     - 0.5962
     - 0.333
     - 0.5695
   * - headroom_gyrator_v
     - 0.3354
     - 0.5721
     - 0.3239
     - 0.3442
     - 0.5792
     - 0.321
     - 0.5574
   * - headroom_input_v
     - 0.3027
     - 0.5393
     - 0.275
     - 0.2972
     - 0.5322
     - 0.2869
     - 0.5232
   * - gm_unit_us
     - 0.8949
     - 0.9003
     - 1.074
     - 0.8804
     - 0.8861
     - 1.093
     - 1.1
   * - gm_gyrator_us
     - 1.342
     - 1.35
     - 1.607
     - 1.323
     - 1.331
     - 1.632
     - 1.642
   * - gm_input_us
     - 0.628
     - 0.628
     - 0.7544
     - 0.6197
     - 0.6186
     - 0.7622
     - 0.762
   * - d_unit
     - 0.563
     - 0.5603
     - 0.5622
     - 0.5619
     - 0.5589
     - 0.5628
     - 0.56
   * - d_gyrator
     - 0.5866
     - 0.5839
     - 0.5869
     - 0.5851
     - 0.5822
     - 0.5879
     - 0.5852
   * - d_input
     - 0.2286
     - 0.2265
     - 0.2318
     - 0.226
     - 0.2238
     - 0.2338
     - 0.2317
   * - gout_unit_ns
     - 2.199
     - 2.223
     - 5.845
     - 5.018
     - 5.059
     - 2.835
     - 2.869
   * - gout_gyrator_ns
     - 3.63
     - 3.671
     - 9.285
     - 7.894
     - 7.965
     - 4.704
     - 4.762
   * - gout_input_ns
     - 2.764
     - 2.787
     - 4.717
     - 3.867
     - 3.886
     - 3.418
     - 3.447
   * - noise_unit_1k_nv
     - 243.8
     - 243.7
     - 268.2
     - 287.8
     - 287.8
     - 228.2
     - 228.2
   * - noise_unit_7k_nv
     - 189.4
     - 189.1
     - 207.2
     - 228.8
     - 228.5
     - 171.9
     - 171.6
   * - noise_unit_uvrms
     - 17.67
     - 17.66
     - 19.41
     - 21
     - 20.99
     - 16.41
     - 16.4
   * - headroom_v_code0
     - 0.3621
     - 0.5988
     - 0.363
     - 0.3826
     - 0.6177
     - 0.3482
     - 0.5846
   * - load_drain_v_code0
     - 0.1341
     - 0.1344
     - 0.1862
     - 0.1777
     - 0.1781
     - 0.1397
     - 0.14
   * - cascode_vds_v_code0
     - 0.2381
     - 0.2418
     - 0.344
     - 0.3412
     - 0.3455
     - 0.2405
     - 0.2445
   * - cm_offset_mv_code0
     - 9.722
     - 10.68
     - -0.7002
     - -1.121
     - -0.8019
     - 9.93
     - 10.97
   * - cm_offset_gyrator_mv_code0
     - 10.44
     - 11.64
     - -0.2173
     - -0.4499
     - -0.01014
     - 10.66
     - 11.95
   * - i_gm_ua_code0
     - 0.2137
     - 0.2158
     - 0.3781
     - 0.3043
     - 0.3078
     - 0.2666
     - 0.2693
   * - i_cmfb_ua_code0
     - 0.1336
     - 0.1348
     - 0.2363
     - 0.1901
     - 0.1921
     - 0.1667
     - 0.1682
   * - ibias_unit_na_code0
     - 53.43
     - 53.79
     - 94.33
     - 75.87
     - 76.58
     - 66.67
     - 67.14
   * - vcm_v_code0
     - 0.3625
     - 0.3654
     - 0.5309
     - 0.52
     - 0.5244
     - 0.3703
     - 0.3735
   * - headroom_unit_v_code0
     - 0.3621
     - 0.5988
     - 0.363
     - 0.3826
     - 0.6176
     - 0.3482
     - 0.5846
   * - headroom_gyrator_v_code0
     - 0.3508
     - 0.5875
     - 0.3465
     - 0.3663
     - 0.6013
     - 0.3367
     - 0.5731
   * - headroom_input_v_code0
     - 0.3027
     - 0.5394
     - 0.2751
     - 0.2972
     - 0.5323
     - 0.2869
     - 0.5232
   * - gm_unit_us_code0
     - 0.6577
     - 0.6625
     - 0.7927
     - 0.6469
     - 0.6522
     - 0.8072
     - 0.8133
   * - gm_gyrator_us_code0
     - 0.985
     - 0.9925
     - 1.185
     - 0.9704
     - 0.9786
     - 1.204
     - 1.214
   * - gm_input_us_code0
     - 0.628
     - 0.628
     - 0.7544
     - 0.6197
     - 0.6186
     - 0.7622
     - 0.762
   * - d_unit_code0
     - 0.6788
     - 0.6764
     - 0.6767
     - 0.6778
     - 0.6751
     - 0.677
     - 0.6745
   * - d_gyrator_code0
     - 0.6965
     - 0.6942
     - 0.6952
     - 0.6954
     - 0.6928
     - 0.6958
     - 0.6934
   * - d_input_code0
     - 0.2286
     - 0.2265
     - 0.2318
     - 0.226
     - 0.2238
     - 0.2338
     - 0.2317
   * - gout_unit_ns_code0
     - 1.329
     - 1.344
     - 4.913
     - 4.575
     - 4.596
     - 1.706
     - 1.726
   * - gout_gyrator_ns_code0
     - 2.172
     - 2.195
     - 7.626
     - 7.075
     - 7.103
     - 2.81
     - 2.843
   * - gout_input_ns_code0
     - 2.764
     - 2.787
     - 4.717
     - 3.867
     - 3.886
     - 3.418
     - 3.447
   * - headroom_v_code31
     - 0.3287
     - 0.5653
     - 0.3139
     - 0.3344
     - 0.5694
     - 0.314
     - 0.5503
   * - load_drain_v_code31
     - 0.1723
     - 0.1729
     - 0.2536
     - 0.2371
     - 0.2379
     - 0.1831
     - 0.1837
   * - cascode_vds_v_code31
     - 0.2023
     - 0.2065
     - 0.2775
     - 0.2832
     - 0.2876
     - 0.1996
     - 0.2041
   * - cm_offset_mv_code31
     - 12.08
     - 13.86
     - 0.03954
     - 0.1501
     - 0.9733
     - 12.34
     - 14.26
   * - cm_offset_gyrator_mv_code31
     - 13.13
     - 15.31
     - -0.8773
     - -0.009312
     - 1.33
     - 13.36
     - 15.75
   * - i_gm_ua_code31
     - 0.6834
     - 0.6913
     - 1.207
     - 0.9715
     - 0.9834
     - 0.8521
     - 0.8624
   * - i_cmfb_ua_code31
     - 0.4276
     - 0.4319
     - 0.7548
     - 0.6075
     - 0.6142
     - 0.5332
     - 0.5389
   * - ibias_unit_na_code31
     - 171.1
     - 172.6
     - 301.8
     - 242.8
     - 245.2
     - 213.5
     - 215.4
   * - vcm_v_code31
     - 0.3625
     - 0.3655
     - 0.5311
     - 0.5202
     - 0.5246
     - 0.3703
     - 0.3735
   * - headroom_unit_v_code31
     - 0.3286
     - 0.5652
     - 0.3139
     - 0.3344
     - 0.5693
     - 0.314
     - 0.5503
   * - headroom_gyrator_v_code31
     - 0.3159
     - 0.5525
     - 0.2951
     - 0.3162
     - 0.5511
     - 0.3008
     - 0.5371
   * - headroom_input_v_code31
     - 0.3027
     - 0.5393
     - 0.275
     - 0.2971
     - 0.5321
     - 0.2869
     - 0.5232
   * - gm_unit_us_code31
     - 1.181
     - 1.186
     - 1.413
     - 1.164
     - 1.169
     - 1.435
     - 1.442
   * - gm_gyrator_us_code31
     - 1.778
     - 1.786
     - 2.124
     - 1.755
     - 1.763
     - 2.15
     - 2.16
   * - gm_input_us_code31
     - 0.628
     - 0.628
     - 0.7544
     - 0.6197
     - 0.6186
     - 0.7622
     - 0.762
   * - d_unit_code31
     - 0.4236
     - 0.4206
     - 0.4249
     - 0.4216
     - 0.4184
     - 0.4263
     - 0.4232
   * - d_gyrator_code31
     - 0.4527
     - 0.4497
     - 0.4562
     - 0.4503
     - 0.4468
     - 0.4573
     - 0.4542
   * - d_input_code31
     - 0.2286
     - 0.2265
     - 0.2318
     - 0.226
     - 0.2238
     - 0.2338
     - 0.2317
   * - gout_unit_ns_code31
     - 3.818
     - 3.865
     - 8.187
     - 6.672
     - 6.744
     - 4.91
     - 4.975
   * - gout_gyrator_ns_code31
     - 6.295
     - 6.375
     - 13.2
     - 10.74
     - 10.88
     - 8.1
     - 8.21
   * - gout_input_ns_code31
     - 2.764
     - 2.787
     - 4.717
     - 3.867
     - 3.886
     - 3.418
     - 3.447
   * - pm_unit_k1_deg
     - 85.89
     - 86.12
     - 84.88
     - 85.01
     - 85.22
     - 85.75
     - 86
   * - pm_unit_k3_deg
     - 76.71
     - 77.44
     - 73.69
     - 74.02
     - 74.65
     - 76.36
     - 77.11
   * - pm_gyrator_k3_deg
     - 75.85
     - 76.74
     - 73.05
     - 73.12
     - 73.91
     - 75.69
     - 76.59
   * - stack_margin_unit_ut
     - 1.681
     - 1.688
     - 1.475
     - 1.299
     - 1.306
     - 1.848
     - 1.855
   * - cascode_vds_unit_ut
     - 9.492
     - 9.668
     - 9.774
     - 9.79
     - 9.93
     - 9.511
     - 9.701
   * - gm_over_gout_unit
     - 407
     - 404.9
     - 183.8
     - 175.5
     - 175.2
     - 385.5
     - 383.2
   * - stack_margin_gyrator_ut
     - 1.964
     - 1.971
     - 1.818
     - 1.606
     - 1.615
     - 2.164
     - 2.172
   * - cascode_vds_gyrator_ut
     - 7.99
     - 8.165
     - 8.338
     - 8.457
     - 8.595
     - 7.917
     - 8.106
   * - gm_over_gout_gyrator
     - 369.7
     - 367.8
     - 173
     - 167.5
     - 167.1
     - 346.9
     - 344.8
   * - stack_margin_input_ut
     - 2.535
     - 2.742
     - 1.874
     - 2.34
     - 2.498
     - 2.168
     - 2.391
   * - cascode_vds_input_ut
     - 6.832
     - 7.04
     - 6.158
     - 6.59
     - 6.749
     - 6.495
     - 6.72
   * - gm_over_gout_input
     - 227.2
     - 225.3
     - 159.9
     - 160.2
     - 159.2
     - 223
     - 221.1
   * - pm_unit_k1_deg_code0
     - 86.23
     - 86.39
     - 85.18
     - 85.38
     - 85.53
     - 86.04
     - 86.22
   * - pm_unit_k3_deg_code0
     - 78
     - 78.52
     - 74.88
     - 75.45
     - 75.89
     - 77.49
     - 78.03
   * - pm_gyrator_k3_deg_code0
     - 76.89
     - 77.55
     - 73.78
     - 74.15
     - 74.77
     - 76.47
     - 77.2
   * - stack_margin_unit_ut_code0
     - 1.363
     - 1.368
     - 1.098
     - 0.961
     - 0.9678
     - 1.493
     - 1.499
   * - cascode_vds_unit_ut_code0
     - 10.11
     - 10.28
     - 10.57
     - 10.48
     - 10.62
     - 10.22
     - 10.4
   * - gm_over_gout_unit_code0
     - 494.7
     - 493
     - 161.4
     - 141.4
     - 141.9
     - 473.2
     - 471.2
   * - stack_margin_gyrator_ut_code0
     - 1.578
     - 1.584
     - 1.361
     - 1.113
     - 1.118
     - 1.735
     - 1.741
   * - cascode_vds_gyrator_ut_code0
     - 8.806
     - 8.966
     - 9.366
     - 9.354
     - 9.49
     - 8.84
     - 9.015
   * - gm_over_gout_gyrator_code0
     - 453.6
     - 452.1
     - 155.4
     - 137.2
     - 137.8
     - 428.6
     - 426.8
   * - stack_margin_input_ut_code0
     - 2.535
     - 2.741
     - 1.872
     - 2.338
     - 2.496
     - 2.167
     - 2.391
   * - cascode_vds_input_ut_code0
     - 6.832
     - 7.039
     - 6.157
     - 6.588
     - 6.747
     - 6.495
     - 6.72
   * - gm_over_gout_input_code0
     - 227.2
     - 225.3
     - 159.9
     - 160.2
     - 159.2
     - 223
     - 221.1
   * - pm_unit_k1_deg_code31
     - 85.7
     - 86
     - 84.81
     - 84.84
     - 85.12
     - 85.64
     - 85.95
   * - pm_unit_k3_deg_code31
     - 75.69
     - 76.65
     - 73.07
     - 73.02
     - 73.9
     - 75.64
     - 76.6
   * - pm_gyrator_k3_deg_code31
     - 75.26
     - 76.37
     - 73
     - 72.68
     - 73.69
     - 75.42
     - 76.5
   * - stack_margin_unit_ut_code31
     - 2.181
     - 2.19
     - 2.07
     - 1.834
     - 1.844
     - 2.402
     - 2.413
   * - cascode_vds_unit_ut_code31
     - 8.454
     - 8.644
     - 8.416
     - 8.602
     - 8.743
     - 8.329
     - 8.533
   * - gm_over_gout_unit_code31
     - 309.3
     - 306.9
     - 172.6
     - 174.4
     - 173.3
     - 292.2
     - 289.8
   * - stack_margin_gyrator_ut_code31
     - 2.328
     - 2.519
     - 1.921
     - 2.256
     - 2.266
     - 2.041
     - 2.249
   * - cascode_vds_gyrator_ut_code31
     - 6.662
     - 6.855
     - 6.593
     - 6.937
     - 7.086
     - 6.415
     - 6.625
   * - gm_over_gout_gyrator_code31
     - 282.4
     - 280.1
     - 160.9
     - 163.4
     - 162
     - 265.4
     - 263.1
   * - stack_margin_input_ut_code31
     - 2.536
     - 2.742
     - 1.877
     - 2.343
     - 2.501
     - 2.168
     - 2.392
   * - cascode_vds_input_ut_code31
     - 6.833
     - 7.04
     - 6.161
     - 6.593
     - 6.752
     - 6.496
     - 6.721
   * - gm_over_gout_input_code31
     - 227.2
     - 225.3
     - 159.9
     - 160.2
     - 159.2
     - 223
     - 221.1
   * - stack_margin_ut
     - 1.363
     - 1.368
     - 1.098
     - 0.961
     - 0.9678
     - 1.493
     - 1.499
   * - cascode_vds_ut
     - 6.662
     - 6.855
     - 6.157
     - 6.588
     - 6.747
     - 6.415
     - 6.625
   * - gm_over_gout_min
     - 227.2
     - 225.3
     - 155.4
     - 137.2
     - 137.8
     - 223
     - 221.1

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
     - 80.81
     - 76.98
     - 79.69
     - 78.93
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
     - 6.928
     - 6.928
     - 12.22
     - 12.22
     - 9.975
     - 9.975
     - 8.635
     - 8.635
   * - ramped
     - -6.928e-06
     - -6.928e-06
     - -1.222e-05
     - -1.222e-05
     - -9.975e-06
     - -9.975e-06
     - -8.635e-06
     - -8.635e-06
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
     - 6.928
     - 12.22
     - 9.975
     - 8.635
   * - held
     - -2.857e-10
     - -3.762e-07
     - -4.174e-07
     - -2.86e-10
   * - enabled
     - -6.928e-06
     - -1.222e-05
     - -9.975e-06
     - -8.635e-06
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
     - 4.082e-05
     - 2.979e-05
     - 2.646e-05
     - 3.657e-05
   * - held_ua
     - 0.0002857
     - 0.3762
     - 0.4174
     - 0.000286
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
   * - t_on_us
     - 40.82
     - 29.79
     - 26.46
     - 36.57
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
     - 0.694
     - 0.6763
     - 0.6831
     - 0.683
     - 0.6826
     - 0.6834
     - 0.6918
     - 0.6917
     - 0.6973
     - 0.6921
     - 0.6779
     - 0.6777
     - 0.6767
     - 0.6772
   * - atten_db
     - 22.92
     - 22.96
     - 22.95
     - 22.95
     - 22.93
     - 22.93
     - 22.94
     - 22.95
     - 22.94
     - 22.93
     - 22.97
     - 22.97
     - 22.94
     - 22.94
   * - edge_khz
     - 7.262
     - 7.284
     - 7.316
     - 7.361
     - 7.196
     - 7.234
     - 7.345
     - 7.389
     - 7.245
     - 7.257
     - 7.312
     - 7.367
     - 7.176
     - 7.224
   * - mask_margin_db
     - 0.306
     - 0.3237
     - 0.3169
     - 0.317
     - 0.3174
     - 0.3166
     - 0.3082
     - 0.3083
     - 0.3027
     - 0.3079
     - 0.3221
     - 0.3223
     - 0.3233
     - 0.3228
   * - passband_db
     - -11.06
     - -7.583
     - -9.367
     - -9.413
     - -9.267
     - -9.432
     - -10.98
     - -11.03
     - -10.67
     - -11.05
     - -7.603
     - -7.657
     - -7.585
     - -7.688
   * - edge_trim_khz
     - 7.332
     - 7.267
     - 7.286
     - 7.286
     - 7.286
     - 7.286
     - 7.313
     - 7.313
     - 7.313
     - 7.313
     - 7.277
     - 7.277
     - 7.277
     - 7.277
   * - model_edge_khz
     - 7.275
     - 7.296
     - 7.327
     - 7.367
     - 7.202
     - 7.244
     - 7.355
     - 7.391
     - 7.259
     - 7.27
     - 7.322
     - 7.37
     - 7.179
     - 7.233
   * - model_error_pct
     - 0.1813
     - 0.1716
     - 0.1474
     - 0.07421
     - 0.08415
     - 0.1417
     - 0.132
     - 0.03374
     - 0.1953
     - 0.1801
     - 0.1379
     - 0.05225
     - 0.03249
     - 0.1241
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
     - 2.353
     - 2.293
     - 2.323
     - 2.323
     - 2.323
     - 2.323
     - 2.337
     - 2.337
     - 2.337
     - 2.337
     - 2.311
     - 2.311
     - 2.311
     - 2.311
   * - edge_untrimmed_khz
     - 5.871
     - 8.786
     - 7.169
     - 7.203
     - 7.069
     - 7.105
     - 5.956
     - 5.983
     - 5.831
     - 5.875
     - 8.825
     - 8.89
     - 8.617
     - 8.67

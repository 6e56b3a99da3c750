.. typed out by scripts/crossings_record.py from build/crossings, which make crossings fills

Crossings
=========

The locked corners pair ss transistors with rppd and MIM at wcs, 1.08 V and -20 C, and ff transistors with rppd and MIM at bcs, 1.32 V and 85 C. The specification's ranges also allow the crossings below, where the shortest testbench of each block is run once outside CI by ``make crossings``. The crossings of passives against transistors are corners of ``benches/crossings.toml``, which includes the sign-off configuration. Schematics are simulated with their estimated wire loads, and a drawn cell from its extraction once its layout is built. The netlists of each run are named in its row below.

The noise testbench also runs at both ends of temperature and supply for the process and passives of each locked corner (crossings named CORNER_at_TEMP_VDD), with the code that the trim at 27 C and 1.2 V chose for each band code that it checks held there, as a part keeps its codes after the production trim. Its figures give the held edge, ripple and mask margin of band code 0 and of band code 3 (``edge_band3_khz`` and so on) with their codes.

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
   * - tt_at\_-20C_1.08V
     - process and passives of tt, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - tt_at\_-20C_1.32V
     - process and passives of tt, 1.32 V, -20 C, code held from 27 C and 1.2 V
   * - tt_at_85C_1.08V
     - process and passives of tt, 1.08 V, 85 C, code held from 27 C and 1.2 V
   * - tt_at_85C_1.32V
     - process and passives of tt, 1.32 V, 85 C, code held from 27 C and 1.2 V
   * - slow_cold_at\_-20C_1.08V
     - process and passives of slow_cold, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - slow_cold_at\_-20C_1.32V
     - process and passives of slow_cold, 1.32 V, -20 C, code held from 27 C and 1.2 V
   * - slow_cold_at_85C_1.08V
     - process and passives of slow_cold, 1.08 V, 85 C, code held from 27 C and 1.2 V
   * - slow_cold_at_85C_1.32V
     - process and passives of slow_cold, 1.32 V, 85 C, code held from 27 C and 1.2 V
   * - fast_hot_at\_-20C_1.08V
     - process and passives of fast_hot, 1.08 V, -20 C, code held from 27 C and 1.2 V
   * - fast_hot_at\_-20C_1.32V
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
     - FAIL
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner slow_cold --samples 0 -j 1 --out build/crossings/slow_cold/startup/sim``
   * - startup_enable
     - slow_cold
     - FAIL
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
     - FAIL
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/startup/sim``
   * - startup_enable
     - slow_cold_passives_bcs
     - FAIL
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml startup_enable --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/startup_enable/sim``
   * - trim_block
     - slow_cold_passives_bcs
     - PASS
     - bias, trim schematic
     - ``signoff sim benches/crossings.toml trim_block --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/trim_block/sim``
   * - noise
     - fast_hot_passives_wcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner fast_hot_passives_wcs --samples 0 -j 1 --out build/crossings/fast_hot_passives_wcs/noise/sim``
   * - noise
     - slow_cold_passives_bcs
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner slow_cold_passives_bcs --samples 0 -j 1 --out build/crossings/slow_cold_passives_bcs/noise/sim``
   * - noise
     - tt_at\_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner tt --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/tt_at_-20C_1.08V/noise/sim``
   * - noise
     - tt_at\_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner tt --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/tt_at_-20C_1.32V/noise/sim``
   * - noise
     - tt_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner tt --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/tt_at_85C_1.08V/noise/sim``
   * - noise
     - tt_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner tt --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/tt_at_85C_1.32V/noise/sim``
   * - noise
     - slow_cold_at\_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner slow_cold --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/slow_cold_at_-20C_1.08V/noise/sim``
   * - noise
     - slow_cold_at\_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner slow_cold --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/slow_cold_at_-20C_1.32V/noise/sim``
   * - noise
     - slow_cold_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner slow_cold --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/slow_cold_at_85C_1.08V/noise/sim``
   * - noise
     - slow_cold_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner slow_cold --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/slow_cold_at_85C_1.32V/noise/sim``
   * - noise
     - fast_hot_at\_-20C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner fast_hot --at temp=-20 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_at_-20C_1.08V/noise/sim``
   * - noise
     - fast_hot_at\_-20C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner fast_hot --at temp=-20 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/fast_hot_at_-20C_1.32V/noise/sim``
   * - noise
     - fast_hot_at_85C_1.08V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner fast_hot --at temp=85 --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_hot_at_85C_1.08V/noise/sim``
   * - noise
     - fast_hot_at_85C_1.32V
     - PASS
     - bias, cmfb, gm, trim schematic; gyrator extracted
     - ``signoff sim benches/crossings.toml noise --corner fast_hot --at temp=85 --at vdd=1.32 --samples 0 -j 1 --out build/crossings/fast_hot_at_85C_1.32V/noise/sim``

Failures
--------

startup at slow_cold (exit status 1):

- ``startup slow_cold band=3 tramp=1u: the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold/startup/sim/spec/startup/slow_cold_band_3_tramp_1u/post.log``
- ``startup slow_cold band=3 tramp=1m: the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold/startup/sim/spec/startup/slow_cold_band_3_tramp_1m/post.log``
- ``row startup_band3, not measured: 2 of 2 runs gave no value: at slow_cold band=3 tramp=1u, the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold/startup/sim/spec/startup/slow_cold_band_3_tramp_1u/post.log``

startup_enable at slow_cold (exit status 1):

- ``startup_enable slow_cold band=3: the post of bench startup_enable exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold/startup_enable/sim/spec/startup_enable/slow_cold_band_3/post.log``
- ``row startup_enable_band3, not measured: 1 of 1 runs gave no value: at slow_cold band=3, the post of bench startup_enable exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold/startup_enable/sim/spec/startup_enable/slow_cold_band_3/post.log``

startup at slow_cold_passives_bcs (exit status 1):

- ``startup slow_cold_passives_bcs band=3 tramp=1u: the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold_passives_bcs/startup/sim/spec/startup/slow_cold_passives_bcs_band_3_tramp_1u/post.log``
- ``startup slow_cold_passives_bcs band=3 tramp=1m: the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold_passives_bcs/startup/sim/spec/startup/slow_cold_passives_bcs_band_3_tramp_1m/post.log``
- ``row startup_band3, not measured: 2 of 2 runs gave no value: at slow_cold_passives_bcs band=3 tramp=1u, the post of bench startup exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold_passives_bcs/startup/sim/spec/startup/slow_cold_passives_bcs_band_3_tramp_1u/post.log``

startup_enable at slow_cold_passives_bcs (exit status 1):

- ``startup_enable slow_cold_passives_bcs band=3: the post of bench startup_enable exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold_passives_bcs/startup_enable/sim/spec/startup_enable/slow_cold_passives_bcs_band_3/post.log``
- ``row startup_enable_band3, not measured: 1 of 1 runs gave no value: at slow_cold_passives_bcs band=3, the post of bench startup_enable exited with 1: raise error(f"ngspice log line {number}: {reason}: {line.strip()}"); see build/crossings/slow_cold_passives_bcs/startup_enable/sim/spec/startup_enable/slow_cold_passives_bcs_band_3/post.log``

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
     - 1.353
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold vdd=1.32
     - 1.358
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - slow_cold vdd=1.08
     - 2.933
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - slow_cold vdd=1.32
     - 7.878
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold
     - 103.1
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold
     - 81.12
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - slow_cold
     - 107.4
     - met on the schematic
   * - cmfb
     - cm_stability_band3
     - binding
     - slow_cold
     - 81.66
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
     - 1.084
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - fast_hot vdd=1.08
     - 12.88
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot vdd=1.08
     - 99.1
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot vdd=1.08
     - 78.03
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot vdd=1.08
     - 105.9
     - met on the schematic
   * - cmfb
     - cm_stability_band3
     - binding
     - fast_hot vdd=1.08
     - 78.2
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
   * - startup
     - startup_band3
     - binding
     - fast_hot band=3 tramp=1u vdd=1.08
     - 1
     - met on the schematic
   * - startup
     - startup_band3
     - binding
     - fast_hot band=3 tramp=1m vdd=1.08
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - fast_hot vdd=1.08
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable_band3
     - binding
     - fast_hot band=3 vdd=1.08
     - 1
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot_passives_wcs vdd=1.08
     - 0.9481
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - fast_hot_passives_wcs vdd=1.32
     - 0.9559
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - fast_hot_passives_wcs vdd=1.08
     - 7.949
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - fast_hot_passives_wcs vdd=1.32
     - 6.602
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot_passives_wcs
     - 101.7
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot_passives_wcs
     - 79.59
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot_passives_wcs
     - 107.2
     - met on the schematic
   * - cmfb
     - cm_stability_band3
     - binding
     - fast_hot_passives_wcs
     - 81.05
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
   * - startup
     - startup_band3
     - binding
     - fast_hot_passives_wcs band=3 tramp=1u
     - 1
     - met on the schematic
   * - startup
     - startup_band3
     - binding
     - fast_hot_passives_wcs band=3 tramp=1m
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable
     - binding
     - fast_hot_passives_wcs
     - 1
     - met on the schematic
   * - startup_enable
     - startup_enable_band3
     - binding
     - fast_hot_passives_wcs band=3
     - 1
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold_passives_bcs vdd=1.08
     - 1.483
     - met on the schematic
   * - gm_block
     - stack_margin
     - binding
     - slow_cold_passives_bcs vdd=1.32
     - 1.489
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - slow_cold_passives_bcs vdd=1.08
     - 2.692
     - met on the schematic
   * - gm_block
     - cm_offset
     - binding
     - slow_cold_passives_bcs vdd=1.32
     - 8.177
     - met on the schematic
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold_passives_bcs
     - 101.7
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold_passives_bcs
     - 80.03
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - slow_cold_passives_bcs
     - 106.5
     - met on the schematic
   * - cmfb
     - cm_stability_band3
     - binding
     - slow_cold_passives_bcs
     - 80.14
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
   * - noise
     - noise
     - binding
     - fast_hot_passives_wcs
     - 116.2
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - fast_hot_passives_wcs
     - 0.7153
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - fast_hot_passives_wcs
     - 23.08
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - fast_hot_passives_wcs
     - 28.77
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - fast_hot_passives_wcs
     - 97.02
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - fast_hot_passives_wcs
     - -66.48
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - fast_hot_passives_wcs
     - 0.4128
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - fast_hot_passives_wcs
     - 0.2847
     - met on the schematic
   * - noise
     - noise
     - binding
     - slow_cold_passives_bcs
     - 67.9
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - slow_cold_passives_bcs
     - 0.73
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - slow_cold_passives_bcs
     - 23.21
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - slow_cold_passives_bcs
     - 29.23
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - slow_cold_passives_bcs
     - 57.42
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - slow_cold_passives_bcs
     - -39.74
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - slow_cold_passives_bcs
     - 0.362
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - slow_cold_passives_bcs
     - 0.27
     - met on the schematic
   * - noise
     - noise
     - binding
     - tt temp=-20.0 vdd=1.08
     - 80.02
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.744
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 23.17
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 29.56
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 67.55
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - -50.02
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.5062
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - tt temp=-20.0 vdd=1.08
     - 0.256
     - met on the schematic
   * - noise
     - noise
     - binding
     - tt temp=-20.0 vdd=1.32
     - 80.3
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.7494
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 23.17
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 29.77
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 67.7
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - -50.28
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.6747
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - tt temp=-20.0 vdd=1.32
     - 0.2506
     - met on the schematic
   * - noise
     - noise
     - binding
     - tt temp=85.0 vdd=1.08
     - 94.89
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.7225
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 23.14
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 29.01
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 80.62
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - -54.05
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.3618
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - tt temp=85.0 vdd=1.08
     - 0.2775
     - met on the schematic
   * - noise
     - noise
     - binding
     - tt temp=85.0 vdd=1.32
     - 96.84
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.7151
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 23.14
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 29.2
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 82.09
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - -56.99
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.4514
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - tt temp=85.0 vdd=1.32
     - 0.2849
     - met on the schematic
   * - noise
     - noise
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 98.28
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.7279
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 23.11
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 29.09
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 80.69
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - -60.03
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.2895
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.08
     - 0.2721
     - met on the schematic
   * - noise
     - noise
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 98.74
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.7226
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 23.11
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 29.26
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 81.04
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - -60.36
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.3721
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - slow_cold temp=-20.0 vdd=1.32
     - 0.2774
     - met on the schematic
   * - noise
     - noise
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 112.2
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.7336
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 23.11
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 28.68
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 93.08
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - -56.02
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.1946
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - slow_cold temp=85.0 vdd=1.08
     - 0.2664
     - met on the schematic
   * - noise
     - noise
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 118.9
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.7301
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 23.1
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 28.75
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 97.68
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - -66.85
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.317
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - slow_cold temp=85.0 vdd=1.32
     - 0.2699
     - met on the schematic
   * - noise
     - noise
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 66.43
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.7333
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 23.22
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 29.33
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 56.93
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - -39.73
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.4468
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.08
     - 0.2667
     - met on the schematic
   * - noise
     - noise
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 66.64
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.7439
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 23.23
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 29.55
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 56.99
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - -40
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.5426
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - fast_hot temp=-20.0 vdd=1.32
     - 0.2561
     - met on the schematic
   * - noise
     - noise
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 79.84
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.721
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 23.18
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 28.73
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 68.6
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - -46.47
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.4214
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - fast_hot temp=85.0 vdd=1.08
     - 0.279
     - met on the schematic
   * - noise
     - noise
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 80.56
     - met on the schematic
   * - noise
     - ripple_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.7143
     - met on the schematic
   * - noise
     - attenuation_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 23.18
     - met on the schematic
   * - noise
     - edge_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 28.95
     - met on the schematic
   * - noise
     - noise_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 69.19
     - met on the schematic
   * - noise
     - thd_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - -47.12
     - met on the schematic
   * - noise
     - model_agreement_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.4234
     - met on the schematic
   * - noise
     - function_band3
     - binding
     - fast_hot temp=85.0 vdd=1.32
     - 0.2857
     - met on the schematic

What moved
----------

This record against the one that it replaced, for the same bench, figure and run folder (917 figures compared; folders and figures in only one of the two are not). Listed is each figure that moved by more than 5% of the larger of its two values in some folder, or of 10% of its largest value in any folder where that is larger, with the folder where it moved most, at most 12 for each bench, the largest first.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - folder
     - before
     - after
   * - gm_block
     - cm_offset_mv
     - fast_hot_passives_wcs_vdd_1.08
     - -0.3001
     - 7.949
   * - gm_block
     - cm_offset_gyrator_mv
     - slow_cold_vdd_1.08
     - 11.54
     - -0.03882
   * - gm_block
     - cm_offset_gyrator_mv_code0
     - slow_cold_passives_bcs_vdd_1.08
     - 10.66
     - 0.01911
   * - gm_block
     - cm_offset_gyrator_mv_code31
     - slow_cold_vdd_1.08
     - 13.13
     - 0.09494
   * - gm_block
     - gm_over_gout_unit_code0
     - fast_hot_passives_wcs_vdd_1.08
     - 141.4
     - 66.06
   * - gm_block
     - gout_unit_ns_code0
     - fast_hot_passives_wcs_vdd_1.08
     - 4.575
     - 9.771
   * - gm_block
     - gm_over_gout_min
     - fast_hot_passives_wcs_vdd_1.08
     - 137.2
     - 66.06
   * - gm_block
     - gm_over_gout_gyrator_code0
     - fast_hot_passives_wcs_vdd_1.08
     - 137.2
     - 67.28
   * - gm_block
     - gout_gyrator_ns_code0
     - fast_hot_passives_wcs_vdd_1.08
     - 7.075
     - 14.4
   * - gm_block
     - gm_over_gout_unit
     - fast_hot_passives_wcs_vdd_1.08
     - 175.5
     - 86.44
   * - gm_block
     - gout_unit_ns
     - fast_hot_passives_wcs_vdd_1.08
     - 5.018
     - 10.18
   * - gm_block
     - gm_over_gout_gyrator
     - fast_hot_passives_wcs_vdd_1.08
     - 167.5
     - 87.53
   * - startup_enable
     - held_ua
     - fast_hot_passives_wcs
     - 0.4174
     - 0.5178
   * - startup_enable
     - held
     - fast_hot_passives_wcs
     - -4.174e-07
     - -5.178e-07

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
     - 0.5835
     - 0.3326
     - 0.3505
     - 0.5798
     - 0.333
     - 0.5691
   * - load_drain_v
     - 0.1482
     - 0.1485
     - 0.2131
     - 0.2019
     - 0.2026
     - 0.1558
     - 0.1562
   * - cascode_vds_v
     - 0.2157
     - 0.2192
     - 0.3275
     - 0.3299
     - 0.34
     - 0.2159
     - 0.2196
   * - cm_rest_unit_mv
     - 1.334
     - 1.887
     - 0.947
     - 0.9299
     - 1.57
     - 1.351
     - 1.972
   * - cm_rest_gyrator_mv
     - 1.502
     - 2.199
     - 0.8947
     - 0.996
     - 1.798
     - 1.538
     - 2.331
   * - i_gm_ua
     - 0.3639
     - 0.3675
     - 0.6439
     - 0.5184
     - 0.5253
     - 0.4538
     - 0.4586
   * - i_cmfb_ua
     - 0.2503
     - 0.2525
     - 0.4419
     - 0.3555
     - 0.3594
     - 0.3123
     - 0.3151
   * - ibias_unit_na
     - 91.02
     - 91.64
     - 160.2
     - 128.8
     - 130
     - 113.6
     - 114.4
   * - vcm_v
     - 0.3625
     - 0.3659
     - 0.5396
     - 0.5308
     - 0.541
     - 0.3703
     - 0.3738
   * - headroom_unit_v
     - 0.3472
     - 0.5835
     - 0.3326
     - 0.3505
     - 0.5797
     - 0.333
     - 0.5691
   * - headroom_gyrator_v
     - 0.3354
     - 0.5717
     - 0.3153
     - 0.3335
     - 0.5628
     - 0.3209
     - 0.5571
   * - headroom_input_v
     - 0.3027
     - 0.5389
     - 0.2664
     - 0.2865
     - 0.5157
     - 0.2869
     - 0.5229
   * - gm_unit_us
     - 0.8949
     - 0.9003
     - 1.073
     - 0.8795
     - 0.8852
     - 1.093
     - 1.1
   * - gm_gyrator_us
     - 1.342
     - 1.35
     - 1.606
     - 1.322
     - 1.33
     - 1.632
     - 1.642
   * - gm_input_us
     - 0.628
     - 0.628
     - 0.7552
     - 0.6198
     - 0.6184
     - 0.7622
     - 0.762
   * - d_unit
     - 0.563
     - 0.5603
     - 0.5625
     - 0.5623
     - 0.5593
     - 0.5628
     - 0.56
   * - d_gyrator
     - 0.5866
     - 0.5839
     - 0.5871
     - 0.5853
     - 0.5824
     - 0.5879
     - 0.5852
   * - d_input
     - 0.2286
     - 0.2265
     - 0.2323
     - 0.2263
     - 0.2239
     - 0.2338
     - 0.2317
   * - gout_unit_ns
     - 2.176
     - 2.197
     - 11.19
     - 10.18
     - 7.297
     - 2.8
     - 2.83
   * - gout_gyrator_ns
     - 3.565
     - 3.601
     - 16.75
     - 15.1
     - 10.99
     - 4.615
     - 4.665
   * - gout_input_ns
     - 2.799
     - 2.819
     - 7.832
     - 6.863
     - 5.391
     - 3.463
     - 3.487
   * - noise_unit_1k_nv
     - 246.3
     - 246.2
     - 267.7
     - 287.2
     - 287
     - 230.4
     - 230.4
   * - noise_unit_7k_nv
     - 190.7
     - 190.5
     - 208.3
     - 230.3
     - 229.8
     - 173
     - 172.8
   * - noise_unit_uvrms
     - 17.84
     - 17.83
     - 19.41
     - 21
     - 20.98
     - 16.55
     - 16.54
   * - headroom_v_code0
     - 0.362
     - 0.5984
     - 0.3544
     - 0.372
     - 0.6012
     - 0.3481
     - 0.5843
   * - load_drain_v_code0
     - 0.1339
     - 0.1342
     - 0.1888
     - 0.1809
     - 0.1814
     - 0.1395
     - 0.1398
   * - cascode_vds_v_code0
     - 0.2298
     - 0.2333
     - 0.3515
     - 0.3503
     - 0.3606
     - 0.232
     - 0.2357
   * - cm_rest_unit_mv_code0
     - 1.202
     - 1.616
     - 0.7576
     - 0.5314
     - 1.054
     - 1.196
     - 1.658
   * - cm_rest_gyrator_mv_code0
     - 1.294
     - 1.81
     - 0.9278
     - 0.8786
     - 1.484
     - 1.305
     - 1.882
   * - i_gm_ua_code0
     - 0.2138
     - 0.2159
     - 0.3795
     - 0.3057
     - 0.3102
     - 0.2666
     - 0.2694
   * - i_cmfb_ua_code0
     - 0.147
     - 0.1483
     - 0.26
     - 0.2092
     - 0.2117
     - 0.1834
     - 0.1851
   * - ibias_unit_na_code0
     - 53.43
     - 53.79
     - 94.11
     - 75.65
     - 76.37
     - 66.67
     - 67.14
   * - vcm_v_code0
     - 0.3625
     - 0.3659
     - 0.5396
     - 0.5307
     - 0.541
     - 0.3703
     - 0.3738
   * - headroom_unit_v_code0
     - 0.362
     - 0.5984
     - 0.3544
     - 0.3719
     - 0.6012
     - 0.3481
     - 0.5843
   * - headroom_gyrator_v_code0
     - 0.3508
     - 0.5871
     - 0.3379
     - 0.3556
     - 0.5849
     - 0.3367
     - 0.5728
   * - headroom_input_v_code0
     - 0.3027
     - 0.5389
     - 0.2665
     - 0.2865
     - 0.5158
     - 0.2869
     - 0.5229
   * - gm_unit_us_code0
     - 0.6577
     - 0.6625
     - 0.7914
     - 0.6455
     - 0.6509
     - 0.8072
     - 0.8133
   * - gm_gyrator_us_code0
     - 0.985
     - 0.9925
     - 1.183
     - 0.969
     - 0.9772
     - 1.204
     - 1.214
   * - gm_input_us_code0
     - 0.628
     - 0.628
     - 0.7552
     - 0.6198
     - 0.6184
     - 0.7622
     - 0.762
   * - d_unit_code0
     - 0.6788
     - 0.6764
     - 0.6771
     - 0.6784
     - 0.6757
     - 0.677
     - 0.6745
   * - d_gyrator_code0
     - 0.6965
     - 0.6942
     - 0.6955
     - 0.6957
     - 0.6931
     - 0.6958
     - 0.6934
   * - d_input_code0
     - 0.2286
     - 0.2265
     - 0.2323
     - 0.2263
     - 0.2239
     - 0.2338
     - 0.2317
   * - gout_unit_ns_code0
     - 1.319
     - 1.332
     - 10.3
     - 9.771
     - 6.924
     - 1.689
     - 1.707
   * - gout_gyrator_ns_code0
     - 2.135
     - 2.157
     - 15.2
     - 14.4
     - 10.29
     - 2.76
     - 2.79
   * - gout_input_ns_code0
     - 2.799
     - 2.819
     - 7.832
     - 6.863
     - 5.391
     - 3.463
     - 3.487
   * - headroom_v_code31
     - 0.3286
     - 0.5649
     - 0.3053
     - 0.3237
     - 0.5529
     - 0.314
     - 0.55
   * - load_drain_v_code31
     - 0.1721
     - 0.1726
     - 0.2547
     - 0.2384
     - 0.2393
     - 0.1828
     - 0.1835
   * - cascode_vds_v_code31
     - 0.1921
     - 0.1957
     - 0.2858
     - 0.2935
     - 0.3037
     - 0.1892
     - 0.193
   * - cm_rest_unit_mv_code31
     - 1.625
     - 2.428
     - 0.7263
     - 0.9616
     - 1.91
     - 1.672
     - 2.593
   * - cm_rest_gyrator_mv_code31
     - 1.902
     - 2.957
     - -0.5008
     - 0.5642
     - 2.071
     - 1.944
     - 3.197
   * - i_gm_ua_code31
     - 0.6835
     - 0.6914
     - 1.208
     - 0.9728
     - 0.9857
     - 0.8521
     - 0.8625
   * - i_cmfb_ua_code31
     - 0.4704
     - 0.4752
     - 0.8303
     - 0.6683
     - 0.676
     - 0.5866
     - 0.5929
   * - ibias_unit_na_code31
     - 171.1
     - 172.6
     - 301.6
     - 242.6
     - 244.9
     - 213.5
     - 215.4
   * - vcm_v_code31
     - 0.3625
     - 0.3659
     - 0.5397
     - 0.5309
     - 0.5411
     - 0.3704
     - 0.3739
   * - headroom_unit_v_code31
     - 0.3286
     - 0.5648
     - 0.3053
     - 0.3237
     - 0.5528
     - 0.314
     - 0.55
   * - headroom_gyrator_v_code31
     - 0.3159
     - 0.5521
     - 0.2865
     - 0.3055
     - 0.5346
     - 0.3008
     - 0.5368
   * - headroom_input_v_code31
     - 0.3027
     - 0.5389
     - 0.2663
     - 0.2864
     - 0.5156
     - 0.2869
     - 0.5229
   * - gm_unit_us_code31
     - 1.181
     - 1.186
     - 1.413
     - 1.163
     - 1.168
     - 1.435
     - 1.442
   * - gm_gyrator_us_code31
     - 1.778
     - 1.786
     - 2.124
     - 1.755
     - 1.762
     - 2.15
     - 2.16
   * - gm_input_us_code31
     - 0.628
     - 0.628
     - 0.7552
     - 0.6198
     - 0.6184
     - 0.7622
     - 0.762
   * - d_unit_code31
     - 0.4236
     - 0.4206
     - 0.4251
     - 0.4219
     - 0.4186
     - 0.4263
     - 0.4232
   * - d_gyrator_code31
     - 0.4527
     - 0.4497
     - 0.4567
     - 0.4506
     - 0.4469
     - 0.4573
     - 0.4542
   * - d_input_code31
     - 0.2286
     - 0.2265
     - 0.2323
     - 0.2263
     - 0.2239
     - 0.2338
     - 0.2317
   * - gout_unit_ns_code31
     - 3.767
     - 3.808
     - 13.49
     - 11.79
     - 8.946
     - 4.836
     - 4.892
   * - gout_gyrator_ns_code31
     - 6.174
     - 6.239
     - 20.58
     - 17.93
     - 13.96
     - 7.942
     - 8.03
   * - gout_input_ns_code31
     - 2.799
     - 2.819
     - 7.832
     - 6.864
     - 5.391
     - 3.463
     - 3.487
   * - cm_offset_unit_mv
     - 1.023
     - 1.507
     - 0.7445
     - 0.724
     - 1.363
     - 1.029
     - 1.586
   * - cm_offset_gyrator_mv
     - -0.03882
     - 0.354
     - -0.1235
     - -0.02491
     - 0.7667
     - -0.0294
     - 0.4855
   * - cm_offset_input_mv
     - 0.9443
     - 2.239
     - 0.1699
     - 0.6994
     - 2.333
     - 0.8705
     - 2.395
   * - cm_offset_unit_mv_band3
     - 2.646
     - 5.261
     - -5.091
     - -5.194
     - -3.169
     - 2.444
     - 5.401
   * - cm_offset_gyrator_mv_band3
     - 1.719
     - 4.877
     - -6.187
     - -5.571
     - -2.585
     - 1.461
     - 5.113
   * - cm_offset_input_mv_band3
     - 1.911
     - 7.877
     - -6.274
     - -3.721
     - 3.145
     - 1.252
     - 8.177
   * - cm_offset_unit_mv_code0
     - 0.9685
     - 1.318
     - 0.5538
     - 0.3133
     - 0.8434
     - 0.9471
     - 1.349
   * - cm_offset_gyrator_mv_code0
     - 0.06529
     - 0.2806
     - -0.01023
     - -0.05444
     - 0.5918
     - 0.01911
     - 0.3197
   * - cm_offset_input_mv_code0
     - 0.9442
     - 2.239
     - 0.1702
     - 0.6997
     - 2.333
     - 0.8705
     - 2.395
   * - cm_offset_unit_mv_band3_code0
     - 2.613
     - 4.599
     - -6.457
     - -7.613
     - -6.602
     - 2.393
     - 4.623
   * - cm_offset_gyrator_mv_band3_code0
     - 1.844
     - 4.2
     - -6.048
     - -6.384
     - -4.613
     - 1.552
     - 4.228
   * - cm_offset_input_mv_band3_code0
     - 1.912
     - 7.878
     - -6.269
     - -3.717
     - 3.147
     - 1.252
     - 8.177
   * - cm_offset_unit_mv_code31
     - 1.237
     - 1.972
     - 0.5601
     - 0.7673
     - 1.697
     - 1.281
     - 2.14
   * - cm_offset_gyrator_mv_code31
     - 0.09494
     - 0.8643
     - -1.342
     - -0.4634
     - 0.9303
     - 0.153
     - 1.149
   * - cm_offset_input_mv_code31
     - 0.9442
     - 2.239
     - 0.1696
     - 0.6992
     - 2.333
     - 0.8704
     - 2.395
   * - cm_offset_unit_mv_band3_code31
     - 2.933
     - 6.705
     - -6.258
     - -4.952
     - -1.179
     - 2.692
     - 7.068
   * - cm_offset_gyrator_mv_band3_code31
     - 1.865
     - 6.718
     - -12.88
     - -7.949
     - -1.647
     - 1.374
     - 7.301
   * - cm_offset_input_mv_band3_code31
     - 1.911
     - 7.876
     - -6.285
     - -3.727
     - 3.14
     - 1.25
     - 8.176
   * - pm_unit_k1_deg
     - 84.51
     - 84.82
     - 83.42
     - 83.58
     - 83.59
     - 84.43
     - 84.75
   * - pm_unit_k3_deg
     - 75.63
     - 76.34
     - 72.84
     - 73.27
     - 73.35
     - 75.34
     - 76.05
   * - pm_gyrator_k3_deg
     - 75.73
     - 76.52
     - 72.65
     - 72.93
     - 73.18
     - 75.61
     - 76.43
   * - stack_margin_unit_ut
     - 1.67
     - 1.676
     - 1.562
     - 1.402
     - 1.409
     - 1.837
     - 1.843
   * - cascode_vds_unit_ut
     - 9.055
     - 9.204
     - 9.825
     - 9.859
     - 10.07
     - 9.067
     - 9.227
   * - stack_margin_unit_ut_band3
     - 1.672
     - 1.679
     - 1.46
     - 1.285
     - 1.295
     - 1.838
     - 1.847
   * - cascode_vds_unit_ut_band3
     - 9.13
     - 9.37
     - 9.611
     - 9.631
     - 9.818
     - 9.133
     - 9.397
   * - gm_over_gout_unit
     - 411.4
     - 409.7
     - 95.93
     - 86.44
     - 121.3
     - 390.3
     - 388.5
   * - stack_margin_gyrator_ut
     - 1.951
     - 1.957
     - 1.885
     - 1.685
     - 1.693
     - 2.151
     - 2.158
   * - cascode_vds_gyrator_ut
     - 7.502
     - 7.644
     - 8.398
     - 8.536
     - 8.744
     - 7.425
     - 7.579
   * - stack_margin_gyrator_ut_band3
     - 1.952
     - 1.961
     - 1.802
     - 1.591
     - 1.602
     - 2.152
     - 2.162
   * - cascode_vds_gyrator_ut_band3
     - 7.583
     - 7.844
     - 8.164
     - 8.302
     - 8.516
     - 7.495
     - 7.785
   * - gm_over_gout_gyrator
     - 376.5
     - 375
     - 95.89
     - 87.53
     - 121.1
     - 353.5
     - 351.9
   * - stack_margin_input_ut
     - 2.302
     - 2.306
     - 2.292
     - 2.044
     - 2.048
     - 2.539
     - 2.542
   * - cascode_vds_input_ut
     - 7.664
     - 7.847
     - 8.086
     - 8.355
     - 8.595
     - 7.487
     - 7.688
   * - stack_margin_input_ut_band3
     - 2.303
     - 2.312
     - 2.223
     - 1.969
     - 1.976
     - 2.539
     - 2.549
   * - cascode_vds_input_ut_band3
     - 7.71
     - 8.097
     - 7.829
     - 8.144
     - 8.486
     - 7.507
     - 7.945
   * - gm_over_gout_input
     - 224.3
     - 222.8
     - 96.42
     - 90.31
     - 114.7
     - 220.1
     - 218.5
   * - pm_unit_k1_deg_code0
     - 84.85
     - 85.09
     - 83.95
     - 84.18
     - 84.1
     - 84.69
     - 84.95
   * - pm_unit_k3_deg_code0
     - 76.21
     - 76.76
     - 73.79
     - 74.42
     - 74.22
     - 75.77
     - 76.32
   * - pm_gyrator_k3_deg_code0
     - 75.86
     - 76.49
     - 73.19
     - 73.67
     - 73.66
     - 75.5
     - 76.17
   * - stack_margin_unit_ut_code0
     - 1.353
     - 1.358
     - 1.226
     - 1.112
     - 1.117
     - 1.483
     - 1.489
   * - cascode_vds_unit_ut_code0
     - 9.705
     - 9.853
     - 10.6
     - 10.52
     - 10.73
     - 9.809
     - 9.967
   * - stack_margin_unit_ut_band3_code0
     - 1.354
     - 1.36
     - 1.084
     - 0.9481
     - 0.9559
     - 1.484
     - 1.491
   * - cascode_vds_unit_ut_band3_code0
     - 9.782
     - 9.997
     - 10.38
     - 10.26
     - 10.42
     - 9.876
     - 10.11
   * - gm_over_gout_unit_code0
     - 498.8
     - 497.5
     - 76.82
     - 66.06
     - 94.01
     - 477.9
     - 476.5
   * - stack_margin_gyrator_ut_code0
     - 1.566
     - 1.571
     - 1.329
     - 1.062
     - 1.058
     - 1.723
     - 1.729
   * - cascode_vds_gyrator_ut_code0
     - 8.336
     - 8.475
     - 9.409
     - 9.415
     - 9.624
     - 8.371
     - 8.521
   * - stack_margin_gyrator_ut_band3_code0
     - 1.567
     - 1.575
     - 1.347
     - 1.182
     - 1.191
     - 1.724
     - 1.732
   * - cascode_vds_gyrator_ut_band3_code0
     - 8.419
     - 8.648
     - 9.194
     - 9.18
     - 9.36
     - 8.442
     - 8.694
   * - gm_over_gout_gyrator_code0
     - 461.3
     - 460.1
     - 77.88
     - 67.28
     - 95.01
     - 436.3
     - 434.9
   * - stack_margin_input_ut_code0
     - 2.302
     - 2.306
     - 2.292
     - 2.044
     - 2.047
     - 2.539
     - 2.542
   * - cascode_vds_input_ut_code0
     - 7.664
     - 7.847
     - 8.086
     - 8.355
     - 8.595
     - 7.487
     - 7.688
   * - stack_margin_input_ut_band3_code0
     - 2.303
     - 2.312
     - 2.223
     - 1.968
     - 1.976
     - 2.539
     - 2.549
   * - cascode_vds_input_ut_band3_code0
     - 7.709
     - 8.096
     - 7.827
     - 8.142
     - 8.484
     - 7.506
     - 7.945
   * - gm_over_gout_input_code0
     - 224.3
     - 222.8
     - 96.42
     - 90.32
     - 114.7
     - 220.1
     - 218.5
   * - pm_unit_k1_deg_code31
     - 84.53
     - 84.89
     - 83.15
     - 83.22
     - 83.32
     - 84.54
     - 84.91
   * - pm_unit_k3_deg_code31
     - 75.86
     - 76.69
     - 72.5
     - 72.67
     - 73.01
     - 75.89
     - 76.73
   * - pm_gyrator_k3_deg_code31
     - 76.73
     - 77.6
     - 72.83
     - 72.87
     - 73.28
     - 76.77
     - 77.67
   * - stack_margin_unit_ut_code31
     - 2.168
     - 2.176
     - 2.125
     - 1.9
     - 1.91
     - 2.389
     - 2.398
   * - cascode_vds_unit_ut_code31
     - 7.972
     - 8.124
     - 8.485
     - 8.69
     - 8.898
     - 7.84
     - 8.004
   * - stack_margin_unit_ut_band3_code31
     - 2.169
     - 2.181
     - 2.05
     - 1.817
     - 1.829
     - 2.391
     - 2.403
   * - cascode_vds_unit_ut_band3_code31
     - 8.052
     - 8.334
     - 8.224
     - 8.446
     - 8.68
     - 7.907
     - 8.224
   * - gm_over_gout_unit_code31
     - 313.5
     - 311.5
     - 104.8
     - 98.62
     - 130.6
     - 296.7
     - 294.7
   * - stack_margin_gyrator_ut_code31
     - 1.801
     - 1.947
     - 1.913
     - 2.306
     - 2.316
     - 1.51
     - 1.671
   * - cascode_vds_gyrator_ut_code31
     - 6.137
     - 6.285
     - 6.671
     - 7.033
     - 7.249
     - 5.885
     - 6.048
   * - stack_margin_gyrator_ut_band3_code31
     - 1.883
     - 2.208
     - 1.923
     - 2.235
     - 2.25
     - 1.568
     - 1.946
   * - cascode_vds_gyrator_ut_band3_code31
     - 6.219
     - 6.545
     - 6.256
     - 6.726
     - 7.034
     - 5.943
     - 6.323
   * - gm_over_gout_gyrator_code31
     - 287.9
     - 286.2
     - 103.2
     - 97.89
     - 126.2
     - 270.7
     - 269
   * - stack_margin_input_ut_code31
     - 2.302
     - 2.306
     - 2.292
     - 2.044
     - 2.048
     - 2.539
     - 2.542
   * - cascode_vds_input_ut_code31
     - 7.664
     - 7.847
     - 8.087
     - 8.356
     - 8.596
     - 7.487
     - 7.688
   * - stack_margin_input_ut_band3_code31
     - 2.303
     - 2.312
     - 2.223
     - 1.969
     - 1.977
     - 2.539
     - 2.549
   * - cascode_vds_input_ut_band3_code31
     - 7.71
     - 8.097
     - 7.832
     - 8.147
     - 8.489
     - 7.507
     - 7.946
   * - gm_over_gout_input_code31
     - 224.3
     - 222.8
     - 96.42
     - 90.3
     - 114.7
     - 220.1
     - 218.5
   * - stack_margin_ut
     - 1.353
     - 1.358
     - 1.084
     - 0.9481
     - 0.9559
     - 1.483
     - 1.489
   * - cascode_vds_ut
     - 6.137
     - 6.285
     - 6.256
     - 6.726
     - 7.034
     - 5.885
     - 6.048
   * - gm_over_gout_min
     - 224.3
     - 222.8
     - 76.82
     - 66.06
     - 94.01
     - 220.1
     - 218.5
   * - cm_offset_band0_mv
     - 1.237
     - 2.239
     - 1.342
     - 0.7673
     - 2.333
     - 1.281
     - 2.395
   * - cm_offset_band3_mv
     - 2.933
     - 7.878
     - 12.88
     - 7.949
     - 6.602
     - 2.692
     - 8.177
   * - cm_offset_mv
     - 2.933
     - 7.878
     - 12.88
     - 7.949
     - 6.602
     - 2.692
     - 8.177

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
     - 103.1
     - 99.1
     - 101.7
     - 101.7
   * - pm_mid_deg
     - 81.12
     - 78.03
     - 79.59
     - 80.03
   * - pm_out_deg
     - 107.4
     - 105.9
     - 107.2
     - 106.5
   * - pm_in_band3_deg
     - 105.8
     - 103.8
     - 105.4
     - 104.6
   * - pm_mid_band3_deg
     - 81.66
     - 78.2
     - 81.05
     - 80.14
   * - pm_out_band3_deg
     - 108.7
     - 107.8
     - 108.5
     - 108
   * - pm_band3_deg
     - 81.66
     - 78.2
     - 81.05
     - 80.14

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
     - slow_cold_band_3_tramp_1m
     - slow_cold_band_3_tramp_1u
     - slow_cold_tramp_1m
     - slow_cold_tramp_1u
     - fast_hot_band_3_tramp_1m_vdd_1.08
     - fast_hot_band_3_tramp_1u_vdd_1.08
     - fast_hot_tramp_1m_vdd_1.08
     - fast_hot_tramp_1u_vdd_1.08
     - fast_hot_passives_wcs_band_3_tramp_1m
     - fast_hot_passives_wcs_band_3_tramp_1u
     - fast_hot_passives_wcs_tramp_1m
     - fast_hot_passives_wcs_tramp_1u
     - slow_cold_passives_bcs_band_3_tramp_1m
     - slow_cold_passives_bcs_band_3_tramp_1u
     - slow_cold_passives_bcs_tramp_1m
     - slow_cold_passives_bcs_tramp_1u
   * - idle_ua
     - 0.0001028
     - 0.0001028
     - 7.161
     - 7.161
     - 27.22
     - 27.22
     - 12.64
     - 12.64
     - 22.18
     - 22.18
     - 10.33
     - 10.33
     - 9.717e-05
     - 9.717e-05
     - 8.925
     - 8.925
   * - ramped
     - -1.545e-05
     - -1.545e-05
     - -7.161e-06
     - -7.161e-06
     - -2.722e-05
     - -2.722e-05
     - -1.264e-05
     - -1.264e-05
     - -2.218e-05
     - -2.218e-05
     - -1.033e-05
     - -1.033e-05
     - -1.926e-05
     - -1.926e-05
     - -8.925e-06
     - -8.925e-06
   * - kick_left
     - 1.045e-15
     - 1.045e-15
     - 1.045e-15
     - 1.045e-15
     - 2.266e-11
     - 2.266e-11
     - 2.262e-11
     - 2.262e-11
     - 2.549e-11
     - 2.549e-11
     - 2.534e-11
     - 2.534e-11
     - 1.034e-15
     - 1.034e-15
     - 1.034e-15
     - 1.034e-15
   * - unit
     - 9.798e-08
     - 9.798e-08
     - 9.799e-08
     - 9.799e-08
     - 1.72e-07
     - 1.72e-07
     - 1.72e-07
     - 1.72e-07
     - 1.385e-07
     - 1.385e-07
     - 1.385e-07
     - 1.385e-07
     - 1.223e-07
     - 1.223e-07
     - 1.223e-07
     - 1.223e-07
   * - bias_ratio
     - 1.503e+05
     - 1.503e+05
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.982e+05
     - 1.982e+05
     - 1
     - 1
   * - kick_residual_pct
     - 1.067e-06
     - 1.067e-06
     - 1.067e-06
     - 1.067e-06
     - 0.01318
     - 0.01318
     - 0.01315
     - 0.01315
     - 0.01841
     - 0.01841
     - 0.0183
     - 0.0183
     - 8.451e-07
     - 8.451e-07
     - 8.45e-07
     - 8.45e-07

startup_enable
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - slow_cold_band_3
     - fast_hot_band_3_vdd_1.08
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - fast_hot_passives_wcs_band_3
     - slow_cold_passives_bcs
     - slow_cold_passives_bcs_band_3
   * - idle_ua
     - 7.161
     - 9.191e-05
     - 27.22
     - 12.64
     - 10.33
     - 22.18
     - 8.925
     - 0.0001038
   * - held
     - -1.618e-09
     - -7.624e-10
     - -8.61e-07
     - -4.287e-07
     - -5.178e-07
     - -9.699e-07
     - -1.619e-09
     - -7.608e-10
   * - enabled
     - -7.161e-06
     - -1.545e-05
     - -2.722e-05
     - -1.264e-05
     - -1.033e-05
     - -2.218e-05
     - -8.925e-06
     - -1.926e-05
   * - kick_left
     - 1.045e-15
     - 1.045e-15
     - 2.266e-11
     - 2.262e-11
     - 2.534e-11
     - 2.549e-11
     - 1.034e-15
     - 1.034e-15
   * - unit
     - 9.799e-08
     - 9.798e-08
     - 1.72e-07
     - 1.72e-07
     - 1.385e-07
     - 1.385e-07
     - 1.223e-07
     - 1.223e-07
   * - waited
     - 4.006e-05
     - 0
     - 3.141e-05
     - 3.092e-05
     - 2.761e-05
     - 3.036e-05
     - 3.628e-05
     - 0
   * - held_ua
     - 0.001618
     - 0.0007624
     - 0.861
     - 0.4287
     - 0.5178
     - 0.9699
     - 0.001619
     - 0.0007608
   * - bias_ratio
     - 1
     - 1.681e+05
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.856e+05
   * - t_on_us
     - 40.06
     - 0
     - 31.41
     - 30.92
     - 27.61
     - 30.36
     - 36.27
     - 0
   * - kick_residual_pct
     - 1.067e-06
     - 1.067e-06
     - 0.01318
     - 0.01315
     - 0.0183
     - 0.01841
     - 8.45e-07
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
     - 5.395
   * - step_min_pct
     - 2.714
     - 2.356
     - 2.137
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
     - 1.633
     - 1.374
     - 1.154

noise
~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
     - tt_temp\_-20.0_vdd_1.08
     - tt_temp\_-20.0_vdd_1.32
     - tt_temp_85.0_vdd_1.08
     - tt_temp_85.0_vdd_1.32
     - slow_cold_temp\_-20.0_vdd_1.08
     - slow_cold_temp\_-20.0_vdd_1.32
     - slow_cold_temp_85.0_vdd_1.08
     - slow_cold_temp_85.0_vdd_1.32
     - fast_hot_temp\_-20.0_vdd_1.08
     - fast_hot_temp\_-20.0_vdd_1.32
     - fast_hot_temp_85.0_vdd_1.08
     - fast_hot_temp_85.0_vdd_1.32
   * - ripple_db
     - 0.6946
     - 0.6828
     - 0.6874
     - 0.6869
     - 0.6837
     - 0.6851
     - 0.6959
     - 0.6956
     - 0.7017
     - 0.6944
     - 0.6809
     - 0.6804
     - 0.6753
     - 0.6774
   * - edge_khz
     - 7.281
     - 7.274
     - 7.347
     - 7.399
     - 7.216
     - 7.263
     - 7.373
     - 7.422
     - 7.277
     - 7.285
     - 7.308
     - 7.366
     - 7.147
     - 7.21
   * - mask_margin_db
     - 0.3054
     - 0.3172
     - 0.3126
     - 0.3131
     - 0.3163
     - 0.3149
     - 0.3041
     - 0.3044
     - 0.2983
     - 0.3056
     - 0.3191
     - 0.3196
     - 0.3247
     - 0.3226
   * - code
     - 28
     - 7
     - 18
     - 18
     - 18
     - 18
     - 28
     - 28
     - 28
     - 28
     - 7
     - 7
     - 7
     - 7
   * - input_uvrms
     - 116.2
     - 67.9
     - 80.02
     - 80.3
     - 94.89
     - 96.84
     - 98.28
     - 98.74
     - 112.2
     - 118.9
     - 66.43
     - 66.64
     - 79.84
     - 80.56
   * - model_input_uvrms
     - 116.1
     - 67.88
     - 79.99
     - 80.28
     - 94.82
     - 96.77
     - 98.24
     - 98.7
     - 112.1
     - 118.8
     - 66.39
     - 66.6
     - 79.78
     - 80.51
   * - model_noise_ratio
     - 0.9995
     - 0.9997
     - 0.9996
     - 0.9996
     - 0.9993
     - 0.9993
     - 0.9996
     - 0.9996
     - 0.9989
     - 0.9994
     - 0.9994
     - 0.9994
     - 0.9992
     - 0.9993
   * - noise_white_input_fa
     - 247.5
     - 222
     - 214.4
     - 215.3
     - 253.2
     - 254.8
     - 205.6
     - 206.6
     - 241.6
     - 244
     - 224.5
     - 225.3
     - 265.7
     - 266.9
   * - noise_corner_input_hz
     - 1670
     - 2159
     - 1897
     - 1911
     - 1881
     - 1925
     - 1882
     - 1897
     - 1810
     - 1910
     - 1923
     - 1936
     - 1911
     - 1937
   * - noise_white_unit_fa
     - 231.3
     - 158
     - 173.9
     - 174.6
     - 206.5
     - 207.4
     - 192.5
     - 193.4
     - 227.6
     - 228.9
     - 158.8
     - 159.4
     - 189.5
     - 190.4
   * - noise_corner_unit_hz
     - 1046
     - 842.5
     - 945
     - 951.7
     - 906.7
     - 914.1
     - 1235
     - 1245
     - 1203
     - 1218
     - 738.3
     - 743.9
     - 683
     - 690.2
   * - noise_white_gyrator_fa
     - 272.2
     - 188.9
     - 206.8
     - 207.5
     - 245
     - 246.1
     - 227.1
     - 228.1
     - 267.4
     - 269.5
     - 189.9
     - 190.7
     - 226.1
     - 227.1
   * - noise_corner_gyrator_hz
     - 1431
     - 1168
     - 1293
     - 1302
     - 1254
     - 1265
     - 1663
     - 1675
     - 1615
     - 1652
     - 1025
     - 1032
     - 968.3
     - 977.9
   * - ripple_band3_db
     - 0.7153
     - 0.73
     - 0.744
     - 0.7494
     - 0.7225
     - 0.7151
     - 0.7279
     - 0.7226
     - 0.7336
     - 0.7301
     - 0.7333
     - 0.7439
     - 0.721
     - 0.7143
   * - atten_band3_db
     - 23.08
     - 23.21
     - 23.17
     - 23.17
     - 23.14
     - 23.14
     - 23.11
     - 23.11
     - 23.11
     - 23.1
     - 23.22
     - 23.23
     - 23.18
     - 23.18
   * - edge_band3_khz
     - 28.77
     - 29.23
     - 29.56
     - 29.77
     - 29.01
     - 29.2
     - 29.09
     - 29.26
     - 28.68
     - 28.75
     - 29.33
     - 29.55
     - 28.73
     - 28.95
   * - mask_margin_band3_db
     - 0.2847
     - 0.27
     - 0.256
     - 0.2506
     - 0.2775
     - 0.2849
     - 0.2721
     - 0.2774
     - 0.2664
     - 0.2699
     - 0.2667
     - 0.2561
     - 0.279
     - 0.2857
   * - code_band3
     - 27
     - 7
     - 18
     - 18
     - 18
     - 18
     - 27
     - 27
     - 27
     - 27
     - 7
     - 7
     - 7
     - 7
   * - model_error_band3_pct
     - 0.4128
     - 0.362
     - 0.5062
     - 0.6747
     - 0.3618
     - 0.4514
     - 0.2895
     - 0.3721
     - 0.1946
     - 0.317
     - 0.4468
     - 0.5426
     - 0.4214
     - 0.4234
   * - model_edge_band3_khz
     - 28.65
     - 29.13
     - 29.41
     - 29.57
     - 28.9
     - 29.07
     - 29
     - 29.15
     - 28.62
     - 28.66
     - 29.2
     - 29.39
     - 28.61
     - 28.83
   * - input_band3_uvrms
     - 97.02
     - 57.42
     - 67.55
     - 67.7
     - 80.62
     - 82.09
     - 80.69
     - 81.04
     - 93.08
     - 97.68
     - 56.93
     - 56.99
     - 68.6
     - 69.19
   * - thd_band3_dbc
     - -66.48
     - -39.74
     - -50.02
     - -50.28
     - -54.05
     - -56.99
     - -60.03
     - -60.36
     - -56.02
     - -66.85
     - -39.73
     - -40
     - -46.47
     - -47.12

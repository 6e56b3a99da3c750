.. typed out by scripts/crossings_record.py from build/crossings, which make crossings fills

Crossings
=========

The locked corners pair ss transistors with rppd and MIM at wcs, 1.08 V and -20 C, and ff transistors with rppd and MIM at bcs, 1.32 V and 85 C. The specification's ranges also allow the crossings below, where the shortest testbench of each block is run once outside CI by ``make crossings``. The crossings of passives against transistors are corners of ``benches/crossings.toml``, which includes the sign-off configuration. Schematics are simulated with their estimated wire loads, and a drawn cell from its extraction once its layout is built. The netlists of each run are named in its row below.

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
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold
     - 101.8
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold
     - 78.86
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
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot vdd=1.08
     - 106.7
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot vdd=1.08
     - 82.11
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot vdd=1.08
     - 108.9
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
   * - cmfb
     - cm_stability_in
     - binding
     - fast_hot_passives_wcs
     - 106.9
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - fast_hot_passives_wcs
     - 82.73
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - fast_hot_passives_wcs
     - 109.4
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
   * - cmfb
     - cm_stability_in
     - binding
     - slow_cold_passives_bcs
     - 99.67
     - met on the schematic
   * - cmfb
     - cm_stability_mid
     - binding
     - slow_cold_passives_bcs
     - 77.26
     - met on the schematic
   * - cmfb
     - cm_stability_out
     - binding
     - slow_cold_passives_bcs
     - 108.1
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
     - 0.6943
     - met on the schematic
   * - trimmed
     - attenuation
     - binding
     - fast_hot_passives_wcs
     - 22.93
     - met on the schematic
   * - trimmed
     - edge
     - binding
     - fast_hot_passives_wcs
     - 7.287
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - fast_hot_passives_wcs
     - 5.905
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - fast_hot_passives_wcs
     - 0.3057
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - fast_hot_passives_wcs
     - 0.1625
     - met on the schematic
   * - trimmed
     - ripple
     - binding
     - slow_cold_passives_bcs
     - 0.6762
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
     - 7.286
     - met on the schematic
   * - trimmed
     - edge_untrimmed
     - stretch
     - slow_cold_passives_bcs
     - 8.789
     - missed on the schematic
   * - trimmed
     - function
     - binding
     - slow_cold_passives_bcs
     - 0.3238
     - met on the schematic
   * - trimmed
     - model_agreement
     - binding
     - slow_cold_passives_bcs
     - 0.1667
     - met on the schematic

Figures
-------

Every figure that each run printed, four significant digits, one column for each run folder. An empty cell means that the run printed no such figure.

gm_block
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold
     - fast_hot_vdd_1.08
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - headroom_v
     - 0.2524
     - 0.5053
     - 0.6773
     - 0.2416
   * - load_drain_v
     - 0.1582
     - 0.2243
     - 0.2144
     - 0.1668
   * - cascode_vds_v
     - 0.3077
     - 0.1457
     - 0.2314
     - 0.3036
   * - cm_offset_mv
     - 8.516
     - 3.12
     - 2.445
     - 8.585
   * - cm_offset_gyrator_mv
     - 8.768
     - 4.156
     - 3.3
     - 8.688
   * - i_gm_ua
     - 0.3626
     - 0.6423
     - 0.524
     - 0.4523
   * - i_cmfb_ua
     - 0.227
     - 0.4023
     - 0.328
     - 0.2832
   * - ibias_unit_na
     - 90.88
     - 160.3
     - 130.6
     - 113.4
   * - gm_unit_us
     - 0.893
     - 1.074
     - 0.887
     - 1.091
   * - gm_gyrator_us
     - 1.339
     - 1.607
     - 1.333
     - 1.628
   * - gm_input_us
     - 0.6505
     - 0.7726
     - 0.6345
     - 0.8039
   * - d_unit
     - 0.5641
     - 0.5619
     - 0.5584
     - 0.5639
   * - d_gyrator
     - 0.5878
     - 0.5865
     - 0.5817
     - 0.5895
   * - d_input
     - 0.2091
     - 0.2061
     - 0.2024
     - 0.2153
   * - gout_unit_ns
     - 1.919
     - 5.842
     - 4.749
     - 2.496
   * - gm_over_gout_unit
     - 465.4
     - 183.9
     - 186.8
     - 437
   * - noise_unit_1k_nv
     - 243.3
     - 265.6
     - 285
     - 227.7
   * - noise_unit_7k_nv
     - 183.2
     - 199.2
     - 219.7
     - 166.2
   * - noise_unit_uvrms
     - 17.49
     - 19.07
     - 20.61
     - 16.23
   * - headroom_v_code0
     - 0.2777
     - 0.5291
     - 0.6997
     - 0.2667
   * - load_drain_v_code0
     - 0.1417
     - 0.1956
     - 0.1889
     - 0.1479
   * - cascode_vds_v_code0
     - 0.3136
     - 0.1709
     - 0.2547
     - 0.3124
   * - cm_offset_mv_code0
     - 8.355
     - 1.848
     - 1.363
     - 8.408
   * - cm_offset_gyrator_mv_code0
     - 8.576
     - 2.816
     - 2.182
     - 8.659
   * - i_gm_ua_code0
     - 0.213
     - 0.3783
     - 0.3087
     - 0.2657
   * - i_cmfb_ua_code0
     - 0.1333
     - 0.2368
     - 0.1932
     - 0.1664
   * - ibias_unit_na_code0
     - 53.34
     - 94.35
     - 76.88
     - 66.56
   * - gm_unit_us_code0
     - 0.656
     - 0.7933
     - 0.6533
     - 0.8053
   * - gm_gyrator_us_code0
     - 0.9825
     - 1.186
     - 0.9802
     - 1.201
   * - gm_input_us_code0
     - 0.6488
     - 0.7726
     - 0.6345
     - 0.7986
   * - d_unit_code0
     - 0.6797
     - 0.6764
     - 0.6745
     - 0.6779
   * - d_gyrator_code0
     - 0.6974
     - 0.6948
     - 0.6922
     - 0.6966
   * - d_input_code0
     - 0.2084
     - 0.2061
     - 0.2024
     - 0.2135
   * - gout_unit_ns_code0
     - 1.162
     - 4.596
     - 4.128
     - 1.5
   * - gm_over_gout_unit_code0
     - 564.8
     - 172.6
     - 158.3
     - 536.7
   * - headroom_v_code31
     - 0.2248
     - 0.4741
     - 0.6485
     - 0.2214
   * - load_drain_v_code31
     - 0.1857
     - 0.2712
     - 0.2571
     - 0.1977
   * - cascode_vds_v_code31
     - 0.2894
     - 0.1044
     - 0.1921
     - 0.2738
   * - cm_offset_mv_code31
     - 8.539
     - 4.737
     - 3.817
     - 8.27
   * - cm_offset_gyrator_mv_code31
     - 6.802
     - 5.927
     - 4.796
     - 3.44
   * - i_gm_ua_code31
     - 0.6805
     - 1.205
     - 0.9843
     - 0.8476
   * - i_cmfb_ua_code31
     - 0.4266
     - 0.7549
     - 0.6164
     - 0.532
   * - ibias_unit_na_code31
     - 170.9
     - 301.1
     - 245.6
     - 213.2
   * - gm_unit_us_code31
     - 1.181
     - 1.412
     - 1.169
     - 1.436
   * - gm_gyrator_us_code31
     - 1.781
     - 2.12
     - 1.763
     - 2.159
   * - gm_input_us_code31
     - 0.6527
     - 0.7726
     - 0.6345
     - 0.8048
   * - d_unit_code31
     - 0.4259
     - 0.4245
     - 0.4182
     - 0.4298
   * - d_gyrator_code31
     - 0.4593
     - 0.4549
     - 0.4465
     - 0.4692
   * - d_input_code31
     - 0.2101
     - 0.2062
     - 0.2024
     - 0.2156
   * - gout_unit_ns_code31
     - 3.341
     - 11.21
     - 6.516
     - 4.353
   * - gm_over_gout_unit_code31
     - 353.4
     - 126
     - 179.4
     - 329.9
   * - pm_unit_k1_deg
     - 86.17
     - 86.87
     - 86.55
     - 86.05
   * - pm_unit_k3_deg
     - 77.35
     - 79.93
     - 79.25
     - 76.95
   * - pm_gyrator_k3_deg
     - 76.09
     - 80.01
     - 79.09
     - 75.88
   * - cascode_vds_ut
     - 12.02
     - 2.913
     - 5.737
     - 11.72
   * - stack_margin_ut
     - 1.619
     - -1.337
     - 1.153
     - 1.745
   * - pm_unit_k1_deg_code0
     - 86.53
     - 86.91
     - 86.67
     - 86.36
   * - pm_unit_k3_deg_code0
     - 78.61
     - 80.23
     - 79.7
     - 78.1
   * - pm_gyrator_k3_deg_code0
     - 77.11
     - 79.92
     - 79.28
     - 76.69
   * - cascode_vds_ut_code0
     - 12.51
     - 3.922
     - 6.708
     - 12.37
   * - stack_margin_ut_code0
     - 1.368
     - -0.2668
     - 0.9076
     - 1.465
   * - pm_unit_k1_deg_code31
     - 85.91
     - 87.21
     - 86.56
     - 85.88
   * - pm_unit_k3_deg_code31
     - 76.36
     - 80.3
     - 79.17
     - 76.39
   * - pm_gyrator_k3_deg_code31
     - 75.74
     - 81.73
     - 79.33
     - 76.23
   * - cascode_vds_ut_code31
     - 10.75
     - 1.521
     - 4.13
     - 9.747
   * - stack_margin_ut_code31
     - 0.3361
     - -2.923
     - -0.1777
     - -0.6385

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
     - 101.8
     - 106.7
     - 106.9
     - 99.67
   * - pm_mid_deg
     - 78.86
     - 82.11
     - 82.73
     - 77.26
   * - pm_out_deg
     - 108.6
     - 108.9
     - 109.4
     - 108.1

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
     - 1.742e-07
     - 1.408e-07
     - 1.223e-07
   * - iref_settled
     - 9.798e-08
     - 1.742e-07
     - 1.408e-07
     - 1.223e-07
   * - g_in_settled
     - 1.959e-07
     - 3.482e-07
     - 2.815e-07
     - 2.445e-07
   * - c_in_settled
     - 1.959e-07
     - 3.482e-07
     - 2.815e-07
     - 2.445e-07
   * - vcm_v
     - 0.3608
     - 0.3608
     - 0.441
     - 0.3608
   * - vdd_v
     - 1.08
     - 1.08
     - 1.32
     - 1.08
   * - idd_on
     - -1.987e-07
     - -4.75e-07
     - -5.734e-07
     - -2.474e-07
   * - idd_off
     - -3.08e-11
     - -1.069e-08
     - -1.207e-08
     - -3.082e-11
   * - iload_off
     - -1.316e-13
     - -9.31e-09
     - -9.471e-09
     - -7.003e-14
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
   * - i_b_na
     - 97.98
     - 174.2
     - 140.8
     - 122.3
   * - g_in_na
     - 195.9
     - 348.2
     - 281.5
     - 244.5
   * - c_in_na
     - 195.9
     - 348.2
     - 281.5
     - 244.5
   * - vcm_error_mv
     - 0.7965
     - 0.7972
     - 1.044
     - 0.7965
   * - idd_ua
     - 0.1987
     - 0.475
     - 0.5734
     - 0.2474
   * - idd_off_na
     - 0.03093
     - 20
     - 21.54
     - 0.03089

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
     - 6.508
     - 6.508
     - 11.71
     - 11.71
     - 9.727
     - 9.727
     - 8.118
     - 8.118
   * - ramped
     - -6.508e-06
     - -6.508e-06
     - -1.171e-05
     - -1.171e-05
     - -9.727e-06
     - -9.727e-06
     - -8.118e-06
     - -8.118e-06
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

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
     - 6.508
     - 11.71
     - 9.726
     - 8.118
   * - held
     - -2.06e-10
     - -3.763e-07
     - -4.161e-07
     - -2.058e-10
   * - enabled
     - -6.508e-06
     - -1.171e-05
     - -9.726e-06
     - -8.118e-06
   * - waited
     - 6.815e-05
     - 3.787e-05
     - 3.906e-05
     - 6.08e-05
   * - held_ua
     - 0.000206
     - 0.3763
     - 0.4161
     - 0.0002058
   * - bias_ratio
     - 1
     - 1
     - 1
     - 1
   * - t_on_us
     - 68.15
     - 37.87
     - 39.06
     - 60.8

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
     - 2.36
     - 2.147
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
     - 162
     - 131.9
     - 113.7
   * - g_a1_code16_na
     - 136.6
     - 243
     - 197.9
     - 170.5
   * - idd_code16_ua
     - 0.5131
     - 1.045
     - 1.04
     - 0.6397

trimmed
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - fast_hot_passives_wcs
     - slow_cold_passives_bcs
   * - ripple_db
     - 0.6943
     - 0.6762
   * - atten_db
     - 22.93
     - 22.96
   * - edge_khz
     - 7.287
     - 7.286
   * - mask_margin_db
     - 0.3057
     - 0.3238
   * - passband_db
     - -10.87
     - -7.313
   * - model_edge_khz
     - 7.299
     - 7.298
   * - model_error_pct
     - 0.1625
     - 0.1667
   * - model_code
     - 27
     - 6
   * - code
     - 27
     - 6
   * - gm_code0_ratio
     - 0.7369
     - 0.7385
   * - gm_code31_ratio
     - 1.317
     - 1.313
   * - gm_step_max_pct
     - 2.345
     - 2.293
   * - edge_untrimmed_khz
     - 5.905
     - 8.789

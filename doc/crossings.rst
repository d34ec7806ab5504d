Crossings
=========

This page is written by ``benches/crossings.py`` from the run of ``make crossings`` on
2026-12-24, on the schematic. Each block's shortest bench is run once at
the crossings of the specification's ranges that the three sign-off corners leave out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - ss_hot
     - ss, 70 C, 1.14 V, passives and bipolars worst case
   * - ff_cold
     - ff, 0 C, 1.32 V, passives and bipolars best case
   * - ff_hot_low
     - ff, 70 C, 1.14 V, passives and bipolars best case
   * - tt_res_bcs_hbt_wcs
     - tt, 27 C, 1.2 V, resistors best case, bipolars worst case
   * - tt_res_wcs_hbt_bcs
     - tt, 27 C, 1.2 V, resistors worst case, bipolars best case

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - tt_res_bcs_hbt_wcs
     - tt_res_wcs_hbt_bcs
   * - bg_dc.vref_v
     - 0.65321..0.65321
     - 0.66265..0.66265
     - 0.65099..0.651
     - 0.65973..0.65973
     - 0.64445..0.64445
   * - bg_dc.sag095_mv
     - -0.9506
     - -13.604
     - -2.6128
     - -1.4339
     - -1.0555
   * - bg_dc.rise_mv
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bg_dc.vsg085_v
     - 0.4757
     - 0.42574
     - 0.41428
     - 0.47648
     - 0.4366
   * - bg_dc.ready_delay_us
     - 7.1674
     - 9.9089
     - 4.672
     - 4.207
     - 10.357
   * - bg_dc.idd_na
     - 876.73
     - 1195.3
     - 1310.5
     - 1286.7
     - 783.11
   * - cmp_dc.vtrip_up_mv
     - 13.467
     - 12.028
     - 12.719
     - 12.532
     - 12.532
   * - cmp_dc.vtrip_dn_mv
     - -13.543
     - -12.088
     - -12.799
     - -12.593
     - -12.593
   * - cmp_dc.hyst_mv
     - 27.01
     - 24.116
     - 25.518
     - 25.125
     - 25.125
   * - cmp_dc.idd_na
     - 242.03
     - 195.46
     - 206.2
     - 220.71
     - 220.71
   * - div_dc.ratio
     - 0.62959
     - 0.6296
     - 0.62961
     - 0.62961
     - 0.62959
   * - div_dc.tau_us
     - 0.58507
     - 0.3694
     - 0.31426
     - 0.36764
     - 0.61259
   * - div_dc.idd_na
     - 168.34
     - 276.63
     - 280.99
     - 267.56
     - 160.25
   * - flt_delay.tdel_fall_us
     - 1.3104
     - 0.8991
     - 0.90667
     - 0.99081
     - 1.2062
   * - flt_delay.tdel_rise_us
     - 0.96177
     - 0.58171
     - 0.58478
     - 0.68796
     - 0.83363
   * - out_lowrail.rst_peak_v
     - 2.8039e-05
     - 1.4789e-05
     - 1.6351e-05
     - 2.0374e-05
     - 2.0374e-05

Rows
----

The rows of ``signoff/bod.toml`` that these benches feed, as the run printed them:

- ref_sag_only, met: 0 mV (at most 1) at ss_hot
- mirror_headroom, met: 0.475703 V (at most 0.6) at ss_hot
- ready_delay, met: 7.16742 us (at least 3) at ss_hot
- ref_sag_only, met: 0 mV (at most 1) at ff_cold
- mirror_headroom, met: 0.425743 V (at most 0.6) at ff_cold
- ready_delay, met: 9.9089 us (at least 3) at ff_cold
- ref_sag_only, met: 0 mV (at most 1) at ff_hot_low
- mirror_headroom, met: 0.414282 V (at most 0.6) at ff_hot_low
- ready_delay, met: 4.67204 us (at least 3) at ff_hot_low
- ref_sag_only, met: 0 mV (at most 1) at tt_res_bcs_hbt_wcs
- mirror_headroom, met: 0.476483 V (at most 0.6) at tt_res_bcs_hbt_wcs
- ready_delay, met: 4.20696 us (at least 3) at tt_res_bcs_hbt_wcs
- ref_sag_only, met: 0 mV (at most 1) at tt_res_wcs_hbt_bcs
- mirror_headroom, met: 0.436602 V (at most 0.6) at tt_res_wcs_hbt_bcs
- ready_delay, met: 10.3573 us (at least 3) at tt_res_wcs_hbt_bcs

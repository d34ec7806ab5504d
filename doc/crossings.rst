Crossings
=========

This page is written by ``benches/crossings.py`` from the run of ``make crossings`` on
2026-12-25, on the schematic. Each block's shortest bench is run once at
the crossings of the specification's ranges that the three sign-off corners leave out, and
the dc bench once without mismatch.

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
   * - dc.vth_fall_v
     - 1.0172
     - 1.016
     - 1.0141
     - 1.0292
     - 1.0052
   * - dc.vth_rise_v
     - 1.0574
     - 1.0506
     - 1.0528
     - 1.0662
     - 1.0421
   * - dc.hyst_mv
     - 40.199
     - 34.591
     - 38.708
     - 37.036
     - 36.908
   * - dc.ready_fall_v
     - 0.72722
     - 0.89053
     - 0.76591
     - 0.85612
     - 0.81712
   * - dc.ready_rise_v
     - 0.81473
     - 0.9386
     - 0.83206
     - 0.9214
     - 0.87198
   * - bg_dc.vref_v
     - 0.65319
     - 0.65114
     - 0.65124
     - 0.65987
     - 0.6444
   * - bg_dc.sag095_mv
     - -0.9658
     - -1.4869
     - -2.1675
     - -4.6287
     - -0.3566
   * - bg_dc.rise_mv
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bg_dc.vsg085_v
     - 0.52699
     - 0.47079
     - 0.47637
     - 0.52256
     - 0.48145
   * - bg_dc.ready_delay_us
     - 7.0339
     - 4.1448
     - 4.1839
     - 4.145
     - 7.2413
   * - bg_dc.idd_na
     - 1157.8
     - 1588.9
     - 1821.8
     - 1726
     - 1031.4
   * - cmp_dc.vtrip_up_mv
     - 13.461
     - 12.022
     - 12.713
     - 12.525
     - 12.525
   * - cmp_dc.vtrip_dn_mv
     - -13.537
     - -12.083
     - -12.794
     - -12.586
     - -12.586
   * - cmp_dc.hyst_mv
     - 26.997
     - 24.105
     - 25.507
     - 25.112
     - 25.112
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
     - 0.58505
     - 0.36937
     - 0.31423
     - 0.36762
     - 0.61257
   * - div_dc.idd_na
     - 169.34
     - 277.83
     - 282
     - 268.64
     - 161.32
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

- ready_fall, met on the schematic: 0.727222 V (at most 0.8) at ss_hot
- ref_sag_only, met on the schematic: 0 mV (at most 1) at ss_hot
- mirror_headroom, met on the schematic: 0.526989 V (at most 0.6) at ss_hot
- ready_delay, met on the schematic: 7.03387 us (at least 3) at ss_hot
- ready_fall, missed on the schematic: 0.890534 V (at most 0.8) at ff_cold
- ref_sag_only, met on the schematic: 0 mV (at most 1) at ff_cold
- mirror_headroom, met on the schematic: 0.470788 V (at most 0.6) at ff_cold
- ready_delay, met on the schematic: 4.14481 us (at least 3) at ff_cold
- ready_fall, met on the schematic: 0.765911 V (at most 0.8) at ff_hot_low
- ref_sag_only, met on the schematic: 0 mV (at most 1) at ff_hot_low
- mirror_headroom, met on the schematic: 0.476366 V (at most 0.6) at ff_hot_low
- ready_delay, met on the schematic: 4.18387 us (at least 3) at ff_hot_low
- ready_fall, missed on the schematic: 0.856123 V (at most 0.8) at tt_res_bcs_hbt_wcs
- ref_sag_only, met on the schematic: 0 mV (at most 1) at tt_res_bcs_hbt_wcs
- mirror_headroom, met on the schematic: 0.522559 V (at most 0.6) at tt_res_bcs_hbt_wcs
- ready_delay, met on the schematic: 4.14496 us (at least 3) at tt_res_bcs_hbt_wcs
- ready_fall, missed on the schematic: 0.817115 V (at most 0.8) at tt_res_wcs_hbt_bcs
- ref_sag_only, met on the schematic: 0 mV (at most 1) at tt_res_wcs_hbt_bcs
- mirror_headroom, met on the schematic: 0.481452 V (at most 0.6) at tt_res_wcs_hbt_bcs
- ready_delay, met on the schematic: 7.24128 us (at least 3) at tt_res_wcs_hbt_bcs

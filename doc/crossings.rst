Crossings
=========

Each block's shortest benches run once at the crossings of the specification's
ranges, outside CI, from crossings/penrix_crossings.toml. This page is written by
``make crossings`` (scripts/crossings.py) from that run's records in
build/crossings, and is committed with its generator. A figure that misses its
row is marked, and every such case is listed in signoff/pending or mended.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res, cap
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs, wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs, bcs
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs, bcs
   * - ff_wcs
     - ff
     - 1.32
     - -40
     - wcs, wcs
   * - sf_cold
     - sf
     - 1.08
     - -40
     - typ, typ
   * - fs_hot
     - fs
     - 1.08
     - 85
     - typ, typ

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf_cold
     - fs_hot
   * - core_dc
     - core_ratio (%)
     - 0.789257
     - -2.81957
     - -3.32055
     - 4.14798
     - 0.797972
     - -2.89923
   * - core_dc
     - g2_cancellation (dB)
     - -12.77
     - -12.6
     - -10.75
     - -15.12
     - -14.57
     - -8.466 missed
   * - core_dc
     - replica_share (%)
     - 1.60027
     - 1.6597
     - 1.6683
     - 1.54866
     - 1.60013
     - 1.66106
   * - headroom
     - bias_headroom (mV)
     - 118.663
     - 137.058
     - 115.415
     - 162.994
     - 183.808
     - 153.84
   * - noise
     - bound_nf_high pair_pre_layout=1.25 (dB)
     - 2.83738
     - 3.85297
     - 3.92151
     - 2.786
     - 2.78248
     - 3.8932
   * - noise
     - nf (dB)
     - 2.80911
     - 3.81073
     - 3.88284
     - 2.75611
     - 2.75011
     - 3.85324
   * - servo_loop
     - servo_crossover (MHz)
     - 0.831997
     - 0.796164
     - 0.623502
     - 1.31591
     - 1.00715
     - 0.639964
   * - servo_loop
     - servo_gain_margin (dB)
     - 28.1803
     - 33.229
     - 36.4204
     - 22.3973
     - 27.6179
     - 34.1426
   * - servo_loop
     - servo_phase_margin (deg)
     - 69.4791
     - 69.1533
     - 73.8572
     - 57.8884
     - 66.3641
     - 72.6227
   * - servo_loop
     - servo_poles
     - 14.4534
     - 20.9858
     - 27.2476
     - 8.88753
     - 13.9683
     - 21.9095
   * - sparam
     - bound_k_low pair_pre_layout=0.75
     - 1.00927
     - 1.05042
     - 1.05169
     - 0.989176 missed
     - 1.02686
     - 1.04203
   * - sparam
     - bound_s11_low pair_pre_layout=0.75 (dB)
     - -8.10705
     - -8.82697
     - -8.0977
     - -8.71219
     - -9.66073
     - -8.66341
   * - sparam
     - bound_s21_high pair_pre_layout=1.25 (dB)
     - 8.9783
     - 8.23191
     - 7.93808 missed
     - 9.29031
     - 8.87667
     - 8.24786
   * - sparam
     - rollett_delta
     - 0.684705
     - 0.684777
     - 0.684787
     - 0.684699
     - 0.684732
     - 0.684748
   * - sparam
     - rollett_k
     - 1.06709
     - 1.11438
     - 1.11423
     - 1.04813
     - 1.08836
     - 1.10234
   * - sparam
     - s11 (dB)
     - -8.83272
     - -9.8909
     - -9.01652
     - -9.45046
     - -10.4498
     - -9.42726
   * - sparam
     - s21 (dB)
     - 9.54732
     - 8.6318
     - 8.09633
     - 9.88826
     - 9.46022
     - 8.62071
   * - sparam
     - s21_ripple pair_pre_layout=1 (dB)
     - 0.697035 no verdict
     - 0.900425 no verdict
     - 1.06952
     - 0.876217 no verdict
     - 0.835096 no verdict
     - 0.778922 no verdict
   * - sparam
     - s21_ripple pair_pre_layout=1.25 (dB)
     - 0.930016
     - 0.921135
     - 0.867974 no verdict
     - 1.11829
     - 1.04854
     - 0.807432
   * - startup
     - gate_range_high (mV)
     - 531.282
     - 137.883
     - 383.016
     - 154.854
     - 357.18
     - 323.851
   * - startup
     - gate_range_low (mV)
     - 128.533
     - 268.864
     - 111.669
     - 508.875
     - 235.491
     - 149.868
   * - startup
     - ota_gain (dB)
     - 37.1903
     - 34.7593
     - 35.2549
     - 37.1357
     - 36.7166
     - 35.347
   * - startup
     - startup (us)
     - 4.8425
     - 1.97002
     - 3.19599
     - 1.71321
     - 2.87759
     - 3.21597
   * - startup
     - startup_late_reference iref_delay=5u (us)
     - 9.275
     - 6.915
     - 8.205
     - 6.455
     - 7.515
     - 8.065
   * - supply
     - supply_band (ohm)
     - 1.22624
     - 1.11104
     - 1.14869
     - 1.1747
     - 1.17713
     - 1.16488
   * - supply
     - supply_peak (ohm)
     - 4.79118
     - 4.98716
     - 5.30868
     - 4.47413
     - 4.87713
     - 4.89253
   * - twotone
     - drain_room (mV)
     - 207.164
     - 156.46
     - 156.615
     - 319.541
     - 204.994
     - 155.028
   * - twotone
     - im3_slope
     - 3.014
     - 3.013
     - 3.01
     - 3.014
     - 3.017
     - 3.011
   * - zin
     - gate_gain
     - 0.794661
     - 0.844431
     - 0.886366
     - 0.749544
     - 0.784672
     - 0.854613
   * - zin
     - gate_real_part (ohm)
     - 22.6404
     - 20.7401
     - 20.8311
     - 22.7143
     - 22.0264
     - 21.4736
   * - zin
     - load_seen_by_drain (ohm)
     - 26.108
     - 28.5142
     - 28.5142
     - 26.108
     - 27.0243
     - 27.0242

The core in this run: lna_core, extracted by the project. The input and output
networks are simulated from their schematics.

Rows missed at a crossing:

- core_dc g2_cancellation at fs_hot: -8.466
- sparam bound_k_low pair_pre_layout=0.75 at ff_wcs: 0.989176
- sparam bound_s21_high pair_pre_layout=1.25 at ss_bcs: 7.93808

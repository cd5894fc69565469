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
     - 1.41232
     - -0.897339
     - -0.911351
     - 4.37735
     - 1.2312
     - -0.927535
   * - core_dc
     - g2_cancellation (dB)
     - -47.35
     - -17.96
     - -17.16
     - -32.07
     - -38.11
     - -13.03
   * - core_dc
     - replica_share (%)
     - 1.59044
     - 1.62751
     - 1.62774
     - 1.54526
     - 1.59329
     - 1.628
   * - headroom
     - bias_headroom (mV)
     - 108.743
     - 111.996
     - 141.587
     - 136.986
     - 174.035
     - 155.687
   * - noise
     - nf (dB)
     - 2.47859
     - 3.5436
     - 3.56583
     - 2.46247
     - 2.50261
     - 3.50694
   * - servo_loop
     - servo_crossover (MHz)
     - 0.907837
     - 0.858328
     - 0.694159
     - 1.38504
     - 1.09031
     - 0.694302
   * - servo_loop
     - servo_gain_margin (dB)
     - 26.4651
     - 31.67
     - 34.2919
     - 21.085
     - 25.9884
     - 32.4348
   * - servo_loop
     - servo_phase_margin (deg)
     - 66.6907
     - 66.1826
     - 69.8426
     - 56.2413
     - 63.7987
     - 69.29
   * - servo_loop
     - servo_poles
     - 13.1485
     - 19.3333
     - 24.3029
     - 8.38503
     - 12.8023
     - 20.0685
   * - sparam
     - rollett_delta
     - 0.56991
     - 0.569996
     - 0.570014
     - 0.569896
     - 0.569937
     - 0.569966
   * - sparam
     - rollett_k
     - 1.05254
     - 1.10353
     - 1.10197
     - 1.03812
     - 1.07734
     - 1.08607
   * - sparam
     - s11 (dB)
     - -9.51767
     - -9.25939
     - -8.41813
     - -10.3864
     - -10.2135
     - -8.99727
   * - sparam
     - s21 (dB)
     - 8.78714
     - 8.07652
     - 8.02342
     - 9.00999
     - 8.61168
     - 8.14985
   * - startup
     - gate_range_high (mV)
     - 503.344
     - 111.907
     - 355.075
     - 127.922
     - 330.264
     - 295.637
   * - startup
     - gate_range_low (mV)
     - 157.996
     - 296.891
     - 141.967
     - 536.38
     - 263.828
     - 180.486
   * - startup
     - ota_gain (dB)
     - 37.0533
     - 34.7641
     - 35.2845
     - 36.9858
     - 36.5813
     - 35.3548
   * - startup
     - startup (us)
     - 6.40792
     - 3.65859
     - 4.81324
     - 3.5493
     - 4.7441
     - 5.1857
   * - startup
     - startup_late_reference iref_delay=5u (us)
     - 10.525
     - 8.095
     - 9.135
     - 7.305
     - 8.915
     - 9.495
   * - supply
     - supply_band (ohm)
     - 1.22968
     - 1.11454
     - 1.15195
     - 1.17826
     - 1.18105
     - 1.16765
   * - supply
     - supply_peak (ohm)
     - 4.72583
     - 4.94323
     - 5.24862
     - 4.42233
     - 4.82249
     - 4.83781
   * - twotone
     - drain_room (mV)
     - 195.429
     - 164.436
     - 167.436
     - 310.319
     - 191.989
     - 165.08
   * - twotone
     - im3_slope
     - 3.02
     - 3.019
     - 3.016
     - 3.021
     - 3.025
     - 3.016
   * - zin
     - gate_gain
     - 0.733337
     - 0.782527
     - 0.828791
     - 0.682224
     - 0.718604
     - 0.796881
   * - zin
     - gate_real_part (ohm)
     - 8.97914
     - 8.27494
     - 8.43821
     - 8.77717
     - 8.63662
     - 8.83562
   * - zin
     - load_seen_by_drain (ohm)
     - 33.2225
     - 38.396
     - 38.396
     - 33.2225
     - 35.3477
     - 35.3406

The core in this run: lna_core, extracted by the project. The input and output
networks are simulated from their schematics.

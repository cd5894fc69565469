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
     - 0.756719
     - -1.48962
     - -1.45537
     - 3.64678
     - 0.563205
     - -1.51171
   * - core_dc
     - g2_cancellation (dB)
     - -18.17
     - -37.5
     - -30.85
     - -16.03
     - -18.63
     - -18.23
   * - core_dc
     - replica_share (%)
     - 1.60079
     - 1.63729
     - 1.63672
     - 1.55615
     - 1.60387
     - 1.63766
   * - headroom
     - bias_headroom (mV)
     - 108.744
     - 110.947
     - 141.586
     - 135.904
     - 174.037
     - 155.686
   * - noise
     - nf (dB)
     - 2.63874
     - 3.77486
     - 3.80561
     - 2.61809
     - 2.6749
     - 3.72149
   * - servo_loop
     - servo_crossover (MHz)
     - 0.935272
     - 0.888394
     - 0.717936
     - 1.43117
     - 1.12658
     - 0.71631
   * - servo_loop
     - servo_gain_margin (dB)
     - 25.8836
     - 30.4294
     - 32.5663
     - 20.7164
     - 25.3627
     - 31.2834
   * - servo_loop
     - servo_phase_margin (deg)
     - 67.4594
     - 66.8729
     - 70.6175
     - 56.9042
     - 64.53
     - 70.0201
   * - servo_loop
     - servo_poles
     - 13.1925
     - 19.4445
     - 24.5082
     - 8.37309
     - 12.8342
     - 20.1886
   * - sparam
     - rollett_delta
     - 0.58652
     - 0.586597
     - 0.586614
     - 0.586507
     - 0.586544
     - 0.58657
   * - sparam
     - rollett_k
     - 1.02443
     - 1.06734
     - 1.06677
     - 1.00877
     - 1.04524
     - 1.05444
   * - sparam
     - s11 (dB)
     - -8.752
     - -8.27595
     - -7.45407
     - -9.65451
     - -9.27472
     - -8.10128
   * - sparam
     - s21 (dB)
     - 9.39246
     - 8.71846
     - 8.66269
     - 9.62539
     - 9.23538
     - 8.7611
   * - startup
     - gate_range_high (mV)
     - 502.257
     - 110.829
     - 353.992
     - 126.817
     - 329.203
     - 294.499
   * - startup
     - gate_range_low (mV)
     - 159.081
     - 297.949
     - 143.048
     - 537.471
     - 264.882
     - 181.619
   * - startup
     - ota_gain (dB)
     - 37.0533
     - 34.763
     - 35.2843
     - 36.9854
     - 36.5812
     - 35.3546
   * - startup
     - startup (us)
     - 6.34038
     - 3.61434
     - 4.75771
     - 3.49928
     - 4.69134
     - 5.13466
   * - startup
     - startup_late_reference iref_delay=5u (us)
     - 10.465
     - 8.045
     - 9.085
     - 7.255
     - 8.865
     - 9.435
   * - supply
     - supply_band (ohm)
     - 1.2361
     - 1.11816
     - 1.15775
     - 1.18181
     - 1.18627
     - 1.17249
   * - supply
     - supply_peak (ohm)
     - 4.73118
     - 4.95231
     - 5.26171
     - 4.42338
     - 4.8282
     - 4.84547
   * - twotone
     - drain_room (mV)
     - 192.995
     - 161.78
     - 165.911
     - 307.819
     - 189.341
     - 162.769
   * - twotone
     - im3_slope
     - 3.02
     - 3.021
     - 3.017
     - 3.019
     - 3.026
     - 3.017
   * - zin
     - gate_gain
     - 0.753143
     - 0.799654
     - 0.845021
     - 0.701973
     - 0.736303
     - 0.815677
   * - zin
     - gate_real_part (ohm)
     - 10.9214
     - 9.78905
     - 10.2443
     - 10.429
     - 10.2146
     - 10.7965
   * - zin
     - load_seen_by_drain (ohm)
     - 32.8121
     - 38.0634
     - 38.0634
     - 32.8121
     - 34.962
     - 34.9551

Netlist of the core in this run: schematic.

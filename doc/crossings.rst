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
     - 1.1141
     - -8.14026 missed
     - -3.18974
     - 4.48661
     - 1.12975
     - -5.60327 missed
   * - core_dc
     - g2_cancellation (dB)
     - -12.42
     - -11.98
     - -10.6
     - -14.55
     - -14.12
     - -8.367 missed
   * - core_dc
     - replica_share (%)
     - 1.59513
     - 1.75583
     - 1.66605
     - 1.54365
     - 1.59488
     - 1.70864
   * - headroom
     - bias_headroom (mV)
     - 118.662
     - 126.073
     - 115.131
     - 163.525
     - 183.807
     - 159.559
   * - isolation
     - isolation (dB)
     - 35.8224
     - 34.0622
     - 34.5008
     - 37.4082
     - 35.8329
     - 34.3598
   * - noise
     - bound_nf_high pair_pre_layout=1.25 (dB)
     - 2.76829
     - 3.80191
     - 3.86297
     - 2.71542
     - 2.72568
     - 3.83551
   * - noise
     - nf (dB)
     - 2.73723
     - 3.75457
     - 3.81942
     - 2.68243
     - 2.69024
     - 3.79169
   * - servo_loop
     - servo_crossover (MHz)
     - 0.808641
     - 0.79481
     - 0.609114
     - 1.28472
     - 0.981816
     - 0.630774
   * - servo_loop
     - servo_gain_margin (dB)
     - 28.3924
     - 33.0496
     - 36.5657
     - 22.6245
     - 27.8269
     - 34.1849
   * - servo_loop
     - servo_phase_margin (deg)
     - 69.5388
     - 68.5473
     - 73.3919
     - 58.2472
     - 66.4492
     - 72.0715
   * - servo_loop
     - servo_poles
     - 14.871
     - 21.0363
     - 27.8926
     - 9.103
     - 14.3287
     - 22.2286
   * - sparam
     - bound_k_low pair_pre_layout=0.75
     - 0.998796 missed
     - 1.04812
     - 1.05336
     - 0.98373 missed
     - 1.02425
     - 1.03324
   * - sparam
     - bound_s11_low pair_pre_layout=0.75 (dB)
     - -7.91794
     - -8.40633
     - -7.80047
     - -8.52792
     - -9.34291
     - -8.3228
   * - sparam
     - bound_s21_high pair_pre_layout=1.25 (dB)
     - 8.92173
     - 7.79533 missed
     - 7.40466 missed
     - 9.23058
     - 8.7641
     - 8.10917 missed
   * - sparam
     - bypass_delta bypass=1
     - 0.818972
     - 0.802043
     - 0.799982
     - 0.835558
     - 0.816773
     - 0.806011
   * - sparam
     - bypass_k bypass=1
     - 1.4597
     - 1.45551
     - 1.49802
     - 1.29214
     - 1.41173
     - 1.49598
   * - sparam
     - bypass_s11 bypass=1 (dB)
     - -7.43352
     - -8.4063
     - -8.63866
     - -6.68403 missed
     - -8.46363
     - -8.91562
   * - sparam
     - bypass_s21_high bypass=1 (dB)
     - -5.68189
     - -5.37731
     - -5.61827
     - -4.7824
     - -5.31402
     - -5.70497
   * - sparam
     - bypass_s21_low bypass=1 (dB)
     - -6.30641
     - -6.32732
     - -6.51972
     - -5.83152
     - -6.0638
     - -6.44953
   * - sparam
     - rollett_delta
     - 0.702417
     - 0.70249
     - 0.702491
     - 0.702409
     - 0.702441
     - 0.70246
   * - sparam
     - rollett_k
     - 1.06257
     - 1.11827
     - 1.12208
     - 1.0482
     - 1.09157
     - 1.09953
   * - sparam
     - s11 (dB)
     - -8.61242
     - -9.43376
     - -8.70603
     - -9.22943
     - -10.068
     - -9.03396
   * - sparam
     - s21 (dB)
     - 9.50314
     - 7.99781 missed
     - 7.57215 missed
     - 9.83838
     - 9.35744
     - 8.35792
   * - sparam
     - s21_ripple (dB)
     - 0.564741
     - 1.22885 missed
     - 1.40502 missed
     - 0.739962
     - 0.742065
     - 0.80235
   * - sparam
     - s21_ripple_high pair_pre_layout=1.25 (dB)
     - 0.781094
     - 1.0354
     - 1.19447
     - 0.964743
     - 0.942222
     - 0.683806
   * - startup
     - gate_range_high (mV)
     - 531.86
     - 128.908
     - 383.193
     - 155.209
     - 357.766
     - 318.305
   * - startup
     - gate_range_low (mV)
     - 127.953
     - 279.706
     - 111.353
     - 508.353
     - 235.14
     - 155.572
   * - startup
     - ota_gain (dB)
     - 37.1902
     - 34.0393
     - 35.2369
     - 37.1325
     - 36.7156
     - 35.3006
   * - startup
     - startup (us)
     - 5.23484
     - 2.37916
     - 3.69936
     - 2.20118
     - 3.32663
     - 3.63987
   * - startup
     - startup_late_reference iref_delay=5u (us)
     - 9.465
     - 7.235
     - 8.375
     - 6.665
     - 7.825
     - 8.355
   * - supply
     - supply_band (ohm)
     - 1.2264
     - 1.11244
     - 1.14968
     - 1.17489
     - 1.17803
     - 1.16555
   * - supply
     - supply_peak (ohm)
     - 4.81114
     - 5.0078
     - 5.32621
     - 4.49194
     - 4.89755
     - 4.9099
   * - twotone
     - drain_room (mV)
     - 206.87
     - 163.972
     - 155.236
     - 319.354
     - 204.731
     - 158.382
   * - twotone
     - im3_slope
     - 3.017
     - 3.018
     - 3.012
     - 3.015
     - 3.02
     - 3.013
   * - wake
     - wake (us)
     - 10.0904
     - 3.79476
     - 6.68978
     - 4.15726
     - 6.315
     - 5.81103
   * - zin
     - gate_gain
     - 0.815665
     - 0.862887
     - 0.895629
     - 0.771259
     - 0.799988
     - 0.874053
   * - zin
     - gate_real_part (ohm)
     - 18.7869
     - 17.2702
     - 17.3814
     - 18.8961
     - 18.3897
     - 17.8245
   * - zin
     - load_seen_by_drain (ohm)
     - 22.8833
     - 26.9357
     - 26.9357
     - 22.8833
     - 24.4641
     - 24.4611

The core in this run: lna_core, extracted by the project. The bypass path in
this run: from its schematic. The input and output networks are simulated from
their schematics. The run is older than the drawn bypass path that
signoff/penrix.toml now simulates and than the networks' retune for it, and was
not repeated.

Rows missed at a crossing:

- core_dc core_ratio at ff_hot_low: -8.14026
- core_dc core_ratio at fs_hot: -5.60327
- core_dc g2_cancellation at fs_hot: -8.367
- sparam bound_k_low pair_pre_layout=0.75 at ss_cold: 0.998796
- sparam bound_k_low pair_pre_layout=0.75 at ff_wcs: 0.98373
- sparam bound_s21_high pair_pre_layout=1.25 at ff_hot_low: 7.79533
- sparam bound_s21_high pair_pre_layout=1.25 at ss_bcs: 7.40466
- sparam bound_s21_high pair_pre_layout=1.25 at fs_hot: 8.10917
- sparam bypass_s11 bypass=1 at ff_wcs: -6.68403
- sparam s21 at ff_hot_low: 7.99781
- sparam s21 at ss_bcs: 7.57215
- sparam s21_ripple at ff_hot_low: 1.22885
- sparam s21_ripple at ss_bcs: 1.40502

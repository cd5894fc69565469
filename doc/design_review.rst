Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
failing case. The table keeps the failing case, its severity, the fix taken
into the plan, and the bench or test that covers it. The last column says
whether that covering run exists in the project now or is still to come; a
run still to come is also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR1
     - Three non-dominant poles at 4 times the crossover give 51 deg and
       11 dB, and at fs cold the OTA gm rises with iref fixed. Cc ties gp
       to gn, which returns to ground only through its feed, so above a few
       MHz Mn follows gp and the loop gain rises about 2.35 times.
     - serious
     - Crossover of 0.5 to 2 MHz computed with the lift
       gm_p + gm_n Cc / (Cc + C_gn), the lift's corners a decade away, every
       non-dominant pole at least 6 times the crossover.
     - servo_loop, loop broken at the OTA output ahead of the gp feed with
       Cc, the gn feed and both networks in place. Prints the margins, the
       crossover and the pole proxies. Runs at every corner in CI. The
       crossings outside CI are in doc/crossings.rst (make crossings).
   * - DR2
     - At fs, -40 C, 1.08 V Mp's gate must sit near 0.2 V, below the tail
       node of an NMOS-input OTA, so the OTA rails and Mp starves.
     - serious
     - PMOS-input OTA with NMOS mirror load, dividers to vss, common mode
       at 0.4 vdd.
     - startup prints the margins between Mp's gate and the OTA's output
       limits, at every corner in CI, and function runs at fs and ff.
   * - DR3
     - At -25 dBm per tone with a 100 to 150 ohm drain load the two-tone
       drain swing uses most of the margin above Vdsat at ss, which a model
       with only gate-voltage terms cannot see.
     - serious
     - Drain load of about 60 ohm, tones at -30 and -36 dBm with the slope
       checked, model with drain-voltage and cross terms.
     - twotone at both levels prints iip3_dbm and im3_slope at every
       corner, and its 20 mismatch samples at tt record -30 dBm alone.
       core_dc fits the drain and cross terms, the model bench
       carries them at every corner, and make sweeps runs the agreement
       check at ss and sf (doc/sweeps.rst).
   * - DR4
     - Only Mn sits on Ls, so the gates differ in phase and only the
       difference-frequency product cancels. A sweep of both gates together
       gives summed coefficients only.
     - serious
     - core_dc sweeps each device alone with the other gate held, Mn read
       at sn and Mp at its own supply feed, and prints per-device g1, g2,
       g3 and the pair's net g2 at the difference frequency.
     - core_dc at every corner in CI, and unit tests of the fit with
       unequal per-device coefficients in both orders. The agreement bench
       at tt in CI prints the model's and the transistors' second-order
       products at 200 MHz and 8 GHz and their differences.
   * - DR5
     - The AC bench of the core contains Cp and Cc, which also sit outside
       the model, so they would count twice and move the input resonance.
     - serious
     - Subtract the admittance of Cp and Cc at that corner before fitting.
     - core_ac measures Cp and Cc alone at the same corner and the fit
       takes them out. The agreement bench at tt in CI holds S21 and S11 of
       the model with its outside parts within 0.3 dB of the extracted
       amplifier at 3.1, 4 and 4.85 GHz (own rows model_s21 and
       model_s11).
   * - DR6
     - With Ls sized from gm_n Ls / Ct the real part of Z(gn) is negative
       from 1 to 2.6 GHz, because Mp's Cgs through Cc and the Miller Cgd
       load gn outside the Ls branch.
     - serious
     - Lin and Cin as a shunt resonator with a separate DC block, match
       designed from the full gate admittance, larger Ls.
     - zin prints Z(gn) from 1 to 6 GHz with the output network attached,
       sparam prints S11 and k_min with dense points from 0.5 to 3 GHz, at
       every corner in CI.
   * - DR7
     - The gain, noise and IIP3 budgets used different values of x and of
       the drain load.
     - serious
     - x of about 0.65 held by the noise row, gain set by a drain load of
       about 60 ohm.
     - zin prints x at 4 GHz and noise prints NF, at every corner in CI.
   * - DR8
     - A failed operating point silently becomes a transient one, and the
       benches print figures about the wrong bias.
     - serious
     - Every deck measures the drain against vdd/2 and the OTA output
       against both rails and prints its figures only when both are in
       range. KLU is never used.
     - Every deck carries the guard. A planted fault ties the OTA output to
       a rail and must void sparam and noise.
   * - DR9
     - Kind models has no DRC, LVS or extraction, so the drawn core would
       go unjudged.
     - serious
     - A second configuration of kind analog for lna_core.
     - signoff/penrix_core.toml of kind analog: DRC, LVS, extraction and
       core_startup in CI, with the layout fault layout_drain_via caught by
       lvs.
   * - DR10
     - 35 to 41 pF of undamped decoupling with the 1 nH feed resonates near
       0.8 GHz with a peak of about 50 ohm.
     - minor
     - Damped decoupling, vdd impedance budgeted from 0.1 to 20 GHz.
     - supply prints the vdd impedance in band and its peak from 0.1 to
       20 GHz, and sparam prints k_min, at every corner in CI.
   * - DR11
     - The static drain error with a low OTA gain exceeds the 2% start-up
       window at 1.08 V.
     - minor
     - OTA DC gain of at least 34 dB, drain error budgeted at 1% of vdd.
     - startup prints drain_error_mv at every corner, and the own row
       drain_error_mismatch holds it over 20 samples at tt in CI.
   * - DR12
     - At the default reltol, solver error sits near the IM3 level.
     - minor
     - reltol at most 1e-5, steps of at most 2 ps, whole periods, and a
       floor run.
     - twotone and the model's two-tone run with those settings. The agreement
       bench runs the model with every second- and third-order term at zero at
       tt in CI (own row model_floor, IM3 at least 30 dB under the real run).

   * - DR13
     - In Magic's finger form every RF finger is its own ng=1 device, which
       the RF model treats as an edge finger. K times abs(S21) at K's
       minimum falls to about 2.4, so 8 dB and K above 1 cannot hold
       together at ss.
     - serious
     - The pair is designed in its drawn ng form. The rows on extracted
       transistors run on the project's own extraction, Magic's netlist
       with the RF fingers merged back into Mn and Mp, and Magic's finger
       form is run once beside it and recorded.
     - sparam and noise at every corner on the project's extraction in CI,
       and the recorded run of Magic's finger form in
       doc/design_notes.rst.
   * - DR14
     - The two-tone swing follows the load seen by the drain after the
       output match, which the plan did not bound.
     - serious
     - Load seen by the drain at most 120 ohm at ss and sf, and the drain's
       margin above vdsat less the two-tone peak printed as a row.
     - zin prints the load's magnitude at 4 GHz (own row load_seen_by_drain)
       and twotone prints drain_room_m30_mv (own row drain_room, at least
       100 mV), at every corner in CI.
   * - DR15
     - More core current lowers the OTA output's margin at ss and pushes
       the replica's feed device into triode.
     - serious
     - vds - vdsat of every bias and servo device and the OTA output
       against both limits held at 0.1 V or more at every corner.
     - headroom (own row bias_headroom) and startup (gate_range_low and
       gate_range_high) at every corner in CI, and at the crossings.
   * - DR16
     - A replica of one 8 um Mn finger at 10:1 breaks the 10 mW row.
     - serious
     - Core current at most 6.5 mA, replica branch at most 3% of it, ratio
       error within 5% at every corner.
     - core_dc prints core_ma (own row core_current at tt),
       replica_share_pct and core_ratio_error_pct (own rows at every
       corner), and startup prints pdc_mw with every branch.
   * - DR17
     - x is already 0.79 at tt and 0.86 at ss, so raising it for gain
       costs IIP3 at ss.
     - minor
     - x held between 0.65 and 0.9 at every corner, the last gain lever.
     - zin prints x_4ghz (own row gate_gain) at every corner in CI.
   * - DR21
     - The in-device capacitance budgets did not close. K times abs(S21)
       multiplied S21 at 4.85 GHz by K at another frequency. What binds is
       K at the gain peak with less of the pair's in-cell capacitance
       against S21 at the band edge with more of it, and pre_layout moves
       the charge channel length as well as the overlap.
     - serious
     - Ripple at most 1.2 dB at pre_layout 1 and 1.25, S21 at least 8.2 dB
       at 1.25, K times abs(S21) taken at K's own frequency, and the bound
       recorded as the pair's Cgg and Cgd in fF.
     - sparam and noise at pre_layout 0.75 and 1.25 at every corner in CI
       (own rows bound_k_low, bound_s11_low, bound_s21_high, bound_nf_high,
       s21_ripple and s21_ripple_high), and sparam prints k_s21_product and the pair's
       capacitance at each value (doc/design_notes.rst).

The gain-step bypass and its sequencer are covered by the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - DR18
     - An off series switch of 20 to 60 fF from rfin to rfout adds to the
       amplifier's S12 and cuts K by 25 to 50% at ss with less of the
       pair's in-cell capacitance. Both paths on at once can oscillate.
     - serious
     - Series-shunt switches in bypass_switch, the midpoint shunt on in
       amplify, each series switch with its own gate feed.
     - Every amplify row of sparam, noise, twotone and function runs with
       bypass_switch attached and off, at every corner in CI. Own row
       isolation (isolation bench, 1 to 10 GHz) at every corner. Own rows
       mode_overlap and mode_overlap_50mhz (mode_switch bench, the routed
       sequencer acting through d_cosim) at every corner at 20 MHz and at
       tt at 50 MHz, and the seq_bench and seq_bench_gate checks of the
       order of every transition.
   * - DR19
     - In bypass at +3 dBm the Cdc-L1-gn branch rings near 6 GHz, gn swings
       0.6 to 1.0 V about 0 V and the off pair conducts on the peaks.
     - serious
     - An NMOS clamp from gn to vss, on while core_en is low, with Cp cut
       by about its off capacitance.
     - bypass prints the off pair's peak vgs and vsg against their
       thresholds at +3 dBm, own rows off_pair_vgs and off_pair_vsg at
       every corner in CI.
   * - DR20
     - A fixed settle count lasts 4.2 us at 50 MHz if sized for 20 MHz and
       34 us at 20 MHz if sized for 50 MHz, and the wake from power-down
       (about 10 us) is slower than the cold start-up.
     - serious
     - The settle is 16 us, counted in microseconds from a prescaler that
       divides the clock by the receiver's clk_mhz setting: 1.59 times the
       worst wake (10.09 us, slow-cold crossing) and within 20 us. Reset
       leaves ready low until a full settle has passed.
     - mode_switch prints the wake and the settle over it (own rows
       mode_settle_over_wake, mode_return_time, mode_drain_error,
       mode_reset_settle and mode_reset_drain_error) at every corner at
       20 MHz and at tt at 50 MHz. seq_bench and seq_bench_gate at 20 and
       50 MHz (own rows seq_settle_20mhz, seq_settle_50mhz,
       seq_return_20mhz, seq_return_50mhz), and the planted fault
       seq_settle_clock.
   * - DR22
     - The mode-switch bench with a carrier costs about 5 x 10^4 CPU s at
       five corners.
     - serious
     - In CI the transitions run without a carrier, with 20 ns tone windows.
       ``make mode_switch_carrier`` runs the deck at tt with the tone on
       through one of its three phases in each run, on a core each.
     - mode_switch at every corner in CI. ``make mode_switch_carrier`` at
       commit 25c575e: five runs (three phases at 20 MHz, the two switching
       phases at 50 MHz) in 2 h 19 min on five cores, every figure inside
       the CI rows' limits (doc/design_notes.rst, the runs with the carrier
       on). A single run with the tone on throughout is not made.
   * - DR23
     - The bound's S21 row was to fall from 8.2 to 8.0 dB with the path
       attached, an easing of a row that the release met.
     - serious
     - Every row keeps its limit with the path attached and off. The
       networks absorb the path's off capacitance.
     - Every row of the release in CI with the path attached, at its
       present limit, and make crossings rerun (doc/crossings.rst).
   * - DR24
     - With the pair off nothing sets out, and Cout steps rfout's swing up
       onto it, so a junction of the off pair forward-biases.
     - serious
     - An NMOS drain switch from out to vss, on while core_en is low.
     - bypass prints out's, gn's and sn's excursion beyond the rails at
       +3 dBm, own row off_pair_junction at every corner in CI.
   * - DR25
     - signoff's extraction writes pre_layout=0 on every MOS device, which
       drops the kit's in-cell overlap and fringe estimate that Magic does
       not give back, so the off switches would look smaller than drawn:
       better isolation and less loading of rfin and rfout.
     - serious
     - bypass_switch is drawn (layout/bypass_switch.py), and
       penrix/merge_switch.py merges each switch's fingers from Magic's
       netlist into one device with pre_layout=1, as the merged pair keeps
       it. signoff/penrix.toml simulates that extraction
       (build/extracted/bypass_switch_merged.spice) in every bench of both
       modes.
     - Every sparam, isolation, bypass and wake row at every corner in CI on
       that extraction. ``make switch_pre_layout_0`` records the bypass S21
       and S11 and the isolation at pre_layout=0 (doc/design_notes.rst, the
       drawn bypass path). tests/test_merge_switch.py.
   * - DR26
     - The amplifier's own Q-10 networks load both ports with loss in
       bypass, and a plain series-shunt path missed the bypass S21 at
       3.1 GHz at every corner.
     - serious
     - The drain switch turns rfout into a Cout-L2 tank, the gn clamp
       holds the input branch, and both networks and the path were tuned
       for both modes.
     - Own rows bypass_s21_low, bypass_s21_high and bypass_s11 (sparam at
       bypass=1) at every corner in CI. The split of the bypass loss at
       3.1, 4 and 4.85 GHz is in doc/design_notes.rst.
   * - DR27
     - A -6 dB bypass floor needed a 5 ohm clamp and 400 um switches, which
       left the bound's S21 row under its limit.
     - serious
     - The bypass S21 floor is -7 dB, with -6 dB as the design target.
     - Own row bypass_s21_low at every corner in CI, and the pair of runs
       with and without the path at tt in doc/design_notes.rst.
   * - DR28
     - An off path 20 dB under the amplifier's S12 at 20 GHz needs a shunt
       switch of about 3 mm, which breaks the bypass match.
     - minor
     - The isolation ratio is taken from 1 to 10 GHz, both figures from one
       deck. From 0.1 to 20 GHz K, delta and the bound rows with the path
       attached are the gate.
     - Own row isolation at every corner in CI.
   * - DR29
     - The bypass benches add about 30 CPU minutes to a sign-off that had
       10 to spare.
     - serious
     - The bypass transients of a corner share one deck, start-up and the
       transistor two-tone are shorter, and the README gives a per-bench
       CPU table from the clean-clone run.
     - The clean-clone .ci/run, which prints its wall and CPU time and the
       table (scripts/bench_cpu.py), against 25 minutes and 150 CPU
       minutes with the sequencer (README, CI time).
   * - DR30
     - One two-tone level leaves the slope check without its second level,
       and the model's floor run has no model of the bypass.
     - minor
     - The bypass two-tone at two levels, and its floor from the same deck
       with the switches, the clamp and the drain switch as linear
       resistors and capacitors at their operating point.
     - Own rows bypass_im3_slope and bypass_floor at every corner in CI.
       Own rows mode_bypass_gain, mode_bypass_gain_later and
       mode_bypass_drift from two windows of the mode_switch deck, at
       every corner at 20 MHz and at tt at 50 MHz.

Second review
-------------

A second reading of the plan found three more cases. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R2.1
     - The rows that the specification sets on extracted transistors would
       only be judged on the schematic core, because the configuration that
       extracts holds one row on lna_core alone. Extra wiring capacitance at
       gn and out could then cost S11 with every check green.
     - serious
     - The binding rows stay in signoff/penrix.toml, where the locked limits
       put them. lna_core is a cell there with its layout and extraction,
       so every row runs on the extracted lna_core inside penrix_lna with
       its coils. signoff/penrix_core.toml signs off the drawn core alone
       (DRC, LVS, extraction and the locked row core_startup).
     - Every bench of signoff/penrix.toml at every corner in CI, on the
       extracted core.
   * - R2.2
     - With gp buried behind the OTA and its feed, the model could not be
       fitted from the extracted core, and removing Cc's series admittance
       from the gn port alone gives a negative capacitance.
     - serious
     - gp is a port of lna_core, to be labelled in the layout. The model is
       to be fitted from the two-port admittance at gn and gp about the
       closed-loop operating point of the same corner or sample.
     - core_ac holds gn, sn, gp, out and vdd as ports about the closed-loop
       operating point, and the model bench fits the five-port admittance at
       every corner and mismatch sample in CI.
   * - R2.3
     - With tones at 3.9 and 4.1 GHz the record repeats every 10 ns, not
       every 5 ns, so a window of whole 5 ns periods puts every line between
       bins and the leakage swamps IM3.
     - serious
     - The extractor takes its window as a whole number of periods of the
       tones' greatest common divisor (10 ns here).
     - Unit tests of the extractor. The model and agreement commands use the
       same extractor.
   * - R2.4
     - The plan's output network (Ld with a bypass, Cout, L2) leaves the
       core's Rollett K below 1 in band, because the pair's feedback
       capacitance of about 130 fF limits the stable gain to about 13 dB.
     - serious
     - An rppd of about 570 ohm across Ld damps the drain. S21 falls from
       the planned 11 dB to about 9 dB at tt, which leaves thin margin on
       the 8 dB row at ss and sf.
     - sparam prints k_min and delta_max with dense points from 0.5 to
       3 GHz, at every corner in CI, and noise checks that the damping
       resistor makes noise.

Review of the first circuit
---------------------------

A review of the first circuit as built found the cases below. Each is fixed
in the design or its benches, and each has its covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R3.1
     - The pair ran on the kit's plain MOS model, with no gate resistance,
       non-quasi-static charge or substrate network. On the RF model the
       same sizes gave 6.53 dB of S21 at tt and 6.12 dB at ss.
     - serious
     - Mn and Mp are the kit's RF devices in their drawn ng form, and the
       amplifier was retuned (doc/design_notes.rst, three attempts).
     - sparam and noise at every corner in CI, on the RF model.
   * - R3.2
     - core_dc swept a second copy of the core with its own mismatch, so a
       mismatch fit described other devices than the amplifier's.
     - serious
     - core_dc holds the amplifier's own nodes for the sweeps.
     - core_dc prints Mp's current in the closed loop and in the held
       state and fails when they differ by more than 0.5%, in the 20
       mismatch samples of the own rows on core_dc in CI.
   * - R3.3
     - The OTA output sat 91.8 mV above its low limit at ss, the tail had
       77 mV of vds - vdsat, and the range was judged at fs and ff only.
     - serious
     - Wider and longer OTA load (7.4/12) and input pair (15/3), Mp widened
       with its current, and both range rows at every corner.
     - startup (gate_range_low, gate_range_high) and headroom at every
       corner in CI, and at the crossings.
   * - R3.4
     - The PMOS mirror device that fed the replica had 46 mV of
       vds - vdsat at ss.
     - serious
     - The replica takes iref itself, so that device is gone.
     - headroom prints vds - vdsat of every bias and servo device, with the
       own row bias_headroom (at least 100 mV) at every corner in CI.
   * - R3.5
     - The record reader accepted a record cut in the middle of a number.
     - serious
     - A record that does not end in a newline, or whose last line is
       shorter than the others, fails.
     - tests/test_records.py, on a cut copy of tests/cases/
       tone_4ghz_m10dbm.txt.
   * - R3.6
     - The planted faults were caught only by the operating-point guard,
       the noise fault barely moved NF, and a fault's description claimed
       more than the run showed.
     - serious
     - startup prints the run's length as settle_us when the drain never
       settles, the noise fault is a decimal slip in Cdc that moves NF by
       itself, and each patch says what it does.
     - The faults servo_inputs_swapped (startup, swapped in the schematic
       and the layout alike, so that the extraction still matches),
       shunt_coil_on_drain (voids sparam, s21) and cdc_decimal_slip (nf) in
       signoff/penrix.toml, all caught in CI.
   * - R3.7
     - The two-tone extractor had no settling check.
     - minor
     - The tone lines of the first and last period must agree within
       0.1 dB.
     - tests/test_iip3.py, with a record that is still settling.
   * - R3.8
     - The twotone post script picks the worse IM3 side, but no test gave
       it unequal sides in both orders.
     - minor
     - None needed in the code.
     - tests/test_iip3.py, a stronger product on each side in turn.
   * - R3.9
     - core_dc's check of its gate count was untested, and it counted
       points, not distinct gate values.
     - minor
     - The fit fails with fewer distinct gate or drain values than its
       order needs.
     - tests/test_core_dc.py.
   * - R3.10
     - A purely linear record returned an intercept of 77 to 114 dBm.
     - minor
     - The extractor fails when an IM3 line stands less than 20 dB above
       the spectrum's floor.
     - tests/test_iip3.py, written and unwritten linear records.
   * - R3.11
     - Cdc (73 um square) was 8.005 pF, over the cmim PCell's 8 pF.
     - minor
     - Cdc is 72.5 um square (7.9 pF).
     - The netlist of input_match.
   * - R3.12
     - Rfeed1 was a straight rppd of 369.5 um, longer than the core.
     - minor
     - Rfeed1 is bent five times, with the PCell's l in the schematic.
     - LVS of lna_core in signoff/penrix_core.toml compares its w and l.
   * - R3.13
     - iref ramped together with vdd, so a late reference was never tried.
     - minor
     - A start-up case with iref 5 us after the supply.
     - Own row startup_late_reference at every corner in CI.
   * - R3.14
     - sparam and noise returned the reference to vdd, startup and
       servo_loop to ground.
     - minor
     - Every bench returns iref to vdd, and supply power counts it there.
     - Every deck in benches/.
   * - R3.15
     - IIP3 was not said to be referred to the available source power per
       tone.
     - minor
     - Said in the README, where the figure is given.
     - README.

Review of the release
---------------------

A review of the release found that its rows held only while the kit's
estimate of the pair's in-cell capacitance was within about 25% of the
truth, with the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R4.1
     - With the pair's pre_layout at 0.75, K fell to 0.999 at ss. At 1.25,
       S21 fell to 7.64 dB at ss and 7.95 dB at tt.
     - serious
     - The pair in fewer, wider fingers (Mn 5 of 13.2 um, Mp 12 of
       13.4 um), whose gate resistance damps the gain peak, Mp narrowed to
       160.8 um, and both networks retuned with their resonances apart
       (doc/design_notes.rst, the bound).
     - Own rows bound_k_low and bound_s11_low at pre_layout 0.75 and
       bound_s21_high and bound_nf_high at 1.25, at every corner in CI.
   * - R4.2
     - No circuit fault moved a figure of the model. model_tone_level_slip
       is a slip in the model bench's own source.
     - serious
     - A replica width slip in the bias (mrep_width_slip, in the schematic
       and the layout alike), which fails core_ratio by its figure and
       moves model.iip3_dbm.
     - The [[fault]] entry in signoff/penrix.toml, and one run of the model
       bench at tt with the patch applied to a copy (doc/design_notes.rst).
   * - R4.3
     - Cc and Cp were written in rf_pair, in core_ac's probes and in the
       model's subcircuit, and nothing checked that they agree.
     - serious
     - A test reads the three and fails when a copy differs from rf_pair.
     - tests/test_bench_copies.py, including a copy of rf_pair with Cc
       changed, which must fail on both copies.
   * - R4.4
     - S21 fell by 1.7 dB (ss) to 2.0 dB (tt) from its peak to 4.85 GHz.
     - minor
     - The input and output resonances placed apart.
     - Own rows s21_ripple (pre_layout 1) and s21_ripple_high (1.25), at
       every corner in CI.
   * - R4.5
     - The drawn core had no LEF abstract.
     - minor
     - layout/lna_core_lef.py writes build/lef/lna_core.lef from the GDS
       (make lef).
     - The lef check of signoff/penrix_core.toml, and tests/test_lef.py.
   * - R4.6
     - Mrep's mismatch sets much of the core current's spread, over the
       plan's 6.5 mA in 11 of 20 samples.
     - minor
     - The spread and the supply power at the sample with the highest
       current are given in the datasheet.
     - Own row power_mismatch (supply power of each of 20 samples at most
       10 mW) in CI.
   * - R4.7
     - The README said that every row was met without naming the in-device
       capacitance on which that rests.
     - minor
     - The README and the datasheet name it, with the bound rows and the
       pre_layout=0 and Magic finger-form records.
     - README and doc/datasheet.rst.
   * - R4.8
     - The two-tone plot recomputed the intercepts with its own formula and
       quoted +4.25 and +4.21 dBm against the benches' +4.38 and
       +4.34 dBm.
     - minor
     - The plot quotes the model and twotone benches' iip3_dbm at tt and
       draws its lines to those intercepts.
     - tests/test_plots.py.
   * - R4.9
     - CI took 255 CPU minutes against a 30-minute aim, about 200 of them
       in the 25 transistor two-tones.
     - minor
     - The 20 mismatch samples of the transistor two-tone record -30 dBm
       alone, because the slope row is judged at every corner on the
       nominal runs. Every two-tone settles one 10 ns period and records
       two, at a 1.25 ps step, which moved no figure by more than 0.013 dB
       (doc/design_notes.rst, two-tone run time).
     - The clean-clone .ci/run, with its wall time in the README.

Review of the release for the bypass
------------------------------------

A review of the release, made before the gain-step bypass was built, found
the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R5.1
     - A clean-clone CI took 25 min 11 s and 167 CPU minutes on a slower
       machine, half of the sign-off's CPU time in the 25 transistor
       two-tones and a quarter in the 30 start-up transients, before the
       bypass adds its benches.
     - serious
     - .ci/run prints its wall and CPU time. Start-up runs 24 us instead of
       31 us, which keeps its fail-safe above the 20 us rows. Every
       transistor two-tone settles 5 ns instead of 10 ns and still records
       two periods, and the function bench settles 8 ns instead of 20 ns.
       The bypass transients of a corner share one deck, two amplifiers and
       a linear stand-in in one transient. No row left CI.
     - The clean-clone .ci/run, with its wall and CPU time and the
       per-bench table of scripts/bench_cpu.py in the README: 19.8 min and
       111.1 CPU minutes at commit fc9f43d on 8 cores.
   * - R5.2
     - The bypass path loads both ports where the bound rows have the least
       room (K 1.013 at 0.75, S21 8.29 dB at 1.25, ss).
     - serious
     - Every row keeps its limit with the path attached and off. The
       switches were cut to 193.5 um (series) and 104 um (shunt), and the
       networks, Cp and the path were searched together on the extracted
       core (doc/design_notes.rst, gain-step bypass).
     - Every row of the release in CI with the path attached, and make
       crossings rerun (doc/crossings.rst).
   * - R5.3
     - With the pair off, the shared drain floats in bypass, and Cout steps
       rfout's swing up onto it.
     - serious
     - The drain switch holds out at vss while core_en is low.
     - bypass prints out's, gn's and sn's peak excursion beyond the rails
       and the pair's peak vgs and vsg at +3 dBm, own rows
       off_pair_junction, off_pair_vgs and off_pair_vsg at every corner.
   * - R5.4
     - NF rose by 0.30 dB at tt and 0.44 dB at the worst corner over the
       release before, while the design notes gave the wider fingers
       0.02 dB.
     - minor
     - The noise bench writes each source's contribution at 4 GHz, and
       penrix/noise_shares.py prints the shares of the pair's gate
       resistance and channel, Rd, the coils and the bypass path. The
       budget lists them at tt and the worst corner. The design note says
       what its 0.02 dB compared.
     - noise at every corner in CI (its post log), make budget
       (doc/error_budget.rst), tests/test_noise_shares.py and
       tests/test_budget.py.
   * - R5.5
     - The IIP3 budget gave the drain terms 4.41 dB at tt, more than the
       pair's second-order products, so the output match's load sets the
       linearity more than the core's cubic does.
     - minor
     - The trade of IIP3 and S21 against the load seen by the drain is
       recorded for two lower loads and one higher.
     - Three runs of the model bench at tt, in doc/design_notes.rst.
   * - R5.6
     - The amplifier's rows ran on the schematic bypass path with estimated
       wire loads, and the drawn path's extraction by signoff would carry
       pre_layout=0 on its switches (DR25).
     - serious
     - bypass_switch is drawn by its own script, with its own configuration
       of kind analog (signoff/bypass_switch.toml: DRC, LVS, extraction, LEF
       and the row switch_loss on the block alone) and a layout fault. The
       amplifier's rows run on the project's merge of its extraction, which
       keeps pre_layout=1 on the three switches, and its wire loads are gone.
     - signoff/bypass_switch.toml (row switch_loss at every corner, fault
       switch_drain_via caught by lvs) and every row of signoff/penrix.toml
       on that extraction in the clean-clone .ci/run; the record at
       pre_layout=0 in doc/design_notes.rst.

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
       crossings outside CI are still to come.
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
       corner. core_dc already fits drain and cross terms. The model and
       the agreement runs at ss and sf are still to come.
   * - DR4
     - Only Mn sits on Ls, so the gates differ in phase and only the
       difference-frequency product cancels. A sweep of both gates together
       gives summed coefficients only.
     - serious
     - core_dc sweeps each device alone with the other gate held, Mn read
       at sn and Mp at its own supply feed, and prints per-device g1, g2,
       g3 and the pair's net g2 at the difference frequency.
     - core_dc at every corner in CI, and unit tests of the fit with
       unequal per-device coefficients in both orders. The comparison of
       model and transistors for IM2 and HD2 is still to come.
   * - DR5
     - The AC bench of the core contains Cp and Cc, which also sit outside
       the model, so they would count twice and move the input resonance.
     - serious
     - Subtract the admittance of Cp and Cc at that corner before fitting.
     - Still to come with the model (S11 and S21 of the model within 0.3 dB
       of sparam).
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
     - Still to come with the layout.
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
     - startup prints drain_error_mv at every corner. The 20-sample
       mismatch run is still to come.
   * - DR12
     - At the default reltol, solver error sits near the IM3 level.
     - minor
     - reltol at most 1e-5, steps of at most 2 ps, whole periods, and a
       floor run.
     - twotone runs with those settings. The floor run on the model is
       still to come.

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
     - The configuration of the drawn core simulates the extracted lna_core
       inside penrix_lna with its coils, and holds there every row that the
       specification sets on extracted transistors, the model's IIP3,
       mismatch and agreement included.
     - Still to come with the layout, listed in signoff/pending.
   * - R2.2
     - With gp buried behind the OTA and its feed, the model could not be
       fitted from the extracted core, and removing Cc's series admittance
       from the gn port alone gives a negative capacitance.
     - serious
     - gp is a port of lna_core, to be labelled in the layout. The model is
       to be fitted from the two-port admittance at gn and gp about the
       closed-loop operating point of the same corner or sample.
     - core_dc already holds gp through that port. The two-port fit is
       still to come with the model.
   * - R2.3
     - With tones at 3.9 and 4.1 GHz the record repeats every 10 ns, not
       every 5 ns, so a window of whole 5 ns periods puts every line between
       bins and the leakage swamps IM3.
     - serious
     - The extractor takes its window as a whole number of periods of the
       tones' greatest common divisor (10 ns here).
     - Unit tests of the extractor. The model and agreement commands,
       still to come, will use the same extractor.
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

Design notes
============

Each entry records a design failure met while building Penrix, with its
cause and the fix. Figures are from the schematic with the estimated wire
loads unless stated, and name the run that made them.

RF pair on the RF model
-----------------------

Plain MOS model on the pair
  The first circuit simulated Mn and Mp with the kit's plain MOS model
  (rfmode=0), which has no gate resistance, no non-quasi-static charge and
  no substrate network. The same sizes on the RF model (rfmode=1) gave
  6.53 dB of S21 at tt and 6.12 dB at ss, and NF of 3.54 and 4.09 dB. Mn and
  Mp are now the kit's RF devices (the sg13_lv_rf_nmos and sg13_lv_rf_pmos
  symbols, rfnmos and rfpmos in the layout), simulated in their drawn ng
  form, and the amplifier was retuned on them.

Retune targets
  The design targets for the retune, on the RF model with the estimated wire
  loads, are S21 of at least 8.8 dB and S11 of at most -8 dB over the band at
  every corner, Rollett K of at least 1.05 from 0.1 to 20 GHz, NF of at most
  4.3 dB, a transistor two-tone IIP3 of at least 0 dBm at every corner and at
  most 9.0 mW of supply power at tt. They are the project's targets, not
  locked rows.

Retune attempts
  Each attempt was a coordinate search over the widths of Mn and Mp, Cc and
  Cp, the input and output networks and the replica width, judged at all
  five corners on the sparam and noise benches and at seven corners (the
  five and two crossings, ss cold and ff hot at 1.08 V) on the bias and servo
  headroom. Every attempt held the core current at 6.4 mA or less at tt, the
  core ratio error within 4%, x between 0.66 and 0.88 and the headroom of
  every non-diode bias and servo device above 100 mV.

  1. Mn and Mp as one RF cell each, 6.6 um and 8 um fingers, K held at 1.06.
     Best 8.19 dB of S21 at sf, K 1.097 at ss, NF 3.69 dB at sf, S11
     -8.44 dB at ss. It fell short because the OTA output's low limit at ss
     forces Mp to 193 um, so that its gate sits at 0.29 V, and because x fell
     to 0.64 at ff.
  2. Mp split into two RF cells of 12 fingers, which halves its fixed gate
     resistance. Best 7.78 dB at sf with K 1.063 at ss and NF 3.41 dB. The
     lower gate loss lowered K, and the search gave the gain back for
     stability.
  3. From attempt 1 with K held at 1.05, x at 0.66 or more, and the OTA load
     allowed wider (7.4/8, then 7.4/12). Best 8.52 dB at sf and 8.54 dB at
     ss, K 1.057 at ss, NF 3.61 dB at sf, S11 -8.42 dB at ss. This design was
     kept.

  The S21 target of 8.8 dB at every corner is missed by 0.28 dB. The limit is
  the band's top edge: at sf S21 peaks at 10.2 dB near 3.4 GHz and falls to
  8.5 dB at 4.85 GHz, because the drain's capacitance (Cgd and the junctions
  of both 8 um RF devices) with the output network sets a single-pole roll
  off that a lossless match cannot flatten without Q that K cannot spare. At
  K's minimum, K times abs(S21) is 3.29 at ss, above the 2.9 of the plan, so
  stability does not bind there. Current would help, but the core sits at
  6.3 mA against the 6.5 mA cap, and a narrower Mp would lift the gain but
  pull its gate under the OTA's low limit at ss. Every other target is met
  (sparam, noise, twotone and startup at every corner, from the wire-load
  record below).

Wire loads raised 1.3 times
  One run of every bench with each estimated wire load raised 1.3 times moved
  the worst S21 from 8.52 to 8.41 dB (sf), S11 from -8.42 to -8.63 dB (ss),
  K from 1.057 to 1.067 (ss), NF from 3.61 to 3.58 dB (sf) and the worst
  transistor IIP3 from +2.07 to +2.16 dBm (ss). Start-up, the servo margins
  and the bias rows moved by less than 1%.

Damping resistor
  On the plain model, K needed an rppd of about 570 ohm across Ld. The RF
  model's gate and substrate losses give K above 1.05 by themselves, so Rd
  is now 9.7 kohm and damps little. It stays in place, because the noise
  bench uses it to check that rppd resistors make noise.

Gate capacitance and x
  Cp is 37 fF and Ls 0.81 nH, and x is 0.69 at ff and 0.84 at ss, inside the
  0.65 to 0.9 window. A larger Ls lowers x and costs S21 at the band edge.

g2 balance
  With the retuned sizes the difference-frequency g2 of the pair cancels to
  -31 dB of Mn's alone at tt and to -16 dB at sf, its worst corner. The
  transistor two-tone gives IIP3 from +2.07 dBm (ss) to +6.02 dBm (ff).

Bias and servo
--------------

Mirror ratio against finger width
  A narrow replica finger carries less current per um than Mn's wide
  fingers at the same bias. In the kit model, at vgs 0.79 V and vds 0.6 V at
  tt, a 1.6 um finger carries 86.7 uA/um, a 2 um finger 89.6 uA/um and a
  6.5 um finger 107.1 uA/um, and the ratio holds within 1% at every corner.
  The first replica, fed from iref through an NMOS and a PMOS mirror, also
  took each mirror's channel-length modulation, and the core current then
  spread from -6.3% (ss) to +8.1% (ff) around iref times the ratio. The
  replica (Mrep, 1.18/0.13) now takes iref itself, the ratio is the designed
  62, and the core current lies within -1.5% and +3.7% of 6.2 mA at every
  corner. The replica branch is iref, 1.6% of the core current.

Replica feed device at the triode knee
  Mp2, the PMOS mirror device that fed the replica, had 46 mV of vds - vdsat
  at ss, because its vsd is vdd less the replica's vgs (0.83 V at ss). With
  the replica on iref that device is gone.

Replica mismatch
  The single 1.18 um replica finger dominates the core current's mismatch.
  In the 20 fixed-seed samples at tt the core current spans 5.7 to 6.9 mA
  (core_dc, scratch run of the retuned schematic). No row bounds it, and the
  transistor two-tone IIP3 of the same samples spans +3.7 to +4.2 dBm.

OTA output range against core current
  More core current lowers Mp's gate. With Mp at 130 um the OTA output sat
  14 mV above its low limit at ss, and the OTA load (Mload2) was then at the
  triode knee. Mp is 193 um, and the load is 7.4/12 in weak inversion, so
  the low limit falls and gp stays 143 mV above it at ss.

OTA gain with wide loads
  A 7.4/8 load gave only 32.95 dB of OTA gain at sf. Lengthening the load to
  12 um and the input pair to 15/3 raised it to 34.8 dB at sf and 35.3 dB at
  ss.

OTA tail headroom
  The tail device had 77 mV of vds - vdsat at ss and 60 mV at ss cold with a
  4/2 input pair. The wider 15/3 pair sits deeper in weak inversion and
  needs less vsg, so the tail keeps 108 mV at ss cold and 141 mV at ss.

Floating resistor body
  The rppd symbol's default body net ``sub!`` became a floating local net
  inside each subcircuit netlist. The operating point went singular, gmin
  and source stepping failed, and the drain moved by 3 mV. Every rppd body
  is tied to vss.

OTA output range at fast corners
  A 16/1 input pair in weak inversion left the OTA's top output limit at
  0.50 V at ff, 85 C, 1.08 V, below Mp's gate need of 0.45 V plus margin.
  The longer 15/3 pair keeps 127 mV of margin at ff.

Decoupling damping
  The MOS model has no channel resistance, so MOS decoupling shows no
  damping in simulation, and 40 pF with the 1 nH feed peaks near 50 ohm.
  100 pF of MOS capacitance behind a 2 ohm rppd damps it. The supply bench
  reads a 4.8 ohm peak at tt.

OTA slewing after the ramp
  With all of the compensation capacitance to vss, the OTA output had to
  slew from a rail after the supply ramp. Splitting Ccomp 6:4 between vss
  and vdd leaves the output near 0.4 vdd, close to its final level.

Start-up time
  The settling tail is the gn node's RC (the 220 kohm feed with Cdc). The
  feed cannot be smaller, because the Cc lift corner must stay a decade
  below the servo crossover at ss. Start-up is 4.4 us at tt and 6.9 us at
  ss, and 11.1 us at ss with the reference arriving 5 us late.

Loop break
  The servo has no series element that a bench can cut without moving the
  operating point. servo_loop injects AC current at the OTA output and at
  gp, takes Rfeed's admittance from the two runs, and computes the return
  ratio of the OTA's transadmittance with the loop closed at DC. On a copy
  with an explicit cut it agreed with a Middlebrook double injection to
  five digits.

Drawn core and extraction
-------------------------

Magic's finger form
  Magic extracts every finger of the rfnmos and rfpmos cells as its own ng=1
  device with pre_layout=0. On that netlist (one run of sparam and noise at
  every corner, with lna_core's layout key and no project extraction) S21
  is 9.99 to 10.66 dB, S11 up to -6.23 dB (ss), K only 0.81 to 0.84, and NF
  1.73 to 2.60 dB. The rows are signed off on the project's extraction
  instead (penrix/merge_rf.py), which sums each device's fingers into one
  device of ng fingers with Magic's diffusion and keeps every other device
  and every wiring capacitance.

pre_layout of the merged devices
  Merged with Magic's pre_layout=0, the pair gave 11.1 dB of S21 and K 0.85
  at tt. pre_layout=0 drops the RF cell's own overlap and fringe capacitance
  from the model: at the operating point Mn's gate capacitance falls from
  85 to 55 fF and Mp's from 223 to 117 fF, while Magic adds only a few fF
  between the gates, the drain and the source. The merged devices therefore
  keep pre_layout=1, the calibrated cell form, and Magic's wiring
  capacitance comes on top of it, which errs on the slow side.

Networks retuned on the extracted core
  The drawn core adds 2135 fF of wiring capacitance, 77 fF of it from the
  drain to vdd, and the worst S21 fell from 8.52 dB on the schematic to
  8.05 dB (sf) on the extraction. A search over the input and output
  networks alone, on the extracted core, moved Lin to 2.67 nH, Ls to
  0.745 nH, L2 to 2.88 nH, Cbyp to 39.5 um square and Rd to 9.7 kohm, and
  brought the worst S21 back to 8.22 dB.

Schematic against the extracted core
  The schematic column is the run with the estimated wire loads before the
  layout (older input and output networks), the extracted column is
  ``make signoff`` at commit 5d22f36.

  .. list-table::
     :header-rows: 1

     * - row
       - schematic tt
       - schematic worst
       - extracted tt
       - extracted worst
     * - S21 (dB)
       - 8.86
       - 8.52 (sf)
       - 8.57
       - 8.22 (sf)
     * - S11 (dB)
       - -9.52
       - -8.42 (ss)
       - -9.62
       - -8.41 (ss)
     * - NF (dB)
       - 3.12
       - 3.61 (sf)
       - 3.03
       - 3.52 (sf)
     * - K
       - 1.066
       - 1.057 (ss)
       - 1.067
       - 1.054 (ss)
     * - supply power (mW)
       - 7.72
       -
       - 7.77
       -
     * - function gain (dB)
       - 10.11
       - 9.65 (ss)
       - 9.88
       - 9.44 (ss)
     * - servo phase margin (deg)
       - 65.3
       - 56.7 (ff)
       - 64.5
       - 56.1 (ff)
     * - start-up (us)
       - 4.41
       - 6.90 (ss)
       - 4.45
       - 6.96 (ss)
     * - transistor IIP3 (dBm)
       - +3.96
       - +2.07 (ss)
       - +4.34
       - +2.44 (ss)
     * - x at 4 GHz
       - 0.756
       - 0.690 (ff)
       - 0.749
       - 0.685 (ff)
     * - OTA gain (dB)
       - 36.2
       - 34.8 (sf)
       - 36.2
       - 34.8 (sf)
     * - bias headroom (mV)
       - 229
       - 124 (fs)
       - 229
       - 124 (fs)

The pair's in-device capacitance
--------------------------------

The merged pair keeps the kit's estimate of its cell's own overlap, fringe
and gate-to-contact capacitance (pre_layout=1), which Magic's
capacitance-only extraction does not give back. The merged netlist writes
the pair's pre_layout as the parameter pair_pre_layout (1 by default, in
spice/pair_pre_layout.spice), and the bound rows set it to 0.75 and 1.25
with signoff's ``at`` key. On the release, 0.75 gave K 0.999 at ss and 1.25
gave 7.64 dB of S21 at ss and 7.95 dB at tt.

Design targets for the bound, beyond its rows, were K of at least 1.02 at
0.75 and S21 of at least 8.4 dB at 1.25 at every corner, K above 1 at 0.5
and S21 of at least 8 dB at 1.5. The attempts were searched with a
Nelder-Mead search over the twelve values of Cc, Cp and both networks, on
copies of the extracted netlist at every corner and at 0.75, 1 and 1.25,
scored on the least margin to the bound rows and on x of at most 0.9.

Attempt 1, Mp narrowed
  Mp 20 fingers of 8.04 um (160.8 um), Cc 25.7 um and Cp 5.9 um square, and
  the networks retuned with the input resonance near 4.0 GHz and the output
  one lower. Every bound row held at every corner, thinly: at ss K 1.008 at
  0.75, S11 -7.15 dB at 0.75 and S21 8.27 dB at 1.25, with x at 0.87. The
  smaller Ls left less degeneration, so the core ratio error reached +6.6%
  at ff, and a replica of 1.22 um brought it back to +3.2%, which took K at
  0.75 to 1.004 at ss. About 100 steps of the search over the networks
  moved the least margin by less than 0.01 in K or 0.05 dB, because K at
  the peak with less capacitance and S21 at the band edge with more trade
  one for one through the networks.

Attempt 2, fewer and wider fingers
  The RF model's gate resistance grows with the finger width, and the loss
  it adds at the gates damps the gain peak where K is lowest. With the same
  widths, Mn in 5 fingers of 13.16 um and Mp in 12 fingers of 13.4 um gave
  K 1.059 at 0.75 at ss against 1.004, S21 8.25 dB at 1.25 and S11
  -7.50 dB at 0.75, with NF 0.02 dB higher at 1.25 (ss, the same networks
  and Rd on copies of the extracted netlist, so the 0.02 dB is the fingers'
  own cost; the release's NF rise also holds Rd halved and the networks
  retuned, and the noise bench's shares now name each contributor). The wider fingers also
  raise the current of Mn for the same gate voltage, which the probe on
  copies of the netlist did not show: the drawn core gave 6.97 mA at tt
  (+12.4% on 62 iref), 86 mV of OTA margin and 90 mV of headroom at ss. The
  replica is now 1.37 um, which centres the ratio error between -3.4% (ss)
  and +4.1% (ff).

Attempt 3, networks retuned on the drawn core
  With the core current back at 6.26 mA at tt, the networks were searched
  again on the drawn and extracted core (Lin 1.5 nH, L1 3.14 nH, Ls
  0.516 nH, Ld 4.81 nH, L2 2.24 nH, Cc 26.2 um). Every bound row held at
  every corner, with K 1.011 at 0.75 and S21 8.31 dB at 1.25 at ss. The
  crossings then showed S21 of 7.82 dB at 3.1 GHz at ss with bcs passives,
  against 8.02 dB on the release: the low band edge is a high-pass corner
  of the series capacitors and the shunt coils, which moves up with 10%
  less capacitance, and the flatter band had used up the room there.

Attempt 4, the passive crossings in the search
  The search was run again with the binding rows (S21, S11 and K at
  pre_layout 1) at ss with bcs passives and at ff with wcs passives added
  to the five corners. The result is the design: Lin 1.57 nH, Cin 26.4 um,
  Cdc 41.6 um, L1 3.21 nH, Ls 0.508 nH, Ld 4.9 nH, Cbyp 28.9 um, Rd 37.7 um
  long (4.9 kohm), Cout 30.5 um, L2 2.18 nH, Cc 26.7 um and Cp 6.0 um
  square. Every bound row holds at every corner, and S21 at ss with bcs
  passives is 8.10 dB. Of the design targets, K at 0.75 reaches 1.013 at
  ss and 1.017 at tt (target 1.02), and S21 at 1.25 reaches 8.29 dB at ss
  and 8.33 dB at sf (target 8.4). K at 0.5 is 0.955 to 0.980 and S21 at 1.5
  is 7.75 dB at ss, so those two targets are missed. The bound rows are not
  held at the crossings: K at 0.75 is 0.989 at ff with wcs passives and S21
  at 1.25 is 7.94 dB at ss with bcs passives (doc/crossings.rst). The limit
  is still the pair's own capacitance, now stacked on the passives' spread,
  and x (0.872 at ss) is held under 0.9 for the IIP3 budget.

The figures below come from the ``make signoff`` run at commit 4861168
(0.75, 1 and 1.25) and from ``signoff sim`` of sparam and noise at the same
commit (0, 0.5, 1.5 and Magic's finger form), on the project's extraction.
Cgg and Cgd are the pair's at its operating point at 1 GHz, from copies of
Mn and Mp in the sparam deck.

.. list-table::
   :header-rows: 1

   * - pre_layout
     - S21 min (dB), worst corner
     - S11 max (dB), worst corner
     - K min, worst corner
     - ripple (dB), worst corner
     - NF (dB), ss
     - Mn Cgg / Mp Cgd (fF), tt
   * - 0
     - 8.91 (ss)
     - -5.09 (ss)
     - 0.837 (sf)
     - 1.84 (sf)
     - 3.92
     - 52.7 / 44.2
   * - 0.5
     - 8.82 (ss)
     - -6.53 (ss)
     - 0.955 (ss)
     - 1.22 (sf)
     - 3.92
     - 67.8 / 56.2
   * - 0.75
     - 8.72 (ss)
     - -7.23 (ss)
     - 1.013 (ss)
     - 0.98 (sf)
     - not run
     - 75.3 / 62.2
   * - 1
     - 8.59 (ss)
     - -7.91 (ss)
     - 1.072 (ss)
     - 0.90 (ff)
     - 3.96
     - 82.8 / 68.1
   * - 1.25
     - 8.29 (ss)
     - -8.53 (ss)
     - 1.131 (ss)
     - 1.09 (ff)
     - 4.00
     - 90.4 / 74.1
   * - 1.5
     - 7.75 (ss)
     - -9.10 (ss)
     - 1.189 (ss)
     - 1.28 (ff)
     - 4.05
     - 97.9 / 80.1

K times abs(S21), both at K's own frequency, runs from 3.05 (ss) to 3.59
(ff) at 0.75 and from 3.09 (ss) to 3.64 (ff) at 1. Magic's finger form
(``-D merged=""``, every finger its own device with pre_layout=0) gives
9.21 to 10.75 dB of S21, S11 up to -5.99 dB, K of 0.847 to 0.872 and NF of
2.09 to 3.22 dB. These two extremes are records, not rows.

Circuit fault that moves the model
  mrep_width_slip enters the replica 1.27 um wide instead of 1.37 um, in
  the schematic and the layout alike. ``signoff sim`` of core_dc on a
  patched copy at commit 4861168 gave core_ratio_error_pct of +8.6% at tt,
  +11.9% at ff and +8.0% at fs, so core_ratio fails on its figure with the
  operating point valid. ``signoff sim`` of the model bench at tt on the
  same copy gave model.iip3_dbm of +3.91 dBm, against +4.08 dBm on the
  clean design in the ``make signoff`` run above, with x at 0.800 against
  0.812.

Two layout builds at once
  With mrep_width_slip beside servo_inputs_swapped, two fault copies drew
  lna_core at the same time, and one build stopped on a missing
  /tmp/bondpad_code_pre.py. The kit's PCell library writes its preprocessed
  modules into the temp folder under fixed names and removes them after the
  import. layout/lna_core.py now imports the library with a temp folder of
  its own, and four builds at once then ran clean.

Model of the core
-----------------

Far root of the cubic
  With the transistor amplifier and the model in one deck, the operating
  point put the model's drain at -9.6 V, where the fitted cubic balances
  again. The higher-order terms of each device now level off beyond 0.35 V
  from the operating point (a tanh knee of 0.25 V), while the constant and
  linear terms stay unbounded. The fit covers 0.1 V either side, and the
  two-tone at -30 dBm moves the gate by about 30 mV, so the knee changes no
  figure.

Fit steps out of range
  At tt and sf, 8 of the 100 mismatch samples of a `signoff sim` of the
  model bench at every corner stopped with a math range error, because a
  long Levenberg-Marquardt step put a log-scaled parameter out of the range
  of exp. Such a trial now counts as worse and the damping grows. All 40
  samples at tt and sf then ran.

Body effect of Mn
  The first fit had no bulk transconductance and read 37.8 mS at sn where
  the extracted core gives 42.0 mS at tt, because Mn's bulk is vss and its
  source is sn. The model holds gmb_n (4.2 mS at tt) with its own delay.

Supply decoupling as one RC
  With the decoupling as one series RC, the model's S21 was 0.37 dB under
  the extracted amplifier's at 3.1 GHz (agreement at tt). The supply pin's
  real part was 0.71 ohm against 0.64 ohm at 3 GHz, which degenerates Mp.
  The model now has two series RC branches at vdd and a series RC from the
  drain to vss for the substrate loss, and the fit's rms error fell from
  1.1% to 0.17% of the diagonal admittances.

Contribution dropped by OpenVAF
  Mp's Cgs was written as ``I(gip, vdd) <+ cgs_p*ddt(V(gip, vdd))`` while
  its current probes ``V(vdd, gip)``. The compiled model left that
  contribution out (about 100 fF at gp), so the fit of the other parameters
  made up for it and S11 stayed 0.44 dB off. The contribution is now written
  in the probe's sense, and tests/test_model_va.py compares the compiled
  model's five-port admittance with the fit's own to 1e-6.

Noise plot names
  ``setplot noise1`` named an AC plot inside the sign-off's environment, so
  core_ac wrote the wrong vectors. The deck prints the noise plot right after
  each analysis, while it is the current plot.

Model fault
  A design slip that fails the iip3 row on its figure was searched for in
  `signoff sim` runs of the model bench: a tenfold slip of Cbyp, Cout, Ld,
  L2 (both ways), Rd, Lin, Ls and Cin, Cout entered in nm instead of um, a
  tenfold lower bias current, Cc a tenth of its size or on sn, Mn's Cgs to
  vss and Mp's gate voltage taken with the wrong sign. The lowest was
  -5.8 dBm at ss (Cout in nm), because the intercept is referred to the
  source and every slip that raises the distortion also lowers the gain
  before it. The planted fault is therefore a slip in the model's own
  two-tone source: the level converted with 10^(p/20), which drives each
  tone 15 dB hot while the extractor takes the nominal level.

Cubic at the gate
  The pair's cubic referred to the gate by hand, 4/3 abs(G1/G3) with the
  gates' phase from AC, gives +8.6 dBm at tt against +12.3 dBm from the
  model with its g2 and drain terms at zero, because the IM3 current also
  flows through Ls and feeds back. The error budget therefore takes the
  core's part from the model run, and the model bench prints the hand figure
  as gate_cubic_dbm beside it.

Core and measurement
--------------------

Second copy of the core in core_dc
  core_dc first swept a second copy of the core, which drew its own
  mismatch. In six fixed-seed samples at tt the held copy's Mp current
  spanned 5.06 to 5.67 mA against 5.18 to 5.45 mA in the amplifier. core_dc
  now holds the amplifier's own nodes through sources behind resistors that
  are open for the closed loop and shut for the sweeps, and the post script
  fails when Mp's current in the held state differs from the closed loop by
  more than 0.5%. In 20 samples at tt the difference stays under 0.001%.

Saturation voltage of extracted devices
  The extracted core's devices are renumbered, so no bench can read
  @n...[vdss] from them. The headroom and twotone benches hold copies of
  each device, biased from the amplifier's node voltages in a second
  operating point, and a unit test holds the copies' sizes equal to the
  schematic's.

Gate phasing in core_dc
  The net difference-frequency g2 was first weighted with the gate ratios
  at 200 MHz, where the gp feed and the compensation capacitor load gp. The
  difference product is made from the tones, so each device's g2 is
  weighted by its gate ratio squared at 4 GHz. The first run also read Mn's
  current with the wrong sign at the sn source.

Coil symbol
  The coil symbol was first of type subcircuit, so xschem emitted an empty
  ``.subckt coil`` from a missing schematic, which shadowed the model. The
  symbol is now a primitive, and the coil model is a cell of the sign-off
  configuration.

Two-tone window
  On a 5 ns window the IM3 products at 3.7 and 4.3 GHz make 18.5 and 21.5
  cycles and fall between bins. The extractor's window is a whole number of
  periods of 1/gcd(f1, f2), which is 10 ns for these tones.

Two-tone step
  ``linearize`` interpolates linearly. At a 2 ps maximum step a transistor
  stand-in read the -36 dBm IIP3 0.2 dB off and the slope at 2.87 to 2.94.
  A 1 ps maximum step agrees with a run at reltol 1e-6 and 0.5 ps within
  0.01 dB. On the extracted amplifier at tt a 2 ps step read the -36 dBm
  IIP3 0.65 dB off and the slope at 2.82, and every record still passed
  the extractor's floor check, so that check does not guard the step.

Two-tone record length
  With the model benches added, a clean-clone CI took 1812 s of sign-off,
  over its 30 minute aim, and the 25 transistor two-tones (four common
  periods after 20 ns, 60 ns each) held 12022 of its CPU seconds. They now
  record three periods (50 ns), and a `signoff sim` of twotone at tt and ss
  moved IIP3 from +4.341 to +4.342 dBm and from +2.443 to +2.444 dBm.

Two-tone run time
  A clean-clone CI with three recorded periods took 255 CPU minutes on 8
  cores, and the 25 transistor two-tones held about 200 of them. Three
  changes take that time out of the twotone bench:

  - The 20 mismatch samples of twotone_mismatch record -30 dBm alone. The
    row sets ``twotone_levels = 1`` with its ``at`` key, and the post script
    then prints iip3_dbm and the -30 dBm lines but no slope. The slope row
    is judged on the nominal runs, which keep both levels. ``signoff sim
    --at twotone_levels=1`` sets the parameter on every row, so the nominal
    run then prints no slope and im3_slope is not measured.
  - One common period of 10 ns settles instead of two, and two are recorded
    instead of three (30 ns in all). A record kept from 0 ns at tt gives a
    -30 dBm IIP3 of +4.347, +4.343, +4.341 and +4.340 dBm over the four
    periods after 10 ns, and the tone lines agree within 0.0001 dB.
  - The step is 1.25 ps instead of 1 ps, with 8000 samples a period. The
    solver rejects about 20 points a level, against 15 at 1 ps and 725 at
    2 ps. A reltol of 1e-4 at 1 ps moved IIP3 by 0.06 dB and the slope to
    2.986, so reltol stays at 1e-5.

  Each corner was run with the old deck and the new one. The new deck ran
  under ``signoff sim`` with no samples. The old deck ran under ``signoff
  sim`` at tt and ss, and its CPU time there comes from the same run.sp
  with the record kept from 0 ns, which leaves the solver's steps alone. At
  ff, sf and fs it ran as the new run.sp turned back into the old deck. The
  CPU time is ngspice's own, one thread, on a machine shared with other
  work.

  .. list-table::
     :header-rows: 1

     * - corner
       - IIP3 (dBm)
       - IIP3 at -36 dBm (dBm)
       - IM3 slope
       - drain_room_m30_mv
       - CPU (s)
     * - tt
       - +4.342 to +4.346
       - +4.392 to +4.399
       - 3.019 to 3.018
       - 241.47 to 241.47
       - 335 to 175
     * - ss
       - +2.444 to +2.445
       - +2.485 to +2.489
       - 3.013 to 3.014
       - 170.83 to 170.84
       - 342 to 167
     * - ff
       - +6.386 to +6.395
       - +6.438 to +6.451
       - 3.024 to 3.023
       - 307.09 to 307.10
       - 371 to 191
     * - sf
       - +2.705 to +2.707
       - +2.756 to +2.760
       - 3.016 to 3.016
       - 168.57 to 168.58
       - 350 to 181
     * - fs
       - +3.375 to +3.380
       - +3.441 to +3.445
       - 3.024 to 3.024
       - 185.99 to 185.99
       - 356 to 184

  A mismatch sample at one level takes 80 to 103 s. A ``signoff sim`` of
  twotone at tt with the row's own ``at`` read +4.119 to +4.434 dBm over
  the 20 samples (+4.12 dBm at worst in the sign-off run of the README), and
  scripts/plot_records.py finds its 20 sample folders. Two samples gave the
  same figures with ``--at``. Counting the agreement bench's own transistor
  run, the two-tones fall from about 8800 to 2800 CPU seconds on this
  machine, about 68%. No whole CI run has been made with these changes.

Cut and linear records
  A cut copy of a two-tone record gave an intercept 22 dB off with exit 0,
  and a purely linear record gave 77 to 114 dBm. The reader now fails a
  record whose last line is cut or lacks its newline, and the extractor
  fails when the tone lines of the first and last period differ by more
  than 0.1 dB or when an IM3 line stands less than 20 dB above the floor.
  The floor is the rms of the lines on the multiples of the common
  frequency up to three times the upper tone, leaving out every product up
  to fifth order, because the nine-digit rounding of a written record puts
  its error on those lines.

Probe names
  A port takes the parent's net name, so the shared drain is
  ``v(xdut.out)`` from a bench, not ``v(xdut.xcore.out)``. The OTA output
  and the reference input are ports of the servo since the power-down
  reaches them, so they are ``v(xdut.xcore.ota)`` and ``v(xdut.xcore.ref)``,
  while the sense node stays ``v(xdut.xcore.xservo.sense)``.

ngspice control traps
  A ``meas when`` at an exact maximum fails with "out of interval" and voids
  the run, so peaks are found with vector operations. Vectors vanish when a
  new analysis opens a plot, so values are carried across in control
  variables. Every "name = number" line is taken as a figure, so
  intermediate values are not printed in that form.

Gain-step bypass
----------------

The bypass path (bypass_switch, a schematic leaf with estimated wire loads)
and the power-down devices of the drawn core (power_down) were added to the
release's amplifier, and both modes' rows were run on the project's
extraction of lna_core. The searches below ran on copies of the decks that
``signoff sim`` wrote, with the component values put into copies of
cells.spice, at ss, ff, sf and fs, at the pair's pre_layout of 0.75, 1 and
1.25, in bypass, and with zin at ss and ff for x. They were scored on the
least margin to every row of sparam and to x of at most 0.895.

Attempt 1, the plan's starting point
  The plan's sizes (273 um series switches, a 295 um shunt, DC blocks of
  67.7 and 53.2 um square, a 35 um clamp, a 56.5 um drain switch, Cp of
  5.0 um and its networks) gave, on an extraction with the power-down
  devices added, bypass S11 of -5.22 dB (ss) to -6.04 dB (ff) against the
  -7 dB row and bypass S21 of -7.19 dB at ss. In amplify the bound rows
  missed: K 0.9995 and S11 -6.79 dB at 0.75, S21 8.08 dB at 1.25 (ss). The
  path alone between 50 ohm ports in bypass had S11 of -6.9 dB at
  4.85 GHz (ss). The junctions of the large switches load its three nodes,
  and the estimated wire loads cost about 1 dB of that S11.
  Fix: 180 um series switches and a 100 um shunt gave the path alone
  -1.34 to -1.46 dB of S21 and better than -9.3 dB of S11 across the band.
  A 50 um shunt would still hold the isolation row, but gains little more.

Attempt 2, a linearised search over every size
  Sixteen values (both networks, Cp, both DC blocks and the four switch
  widths) were stepped by a trust-region search on a linear model of the
  margins. Every bypass row was met after two steps, but the search then
  stalled with S21 at 1.25 at 8.03 dB (ss) and 8.08 dB (sf): the worst
  margin is a maximum over frequency and corner, and its linear model
  predicted gains that the next run did not give.
  Fix: a Nelder-Mead search, first with the bypass S21 design target of
  -6 dB as a soft row, then without it, since the target is a record.

Attempt 3, the drain switch against K
  The widths of the clamp and the drain switch barely move S21 at 1.25 but
  the drain switch moves K at 0.75: from 56.5 to 15 um K rose from 1.011 to
  1.026 (ss), while bypass S21 fell from -6.6 to -8.5 dB at ss, because the
  Cout-L2 tank at rfout then has the switch's resistance in it. 42 um
  leaves bypass S21 at -6.8 dB (ss) and gives K about 0.002. Cp went to
  4.7 um and Cc to 26.6 um, and the core was drawn and extracted with
  them before the last search.
  Result: a search of the twelve network and DC-block values on that
  extraction met every row at every corner, with the least margins S21 at
  1.25 of 8.209 dB (sf) and 8.215 dB (ss), K at 0.75 of 1.001 (ss), S11 at
  0.75 of -7.03 dB (ss) and x of 0.892 (ss). Rd went from 4.9 to
  4.7 kohm. The bound rows keep their limits with about 0.01 dB of room,
  the room that the plan's probe found before the switch cell's own
  layout.

Weak pull-up of the OTA output
  A 2 um pull-up on the OTA output left gp 59 mV under vdd at tt in
  bypass. With the tail off, the pulled-up output drove Min2 backwards into
  the tail and Min1 into the mirror diode, because Min2's gate sat at the
  reference, 0.4 vdd. An 8 um pull-up held gp within 17 mV, but the same
  path then drew 68 uA, and bypass power was 0.220 mW at tt against the
  0.2 mW row. Fix: Mrefoff lifts the reference input to vdd in power-down,
  so Min2 cannot conduct. Bypass power fell to 0.160 mW at tt (schematic
  core, ``signoff sim --schematic`` of bypass).

Isolation measured as loading
  The first isolation deck compared the amplifier with the path against the
  amplifier without it, and read 11 dB against the 20 dB row at every
  corner. The difference was the path's loading of both ports, which moves
  the amplifier's own S12, not what passes through the path: with the
  path's midpoint held at vss by the bench, the figure did not move. The
  deck now compares the amplifier as used with the same amplifier whose
  path midpoint the bench holds at vss, and records the loading apart
  (s12_loading_db).

Off capacitance of the power-down switches
  Magic gives the clamp's and the drain switch's fingers back with
  pre_layout=0, which drops the kit's estimate of their cells' own overlap
  and fringe capacitance. penrix/merge_rf.py gives every plain MOS device
  with a drain or source on gn or out pre_layout=1, as the merged pair
  keeps it, so their off capacitance loads gn and out in full.

Model S11 against the extracted core
  With the bypass parts in place, model_s11 read 0.335 dB at tt against its
  0.3 dB row, with S11 at 4.85 GHz at -15.5 dB on the transistors and
  -15.8 dB on the model. The fitted admittance missed the reverse element
  from gn to out by 5 to 7% over 2 to 6 GHz: the layout's wiring from the
  gate feed to the drain (4.0 fF, up from 2.4 fF with the clamp beside the
  feed) sits outside Mn's gate resistance, where the model had no branch.
  Fix: the model carries a capacitance cgo from gn to out, fitted with the
  rest. The gn-to-out error fell to 1 to 6%, and ``signoff sim`` of
  agreement at tt gave model_s11 of 0.129 dB and model_s21 of 0.052 dB.

The path's cost in amplify
  The pair of runs at tt took the sparam and noise decks of the ``make
  signoff`` run at commit 7d8ffe7 once as they are and once with the
  bypass_switch instance and the clamp's and drain switch's fingers taken
  out of copies of the netlists, the networks unchanged. S21 from 3.1 to
  4.85 GHz read 8.97 to 9.87 dB without them and 9.17 to 9.86 dB with
  them, S11 at most -9.84 against -9.61 dB, K 1.075 against 1.079, and NF
  3.21 against 3.27 dB. The path costs 0.01 dB of the S21 peak and 0.06 dB
  of NF. Its band minimum is 0.20 dB higher with it, because the networks
  were tuned with its capacitance in place.

Noise contributors
  The noise bench's shares of the amplifier's own output noise at 4 GHz,
  on the extracted core at commit 7d8ffe7 before the last network search,
  were at tt: the input coils 30.6%, Mp's channel 19.0%, Mn's gate
  resistance 17.1%, Mp's gate resistance 13.6%, Mn's channel 5.1%, the
  output coils 2.3%, the bypass path 0.3% and Rd 0.16%; at ss 29.0%, 21.2%,
  16.3%, 13.2%, 6.7%, 2.5%, 0.3% and 0.17%. The pair's gate resistance,
  which the wider fingers raised, is about 30% of the noise, and Rd's share
  is too small for its halving to explain the release's NF rise.

CI time
  ``signoff sim`` runs of one bench at a time, before and after, on an
  approximate extraction of the core:

  - startup runs 24 us of transient instead of 31 us. A drain that never
    settles then prints 23 us, still above the 20 us rows (tried with
    iref 30 us late). settle_us, pdc_mw, ota_gain_db and both gp margins
    did not move at tt and ss, and drain_error_mv moved by at most
    0.0004 mV, except in the late-reference run at ss, where it moved by
    6.8 uV (-8.5%) on a figure that no row reads.
  - Every transistor two-tone drops 5 ns instead of 10 ns before its two
    recorded periods. iip3_dbm moved by at most 0.008 dB, im3_slope by
    0.001 and drain_room by under 0.01 mV at every corner; a 2.5 ns drop
    moved IIP3 by up to 0.4 dB. A run costs about 16% less.
  - The function bench settles 8 ns instead of 20 ns before its 40
    periods; gain_db agreed to 0.0001 dB at every corner, and a run costs
    about half.
  - The bypass deck runs its two-tone pair at both levels and then its
    4 GHz tone at both levels in one 27 ns transient of two amplifiers,
    with the linear stand-in alongside. On the extraction it costs about
    200 to 220 CPU s a corner, most of it in the decoupling fingers of the
    two extracted cores.

Drain load against linearity
  One run each at tt of zin, sparam and the model bench on copies of the
  project at commit fc9f43d, with only L2 changed, which sets the load
  that the output match presents to the drain (the model's IIP3 on the
  core fitted from that copy's own core_dc and core_ac):

  .. list-table::
     :header-rows: 1

     * - L2
       - load seen by the drain
       - S21, 3.1 to 4.85 GHz
       - model IIP3
       - x
     * - 1.45 nH
       - 21.8 ohm
       - 8.51 to 9.21 dB
       - +4.71 dBm
       - 0.835
     * - 1.60 nH
       - 23.0 ohm
       - 8.86 to 9.54 dB
       - +4.39 dBm
       - 0.832
     * - 1.77 nH (the design)
       - 24.5 ohm
       - 9.17 to 9.86 dB
       - +4.09 dBm
       - 0.829
     * - 2.00 nH
       - 26.4 ohm
       - 9.29 to 10.19 dB
       - +3.76 dBm
       - 0.819

  About 0.3 dB of IIP3 goes for each 0.3 dB of S21 through the drain
  load, so the drain terms trade nearly one for one with gain. The rows of
  the detuned copies were not judged.

Crossings of the bypass release
  ``make crossings`` at commit fc9f43d ran sparam, noise, zin, twotone,
  core_dc, headroom, servo_loop, startup, supply, wake and isolation at the
  six crossings (doc/crossings.rst). The wake is slowest at ss cold,
  10.09 us, under its 13 us row, which the sequencer's settle count is to
  be sized on. Missed there: S21 at ff hot at 1.08 V (7.998 dB) and at ss
  with bcs passives (7.57 dB) with their ripple, the bound rows at ss
  cold, ff with wcs passives, ss with bcs passives, ff hot and fs hot,
  the bypass S11 at ff with wcs passives (-6.68 dB), and core_ratio at ff
  hot (-8.1%) and fs hot (-5.6%). On the release before, S21 and
  core_ratio held at every crossing. The networks tuned for both modes have
  less band at the passives' crossings, and the core_ratio miss at the hot
  fast crossings is new with the power-down devices and not yet analysed.
  Each case is listed in signoff/pending.

Model floor with the bypass path
  The agreement bench's floor run sets the model's second- and
  third-order terms to zero, but the off bypass path stays in the model
  amplifier as transistors, so its junctions make IM3 too. The floor read
  -128.0 dBm at -30 dBm per tone, 38.4 dB under the real run (model_floor,
  at least 30 dB), against -189.0 dBm on the release before.

Split of the bypass loss
  ``signoff sim`` of bypass_split at commit fc9f43d, on the extracted core
  with the schematic path, in dB at 3.1, 4 and 4.85 GHz. The path is
  bypass_switch alone between 50 ohm ports, its mismatch is
  10 log(1 - |S11|^2) there and the rest of its loss is dissipated; the
  networks' share is the whole bypass S21 less the path's.

  .. list-table::
     :header-rows: 1

     * - corner
       - bypass S21
       - path
       - of which mismatch
       - networks
     * - tt
       - -5.83, -5.06, -5.66
       - -1.24, -1.25, -1.30
       - -0.61, -0.61, -0.65
       - -4.59, -3.82, -4.36
     * - ss
       - -6.79, -6.20, -6.56
       - -1.39, -1.42, -1.50
       - -0.57, -0.58, -0.64
       - -5.41, -4.78, -5.06
     * - ff
       - -5.39, -4.28, -4.76
       - -1.20, -1.18, -1.22
       - -0.67, -0.64, -0.66
       - -4.18, -3.11, -3.55

  The amplifier's own Q-10 networks take three quarters of the bypass
  loss, as the plan's review expected, most of it at the low band edge.

The drawn bypass path
---------------------

bypass_switch was drawn by layout/bypass_switch.py and the amplifier's rows
moved from the schematic path with its estimated wire loads (100 fF in all)
to the project's merge of its extraction, which keeps pre_layout=1 on the
three switches. The searches below ran as those of the gain-step bypass, on
copies of the sparam and zin decks that ``signoff sim`` wrote with the drawn
path's extraction in their cells.spice, scored on the least margin to every
sparam row and to x of at most 0.895.

What the drawn path adds
  Magic's netlist of the first drawing gave sw_in 41 fF and sw_out 28 fF to
  vss, most of it the DC blocks' Metal5 bottom plates over the substrate,
  and 24 fF from each of sw_in and sw_out to mid: the series switches' 0.16
  um Metal1 source and drain strips run side by side over the whole 193.5
  um of each switch, a coupling that the kit's in-cell estimate does not
  hold. In amplify, with mid grounded by the shunt, both load the ports
  through the DC blocks. rfin and rfout have 8.5 and 6.8 fF of their own.
  The estimate had been 15, 20, 30, 20 and 15 fF.

Attempt 1, the release's networks on the drawn path
  With the channels fed from vss, as in the schematic, every row held
  except S11 at 0.75: -6.67 dB at ss against -7 dB (``signoff sim`` of
  sparam at five corners). K at 0.75 was 1.0005 (ss) and S21 at 1.25
  8.224 dB (sf). A linearised trust-region search of the ten network values
  (Lin, Cin, Cdc, L1, Ls, Ld, Cbyp, Cout, L2 and Rd) recovered S11, but
  stalled with S21 at 1.25 at 8.185 dB (sf).
  Cause: the added port capacitance narrows the band, and S21 at 4.85 GHz
  at sf, S11 and K at 0.75 at ss bind together.

Attempt 2, the core's and the path's sizes in the search
  Cp, Cc, the clamp and the drain switch, and the path's switch widths were
  added, scaled in copies of the extractions. The search's linear model
  promised 0.035 dB of margin, but in three steps no run gave any, and the
  best stayed at its start, 8.185 dB at sf. The worst margin is a minimum
  over frequency and corner, which a linear model follows poorly.

Attempt 3, channels fed from byp_off
  The channel feeds Rbias_in and Rbias_out now run from byp_off, so the
  switches' sources and drains sit at vdd in amplify and at vss in bypass.
  The off switches' junctions on sw_in and sw_out are then reverse-biased
  by vdd, which lowers their capacitance and keeps a large swing from
  turning an off switch on; bypass is unchanged, since byp_off is low
  there. With the attempt-1 networks, S11 at 0.75 gained 0.16 dB (ss), x
  rose from 0.889 to 0.894 (ss) and S21 at 1.25 fell from 8.185 to
  8.172 dB (sf). Taking a further 20 fF off sw_in and sw_out to vss in a
  copy lowered it to 8.150 dB: the networks had absorbed that capacitance,
  so less of it is not better by itself. A Nelder-Mead search of the networks, Cp, Cc and
  both DC blocks from there ended at the values now drawn: S21 at 1.25 of
  8.191 dB (sf) and 8.210 dB (ss), S11 at 0.75 of -7.01 dB (ss) and K at
  0.75 of 1.003 (ss); Cp, Cc and the DC blocks stayed as they were.
  Result: bound_s21_high misses by 0.009 dB at sf and is listed in
  signoff/pending with this analysis. The release before met it at
  8.209 dB on the estimated wire loads; the drawn path's own capacitance
  takes that room.

The switches at pre_layout=0
  ``make switch_pre_layout_0`` at commit dee5c11 ran sparam and isolation at
  the five corners on the same merge with pre_layout=0 on the three
  switches, as signoff's own extraction writes it. Against the rows' view
  (pre_layout=1, the clean-clone run of the same commit):

  .. list-table::
     :header-rows: 1

     * - figure (worst corner)
       - pre_layout=1
       - pre_layout=0
     * - isolation under the amplifier's S12, 1 to 10 GHz
       - 26.2 dB (ss)
       - 29.2 dB (ss)
     * - bypass S21, 3.1 to 4.85 GHz
       - -6.62 dB (ss), -4.10 dB (ff)
       - -6.61 dB (ss), -4.09 dB (ff)
     * - bypass S11
       - -7.76 dB (ff)
       - -7.70 dB (ff)
     * - S11 with the pair's pre_layout at 0.75
       - -7.01 dB (ss)
       - -7.10 dB (ss)
     * - S21 with the pair's pre_layout at 1.25
       - 8.191 dB (sf)
       - 8.182 dB (sf)

  Without the in-cell estimate the off path shows 3 dB more isolation and
  lets the bound's S11 look 0.09 dB better than drawn, as the review
  expected; the bypass figures move by under 0.1 dB.

Loss split on the drawn path
  ``signoff sim`` of bypass_split at commit dee5c11 (a record, no row):
  bypass S21 at 3.1, 4 and 4.85 GHz, the path alone between 50 ohm ports,
  its mismatch, and the networks' share, in dB.

  .. list-table::
     :header-rows: 1

     * - corner
       - bypass S21
       - path
       - of which mismatch
       - networks
     * - tt
       - -5.68, -4.88, -5.40
       - -1.26, -1.28, -1.34
       - -0.64, -0.64, -0.69
       - -4.41, -3.60, -4.06
     * - ss
       - -6.62, -6.03, -6.35
       - -1.41, -1.45, -1.53
       - -0.59, -0.62, -0.68
       - -5.21, -4.58, -4.81
     * - ff
       - -5.24, -4.13, -4.51
       - -1.23, -1.21, -1.25
       - -0.70, -0.67, -0.70
       - -4.01, -2.92, -3.26

  The retuned networks take 0.2 dB less of the bypass loss at ss than on
  the schematic path, and the drawn path about the same as before.

The path's own insertion loss
  switch_loss holds the path alone to 1.5 dB at 4 GHz, the loss that the
  bypass split gave the schematic path at ss. On the drawn path it reads
  1.28 dB at tt and 1.47 dB at sf; the schematic of the same path, without
  wiring, gave 1.06 and 1.23 dB at tt and ss (``signoff sim --schematic``),
  so the drawn wiring and strip coupling cost about 0.2 dB.

Isolation on the drawn path
  The isolation row fell from 34.4 dB (ss) on the estimated wire loads to
  26.2 dB, still over its 20 dB: the series switches' 24 fF of strip
  coupling from sw_in and sw_out to mid is larger than the estimate held.

Not rerun on the drawn path
  ``make crossings``, the long sweeps, the agreement bench at ss and sf and
  the pair of runs with and without the path were not rerun; the crossing
  misses in signoff/pending are those of the schematic path. The
  S-parameter, noise and start-up plots were not redrawn.

CI time on the drawn path
  Three clean-clone runs of the same sources printed the same figures and
  took 20.0 min and 112.0 CPU minutes (commit dee5c11), 21.3 and 122.5
  (dd98181) and 23.8 and 134.5 (8e5c80f), against the 20 minutes and 120
  CPU minutes of the bypass release's budget. The bypass transients grew
  from 1017 s on the schematic path to 1156-1291 s on the drawn path's
  extraction, and each bench's runs moved by 10 to 25% from run to run,
  the model fault's serial reruns (275 to 346 s) too.
  Tried: running the two drawn blocks' configurations beside the
  amplifier's instead of before it, to free about 45 s of wall time. The
  run took longer, since every run was slower on that occasion, and the
  change was reverted, as it could not be shown to help.
  Open: the CI is at its budget's edge; the budget of the sequencer's
  release (25 minutes and 150 CPU minutes) includes these benches.

Sequencer and mode switch
-------------------------

Counter widths fixed in the RTL
  The first cut of rtl/penrix_seq.sv held its microsecond and cycle counts
  in 5 and 3 bits and compared them with casts of the parameters, so a
  SETTLE_US of 32 or a BREAK_CYCLES of 9 would have wrapped without a
  warning. Each counter is now as wide as its longest wait
  ($clog2 of the largest wait plus one) and saturates. The flow's count
  went from 23 to 24 flip-flops.

The operating point before the logic
  The mode-switch deck first released rst_n at 0.2 us and raised byp_req at
  1 us, to save 16 us of transient. Its datasheet plot showed the drain at
  0.3 V when the request came: the operating point is taken before d_cosim
  first runs Icarus, with every control low, so the core was still waking
  from power-down. A bridge level for unknown outputs did not change that,
  because d_cosim's outputs start low, not unknown. The deck now starts at
  power-up and waits for ready after reset (16.1 us at tt) before the
  request, and prints the drain error at that ready with its own rows. The
  entry peak at rfout, now from a settled amplifier, rose from 9.5 to
  33.2 mV at tt. The run is 36 us and cost 116 CPU s at tt at 20 MHz and
  227 s at 50 MHz, with the maximum step raised from 5 to 50 ns.

Tone gain under gear integration
  With the configuration's gear integration at the default reltol of 1e-4
  the deck's 4 GHz gain in amplify mode read 9.62 dB at tt, against
  9.72 dB with reltol 1e-5 in the same deck and 9.72 dB from the function
  bench (signoff sim, one run each). The windows hold 32 time points per
  period. Trapezoidal integration read 9.74 dB at the default reltol, and
  reltol 1e-5 took 2.8 times the time points. The deck keeps gear at
  1e-4, so its gains read about 0.1 dB low, which is on the safe side of
  the 8 dB and -7 dB limits.

Unknowns in the gate-level bench
  The self-checking bench on the routed netlist first failed one check:
  an output unknown at the first reset. A zero-delay gate netlist passes
  an unknown through its delta cycles as the asynchronous reset strikes,
  and the bench read the outputs within that time step. The bench now
  reads each output change 1 ps later. The RTL never showed it, because
  its default branch makes the outputs known on the first clock edge.

The runs with the carrier on
  The first ``make mode_switch_carrier`` ran the mode-switch deck at tt
  with the 4 GHz tone on for the whole 36 us, at 20 and at 50 MHz. It was
  stopped after 13 minutes, unfinished, to keep the machine free for the
  clean-clone CI run. A 200 ns probe of the deck with the tone on took
  117 s for 26979 time points, 4.35 ms each and 34 a period, so the whole
  run is about 4.9 million points, some six hours of one core for each
  clock. The first try of the split target under ``signoff sim`` of
  signoff/penrix.toml would have been stopped at the half hour that a
  bench is given by default, and was ended after 7 minutes; the target
  now runs records/mode_switch_carrier.toml, whose bench of the same deck
  has 240 minutes.

  The target now splits the run in three: the deck's carrier parameter
  keeps the tone on from the start to the entry request (2), from there
  to the return request (3), or from there to the end (4), each run with
  the rest of the deck as in CI. The five runs (2, 3 and 4 at 20 MHz, 3
  and 4 at 50 MHz) ran at once on five cores at commit 25c575e and took
  21 minutes for phase 3 and 2 h 13 min to 2 h 19 min for phases 2 and 4.
  Under the tone the settle figures read the drain through a 2 ns filter,
  because the tone's swing on the drain is as large as the 2% band. At tt,
  against the CI run (20 MHz) without the tone:

  ==================================  ========  ===========  ===========
  figure                              CI        tone, 20MHz  tone, 50MHz
  ==================================  ========  ===========  ===========
  rst_n to ready (phase 2)            16.12 us  16.12 us
  drain error at that ready           0.80%     0.96%
  byp_req to ready, entry (phase 3)   1.38 us   1.38 us      1.15 us
  peak at rfout, entry                33.2 mV   59.4 mV      59.4 mV
  bypass gain at ready                -4.90 dB  -4.90 dB     -4.90 dB
  bypass gain change over 1 us        0.000 dB  0.000 dB     0.000 dB
  byp_on and core_en overlap          0 ns      0 ns         0 ns
  byp_req to ready, return (phase 4)  16.37 us  16.37 us     16.15 us
  drain error at that ready           0.80%     0.96%        0.96%
  wake from core_en                   5.00 us   5.00 us      5.00 us
  settle over wake                    3.21      3.21         3.21
  peak at rfout, return               0.56 mV   30.3 mV      30.3 mV
  amplify gain at ready               9.62 dB   9.63 dB      9.63 dB
  ==================================  ========  ===========  ===========

  The peaks under the tone hold the tone itself, about 30 mV at rfout in
  amplify at -30 dBm; on entry it adds to the 33 mV step of the switch-over.
  The drain errors rise by 0.16 points, about 1 mV. The tone swings the
  drain by 25 mV at 4 GHz (the CI record's return window at tt), of which
  the 2 ns filter passes 1/50, 0.5 mV, so at least half of the rise is a
  shift of the drain's mean under the tone. Every figure stays inside the
  limits of the CI rows. The run with the tone on throughout
  in one (carrier=1) is not made; the three phases together cover the
  same 36 us, each from the state that the run without the tone reaches.

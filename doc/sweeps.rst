Sweeps on the model
===================

The amplifier is swept on the core's model (spice/penrix_model.spice) with the card that the
model bench fits at each corner from its own core_dc and core_ac runs on the extracted
lna_core. The input and output networks are schematic. Each point is a transient of its own.
It settles for 20 ns and then records whole periods of the common frequency of its
tones, with a step of 1 ps or the largest step below it that divides the common period.
Input powers and IIP3 are referred to the available power per tone of the 50 ohm source, and
output powers are those in the 50 ohm load. The IIP3 extractor (penrix/iip3.py) refuses a
record whose IM3 stands less than 20 dB over the spectrum floor or whose tones have not
settled, and every refusal is listed under Failures.

The model's polynomial holds exactly within 350 mV (vknee) of the gate bias of mn and mp. The
gate swing is the larger of the two, and a note marks a point whose swing exceeds vknee.

This page and its plots are written by ``make sweeps`` (penrix/sweeps.py with the decks
benches/sweep_model.sp and benches/sweep_lna.sp) and are committed with their generator.

Two-tone power sweep
--------------------

The two tones are at 3.9 and 4.1 GHz and at equal power. The fundamental is the lower of the
two output tones and IM3 the higher of the two products. The slope is that of IM3 against the level
below, and the IIP3 is the lower of the two products' intercepts at that level. The tt
columns are also written to build/sweeps/twotone_power.csv.

.. list-table::
   :header-rows: 1

   * - input per tone (dBm)
     - fundamental, tt (dBm)
     - IM3, tt (dBm)
     - slope, tt
     - IIP3, tt (dBm)
     - slope, ss
     - IIP3, ss (dBm)
     - slope, sf
     - IIP3, sf (dBm)
     - note
   * - -45
     - -35.12
     - -133.21
     - 
     - +4.09
     - 
     - +2.56
     - 
     - +2.75
     - 
   * - -42.5
     - -32.62
     - -125.71
     - 3.000
     - +4.09
     - 3.000
     - +2.55
     - 3.000
     - +2.75
     - 
   * - -40
     - -30.12
     - -118.21
     - 3.001
     - +4.09
     - 3.000
     - +2.55
     - 3.000
     - +2.74
     - 
   * - -37.5
     - -27.62
     - -110.70
     - 3.004
     - +4.09
     - 3.003
     - +2.55
     - 3.001
     - +2.74
     - 
   * - -35
     - -25.12
     - -103.19
     - 3.004
     - +4.09
     - 3.001
     - +2.55
     - 3.004
     - +2.74
     - 
   * - -32.5
     - -22.63
     - -95.69
     - 3.002
     - +4.08
     - 3.001
     - +2.55
     - 3.001
     - +2.74
     - 
   * - -30
     - -20.13
     - -88.19
     - 3.003
     - +4.08
     - 3.002
     - +2.55
     - 2.999
     - +2.74
     - 
   * - -27.5
     - -17.64
     - -80.68
     - 3.007
     - +4.07
     - 3.003
     - +2.54
     - 2.998
     - +2.73
     - 
   * - -25
     - -15.15
     - -73.17
     - 3.013
     - +4.06
     - 3.005
     - +2.53
     - 3.002
     - +2.73
     - 
   * - -22.5
     - -12.67
     - -65.65
     - 3.022
     - +4.04
     - 3.009
     - +2.52
     - 3.004
     - +2.72
     - 
   * - -20
     - -10.21
     - -58.11
     - 3.036
     - +4.00
     - 3.013
     - +2.50
     - 2.993
     - +2.70
     - 
   * - -17.5
     - -7.78
     - -50.55
     - 3.058
     - +3.94
     - 3.014
     - +2.46
     - 2.987
     - +2.66
     - 
   * - -15
     - -5.41
     - -42.95
     - 3.090
     - +3.82
     - 2.972
     - +2.40
     - 2.976
     - +2.60
     - 
   * - -12.5
     - -3.16
     - -35.25
     - 3.135
     - +3.60
     - 2.949
     - +2.29
     - 2.963
     - +2.48
     - 
   * - -10
     - -1.16
     - -27.35
     - 3.211
     - +3.14
     - 2.932
     - +2.05
     - 2.963
     - +2.21
     - tt: gate swing 506 mV, past vknee; ss: gate swing 469 mV, past vknee; sf: gate swing 483 mV, past vknee

.. image:: plots/sweep_power.png


IIP3 against tone spacing
-------------------------

Two tones at -30 dBm each, placed symmetrically about 4 GHz. The record holds
whole periods of the tones' common frequency and at least 40 ns.

.. list-table::
   :header-rows: 1

   * - spacing (MHz)
     - tones (GHz)
     - common period (ns)
     - periods recorded
     - IIP3, tt (dBm)
     - IIP3, ss (dBm)
     - IIP3, sf (dBm)
   * - 20
     - 3.99 and 4.01
     - 100
     - 2
     - +4.45
     - +2.82
     - +2.96
   * - 40
     - 3.98 and 4.02
     - 50
     - 2
     - +4.38
     - +2.76
     - +2.92
   * - 60
     - 3.97 and 4.03
     - 100
     - 2
     - +4.35
     - +2.74
     - +2.90
   * - 100
     - 3.95 and 4.05
     - 20
     - 2
     - +4.28
     - +2.68
     - +2.85
   * - 150
     - 3.925 and 4.075
     - 40
     - 2
     - +4.18
     - +2.61
     - +2.80
   * - 200
     - 3.9 and 4.1
     - 10
     - 4
     - +4.08
     - +2.55
     - +2.74
   * - 250
     - 3.875 and 4.125
     - 8
     - 5
     - +3.98
     - +2.48
     - +2.67
   * - 300
     - 3.85 and 4.15
     - 20
     - 2
     - +3.88
     - +2.42
     - +2.61
   * - 400
     - 3.8 and 4.2
     - 5
     - 8
     - +3.69
     - +2.32
     - +2.47

.. image:: plots/sweep_spacing.png


Input compression
-----------------

A single tone is swept in power, and the input P1dB is the available power at which the
transducer gain falls 1 dB below its value at -40 dBm, interpolated linearly between
neighbouring points. The transistor sweep runs the extracted lna_core inside penrix_lna at
tt, with a record of 2 ns after the settling.

.. list-table::
   :header-rows: 1

   * - tone (GHz)
     - corner
     - view
     - small-signal gain (dB)
     - input P1dB (dBm)
     - gate swing there (mV)
     - note
   * - 3.1
     - tt
     - model
     - 9.34
     - -5.74
     - 343
     - 
   * - 3.1
     - ss
     - model
     - 8.58
     - -6.86
     - 295
     - 
   * - 3.1
     - sf
     - model
     - 8.71
     - -6.75
     - 292
     - 
   * - 4
     - tt
     - model
     - 9.93
     - -5.39
     - 363
     - 
   * - 4
     - ss
     - model
     - 9.18
     - -6.72
     - 294
     - 
   * - 4
     - sf
     - model
     - 9.41
     - -6.51
     - 305
     - 
   * - 4.85
     - tt
     - model
     - 9.30
     - -4.31
     - 370
     - 
   * - 4.85
     - ss
     - model
     - 8.80
     - -5.85
     - 296
     - 
   * - 4.85
     - sf
     - model
     - 8.86
     - -5.55
     - 306
     - 
   * - 4
     - tt
     - transistors
     - 9.95
     - -6.49
     - 
     - 

At 4 GHz and tt the model compresses at -5.39 dBm and the transistors at
-6.49 dBm, so the model's P1dB lies 1.10 dB above the transistors'. The small-signal gains
differ by -0.01 dB (model less transistors).
Beyond that offset the model's gain stays within 0.2 dB of the transistors' up to
-8 dBm, where the model's gate swing is 233 mV. A compression or desense
figure of the model at a larger gate swing is not borne out by the transistors.

.. list-table::
   :header-rows: 1

   * - input (dBm)
     - model gain (dB)
     - transistor gain (dB)
     - model less transistors (dB)
   * - -40
     - 9.93
     - 9.95
     - -0.01
   * - -20
     - 9.91
     - 9.92
     - -0.01
   * - -15
     - 9.84
     - 9.85
     - -0.01
   * - -12
     - 9.75
     - 9.74
     - +0.01
   * - -10
     - 9.63
     - 9.59
     - +0.05
   * - -8
     - 9.43
     - 9.31
     - +0.13
   * - -6
     - 9.09
     - 8.83
     - +0.26
   * - -4
     - 8.48
     - 8.09
     - +0.39
   * - -2
     - 7.78
     - 7.07
     - +0.71
   * - 0
     - 7.03
     - 5.82
     - +1.21
   * - 2
     - 6.59
     - 4.42
     - +2.17

The servo, whose crossover lies near 1 MHz, does not move within a transient, so the
compression holds for a signal that is short against the servo's time constant.

.. image:: plots/sweep_p1db.png


Blocker desense
---------------

A -40 dBm tone at 4 GHz runs with a blocker at 2.4 or 5.8 GHz, whose power is
swept. The desense point is the blocker power at which the small tone's gain falls 1 dB
below its gain without the blocker, interpolated linearly. The common frequencies are 800
and 200 MHz.

.. list-table::
   :header-rows: 1

   * - blocker (GHz)
     - corner
     - gain alone (dB)
     - blocker for 1 dB desense (dBm)
     - gate swing there (mV)
     - note
   * - 2.4
     - tt
     - 9.93
     - -5.61
     - 236
     - 
   * - 2.4
     - ss
     - 9.18
     - -7.19
     - 201
     - 
   * - 2.4
     - sf
     - 9.41
     - -6.56
     - 208
     - 
   * - 5.8
     - tt
     - 9.93
     - -5.59
     - 202
     - 
   * - 5.8
     - ss
     - 9.18
     - -7.04
     - 176
     - 
   * - 5.8
     - sf
     - 9.41
     - -7.00
     - 181
     - 

.. image:: plots/sweep_blocker.png


Agreement at ss and sf
----------------------

The agreement bench fits the model at each corner and compares its two-tone with the
transistor two-tone of the extracted amplifier, both at 3.9 and 4.1 GHz and -30 dBm per tone.
These figures are recorded here and are not held to a limit.

.. list-table::
   :header-rows: 1

   * - corner
     - iip3_error_db
     - iip3_difference_db
     - model_iip3_dbm
     - transistor_iip3_dbm
     - run folder
   * - ss
     - 0.092
     - 0.092
     - 2.546
     - 2.454
     - build/sweeps/signoff/agreement/spec/agreement/ss
   * - sf
     - 0.115
     - 0.115
     - 2.736
     - 2.622
     - build/sweeps/signoff/agreement/spec/agreement/sf

Failures
--------

No point failed.

Every figure on this page comes from one run of ``make sweeps`` on 2026-12-24 at commit 3abe5c7. It made
458 ngspice runs under build/sweeps, 0 of which failed, and ran the
agreement bench at ss and sf.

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
     - -35.27
     - -133.78
     - 
     - +4.39
     - 
     - +2.46
     - 
     - +2.74
     - 
   * - -42.5
     - -32.77
     - -126.28
     - 3.001
     - +4.39
     - 3.000
     - +2.46
     - 3.000
     - +2.74
     - 
   * - -40
     - -30.27
     - -118.78
     - 3.000
     - +4.39
     - 3.000
     - +2.45
     - 3.000
     - +2.74
     - 
   * - -37.5
     - -27.77
     - -111.28
     - 3.000
     - +4.38
     - 3.001
     - +2.45
     - 3.000
     - +2.74
     - 
   * - -35
     - -25.28
     - -103.77
     - 3.006
     - +4.38
     - 3.002
     - +2.45
     - 3.003
     - +2.73
     - 
   * - -32.5
     - -22.78
     - -96.27
     - 2.996
     - +4.38
     - 2.998
     - +2.45
     - 2.999
     - +2.73
     - 
   * - -30
     - -20.28
     - -88.77
     - 3.001
     - +4.38
     - 2.998
     - +2.45
     - 2.998
     - +2.73
     - 
   * - -27.5
     - -17.79
     - -81.27
     - 3.003
     - +4.37
     - 2.997
     - +2.45
     - 2.998
     - +2.73
     - 
   * - -25
     - -15.30
     - -73.76
     - 3.006
     - +4.36
     - 2.995
     - +2.45
     - 2.996
     - +2.73
     - 
   * - -22.5
     - -12.82
     - -66.24
     - 3.011
     - +4.35
     - 2.992
     - +2.44
     - 2.994
     - +2.72
     - 
   * - -20
     - -10.35
     - -58.72
     - 3.019
     - +4.32
     - 2.986
     - +2.43
     - 2.990
     - +2.70
     - 
   * - -17.5
     - -7.91
     - -51.17
     - 3.034
     - +4.26
     - 2.977
     - +2.41
     - 2.984
     - +2.68
     - 
   * - -15
     - -5.53
     - -43.56
     - 3.063
     - +4.15
     - 2.963
     - +2.36
     - 2.978
     - +2.62
     - 
   * - -12.5
     - -3.24
     - -35.85
     - 3.108
     - +3.93
     - 2.956
     - +2.24
     - 2.984
     - +2.48
     - 
   * - -10
     - -1.19
     - -27.52
     - 3.329
     - +3.29
     - 3.014
     - +1.93
     - 3.054
     - +2.12
     - tt: gate swing 552 mV, past vknee; ss: gate swing 506 mV, past vknee; sf: gate swing 524 mV, past vknee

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
     - +4.84
     - +2.79
     - +3.04
   * - 40
     - 3.98 and 4.02
     - 50
     - 2
     - +4.78
     - +2.74
     - +3.00
   * - 60
     - 3.97 and 4.03
     - 100
     - 2
     - +4.73
     - +2.71
     - +2.97
   * - 100
     - 3.95 and 4.05
     - 20
     - 2
     - +4.63
     - +2.63
     - +2.90
   * - 150
     - 3.925 and 4.075
     - 40
     - 2
     - +4.51
     - +2.54
     - +2.82
   * - 200
     - 3.9 and 4.1
     - 10
     - 4
     - +4.38
     - +2.45
     - +2.73
   * - 250
     - 3.875 and 4.125
     - 8
     - 5
     - +4.25
     - +2.36
     - +2.64
   * - 300
     - 3.85 and 4.15
     - 20
     - 2
     - +4.13
     - +2.28
     - +2.55
   * - 400
     - 3.8 and 4.2
     - 5
     - 8
     - +3.89
     - +2.13
     - +2.37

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
     - 10.47
     - -6.82
     - 336
     - 
   * - 3.1
     - ss
     - model
     - 9.84
     - -8.20
     - 267
     - 
   * - 3.1
     - sf
     - model
     - 9.98
     - -8.36
     - 263
     - 
   * - 4
     - tt
     - model
     - 9.86
     - -4.90
     - 417
     - 
   * - 4
     - ss
     - model
     - 9.42
     - -6.61
     - 298
     - 
   * - 4
     - sf
     - model
     - 9.48
     - -6.30
     - 315
     - 
   * - 4.85
     - tt
     - model
     - 8.55
     - -3.38
     - 417
     - 
   * - 4.85
     - ss
     - model
     - 8.23
     - -5.02
     - 302
     - 
   * - 4.85
     - sf
     - model
     - 8.20
     - -4.66
     - 323
     - 
   * - 4
     - tt
     - transistors
     - 9.89
     - -6.59
     - 
     - 

At 4 GHz and tt the model compresses at -4.90 dBm and the transistors at
-6.59 dBm, so the model's P1dB lies 1.69 dB above the transistors'. The small-signal gains
differ by -0.03 dB (model less transistors).
Beyond that offset the model's gain stays within 0.2 dB of the transistors' up to
-10 dBm, where the model's gate swing is 165 mV. A compression or desense
figure of the model at a larger gate swing is not borne out by the transistors.

.. list-table::
   :header-rows: 1

   * - input (dBm)
     - model gain (dB)
     - transistor gain (dB)
     - model less transistors (dB)
   * - -40
     - 9.86
     - 9.89
     - -0.03
   * - -20
     - 9.84
     - 9.86
     - -0.03
   * - -15
     - 9.78
     - 9.80
     - -0.02
   * - -12
     - 9.70
     - 9.69
     - +0.01
   * - -10
     - 9.60
     - 9.54
     - +0.06
   * - -8
     - 9.42
     - 9.25
     - +0.17
   * - -6
     - 9.13
     - 8.74
     - +0.39
   * - -4
     - 8.57
     - 7.93
     - +0.64
   * - -2
     - 7.97
     - 6.82
     - +1.15
   * - 0
     - 7.25
     - 5.49
     - +1.77
   * - 2
     - 6.82
     - 4.01
     - +2.81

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
     - 9.86
     - -7.57
     - 260
     - 
   * - 2.4
     - ss
     - 9.42
     - -9.33
     - 208
     - 
   * - 2.4
     - sf
     - 9.48
     - -8.63
     - 223
     - 
   * - 5.8
     - tt
     - 9.86
     - -4.86
     - 208
     - 
   * - 5.8
     - ss
     - 9.42
     - -6.78
     - 175
     - 
   * - 5.8
     - sf
     - 9.48
     - -6.24
     - 184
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
     - 0.007
     - 0.007
     - 2.450
     - 2.443
     - build/sweeps/signoff/agreement/spec/agreement/ss
   * - sf
     - 0.026
     - 0.026
     - 2.731
     - 2.705
     - build/sweeps/signoff/agreement/spec/agreement/sf

Failures
--------

No point failed.

Every figure on this page comes from one run of ``make sweeps`` on 2026-12-23 at commit 5333633 with uncommitted changes. It made
458 ngspice runs under build/sweeps, 0 of which failed, and ran the
agreement bench at ss and sf.

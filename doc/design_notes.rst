Design notes
============

Each entry records a design failure met while building Penrix, with its
cause and the fix. Figures are from the schematic unless stated.

RF path
-------

Gain against stability
  The pair's feedback capacitance is about 130 fF (Cgd of Mn 51 fF, and Cgd
  of Mp 87 fF seen through Cc). With Ls the maximum stable gain is about
  13 dB at 4 GHz, and the core alone has a Rollett K of only 0.4 to 0.6 in
  band. Coils with a Q of 10 lift K only to about 1.0 at ff, and a lossless
  match cannot change K, so the plan's 11 dB at tt with K above 1 at every
  corner could not be had. An rppd of about 570 ohm (Rd) across Ld damps
  the output, and S21 settles near 9 dB at tt. More core current (about
  +0.4 dB at 6 mA) or smaller devices (+0.5 dB, with a higher |g3| and a
  lower gp at ss) are the ways left to more gain.

Gate capacitance
  Z(gn) is about 21 - j77 ohm at 4 GHz, mostly Miller capacitance, so L1
  has to be 3.2 nH, and its loss is the largest passive noise source. Cp
  was cut from 0.2 to 0.1 pF, because a larger Cp lowers x and the gain.
  x reads 0.79 at 4 GHz at tt instead of the plan's 0.65, and IIP3 from the
  twotone bench is still above +4 dBm at tt.

g2 balance
  Mn's g2 is about 1.3 times Mp's at 5 mA, so the cancellation needs the
  ratio of the gate voltages, |vgs,n / vgp|, near 0.88 at 4 GHz. A larger
  Ls moves toward the balance at some cost in gain.

Operating-point guard and the reference current
  With iref at a tenth, the servo still centres the drain and the OTA stays
  inside its rails, so the guard does not void sparam. The S21 row fails on
  its own (2.6 dB in a scratch run). The planted fault of the guard
  therefore drives the OTA output to a rail instead.

Bias and servo
--------------

Floating resistor body
  The rppd symbol's default body net ``sub!`` became a floating local net
  inside each subcircuit netlist. The operating point went singular, gmin
  and source stepping failed, and the drain moved by 3 mV. Every rppd body
  is now tied to vss.

Core current ratio
  Two 2 um diode fingers at 100 uA would give only 2 mA in Mn's 40 fingers,
  because the mirror ratio alone does not set the current with Mn's lower
  Vds and the sn drop. The replica diode is one finger of Mn fed 150 uA
  from a mirror of iref, which gives 5.0 mA at tt.

OTA output range at fast corners
  A 16/1 input pair in weak inversion left the OTA's top output limit at
  0.50 V at ff, 85 C, 1.08 V, below Mp's gate need of 0.45 V plus margin. A
  4/2 pair raises the limit by 60 to 80 mV for about 3 dB of gain.

OTA gain
  The kit's long NMOS devices have an Early voltage of only 2 to 4 V, so a
  5T OTA tops out near 36 to 42 dB. A long PMOS input pair and a 1/8 NMOS
  load in moderate inversion give 35.5 to 36.9 dB, which clears the 34 dB
  floor narrowly at hot corners.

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
  The settling tail is the gn node's RC (the 220 kohm feed with about 12 pF,
  most of it Cdc). The feed cannot be smaller, because the Cc lift corner
  must stay a decade below the servo crossover at ss. Start-up is 6.4 us at
  tt and 9.7 us at ss, within the 20 us row but above the plan's 5 us.

Loop break
  The servo has no series element that a bench can cut without moving the
  operating point. servo_loop injects AC current at the OTA output and at
  gp, takes Rfeed's admittance from the two runs, and computes the return
  ratio of the OTA's transadmittance with the loop closed at DC. On a copy
  with an explicit cut it agreed with a Middlebrook double injection to
  five digits.

Core and measurement
--------------------

Gate phasing in core_dc
  The net difference-frequency g2 was first weighted with the gate ratios
  at 200 MHz, where the gp feed and the compensation capacitor load gp and
  alpha_p is only 0.66, which gives -3.8 dB. The difference product is made
  from the tones, so each device's g2 is weighted by its gate ratio squared
  at 4 GHz, and the cancellation reads -17.8 dB at tt. The first run also
  read Mn's current with the wrong sign at the sn source, so its g2 came out
  negative. Mn's current is the current of the sn source, Mp's the negated
  current of its supply.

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
  0.01 dB. Tightening reltol alone did not help.

Probe names
  A port takes the parent's net name, so the shared drain is
  ``v(xdut.out)`` from a bench, not ``v(xdut.xcore.out)``, while the OTA
  output inside the servo is ``v(xdut.xcore.xservo.ota)``.

ngspice control traps
  A ``meas when`` at an exact maximum fails with "out of interval" and voids
  the run, so peaks are found with vector operations. Vectors vanish when a
  new analysis opens a plot, so values are carried across in control
  variables. Every "name = number" line is taken as a figure, so
  intermediate values are not printed in that form.

Penrix low-noise amplifier
==========================

Penrix is a low-noise amplifier IP for the receiver of a UWB radar presence
sensor. It covers 3.1 to 4.85 GHz on IHP SG13G2 with sg13_lv devices, from
1.08 to 1.32 V and -40 to 85 C. Its main figure is the input IIP3 at the
worst corner, so linearity comes before gain.

The core is a complementary current-reuse common-source stage. Mn and Mp are
the kit's RF devices and share the drain, Mp's gate takes the RF input
through the coupling capacitor Cc, and a shunt capacitor Cp sits across Mn's
gate-source. The signal currents of the two devices add and their
second-order currents cancel at the difference frequency. A band-pass input
network (Lin, Cin, Cdc, L1, Ls) matches the source, and an output network
(Ld with its damping resistor Rd and bypass Cbyp, Cout, L2) matches 50 ohm.
A replica of Mn's fingers takes the reference current and sets Mn's gate
through an rppd feed, and a five-transistor OTA servo drives Mp's gate to
hold the shared drain at vdd/2. The drawn core (lna_core) holds the pair,
the bias, the servo and the decoupling, and the drawn bypass_switch the
gain-step bypass path. The coils stay outside both.

Every figure on this page comes from the clean-clone CI run at commit
3491eef on 2026-12-25 (``signoff run`` of the three configurations; every
specification item passed, and of the project's own rows only
bound_s21_high is open, as signoff/pending lists), unless the row names
another run. The amplifier's rows run on the project's extractions of the
drawn lna_core and the drawn bypass_switch inside penrix_lna, with the
input and output networks and the coils as schematics.
Rows marked model run on the core's Verilog-A model fitted from the
extracted core of the same corner or mismatch sample.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Condition
   * - rfin
     - input
     - 50 ohm source, DC at 0 V through Lin
   * - rfout
     - output
     - 50 ohm load, DC blocked by Cout
   * - vdd
     - supply
     - 1.08 to 1.32 V, fed in every bench through 0.5 ohm and 1 nH
   * - vss
     - ground
     - 0 V, substrate and RF ground
   * - iref
     - input
     - 100 uA sunk into the IP, modelled with 1 Mohm in parallel
   * - byp_on
     - input
     - high (vdd) selects the gain-step bypass path
   * - core_en
     - input
     - high (vdd) powers the core, low powers it down

The drawn core lna_core has the ports gn, sn, gp, out, iref, vdd, vss and core_en.
gn, sn and out connect to the input and output networks, and gp is brought
out so that the pair can be swept and its gate admittance measured.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss
     - ss
     - 1.08
     - 85
     - wcs
   * - ff
     - ff
     - 1.32
     - -40
     - bcs
   * - sf
     - sf
     - 1.08
     - 85
     - typical
   * - fs
     - fs
     - 1.08
     - -40
     - typical

Mismatch runs take 20 fixed-seed samples at tt.

Electrical characteristics
--------------------------

The table holds every row of the specification, with the least, typical
(tt) and greatest value over its corners or samples. IIP3 is referred to the
available source power per tone, with tones at 3.9 and 4.1 GHz.

.. include:: datasheet_table.rst

The table is written by ``python3 scripts/datasheet_table.py
signoff/penrix.limits.toml build/signoff/penrix/spec doc/datasheet_table.rst``
from the run's values.csv.

The S-parameter, noise and start-up plots are of the release before the
bypass (``make plots``) and have not been redrawn on the drawn path; the
tables on this page are the current figures.

.. image:: plots/sparam.png

.. image:: plots/noise.png

In-device capacitance
---------------------

The merged Mn and Mp keep the kit's estimate of their cells' own overlap,
fringe and gate-to-contact capacitance (pre_layout=1), which Magic's
capacitance-only extraction does not give back. The bound rows scale that
estimate on the merged pair by 0.75 and 1.25 at every corner. At tt the
pair's Cgg of Mn and Cgd of Mp at the operating point are 75.3 and 62.2 fF
at 0.75, 82.8 and 68.1 fF at 1, and 90.4 and 74.1 fF at 1.25.

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Typical
     - Greatest
     - Bound
   * - K, 0.1 to 20 GHz, pre_layout 0.75
     - 1.003 (ss)
     - 1.016
     - 1.044 (ff)
     - at least 1.0
   * - S11, 3.1 to 4.85 GHz, pre_layout 0.75
     - -9.36 dB (fs)
     - -8.87 dB
     - -7.01 dB (ss)
     - at most -7 dB
   * - S21, 3.1 to 4.85 GHz, pre_layout 1.25
     - 8.191 dB (sf, missed, in signoff/pending)
     - 8.65 dB
     - 8.87 dB (ff)
     - at least 8.2 dB
   * - NF at 4 GHz, pre_layout 1.25
     - 2.67 dB (ff)
     - 3.30 dB
     - 3.91 dB (ss)
     - at most 5 dB
   * - S21 ripple, pre_layout 1 and 1.25
     - 0.45 dB (ss, 1.25)
     - 0.63 and 0.76 dB
     - 1.06 dB (ff, 1)
     - at most 1.2 dB

Two further cases are records of the release before the bypass, not rows,
and were not rerun on this release. With pre_layout=0 on the merged pair, which is
signoff's own convention for Magic's devices, K falls to 0.837 to 0.862 and
S11 rises to -5.09 dB (ss). Magic's finger form, every finger its own
device, gives 9.21 to 10.75 dB of S21, S11 up to -5.99 dB and K of 0.847 to
0.872. doc/design_notes.rst has the whole sweep from 0 to 1.5. At the
crossings outside CI (doc/crossings.rst) the bound rows, S21 and its
ripple, core_ratio and the bypass S11 miss in the cases that
signoff/pending lists.

Linearity and the model
-----------------------

The model (model/lna_core.va) holds, for each device of the pair, a drain
current that is a cubic in its own gate-source voltage with drain-voltage
and cross terms up to third order, about the closed-loop operating point of
its corner or sample. It also holds each device's gate resistance, Cgs, Cgd
and Cds, Mn's body effect, the transconductance delays, the bias feeds at
both gates, the drain's substrate loss and the decoupling, and the drain,
gate-resistance and feed noise. Cp, Cc, Ls, the coils and both networks stay
outside it. At each corner and sample the model bench runs core_dc (a
two-dimensional DC sweep of each device with the other gate held) and
core_ac (the five-port admittance and short-circuit noise of the held core
at gn, sn, gp, out and vdd, with Cp and Cc measured alone and taken out),
fits the model, and runs the two-tone of the amplifier on it.

.. list-table::
   :header-rows: 1

   * - Check at tt (agreement bench)
     - Result
     - Bound
   * - IIP3, model against the transistor two-tone of the extracted amplifier
     - +4.10 against +3.89 dBm, 0.21 dB apart
     - at most 2 dB
   * - S21 of the model amplifier against the extracted amplifier at 3.1, 4 and 4.85 GHz
     - 0.05 dB
     - at most 0.3 dB
   * - S11, same frequencies
     - 0.15 dB
     - at most 0.3 dB
   * - IM3 of the model with every second- and third-order term at zero
     - -148.0 dBm, 58.2 dB under the real run at -30 dBm per tone. The off
       bypass path stays in that run; with its channels at vss, before they
       were fed from byp_off, its junctions' IM3 set the figure at 38.4 dB
     - at least 30 dB under
   * - second-order products at 200 MHz and 8 GHz, model less transistors
     - -0.4 dB and -0.4 dB
     - printed
   * - rms error of the admittance fit, relative to the diagonal
     - 0.13%
     - printed

The same comparison at ss and sf, run by ``make sweeps`` (doc/sweeps.rst)
on the release before the bypass, put the model 0.09 dB and 0.12 dB from
the transistors; it has not been rerun on this release, and neither have
the long sweeps below.

.. image:: plots/twotone.png

The long sweeps on the model are in doc/sweeps.rst. At tt the IIP3 stays
within 0.1 dB from -45 to -20 dBm per tone with an IM3 slope of 3.00 to
3.04, and falls from +4.45 to +3.69 dBm as the tone spacing grows from 20 to
400 MHz. The model's input P1dB at 4 GHz is -5.39 dBm against -6.49 dBm on
the transistors, so the model's compression and blocker figures, which sit
at gate swings the transistors were not compared at, are not claimed here.

Error budget
------------

doc/error_budget.rst splits NF and IIP3 at 4 GHz among the input network,
the core and the output network at tt and ss, from the model bench's records
of the same run. NF closes on the noise bench within 0.06 dB and IIP3 on
the transistor two-tone within 0.21 dB at tt and 0.12 dB at ss. The
noise bench's shares by contributor at 4 GHz are listed beside the stages:
at tt the coils of the input network hold 28.4%, Mn's and Mp's gate
resistance 18.2% and 13.7%, their channels 5.6% and 18.9%, Rd 0.21% and
the off bypass path 0.34%.

.. list-table::
   :header-rows: 1

   * - Part at tt
     - NF
     - IIP3
   * - input network
     - 1.18 dB, 29% of the excess noise
     - +1.67 dB (the gate sees 0.83 of the source emf)
   * - core, cubic of the pair
     - 68% of the excess noise
     - +8.20 dBm at the gate
   * - core, second-order products of the pair
     -
     - -1.30 dB
   * - output match, through the drain swing
     - 3% of the excess noise
     - -4.47 dB
   * - sum against the bench
     - 3.19 against 3.26 dB
     - +4.10 against +3.89 dBm

Gain-step bypass
----------------

The two controls set the mode. The sequencer penrix_seq drives them (see
Sequencer); the benches of a single mode drive them at the supply's logic
levels through 1 kohm.

.. list-table::
   :header-rows: 1

   * - byp_on
     - core_en
     - Mode
   * - low
     - high
     - amplify
   * - high
     - low
     - bypass, core powered down
   * - low
     - low
     - off, core powered down and path open
   * - high
     - high
     - not allowed: both paths on at once can oscillate near the gain peak

In bypass, rfin reaches rfout through DC blocks of 5.7 and 3.6 pF and two
series NMOS switches of 193.5 um, whose midpoint a 104 um shunt grounds in
amplify. Each switch gate has its own 20 kohm feed, so it follows its
channel at RF, and the channels are fed through 20 kohm from byp_off, at
vdd in amplify and at vss in bypass. The core is powered down: iref is
dumped to vss, the OTA's tail, output and reference input are pulled to
vdd, a 32.2 um clamp holds gn and a 42 um switch holds the shared drain at
vss, so that Cout and L2 form a tank at rfout. The figures below are from
the extracted core with the drawn bypass path's extraction, whose switches
keep the kit's in-cell capacitance (pre_layout=1), same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst
   * - S21, 3.1 to 4.85 GHz
     - -7 to -1 dB (design target -6 dB)
     - -5.68 to -4.88 dB
     - -6.62 dB (ss), -4.10 dB (ff)
   * - S11, 3.1 to 4.85 GHz
     - at most -7 dB
     - -8.59 dB
     - -7.76 dB (ff)
   * - K, 0.1 to 20 GHz
     - above 1
     - 1.347
     - 1.233 (ff)
   * - IIP3, transistor two-tone at -10 and -16 dBm
     - +15 dBm at tt, +12 dBm
     - +24.57 dBm
     - +19.82 dBm (ss)
   * - gain at +3 dBm against small signal
     - within 1 dB
     - 0.05 dB
     - 0.14 dB (ss)
   * - off Mn's peak vgs under threshold at +3 dBm
     - at least 100 mV
     - 292 mV
     - 246 mV (sf)
   * - off Mp's peak vsg under threshold at +3 dBm
     - at least 100 mV
     - 344 mV
     - 256 mV (sf)
   * - junction forward bias on out, gn, sn at +3 dBm
     - at most 300 mV
     - 101 mV
     - 121 mV (sf)
   * - supply power, iref included
     - at most 0.2 mW at tt
     - 0.161 mW
     -
   * - wake from power-down to within 2% of vdd of vdd/2
     - at most 13 us
     - 5.01 us
     - 8.36 us (ss)
   * - isolation of the off path under the amplifier's S12, 1 to 10 GHz
     - at least 20 dB
     - 28.9 dB
     - 26.2 dB (ss)

The gain step from amplify to bypass is about 15 dB at tt. Of the bypass
loss, the amplifier's own networks take most: the bypass_split bench at ss
on the drawn path (``signoff sim`` at commit dee5c11, a record outside CI)
gave 4.6 to 5.2 dB for the networks against 1.4 to 1.5 dB for the path
between 50 ohm ports, of which 0.6 to 0.7 dB is its mismatch
(doc/design_notes.rst). The bypass power is the bench's 100 uA reference
from vdd, dumped to vss, and the servo's reference divider. The wake is
slower than the cold start-up, because the OTA output starts at vdd. In
amplify, the off path, the clamp and the drain switch cost 0.01 dB of the
S21 peak and 0.06 dB of NF at tt against the same networks without them, a
pair of runs on the schematic path of the release before, not rerun on the
drawn path.

Sequencer
---------

penrix_seq (rtl/penrix_seq.sv) makes the mode changes from the receiver's
system clock. byp_req passes a two-flop synchroniser, and every output
comes from a flip-flop. The sequencer breaks before it makes and holds
ready low through every transition.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the receiver's system clock, 20 to 50 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, released on a clock edge
   * - byp_req
     - in
     - high for bypass, asynchronous to clk
   * - clk_mhz[5:0]
     - in
     - the clock frequency in MHz, rounded up; under 20 counts as 63
   * - byp_on
     - out
     - to bypass_switch
   * - core_en
     - out
     - to lna_core
   * - ready
     - out
     - the amplifier's output may be used

.. list-table::
   :header-rows: 1

   * - Transition
     - Sequence
   * - reset
     - core_en high, byp_on and ready low at once; ready rises 16 us after
       the release
   * - to bypass
     - ready and core_en fall; 4 cycles later byp_on rises; 1 us and one
       cycle later ready rises
   * - to amplify
     - ready and byp_on fall; 4 cycles later core_en rises; 16 us and one
       cycle later ready rises

Both waits are counted in microseconds from a prescaler that divides the
clock by clk_mhz, so they last the same time at every clock frequency. A
request reaches the outputs two to three cycles after its edge. The settle
of 16 us is 1.59 times the core's worst wake from power-down (10.09 us at
the slow-cold crossing, ``make crossings`` on the schematic bypass path),
and the bypass wait of 1 us covers the path's channels moving from vdd to
vss through 20 kohm into 5.7 pF (0.57 us for five time constants).

.. list-table::
   :header-rows: 1

   * - clk
     - settle
     - byp_req to ready, to amplify
     - byp_req to ready, to bypass
   * - 20 MHz
     - 16.05 us
     - 16.37 us
     - 1.38 us
   * - 50 MHz
     - 16.02 us
     - 16.15 us
     - 1.15 us

The settle is the self-checking testbench's shortest (seq_bench, RTL), and
the times from byp_req are the mode-switch bench's at tt on the extracted
amplifier with the routed netlist acting (same run).

The kit's stock OpenROAD flow hardens the block (flow/run.sh): 174 cells,
24 of them flip-flops, in 2700 um^2 of cells on a die of 150 by 150 um,
which the stock power grid needs. At 50 MHz with a 5% derate the routed
block has setup and hold slack of 12.89 and 0.418 ns at the slow corner
(1.08 V, 125 C) and 13.38 and 0.145 ns at the fast corner (1.32 V, -40 C),
and zero routing DRC, antenna and unrouted counts (the flow bench, same
run). That run's routed netlist is line for line the one that the
gate-level benches and the mode-switch bench simulate (row
flow_netlist_differences). The routing DRC count is the detailed
router's, which skips the kit's via-enclosure rules written as LEF58
properties. The kit's KLayout
DRC and an LVS of the routed block are not run (the flow's make lvs fails
as installed), and the block has no metal fill.

.. image:: plots/penrix_seq_layout.png

Switching modes
---------------

The mode-switch bench runs penrix_lna as extracted transistors with the
sequencer's routed netlist acting through d_cosim and Icarus. It starts at
power-up, waits for ready after reset, goes to bypass and back, and
switches a -30 dBm 4 GHz tone on for 20 ns at ready after entry, 1 us
later and at ready after the return. Its figures are from the extracted
core and path, at 20 MHz at every corner and at 50 MHz at tt (same run).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst at 20 MHz
     - tt, 50 MHz
   * - time with byp_on and core_en both above a tenth of vdd
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - drain error at ready after reset, % of vdd/2
     - at most 2%
     - 0.80%
     - 1.07% (ff)
     - 0.80%
   * - drain error at ready after the return, % of vdd/2
     - at most 2%
     - 0.80%
     - 1.07% (ff)
     - 0.80%
   * - core_en to ready over the wake in the same run
     - at least 1.5
     - 3.21
     - 1.93 (ss)
     - 3.20
   * - bypass gain at ready
     - -7 to -1 dB
     - -4.90 dB
     - -6.04 dB (ss)
     - -4.90 dB
   * - bypass gain change from ready to 1 us later
     - at most 1 dB
     - 0.000 dB
     - 0.001 dB (ss)
     - 0.000 dB
   * - amplify gain at ready after the return
     - at least 8 dB
     - 9.62 dB
     - 8.91 dB (ss)
     - 9.62 dB
   * - peak at rfout from byp_req to ready, entry
     - at most 200 mV
     - 33.2 mV
     - 85.1 mV (ff)
     - 33.2 mV
   * - peak at rfout from byp_req to ready, return
     - at most 200 mV
     - 0.56 mV
     - 0.89 mV (ff)
     - 0.56 mV

The gains are transducer gains from the tone's quadratures over 40
periods. Under the bench's gear integration they read about 0.1 dB under
the function bench (9.62 against 9.72 dB at tt).

With the tone on through each phase of the same run, a record outside CI
(``make mode_switch_carrier`` at commit 25c575e, extracted, tt, one run a
phase, the drain read through a 2 ns filter): drain error at ready 0.96%
after reset (20 MHz) and after the return (20 and 50 MHz), entry and return times
and bypass gains as above, amplify gain 9.63 dB, and peaks at rfout of
59.4 mV on entry and 30.3 mV on the return, which hold the tone's own
30 mV in amplify.

.. image:: plots/mode_switch.png

The plot is the tt run at 20 MHz (scripts/plot_mode_switch.py on its
record): the controls over the supply, and the shared drain (out), held at
vss by the drain switch in bypass. As core_en falls, out jumps towards vdd
for about 3 ns before the switch takes it. As core_en rises, out climbs
near vdd for about half a microsecond, falls to about 0.1 V and is brought
to vdd/2 by the servo, within 2% of vdd some 5 us after core_en (wake_us at
tt). The grey band is vdd/2 within 2% of itself.

Start-up and the servo
----------------------

The servo holds the shared drain at vdd/2 with a crossover of 0.52 to
1.47 MHz. Its phase margin is at least 58.3 deg and its gain margin at least
24.9 dB (ff). From the end of a supply ramp the drain settles within 2% of
vdd around vdd/2 in at most 5.35 us (ss), and in at most 9.79 us (ss) when
the reference current arrives 5 us after the ramp. From power-down with the
supply up it settles in at most 8.36 us (ss, wake bench).

.. image:: plots/startup.png

Layout
------

lna_core is drawn by layout/lna_core.py from the kit's PCells, 220 by 220 um
(48523 um^2). It has zero DRC errors, an LVS match and a LEF abstract that
the lef check accepts (``signoff run signoff/penrix_core.toml``, SIGNOFF
PASS, same run). The LEFs are written from the GDS by layout/lef.py
(``make lef``, build/lef/lna_core.lef and build/lef/bypass_switch.lef): each
port is a pin on the metal under its label in the top cell, and every other
metal shape is an obstruction.

.. image:: plots/lna_core_layout.png

bypass_switch is drawn by layout/bypass_switch.py, 145.9 by 64.6 um
(9423 um^2), with zero DRC errors, an LVS match and a LEF abstract that the
lef check accepts (``signoff run signoff/bypass_switch.toml``, SIGNOFF PASS,
same run). It is a block of its own beside the amplifier's networks; its
pins are:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - rfin
     - TopMetal1, the input DC block's top plate
     - the amplifier's input, joined to input_match's rfin
   * - rfout
     - TopMetal1, the output DC block's top plate
     - the amplifier's output, joined to output_match's rfout
   * - byp_on
     - Metal2
     - high for bypass; drives both series gates and the inverter
   * - vdd, vss
     - Metal2
     - the inverter's supply; vss is also every switch's body

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst
   * - insertion loss of the path alone between 50 ohm ports at 4 GHz,
       byp_on high, on its extraction with pre_layout=1 on the switches
     - at most 1.5 dB (the project's own)
     - 1.28 dB
     - 1.47 dB (sf)

.. image:: plots/bypass_switch_layout.png

Application notes
-----------------

- The coils are lumped models with a Q of 10 at 4 GHz and stay outside the
  drawn core. Coils of lower Q lower S21 and raise NF, mostly through L1 and
  Lin, which carry 28% of the excess noise at tt.
- The benches feed vdd through 0.5 ohm and 1 nH. The core's damped
  decoupling keeps the supply impedance at most 1.24 ohm in band and 5.03
  ohm up to 20 GHz with that feed. A supply with more inductance needs its
  own decoupling at the IP.
- The reference current sets the core current at 62 times iref (6.28 mA at
  tt, from -3.1% to +4.7% of that ratio over the corners). The servo starts
  only once iref is present.
- IIP3 figures are referred to the available source power per tone of a
  50 ohm source, not to the power delivered into the amplifier's input.
- The rows rest on the kit's estimate of the pair's own overlap and fringe
  capacitance. A layout of the pair whose in-cell capacitance differs from
  that estimate by more than 25% either way is outside the bound that was
  run (see In-device capacitance).
- byp_on and core_en must never be high together. penrix_seq breaks before
  it makes. An asynchronous reset from bypass is the one exception: it
  clears byp_on and sets core_en in the same instant, so the two flops'
  skew decides the order.
- clk_mhz must be the clock frequency rounded up to whole MHz. A lower
  setting shortens every wait in proportion: at 50 MHz a setting of 31 or
  less gives a settle under the 10.09 us worst wake.
- A request that flips during a 4-cycle break lets the break run out, so
  byp_on or core_en can be high for one cycle before the sequencer follows
  the request.
- In amplify and off modes byp_off holds the path's channels at vdd behind
  its DC blocks; on each change of byp_on they move between vdd and vss
  through 20 kohm into 5.7 and 3.6 pF, a time constant of about 0.1 us.

# Penrix

Penrix is a low-noise amplifier IP for the receiver of a UWB radar presence
sensor, covering 3.1 to 4.85 GHz on IHP SG13G2 with sg13_lv devices only. It
runs from 1.08 to 1.32 V over -40 to 85 C. Its main figure is input IIP3 at
the worst corner, because strong nearby transmitters set the radar's range,
so linearity comes before gain.

The core is a complementary current-reuse common-source stage. Mn and Mp are
the kit's RF devices (rfnmos and rfpmos), share the RF input through the
coupling capacitor Cc and share the drain, so their signal currents add and
their second-order currents cancel at the difference frequency. A shunt
capacitor Cp across Mn's gate-source lowers the gate voltage for a given
source power. The reference current flows straight into a narrow replica of
Mn's fingers, whose gate sets Mn's gate through an rppd feed, and a
five-transistor OTA servo drives Mp's gate and holds the shared drain at
vdd/2. The topology follows "A Linear Wideband CMOS LNA for 3-5 GHz UWB
Systems" (Section II).

For very close targets a gain-step bypass takes rfin to rfout around the
amplifier through series-shunt NMOS switches (bypass_switch), with a gain
step of about 15 dB and a bypass IIP3 of about +20 dBm or more, while the
core is powered down. In power-down the reference is dumped to vss, the OTA
is switched off with its output and its reference input at vdd, so that Mp
is off, and an NMOS clamp holds gn and an NMOS drain switch holds the shared
drain at vss (power_down, inside the drawn core).

```
            input_match                     lna_core (drawn)                     output_match
          +-------------+    gn    +----------------------------------+   out   +------------+
 rfin -+->| Lin Cin Cdc |--------->| rf_pair      Mn  Mp  Cc  Cp      |-------->| Ld Cout L2 |--+--> rfout
       |  |   L1  Ls    |<---------|                                  |         +------------+  |
       |  +-------------+    sn    | bias_mirror  iref -> Mrep -> gn  |<--- iref                |
       |                           | servo        out -> OTA -> gp    |                         |
       |                           | decap        vdd to vss          |<--- vdd, vss            |
       |                           | power_down   gn, out to vss      |<--- core_en             |
       |                           +----------------------------------+                         |
       |                   bypass_switch (drawn)                                                |
       |   +--------------------------------------------------------------------------+        |
       +-->| Cblk_in   Mser1   mid   Mser2   Cblk_out      Mshunt from mid to vss        |--------+
           +--------------------------------------------------------------------------+
                                              ^ byp_on                 core_en to lna_core
                                              |                        ^
                                  +-----------+------------------------+-----+
          clk, rst_n, byp_req --->| penrix_seq (SystemVerilog, routed by the  |---> ready
          clk_mhz[5:0] ---------->| kit's OpenROAD flow)                      |
                                  +-------------------------------------------+
```

| byp_on | core_en | mode |
|---|---|---|
| low | high | amplify: the core works, the series switches are off and the shunt grounds the path's midpoint |
| high | low | bypass: the core is powered down, the series switches are on and the shunt is off |
| high | high | not allowed: both paths on at once can oscillate near the gain peak |
| low | low | off: the core is powered down and the path is open |

The sequencer penrix_seq drives both controls and never lets both be high.
The analog benches drive them at the supply's logic levels through 1 kohm,
and the mode-switch bench drives them from the sequencer's routed netlist.

## Results

The datasheet is doc/datasheet.rst. Every figure here comes from the
clean-clone `.ci/run` at commit 3491eef (`signoff run` of the three
configurations), on the project's extraction of the drawn lna_core and of
the drawn bypass_switch inside penrix_lna with its coils. The input and
output networks stay schematic. Model figures are on the Verilog-A model
fitted at each corner and sample from that run's own core_dc and core_ac on
the extracted core. "Worst" is the worst of the five corners (tt, ss, ff,
sf, fs). IIP3 is referred to the available source power per tone.

| row | amplify limit | amplify tt | amplify worst | bypass limit | bypass tt | bypass worst | bench |
|---|---|---|---|---|---|---|---|
| S21, 3.1 to 4.85 GHz | at least 8 dB | 9.16 dB | 8.42 dB (ss) | -7 to -1 dB | -5.68 to -4.88 dB | -6.62 dB (ss), -4.10 dB (ff) | sparam |
| S11, 3.1 to 4.85 GHz | at most -7 dB | -9.61 dB | -7.66 dB (ss) | at most -7 dB | -8.59 dB | -7.76 dB (ff) | sparam |
| Rollett K, 0.1 to 20 GHz | above 1 | 1.082 | 1.067 (ss) | above 1 | 1.347 | 1.233 (ff) | sparam |
| \|delta\|, 0.1 to 20 GHz | below 1 | 0.702 | 0.702 | below 1 | 0.820 | 0.827 (ff) | sparam |
| NF at 4 GHz | at most 5.0 dB | 3.26 dB | 3.87 dB (ss) | | | | noise |
| supply power, iref included | at most 10 mW at tt | 7.71 mW | | at most 0.2 mW at tt | 0.161 mW | | startup, bypass |
| transducer gain of a 4 GHz tone | at least 8 dB | 9.72 dB | 9.00 dB (ss) | | | | function |
| IIP3 on the model | at least -7 dBm | +4.10 dBm (model) | +2.63 dBm (ss, model) | | | | model |
| IIP3 on the model, 20 mismatch runs | at least -6 dBm at tt | | +3.76 dBm (model) | | | | model |
| model against transistors | within 2 dB at tt | 0.21 dB | | | | | agreement |
| IIP3 of the transistor two-tone | at least 0 dBm at tt (stretch) | +3.89 dBm | | at least +15 dBm at tt, +12 dBm | +24.57 dBm | +19.82 dBm (ss) | twotone, bypass |
| gain at +3 dBm against small signal | | | | within 1 dB | 0.05 dB | 0.14 dB (ss) | bypass |
| servo phase margin | at least 45 deg | 67.1 deg | 58.3 deg (ff) | | | | servo_loop |
| servo gain margin | at least 10 dB | 30.2 dB | 24.9 dB (ff) | | | | servo_loop |
| start-up to within 2% of vdd of vdd/2 | at most 20 us | 3.09 us | 5.35 us (ss) | | | | startup |
| wake from power-down to within 2% of vdd of vdd/2 | | | | at most 13 us | 5.01 us | 8.36 us (ss) | wake |
| NF at 4 GHz (stretch) | at most 3.5 dB at tt | 3.26 dB | | | | | noise |

At the five corners every row of the specification is met on the extracted
core with the drawn bypass path attached and off. At the crossing of ff with
1.08 V and 85 C, S21 misses 8 dB at the low band edge, as signoff/pending
lists. The rows on extracted transistors rest on the kit's estimate of the
pair's own overlap, fringe and gate-to-contact capacitance (pre_layout=1 on
the merged Mn and Mp, and on the path's merged switches), which Magic's
capacitance-only extraction does not give back.
The bound rows below scale the pair's estimate by 0.75 and 1.25
(pair_pre_layout, set with signoff's `at` key). On the drawn path the
bound's S21 row misses by 0.009 dB at sf after three recorded attempts, and
stands in signoff/pending with its analysis (doc/design_notes.rst, the drawn
bypass path); the release before met it at 8.209 dB on estimated wire
loads. Every other bound row holds at every corner.

| row | bound | extracted tt | extracted worst | bench |
|---|---|---|---|---|
| K with the pair's pre_layout at 0.75 | at least 1.0 | 1.016 | 1.003 (ss) | sparam |
| S11 with the pair's pre_layout at 0.75 | at most -7 dB | -8.87 dB | -7.01 dB (ss) | sparam |
| S21 with the pair's pre_layout at 1.25 | at least 8.2 dB | 8.65 dB | 8.191 dB (sf, missed, pending), 8.210 dB (ss) | sparam |
| NF with the pair's pre_layout at 1.25 | at most 5 dB | 3.30 dB | 3.91 dB (ss) | noise |
| S21 ripple, pre_layout 1 and 1.25 | at most 1.2 dB | 0.63 dB | 1.06 dB (ff, 1) | sparam |

The project's own rows hold the plan's budgets and the review's covering
runs, on the extracted core at every corner (mismatch rows over 20
fixed-seed samples at tt).

| row | bound | extracted tt | extracted worst (corner) | bench |
|---|---|---|---|---|
| lowest real part of Z(gn), 1 to 6 GHz | at least 0 ohm | 16.80 ohm | 15.88 ohm (sf) | zin |
| gate voltage gain x at 4 GHz | 0.65 to 0.9 | 0.828 | 0.766 (ff), 0.891 (ss) | zin |
| load seen by the drain at 4 GHz | at most 120 ohm | 25.3 ohm | 28.3 ohm (ff) | zin |
| vdd impedance in band | at most 1.5 ohm | 1.17 ohm | 1.24 ohm (ss) | supply |
| vdd impedance peak, 0.1 to 20 GHz | at most 10 ohm | 4.88 ohm | 5.03 ohm (sf) | supply |
| servo crossover | 0.5 to 2 MHz | | 0.52 MHz (ss), 1.47 MHz (ff) | servo_loop |
| non-dominant poles over crossover | at least 6 | | 11.3 (ff) | servo_loop |
| OTA DC gain | at least 34 dB | | 34.5 dB (sf) | startup |
| OTA output above its low limit | at least 100 mV | | 111 mV (ss) | startup |
| OTA output below its high limit | at least 100 mV | | 156 mV (ff) | startup |
| start-up with iref 5 us late | at most 20 us | | 9.79 us (ss) | startup |
| vds - vdsat of the bias and servo devices | at least 100 mV | 240 mV | 115 mV (ss) | headroom |
| core current | at most 6.5 mA at tt | 6.28 mA | | core_dc |
| core current against 62 iref | within 5% | +1.4% | -3.1% (sf), +4.7% (ff) | core_dc |
| drain margin less the two-tone peak | at least 100 mV | 231 mV | 158 mV (sf) | twotone |
| net difference-frequency g2 against Mn's (stretch) | at most -10 dB | -10.3 dB | -8.3 dB (fs, missed) | core_dc |
| supply power, 20 samples | at most 10 mW | | 8.81 mW | startup |
| transistor IIP3, 20 samples (-30 dBm alone) | at least -1 dBm | | +3.58 dBm | twotone |
| isolation of the off path under the amplifier's own S12, 1 to 10 GHz | at least 20 dB | 28.9 dB | 26.2 dB (ss) | isolation |
| bypass IM3 slope, -16 to -10 dBm | 2.7 to 3.3 | 2.979 | 2.975 (ss) | bypass |
| bypass IM3 over its linear stand-in | at least 30 dB | 78 dB | 74 dB (ff) | bypass |
| off Mn's peak vgs under threshold at +3 dBm | at least 100 mV | 292 mV | 246 mV (sf) | bypass |
| off Mp's peak vsg under threshold at +3 dBm | at least 100 mV | 344 mV | 256 mV (sf) | bypass |
| largest junction forward bias on out, gn, sn at +3 dBm | at most 300 mV | 101 mV | 121 mV (sf) | bypass |
| insertion loss of bypass_switch alone at 4 GHz | at most 1.5 dB | 1.28 dB | 1.47 dB (sf) | switch_loss (signoff/bypass_switch.toml) |

The model rows, the other mismatch rows and the model's agreement in S11
and S21 are in doc/datasheet.rst and signoff/penrix.toml. The stretch row on
the net g2 misses at fs (-8.3 dB against -10 dB): with the pair in wider
fingers Mn's g2 grows at the fast-NMOS corner more than Mp's. It gates
nothing, and the mismatch row on the same figure holds. The crossings of the
specification's ranges are run by `make crossings` (doc/crossings.rst), and
the cases that miss there are listed in signoff/pending.

![S-parameters and Rollett K at every corner](doc/plots/sparam.png)

The plots in doc/plots are generated by `make plots` (scripts/plot_*.py) from
the records of a `make signoff` run, the long sweeps and the GDS. The
S-parameter, noise and start-up plots are of the release before the bypass
and have not been redrawn; the two layout plots are of this release.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy
of the project, and whose row must then fail.

| fault | slip | row that fails |
|---|---|---|
| servo_inputs_swapped | the OTA's inputs swapped in the schematic and the layout | startup |
| shunt_coil_on_drain | L2's top pin on the drain, so the drain is tied to vss at DC | s21 (operating point off) |
| cdc_decimal_slip | Cdc drawn 4.863 um square instead of 48.63 um | nf |
| mrep_width_slip | the replica entered and drawn 1.27 um wide instead of 1.37 um | core_ratio |
| model_tone_level_slip | the model two-tone's level converted with 10^(p/20) | iip3 |
| shunt_gate_on_byp_on | the path's midpoint shunt fed from byp_on instead of its inverse, in the schematic and the layout | bypass_s21_low |
| layout_drain_via | the via row between the Metal3 and Metal4 drain bars left out (signoff/penrix_core.toml) | lvs |
| switch_drain_via | the via of the input series switch's first drain strip left out (signoff/bypass_switch.toml) | lvs |
| seq_settle_clock | the sequencer's microsecond prescaler counting 20 cycles whatever clk_mhz says | seq_failures |

## The drawn core

lna_core is drawn by layout/lna_core.py from the kit's PCells: 220 by 220 um
(48523 um^2), with zero DRC errors, an LVS match and a LEF abstract that
signoff's lef check accepts (signoff/penrix_core.toml, SIGNOFF PASS). The
LEF (build/lef/lna_core.lef) is written from the GDS by layout/lef.py
(`make lef`): its pins are the metal under the top cell's port labels, and
every other metal shape is an obstruction. Both layout scripts draw through
the same helpers (layout/drawing.py). The
layout fault tests/faults/layout_drain_via.patch is caught by lvs. Magic
extracts every finger of the rfnmos and rfpmos cells as its own ng=1
device, which the RF model treats as an edge finger, so the amplifier's
rows are signed off on the project's own extraction: `make extract` runs
`signoff extract` and penrix/merge_rf.py, which sums the fingers of Mn and
Mp into one device each with Magic's diffusion and keeps every other device
and every wiring capacitance as Magic gives them. The merged devices keep
the calibrated cell form, with pre_layout set by the parameter
pair_pre_layout (1 by default), because the capacitance-only extraction
does not put back the cell's own overlap and fringe capacitance.

![lna_core](doc/plots/lna_core_layout.png)

The core also holds power_down: an inverter of core_en, the dump of iref,
the pull-ups of pbias, of the OTA output and of its reference input, the gn
clamp (32.2 um) and the drain switch (42 um). The clamp's and drain
switch's fingers keep the kit's in-cell estimate (pre_layout=1) in the
merged netlist, so their off capacitance loads gn and out in full.

## The drawn bypass path

bypass_switch is drawn by layout/bypass_switch.py from the kit's PCells:
145.9 by 64.6 um (9423 um^2), with zero DRC errors, an LVS match and a LEF
abstract that signoff's lef check accepts (signoff/bypass_switch.toml, of
kind analog, SIGNOFF PASS). The two DC blocks sit at either end with rfin
and rfout on their top plates (TopMetal1); the two series switches, alike
and side by side with one substrate tie between them, and the midpoint
shunt above them fill the gap, so that the path from plate to plate is
three short Metal2 rails. The gate and channel-feed resistors and the
inverter that makes byp_off lie under the output block; byp_on, vdd and vss
are Metal2 pins. Every body is the substrate, so no isolated well is drawn.
The channels are fed from byp_off: at vdd in amplify, which reverse-biases
the off switches' junctions, and at vss in bypass.

Its own row, switch_loss, holds the path alone between 50 ohm ports at
4 GHz with byp_on high to at most 1.5 dB (the project's own limit, from the
path's share of the bypass loss): 1.28 dB at tt and 1.47 dB at sf, the
worst corner. The layout fault tests/faults/switch_drain_via.patch (the via
of the input switch's first drain strip left out) is caught by lvs.

signoff's own extraction writes pre_layout=0 on every MOS device, which
drops the kit's in-cell overlap and fringe estimate that Magic does not give
back, so the off switches would look smaller than drawn. `make extract`
therefore also runs penrix/merge_switch.py, which sums each switch's
fingers from Magic's netlist into one device with Magic's diffusion and
pre_layout=1; the amplifier's rows of both modes and the path's own row run
on that netlist (build/extracted/bypass_switch_merged.spice). `make
switch_pre_layout_0` records the bypass S21 and S11 and the isolation on
the same merge at pre_layout=0, outside CI (doc/design_notes.rst).

![bypass_switch](doc/plots/bypass_switch_layout.png)

## The sequencer

penrix_seq (rtl/penrix_seq.sv) makes the mode changes from the receiver's
system clock, 20 to 50 MHz. It breaks before it makes, so the bypass path
and a working amplifier are never on together, and it holds ready low
through every transition. Its outputs come straight from flip-flops.

| port | direction | function |
|---|---|---|
| clk | in | the receiver's system clock, 20 to 50 MHz |
| rst_n | in | asynchronous reset, active low, released on a clock edge |
| byp_req | in | bypass request, asynchronous to clk, through a two-flop synchroniser |
| clk_mhz[5:0] | in | the clock frequency in whole MHz, rounded up; under 20 counts as 63 |
| byp_on | out | bypass path on |
| core_en | out | core powered up |
| ready | out | the amplifier's output may be used |

| transition | sequence | time at 20 MHz |
|---|---|---|
| reset | core_en high, byp_on and ready low at once; ready rises 16 us after release | 16.1 us |
| to bypass | ready and core_en fall, byp_on rises 4 cycles later, ready rises 1 us after that | 1.38 us from byp_req |
| to amplify | ready and byp_on fall, core_en rises 4 cycles later, ready rises 16 us after that | 16.37 us from byp_req |

The 16 us settle is counted in microseconds from a prescaler that divides
the clock by clk_mhz, so it lasts the same time at every clock frequency.
It is 1.59 times the worst wake of the core from power-down (10.09 us at
the slow-cold crossing, from `make crossings` on the schematic bypass path),
and the return stays within 20 us. The settle waits end at once when the
request changes, and the 4-cycle breaks always run out, so a request that
flips mid-sequence ends in a defined state and then follows the request.

The kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2)
hardens the block through flow/run.sh: synthesis with Yosys's read_slang,
placement, clock tree and routing on a 150 by 150 um die (the stock power
grid needs it), with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners, a 5% derate and a 50 MHz clock. The routed block has 174 cells
(24 flip-flops) in 2700 um^2, zero routing DRC and antenna violations, and
setup and hold slack of 12.89 and 0.418 ns at the slow corner and 13.38 and
0.145 ns at the fast one (`make flow`, timed on the routed database with
the flow's own extracted parasitics, one corner at a time).

![penrix_seq](doc/plots/penrix_seq_layout.png)

The sequencer has no configuration of its own. Its checks are command
benches of signoff/penrix.toml with no corners:

| bench | what it runs | rows |
|---|---|---|
| seq_bench | the self-checking testbench (tb/penrix_seq_tb.sv) on the RTL at 20 and 50 MHz, around a behavioural model of the analog side whose drain settles 10.09 us after core_en rises and whose path settles 0.6 us after byp_on rises | no failed check, at least 1000 checks, return within 20 us, settle at least 15.14 us |
| seq_reset | the reset test (tb/penrix_seq_reset_tb.sv) from power-up with every flop unknown, clock running and stopped, at 20 and 50 MHz | no failed check, no unknown output from one cycle after reset on |
| seq_bench_gate, seq_reset_gate | both on the flow's routed netlist with the kit's cell models | the same |
| flow | flow/run.sh from the RTL to the routed block, a second run beside the one in build/flow that `make cosim` makes | setup and hold slack at least 0 at both corners, zero DRC, antenna and unrouted counts, and no line of its routed netlist different from build/flow/6_final.v, the netlist that the gate-level benches and mode_switch simulate |

The planted fault tests/faults/seq_settle_clock.patch makes the prescaler
count 20 cycles whatever clk_mhz says, so the settle lasts 6.4 us at
50 MHz; the bench fails it with 73 failed checks.

## Switching modes

The mode-switch bench (benches/mode_switch.sp) runs penrix_lna as
extracted transistors with the sequencer acting in the same ngspice run:
the flow's routed netlist through d_cosim and Icarus, with a copy of the
kit's cell models that Icarus compiles (penrix/icarus_cells.py, built by
`make cosim`). The clock, reset and request come from sources with 0.5 ns
edges through 50 ohm and enter the logic at half the supply. The run
starts at power-up with every control low, waits for ready after reset,
goes to bypass and back to amplify, and switches a -30 dBm 4 GHz tone on
for 20 ns at ready after entry, 1 us later and at ready after the return.
It runs at 20 MHz at every corner and once at 50 MHz at tt.

| row | limit | tt, 20 MHz | worst, 20 MHz (corner) | tt, 50 MHz |
|---|---|---|---|---|
| byp_on and core_en both above a tenth of vdd | 0 ns | 0 ns | 0 ns | 0 ns |
| rst_n released to ready | 15.14 to 20 us | 16.12 us | 16.12 us | 16.05 us |
| drain error at ready after reset | at most 2% of vdd/2 | 0.80% | 1.07% (ff) | 0.80% |
| byp_req to ready, entry | at most 2 us | 1.38 us | 1.38 us | 1.15 us |
| byp_req to ready, return | at most 20 us | 16.37 us | 16.37 us | 16.15 us |
| drain error at ready after the return | at most 2% of vdd/2 | 0.80% | 1.07% (ff) | 0.80% |
| core_en to ready over the wake in the same run | at least 1.5 | 3.21 | 1.93 (ss) | 3.20 |
| bypass gain at ready | -7 to -1 dB | -4.90 dB | -6.04 dB (ss) | -4.90 dB |
| bypass gain 1 us later | -7 to -1 dB | -4.90 dB | -6.04 dB (ss) | -4.90 dB |
| bypass gain change from ready to 1 us later | at most 1 dB | 0.000 dB | 0.001 dB (ss) | 0.000 dB |
| amplify gain at ready after the return | at least 8 dB | 9.62 dB | 8.91 dB (ss) | 9.62 dB |
| peak at rfout, entry | at most 200 mV | 33.2 mV | 85.1 mV (ff) | 33.2 mV |
| peak at rfout, return | at most 200 mV | 0.56 mV | 0.89 mV (ff) | 0.56 mV |

The gains read about 0.1 dB under the function bench's (doc/design_notes.rst).
`make mode_switch_carrier` runs the same deck at tt with the tone on
through one of its three phases in each run (start to entry request, entry
to return request, return to end): all three at 20 MHz and the two
switching phases at 50 MHz, at once, under records/mode_switch_carrier.toml, which
gives the deck 240 minutes. Its five runs at commit 25c575e took 2 h 19 min
on five cores. Under the tone every figure stayed inside the rows' limits:
drain errors at ready 0.96% (0.80% without), entry and return times and
bypass gains unchanged, amplify gain 9.63 dB, and peaks of 59.4 mV on entry
and 30.3 mV on the return, which hold the tone itself (doc/design_notes.rst,
the runs with the carrier on). A single run with the tone on throughout
(carrier=1) would take about six hours and is not made.

![mode switch](doc/plots/mode_switch.png)

## CI time

A clean clone's `.ci/run` with an empty HOME, beside the project so that
../shared is found, at commit 1899b9c on this 8-core machine (later commits
change only README), exited 0 in 21.4 min of wall time (1282 s) and 119.3
CPU minutes (7155 s, user and system of every child process, as .ci/run
prints them), against the budget of 25 minutes and 150 CPU minutes with the
sequencer. It passed 267 tests and ended with SIGNOFF PASS for penrix_core
(lock, lef, pex, lvs, drc, spec and faults, 7 passed), SIGNOFF PASS for
bypass_switch (the same seven) and SIGNOFF OPEN for penrix (lock passed;
112 of 113 spec items, the open one bound_s21_high as listed in
signoff/pending; 7 of 7 faults). The runs before it with the same benches
and circuits, at commits 3491eef, 2bbdecc and b0d05f0, took 16.4 min and
95.0 CPU minutes, 16.4 min and 94.8 CPU minutes, and 17.8 min and 102.7
CPU minutes.

Between 3491eef and 1899b9c only documents, the pending list's words and
the crossing page's generator changed, and the benches of more than 20 s
took 10 to 38% longer (bypass 909 against 816 s, twotone 2643 against
1918 s, model 864 against 626 s), so the difference is the machine's; a
single run's time is no margin. The run before the sequencer, at commit
6e0fcd6, took 21.6 min and 123.4 CPU minutes for less work. The sequencer
adds little: its flow runs once beside the tests for the routed netlist and
once as the flow bench, which also shows that the two runs route the same
netlist, the four Icarus benches take about a second, and mode_switch takes
661 s in six runs.

The table below is what .ci/run printed at 1899b9c (scripts/bench_cpu.py).
signoff records no CPU time for a run, so each figure is the wall time of a
single-threaded ngspice run, from the creation of its logs to their last
write, which is its CPU time when it has a core to itself and an upper bound
otherwise. "faults" counts the reruns of the planted faults.

| configuration | bench | runs | corners s | at values s | samples s | faults s | total s | total min |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bypass_switch | switch_loss | 5 | 1 |  |  |  | 1 | 0.0 |
| penrix | agreement | 1 | 193 |  |  |  | 193 | 3.2 |
| penrix | bypass | 5 | 909 |  |  |  | 909 | 15.2 |
| penrix | core_dc | 30 | 17 |  | 73 | 15 | 106 | 1.8 |
| penrix | flow | 1 | 46 |  |  |  | 46 | 0.8 |
| penrix | function | 5 | 195 |  |  |  | 195 | 3.3 |
| penrix | headroom | 5 | 10 |  |  |  | 10 | 0.2 |
| penrix | isolation | 5 | 34 |  |  |  | 34 | 0.6 |
| penrix | mode_switch | 6 | 493 | 168 |  |  | 661 | 11.0 |
| penrix | model | 30 | 214 |  | 375 | 275 | 864 | 14.4 |
| penrix | noise | 15 | 13 | 10 |  | 13 | 35 | 0.6 |
| penrix | seq_bench | 2 | 0 |  |  | 0 | 1 | 0.0 |
| penrix | seq_bench_gate | 1 | 0 |  |  |  | 0 | 0.0 |
| penrix | seq_reset | 1 | 0 |  |  |  | 0 | 0.0 |
| penrix | seq_reset_gate | 1 | 0 |  |  |  | 0 | 0.0 |
| penrix | servo_loop | 5 | 13 |  |  |  | 13 | 0.2 |
| penrix | sparam | 30 | 21 | 40 |  | 8 | 69 | 1.1 |
| penrix | startup | 35 | 163 | 171 | 669 | 78 | 1080 | 18.0 |
| penrix | supply | 5 | 8 |  |  |  | 8 | 0.1 |
| penrix | twotone | 25 | 789 |  | 1854 |  | 2643 | 44.0 |
| penrix | wake | 5 | 29 |  |  |  | 29 | 0.5 |
| penrix | zin | 5 | 19 |  |  |  | 19 | 0.3 |
| penrix_core | core_startup | 5 | 48 |  |  |  | 48 | 0.8 |
| all |  | 228 |  |  |  |  | 6965 | 116.1 |

## Commands

The main job builds the netlists, draws and extracts lna_core and
bypass_switch, hardens the sequencer through the kit's OpenROAD flow and
compiles its routed netlist for d_cosim, and runs the whole sign-off on the
three configurations
(signoff/penrix.toml for the amplifier, signoff/penrix_core.toml for the
drawn core, signoff/bypass_switch.toml for the drawn bypass path):

    make signoff

The tests (netlists, then the unit tests of the measurement code):

    make test

Both commands install the Python packages they need (requirements.txt) and
create what xschem needs in HOME. The tools come from the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and LEF of the drawn blocks, and every bench at every corner held to the specification |
| xschem | netlists the leaf schematics into build/netlist |
| ngspice | every bench |
| KLayout's Python module (`$PYTHON_EXE`) | draws lna_core and bypass_switch from the kit's PCells (layout/lna_core.py, layout/bypass_switch.py) and writes their LEFs (layout/lef.py) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| OpenVAF | compiles the core's Verilog-A model (model/lna_core.va) to build/model/lna_core.osdi (`make model`) |
| Icarus Verilog (iverilog, vvp) | the sequencer's testbench and reset test, and its routed netlist inside ngspice through d_cosim (ngspice's own ivlng module) |
| Yosys, OpenROAD and ORFS at `$FLOW_HOME` | the kit's stock flow that hardens penrix_seq (flow/run.sh, `make flow`) |
| Python 3 with NumPy, pytest and Matplotlib | the bench post scripts, the model's fit, the merges of the extracted RF and switch fingers, the error budget, the unit tests and the plots |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints after the run. While designing, run one bench at one corner,
for example `signoff sim signoff/penrix.toml sparam --corner tt`.

`make lef` writes the drawn blocks' LEF abstracts, `make flow` runs the
sequencer's flow into build/flow and `make cosim` compiles its routed
netlist for d_cosim. Outside CI, `make mode_switch_carrier` runs the
mode-switch deck with the tone on through each phase, `make
switch_pre_layout_0` records the bypass path's rows at pre_layout=0, `make
crossings` runs each block's shortest benches at the crossings of the
specification's ranges and writes doc/crossings.rst,
`make sweeps` runs the long sweeps on the model and writes doc/sweeps.rst,
`make budget` writes doc/error_budget.rst from the records of a
`make signoff` run, and `make plots` draws the datasheet's plots from the
same records.

## Layout of the repository

| path | contents |
|---|---|
| rtl/ | the sequencer, penrix_seq, in SystemVerilog |
| tb/ | its self-checking testbench, reset test and the behavioural model of the analog side |
| flow/ | the flow script, configuration, constraints and reports of the sequencer, and its layout plot |
| xschem/ | leaf cells: input_match, rf_pair, bias_mirror, servo, decap, power_down, output_match, bypass_switch, and the coil symbol |
| spice/ | levels above the leaves (lna_core, penrix_lna) and the coil model |
| layout/ | the scripts that draw lna_core and bypass_switch, their shared drawing helpers and the LEF writer |
| benches/ | ngspice decks, one per bench, and the sequencer's wrapper for d_cosim |
| model/ | the Verilog-A model of the core |
| penrix/ | measurement code run by the benches (IIP3 extractor, single-tone gain, core coefficient fit, bypass records, noise shares), the model's fit and its command benches (model, agreement), the error budget, the sweeps, the merges of the extracted RF and switch fingers, the sequencer's bench runner and the Icarus copy of the kit's cell models |
| scripts/ | plots, the crossing runner and the per-bench CPU table |
| crossings/ | the configuration of the crossings, outside CI |
| records/ | the configuration of the mode-switch runs with the tone on, outside CI |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the review table, the crossing table, the error budget and the sweeps |

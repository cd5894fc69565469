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

```
            input_match                     lna_core (drawn)                     output_match
          +-------------+    gn    +----------------------------------+   out   +------------+
 rfin --->| Lin Cin Cdc |--------->| rf_pair      Mn  Mp  Cc  Cp      |-------->| Ld Cout L2 |---> rfout
          |   L1  Ls    |<---------|                                  |         +------------+
          +-------------+    sn    | bias_mirror  iref -> Mrep -> gn  |<--- iref
                                   | servo        out -> OTA -> gp    |
                                   | decap        vdd to vss          |<--- vdd, vss
                                   +----------------------------------+
```

## Results

The datasheet is doc/datasheet.rst. Extracted and model figures come from
one `make signoff` run at commit 4861168 (`signoff run
signoff/penrix.toml`, every one of its 49 spec items passed), on the
project's extraction of the drawn lna_core inside penrix_lna with its coils;
the input and output networks stay schematic. Model figures are on the
Verilog-A model fitted at each corner and sample from that run's own
core_dc and core_ac on the extracted core. Schematic figures come from
`signoff sim --schematic` of the same benches at the same commit, with the
estimated wire loads attached inside lna_core. "Worst" is the worst of the
five corners (tt, ss, ff, sf, fs). IIP3 is referred to the available source
power per tone.

| row | limit | schematic tt | schematic worst | extracted tt | extracted worst | bench |
|---|---|---|---|---|---|---|
| S21, 3.1 to 4.85 GHz | at least 8 dB | 9.39 dB | 8.57 dB (ss) | 9.33 dB | 8.59 dB (ss) | sparam |
| S11, 3.1 to 4.85 GHz | at most -7 dB | -8.95 dB | -7.36 dB (ss) | -9.99 dB | -7.91 dB (ss) | sparam |
| NF at 4 GHz | at most 5.0 dB | 3.49 dB | 4.12 dB (ss) | 3.33 dB | 3.96 dB (ss) | noise |
| Rollett K, 0.1 to 20 GHz | above 1 | 1.029 | 1.025 (ss) | 1.076 | 1.072 (ss) | sparam |
| \|delta\|, 0.1 to 20 GHz | below 1 | 0.685 | 0.685 | 0.685 | 0.685 | sparam |
| supply power, iref included | at most 10 mW at tt | 7.68 mW | | 7.68 mW | | startup |
| transducer gain of a 4 GHz tone | at least 8 dB | 10.31 dB | 9.48 dB (ss) | 9.94 dB | 9.19 dB (ss) | function |
| servo phase margin | at least 45 deg | 67.9 deg | 58.6 deg (ff) | 67.1 deg | 58.0 deg (ff) | servo_loop |
| servo gain margin | at least 10 dB | 28.8 dB | 23.9 dB (ff) | 29.9 dB | 24.6 dB (ff) | servo_loop |
| start-up to within 2% of vdd/2 | at most 20 us | 2.50 us | 4.71 us (ss) | 2.51 us | 4.74 us (ss) | startup |
| IIP3 on the model | at least -7 dBm | | | +4.08 dBm (model) | +2.55 dBm (ss, model) | model |
| IIP3 on the model, 20 mismatch runs | at least -6 dBm at tt | | | | +3.87 dBm (model) | model |
| model against transistors | within 2 dB at tt | | | 0.18 dB | | agreement |
| IIP3 of the transistor two-tone (stretch) | at least 0 dBm at tt | +3.28 dBm | +1.93 dBm (ss) | +3.90 dBm | +2.45 dBm (ss) | twotone |
| NF at 4 GHz (stretch) | at most 3.5 dB at tt | 3.49 dB | | 3.33 dB | | noise |

Every row of the specification is met on the extracted core. The rows on
extracted transistors rest on the kit's estimate of the pair's own overlap,
fringe and gate-to-contact capacitance (pre_layout=1 on the merged Mn and
Mp), which Magic's capacitance-only extraction does not give back. The
bound rows below scale that estimate by 0.75 and 1.25 on the merged pair
(pair_pre_layout, set with signoff's `at` key) and hold at every corner.
Two records are kept beside them and are not rows: with signoff's own
convention (pre_layout=0 on the merged pair) K falls to 0.837 to 0.862 and
S11 rises to -5.09 dB at ss, and Magic's finger form, where every finger is
its own device, gives 9.21 to 10.75 dB of S21, S11 up to -5.99 dB and K of
0.847 to 0.872 (doc/design_notes.rst, the pair's in-device capacitance). At
the crossings of passives against transistors the bound rows are missed
(K 0.989 at 0.75 at ff with wcs passives, S21 7.94 dB at 1.25 at ss with
bcs passives), while every row of the specification holds there
(doc/crossings.rst); signoff/pending lists both cases.

| row | bound | extracted tt | extracted worst | bench |
|---|---|---|---|---|
| K with the pair's pre_layout at 0.75 | at least 1.0 | 1.017 | 1.013 (ss) | sparam |
| S11 with the pair's pre_layout at 0.75 | at most -7 dB | -9.20 dB | -7.23 dB (ss) | sparam |
| S21 with the pair's pre_layout at 1.25 | at least 8.2 dB | 8.77 dB | 8.29 dB (ss) | sparam |
| NF with the pair's pre_layout at 1.25 | at most 5 dB | 3.37 dB | 4.00 dB (ss) | noise |
| S21 ripple, pre_layout 1 and 1.25 | at most 1.2 dB | 0.71 dB | 1.09 dB (ff, 1.25) | sparam |

The project's own rows hold the plan's budgets and the review's covering
runs, on the extracted core at every corner (mismatch rows over 20
fixed-seed samples at tt).

| row | bound | extracted tt | extracted worst (corner) | bench |
|---|---|---|---|---|
| lowest real part of Z(gn), 1 to 6 GHz | at least 0 ohm | 21.97 ohm | 20.68 ohm (sf) | zin |
| gate voltage gain x at 4 GHz | 0.65 to 0.9 | 0.813 | 0.757 (ff), 0.872 (ss) | zin |
| load seen by the drain at 4 GHz | at most 120 ohm | 27.0 ohm | 28.5 ohm (ff) | zin |
| vdd impedance in band | at most 1.5 ohm | 1.17 ohm | 1.24 ohm (ss) | supply |
| vdd impedance peak, 0.1 to 20 GHz | at most 10 ohm | 4.86 ohm | 5.01 ohm (sf) | supply |
| servo crossover | 0.5 to 2 MHz | 0.89 MHz | 0.54 MHz (ss), 1.51 MHz (ff) | servo_loop |
| non-dominant poles over crossover | at least 6 | 15.8 | 11.0 (ff) | servo_loop |
| OTA DC gain | at least 34 dB | 36.3 dB | 34.8 dB (sf) | startup |
| OTA output above its low limit | at least 100 mV | 309 mV | 112 mV (ss) | startup |
| OTA output below its high limit | at least 100 mV | 269 mV | 155 mV (ff) | startup |
| start-up with iref 5 us late | at most 20 us | 7.29 us | 9.34 us (ss) | startup |
| vds - vdsat of the bias and servo devices | at least 100 mV | 240 mV | 115 mV (ss) | headroom |
| core current | at most 6.5 mA at tt | 6.26 mA | | core_dc |
| core current against 62 iref | within 5% | +1.0% | -3.3% (ss), +4.2% (ff) | core_dc |
| replica branch share | at most 3% | 1.60% | 1.67% (ss) | core_dc |
| IM3 slope, -36 to -30 dBm | 2.7 to 3.3 | 3.010 | 3.008 (ss) | twotone |
| drain margin less the two-tone peak | at least 100 mV | 233 mV | 158 mV (sf) | twotone |
| net difference-frequency g2 against Mn's (stretch) | at most -10 dB | -10.8 dB | -8.7 dB (fs, missed) | core_dc |
| drain error, 20 samples | within 12 mV | | 6.1 mV | startup |
| supply power, 20 samples | at most 10 mW | | 8.41 mW | startup |
| transistor IIP3, 20 samples (-30 dBm alone) | at least -1 dBm | | +3.70 dBm | twotone |
| g1, g2, g3 of Mn and Mp, 20 samples | bounds in signoff/penrix.toml | | all met | core_dc |
| net g2 against Mn's, 20 samples | at most -6 dB | | -9.6 dB | core_dc |
| model S21 against the extracted amplifier, 3.1, 4 and 4.85 GHz | within 0.3 dB at tt | 0.02 dB | | agreement |
| model S11 against the extracted amplifier, same frequencies | within 0.3 dB at tt | 0.11 dB | | agreement |
| model IM3 floor under the real IM3 at -30 dBm | at least 30 dB at tt | 99.5 dB | | agreement |

A whole `.ci/run` on a clean clone with an empty HOME, at commit 53a0de2,
exited 0 in 12 min 21 s on 8 cores (724 s of it sign-off, 80 CPU minutes
in all). It passed 185 tests and ended with SIGNOFF PASS for penrix_core
(lock, lef, pex, lvs, drc, spec and faults) and SIGNOFF PASS for penrix (50
of 50 spec items, 5 of 5 faults). signoff/pending holds no item of either
configuration; it lists the parts of the next release and the cases missed
at the crossings, which CI prints.

The stretch row on the net g2 misses at fs (-8.7 dB against -10 dB): with
the pair in wider fingers Mn's g2 grows at the fast-NMOS corner more than
Mp's. It gates nothing, and the mismatch row on the same figure holds.

![S-parameters and Rollett K at every corner](doc/plots/sparam.png)

The plots in doc/plots are generated by `make plots` (scripts/plot_*.py) from
the records of a `make signoff` run, the long sweeps and the GDS.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy
of the project, and whose row must then fail.

| fault | slip | row that fails |
|---|---|---|
| servo_inputs_swapped | the OTA's inputs swapped in the schematic and the layout | startup |
| shunt_coil_on_drain | L2's top pin on the drain, so the drain is tied to vss at DC | s21 (operating point off) |
| cdc_decimal_slip | Cdc drawn 4.16 um square instead of 41.6 um | nf |
| mrep_width_slip | the replica entered and drawn 1.27 um wide instead of 1.37 um | core_ratio |
| model_tone_level_slip | the model two-tone's level converted with 10^(p/20) | iip3 |
| layout_drain_via | the via row between the Metal3 and Metal4 drain bars left out (signoff/penrix_core.toml) | lvs |

mrep_width_slip raises the core current to about 67 iref and moves the
model's IIP3 at tt from +4.08 to +3.91 dBm (doc/design_notes.rst).

## The drawn core

lna_core is drawn by layout/lna_core.py from the kit's PCells: 220 by 220 um
(48523 um^2), with zero DRC errors, an LVS match and a LEF abstract that
signoff's lef check accepts (signoff/penrix_core.toml, SIGNOFF PASS). The
LEF (build/lef/lna_core.lef) is written from the GDS by
layout/lna_core_lef.py (`make lef`): its pins are the metal under the top
cell's port labels, and every other metal shape is an obstruction. The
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

This release holds no logic (the gain-step bypass and its sequencer come
with the next one), so no OpenROAD flow is built. signoff/pending lists the
parts of that release that are not built yet.

## Commands

The main job builds the netlists, draws and extracts lna_core, and runs the
whole sign-off on both configurations (signoff/penrix.toml for the amplifier,
signoff/penrix_core.toml for the drawn core):

    make signoff

The tests (netlists, then the unit tests of the measurement code):

    make test

Both commands install the Python packages they need (requirements.txt) and
create what xschem needs in HOME. The tools come from the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of the drawn core, and every bench at every corner held to the specification |
| xschem | netlists the leaf schematics into build/netlist |
| ngspice | every bench |
| KLayout's Python module (`$PYTHON_EXE`) | draws lna_core from the kit's PCells (layout/lna_core.py) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| OpenVAF | compiles the core's Verilog-A model (model/lna_core.va) to build/model/lna_core.osdi (`make model`) |
| Python 3 with NumPy, pytest and Matplotlib | the bench post scripts, the model's fit, the merge of the extracted RF fingers, the error budget, the unit tests and the plots |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints after the run. While designing, run one bench at one corner,
for example `signoff sim signoff/penrix.toml sparam --corner tt`.

`make lef` writes the drawn core's LEF abstract. Outside CI, `make
crossings` runs each block's shortest benches at the crossings of the
specification's ranges and writes doc/crossings.rst,
`make sweeps` runs the long sweeps on the model and writes doc/sweeps.rst,
`make budget` writes doc/error_budget.rst from the records of a
`make signoff` run, and `make plots` draws the datasheet's plots from the
same records.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: input_match, rf_pair, bias_mirror, servo, decap, output_match, and the coil symbol |
| spice/ | levels above the leaves (lna_core, penrix_lna) and the coil model |
| layout/ | the scripts that draw lna_core and write its LEF abstract |
| benches/ | ngspice decks, one per bench |
| model/ | the Verilog-A model of the core |
| penrix/ | measurement code run by the benches (IIP3 extractor, single-tone gain, core coefficient fit), the model's fit and its command benches (model, agreement), the error budget, the sweeps and the merge of the extracted RF fingers |
| scripts/ | plots and the crossing runner |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the review table, the crossing table, the error budget and the sweeps |

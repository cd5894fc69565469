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

The datasheet is doc/datasheet.rst. Extracted figures come from one
`make signoff` run at commit 5333633 (signoff run of signoff/penrix.toml,
SIGNOFF PASS), on the project's extraction of the drawn lna_core inside
penrix_lna with its coils; the input and output networks stay schematic.
Model figures come from the same run, on the Verilog-A model fitted at each
corner and sample from that run's own core_dc and core_ac on the extracted
core. Schematic figures come from one run of every bench at every corner on
the schematic core with the estimated wire loads attached inside lna_core,
made before the layout and before the input and output networks were
retuned on the extracted core (Lin, Ls, L2, Cbyp and Rd differ;
doc/design_notes.rst). "Worst" is the worst of the five corners (tt, ss, ff,
sf, fs). IIP3 is referred to the available source power per tone.

| row | limit | schematic tt | schematic worst | extracted tt | extracted worst | bench |
|---|---|---|---|---|---|---|
| S21, 3.1 to 4.85 GHz | at least 8 dB | 8.86 dB | 8.52 dB (sf) | 8.57 dB | 8.22 dB (sf) | sparam |
| S11, 3.1 to 4.85 GHz | at most -7 dB | -9.52 dB | -8.42 dB (ss) | -9.62 dB | -8.41 dB (ss) | sparam |
| NF at 4 GHz | at most 5.0 dB | 3.12 dB | 3.61 dB (sf) | 3.03 dB | 3.52 dB (sf) | noise |
| Rollett K, 0.1 to 20 GHz | above 1 | 1.066 | 1.057 (ss) | 1.067 | 1.054 (ss) | sparam |
| \|delta\|, 0.1 to 20 GHz | below 1 | 0.587 | 0.587 | 0.570 | 0.570 | sparam |
| supply power, iref included | at most 10 mW at tt | 7.72 mW | | 7.77 mW | | startup |
| transducer gain of a 4 GHz tone | at least 8 dB | 10.11 dB | 9.65 dB (ss) | 9.88 dB | 9.44 dB (ss) | function |
| servo phase margin | at least 45 deg | 65.3 deg | 56.7 deg (ff) | 64.5 deg | 56.1 deg (ff) | servo_loop |
| servo gain margin | at least 10 dB | 27.5 dB | 22.7 dB (ff) | 28.3 dB | 23.3 dB (ff) | servo_loop |
| start-up to within 2% of vdd/2 | at most 20 us | 4.41 us | 6.90 us (ss) | 4.45 us | 6.96 us (ss) | startup |
| IIP3 on the model | at least -7 dBm | | | +4.38 dBm (model) | +2.45 dBm (ss, model) | model |
| IIP3 on the model, 20 mismatch runs | at least -6 dBm at tt | | | | +4.18 dBm (model) | model |
| model against transistors | within 2 dB at tt | | | 0.04 dB | | agreement |
| IIP3 of the transistor two-tone (stretch) | at least 0 dBm at tt | +3.96 dBm | +2.07 dBm (ss) | +4.34 dBm | +2.44 dBm (ss) | twotone |
| NF at 4 GHz (stretch) | at most 3.5 dB at tt | 3.12 dB | | 3.03 dB | | noise |

Every row of the specification is met. `make signoff` ends with SIGNOFF PASS
for both configurations, and signoff/pending is empty. `signoff run
--release`, run once on each configuration at commit 1929635 (its fault
runs read penrix/ as it stands at 2424d08, which only merges two readers and
two runners), reports
SIGNOFF PASS for penrix_core (lock, pex, lvs, drc, spec and faults passed)
and SIGNOFF PASS for penrix (lock, 43 of 43 spec items and 4 of 4 faults
passed), with nothing open. Its wall time on 8 cores was 2041 s for the two
runs together (1957 s of it the amplifier's benches), while the long sweeps
ran beside it on three of the cores. A whole `.ci/run` on a clean clone with an empty
HOME, at commit 1773374 and with the transistor two-tone recording three
common periods, exited 0 in about 28 minutes (1649 s of sign-off), with the
same figures and both verdicts SIGNOFF PASS. The transistor two-tone has
since been cut to about half its CPU time at each corner, and to about a
quarter in the 20 mismatch samples, which record the -30 dBm level alone.
Its figures moved by at most 0.013 dB in IIP3, 0.001 in slope and 0.01 mV in
drain room over the five corners (doc/design_notes.rst, Two-tone run time).
No whole CI run has been made since.

The project's own rows hold the plan's budgets and the review's covering
runs, on the extracted core at every corner (mismatch rows over 20
fixed-seed samples at tt).

| row | bound | extracted tt | extracted worst (corner) | bench |
|---|---|---|---|---|
| lowest real part of Z(gn), 1 to 6 GHz | at least 0 ohm | 8.73 ohm | 8.00 ohm (sf) | zin |
| gate voltage gain x at 4 GHz | 0.65 to 0.9 | 0.749 | 0.685 (ff), 0.824 (ss) | zin |
| load seen by the drain at 4 GHz | at most 120 ohm | 35.3 ohm | 38.4 ohm (ff) | zin |
| vdd impedance in band | at most 1.5 ohm | 1.17 ohm | 1.24 ohm (ss) | supply |
| vdd impedance peak, 0.1 to 20 GHz | at most 10 ohm | 4.80 ohm | 4.95 ohm (sf) | supply |
| servo crossover | 0.5 to 2 MHz | 0.96 MHz | 0.59 MHz (ss), 1.60 MHz (ff) | servo_loop |
| non-dominant poles over crossover | at least 6 | 14.6 | 10.3 (ff) | servo_loop |
| OTA DC gain | at least 34 dB | 36.2 dB | 34.8 dB (sf) | startup |
| OTA output above its low limit | at least 100 mV | 339 mV | 142 mV (ss) | startup |
| OTA output below its high limit | at least 100 mV | 241 mV | 128 mV (ff) | startup |
| start-up with iref 5 us late | at most 20 us | | 11.1 us (ss) | startup |
| vds - vdsat of the bias and servo devices | at least 100 mV | 229 mV | 124 mV (fs) | headroom |
| core current | at most 6.5 mA at tt | 6.34 mA | | core_dc |
| core current against 62 iref | within 5% | +2.2% | +4.4% (ff) | core_dc |
| replica branch share | at most 3% | 1.58% | 1.63% (ss) | core_dc |
| IM3 slope, -36 to -30 dBm | 2.7 to 3.3 | 3.019 | 3.024 (fs) | twotone |
| drain margin less the two-tone peak | at least 100 mV | 241 mV | 169 mV (sf) | twotone |
| net difference-frequency g2 against Mn's (stretch) | at most -10 dB | -18.0 dB | -13.9 dB (fs) | core_dc |
| drain error, 20 samples | within 12 mV | | 6.3 mV | startup |
| transistor IIP3, 20 samples | at least -1 dBm | | +4.12 dBm | twotone |
| g1, g2, g3 of Mn and Mp, 20 samples | bounds in signoff/penrix.toml | | all met | core_dc |
| net g2 against Mn's, 20 samples | at most -6 dB | | -14.8 dB | core_dc |
| model S21 against the extracted amplifier, 3.1, 4 and 4.85 GHz | within 0.3 dB at tt | 0.03 dB | | agreement |
| model S11 against the extracted amplifier, same frequencies | within 0.3 dB at tt | 0.17 dB | | agreement |
| model IM3 floor under the real IM3 at -30 dBm | at least 30 dB at tt | 96.9 dB | | agreement |

![S-parameters and Rollett K at every corner](doc/plots/sparam.png)

The plots in doc/plots are generated by `make plots` (scripts/plot_*.py) from
the records of the same `make signoff` run, the long sweeps and the GDS.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy
of the project, and whose row must then fail. Every one is caught in the run
above.

| fault | slip | row that fails |
|---|---|---|
| servo_inputs_swapped | the OTA's inputs swapped in the schematic and the layout | startup |
| shunt_coil_on_drain | L2's top pin on the drain, so the drain is tied to vss at DC | s21 (operating point off) |
| cdc_decimal_slip | Cdc drawn 7.25 um square instead of 72.5 um | nf |
| model_tone_level_slip | the model two-tone's level converted with 10^(p/20) | iip3 |
| layout_drain_via | the via row between the Metal3 and Metal4 drain bars left out (signoff/penrix_core.toml) | lvs |

No slip of a single part of the amplifier was found that fails the iip3 row
on its figure, so the model's fault sits in the model's own two-tone source
(doc/design_notes.rst, Model fault).

## The drawn core

lna_core is drawn by layout/lna_core.py from the kit's PCells: 220 by 220 um
(48523 um^2), with zero DRC errors, an LVS match of 33 devices and 7 ports,
and 2135 fF of extracted wiring capacitance (signoff/penrix_core.toml,
SIGNOFF PASS). The layout fault tests/faults/layout_drain_via.patch is caught
by lvs. Magic extracts every finger of the rfnmos and rfpmos cells as its own
ng=1 device, which the RF model treats as an edge finger, so the amplifier's
rows are signed off on the project's own extraction: `make extract` runs
`signoff extract` and penrix/merge_rf.py, which sums the fingers of Mn and Mp
into one device each with Magic's diffusion and keeps every other device and
every wiring capacitance as Magic gives them. The merged devices keep the
calibrated cell form (pre_layout=1), because the capacitance-only extraction
does not put back the cell's own overlap and fringe capacitance. Magic's own
finger form, run once beside it, gives 9.99 to 10.66 dB of S21, S11 up to
-6.23 dB and K of 0.81 to 0.84 (doc/design_notes.rst).

![lna_core](doc/plots/lna_core_layout.png)

This release holds no logic (the gain-step bypass comes with the next one),
so no OpenROAD flow is built.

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

Outside CI, `make crossings` runs each block's shortest benches at the
crossings of the specification's ranges and writes doc/crossings.rst,
`make sweeps` runs the long sweeps on the model and writes doc/sweeps.rst,
`make budget` writes doc/error_budget.rst from the records of a
`make signoff` run, and `make plots` draws the datasheet's plots from the
same records.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: input_match, rf_pair, bias_mirror, servo, decap, output_match, and the coil symbol |
| spice/ | levels above the leaves (lna_core, penrix_lna) and the coil model |
| layout/ | the script that draws lna_core |
| benches/ | ngspice decks, one per bench |
| model/ | the Verilog-A model of the core |
| penrix/ | measurement code run by the benches (IIP3 extractor, single-tone gain, core coefficient fit), the model's fit and its command benches (model, agreement), the error budget, the sweeps and the merge of the extracted RF fingers |
| scripts/ | plots and the crossing runner |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet, design notes, the review table, the crossing table, the error budget and the sweeps |

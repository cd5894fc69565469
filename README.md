# Penrix

Penrix is a low-noise amplifier IP for the receiver of a UWB radar presence
sensor, covering 3.1 to 4.85 GHz on IHP SG13G2 with sg13_lv devices only. It
runs from 1.08 to 1.32 V over -40 to 85 C. Its main figure is input IIP3 at
the worst corner, because strong nearby transmitters set the radar's range,
so linearity comes before gain.

The core is a complementary current-reuse common-source stage. Mn and Mp
share the RF input through the coupling capacitor Cc and share the drain, so
their signal currents add and their second-order currents cancel at the
difference frequency. A shunt capacitor Cp across Mn's gate-source lowers the
gate voltage for a given source power. A diode mirror of the reference
current sets Mn's gate through an rppd feed, and a five-transistor OTA servo
drives Mp's gate and holds the shared drain at vdd/2. The topology follows
"A Linear Wideband CMOS LNA for 3-5 GHz UWB Systems" (Section II).

```
            input_match                     lna_core                             output_match
          +-------------+    gn    +----------------------------------+   out   +------------+
 rfin --->| Lin Cin Cdc |--------->| rf_pair      Mn  Mp  Cc  Cp      |-------->| Ld Cout L2 |---> rfout
          |   L1  Ls    |<---------|                                  |         +------------+
          +-------------+    sn    | bias_mirror  iref -> rppd -> gn  |<--- iref
                                   | servo        out -> OTA -> gp    |
                                   | decap        vdd to vss          |<--- vdd, vss
                                   +----------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/penrix.toml` on the
schematic, with estimated wire loads and no extraction. The core is not
drawn yet, and the model is not built, so the model's IIP3 rows are still
open. "Worst" is the worst of the five corners (tt, ss, ff, sf, fs).

| row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| S21, 3.1 to 4.85 GHz | at least 8 dB | 8.77 dB | 8.30 dB (ss) | sparam |
| S11, 3.1 to 4.85 GHz | at most -7 dB | -10.34 dB | -8.76 dB (ss) | sparam |
| NF at 4 GHz | at most 5.0 dB | 2.34 dB | 2.84 dB (ss) | noise |
| Rollett K, 0.1 to 20 GHz | above 1 | 1.064 | 1.059 (ff) | sparam |
| \|delta\|, 0.1 to 20 GHz | below 1 | 0.661 | 0.661 (sf) | sparam |
| supply power, iref included | at most 10 mW at tt | 6.90 mW | | startup |
| transducer gain of a 4 GHz tone | at least 8 dB | 9.47 dB | 8.88 dB (ss) | function |
| servo phase margin | at least 45 deg | 80.5 deg | 76.9 deg (ff) | servo_loop |
| servo gain margin | at least 10 dB | 24.8 dB | 22.2 dB (ff) | servo_loop |
| start-up to within 2% of vdd/2 | at most 20 us | 6.36 us | 9.67 us (ss) | startup |
| IIP3 on the model | at least -7 dBm | not built | | model |
| IIP3 on the model, 20 mismatch runs | at least -6 dBm at tt | not built | | model |
| model against transistors | within 2 dB at tt | not built | | agreement |
| IIP3 of the transistor two-tone (stretch) | at least 0 dBm at tt | +4.08 dBm | +2.76 dBm (ss) | twotone |
| NF at 4 GHz (stretch) | at most 3.5 dB at tt | 2.34 dB | | noise |

The project's own rows hold the plan's budgets and the review's covering
runs. They run at every corner in CI.

| row | bound | tt | worst (corner) | bench |
|---|---|---|---|---|
| lowest real part of Z(gn), 1 to 6 GHz | at least 0 ohm | 16.7 ohm | 16.1 ohm (sf) | zin |
| vdd impedance in band | at most 1.5 ohm | 1.17 ohm | 1.24 ohm (ss) | supply |
| vdd impedance peak, 0.1 to 20 GHz | at most 10 ohm | 4.84 ohm | 5.00 ohm (sf) | supply |
| servo crossover | 0.5 to 2 MHz | 0.90 MHz | 0.60 MHz (ss) | servo_loop |
| non-dominant poles over crossover | at least 6 | 14.5 | 10.5 (ff) | servo_loop |
| OTA DC gain | at least 34 dB | 36.5 dB | 35.7 dB (sf) | startup |
| OTA output above its low limit | at least 100 mV at fs and ff | | 158 mV (fs) | startup |
| OTA output below its high limit | at least 100 mV at fs and ff | | 148 mV (ff) | startup |
| IM3 slope, -36 to -30 dBm | 2.7 to 3.3 | 3.007 | 3.004 (ss) | twotone |
| net difference-frequency g2 against Mn's (stretch) | at most -10 dB | -17.8 dB | -15.0 dB (fs) | core_dc |

The gate voltage gain x at 4 GHz (zin) is 0.79 at tt and 0.86 at ss, above
the plan's 0.65 (see doc/design_notes.rst). The amplifier draws 5.8 mA
from the supply at tt (core_dc), the reference included.

## Commands

The main job netlists the schematics and runs the whole sign-off on the
locked configuration:

    make signoff

The tests (netlists, then the unit tests of the measurement code):

    make test

Both commands install the Python packages they need (requirements.txt) and
create what xschem needs in HOME. The tools come from the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| xschem | netlists the leaf schematics into build/netlist |
| ngspice | every bench |
| Python 3 with NumPy, pytest and Matplotlib | the bench post scripts, the unit tests and the plots |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints after the run. While designing, run one bench at one corner,
for example `signoff sim signoff/penrix.toml sparam --corner tt`.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: input_match, rf_pair, bias_mirror, servo, decap, output_match, and the coil symbol |
| spice/ | levels above the leaves (lna_core, penrix_lna), the coil model and the estimated wire loads |
| benches/ | ngspice decks, one per bench |
| penrix/ | measurement code run by the benches' post scripts (IIP3 extractor, core coefficient fit) |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |

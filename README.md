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

RESULTS_TABLE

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

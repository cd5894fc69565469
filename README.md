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

RESULTS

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
| Python 3 with NumPy, pytest and Matplotlib | the bench post scripts, the merge of the extracted RF fingers, the unit tests and the plots |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which CI prints after the run. While designing, run one bench at one corner,
for example `signoff sim signoff/penrix.toml sparam --corner tt`.

Outside CI, `make crossings` runs each block's shortest benches at the
crossings of the specification's ranges and writes doc/crossings.rst.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf cells: input_match, rf_pair, bias_mirror, servo, decap, output_match, and the coil symbol |
| spice/ | levels above the leaves (lna_core, penrix_lna) and the coil model |
| layout/ | the script that draws lna_core |
| benches/ | ngspice decks, one per bench |
| penrix/ | measurement code run by the benches' post scripts (IIP3 extractor, single-tone gain, core coefficient fit) and the merge of the extracted RF fingers |
| scripts/ | plots and the crossing runner |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design notes, the review table and the crossing table |

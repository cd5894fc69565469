"""Merge the switch fingers of bypass_switch's extraction into the schematic's devices.

Magic gives every finger of the plain nmos PCells back as its own device with
pre_layout=0, which leaves out the kit's estimate of the cell's own overlap,
outer fringe and gate-to-contact capacitance that a capacitance-only
extraction does not put back, so the off switches would look smaller than
drawn. The fingers of each switch share its gate, so they are summed into one
device of ng fingers with the diffusion that Magic measured and the in-cell
estimate at its calibrated value, pre_layout=1, as the merged pair and the
core's switches have. The inverter that makes byp_off carries no RF and stays
as Magic wrote it; so does every wiring capacitance.

    python3 -m penrix.merge_switch EXTRACTED MERGED [--pre-layout 0]

--pre-layout 0 writes the same merge without the estimate, for the record of
the path as signoff's own extraction sees it.
"""

import argparse
import sys
from pathlib import Path

from penrix.merge_rf import MergeError, merge

# each switch's gate net and the drain net that the schematic gives it
DRAINS = {"gate_in": "sw_in", "gate_out": "sw_out", "gate_shunt": "mid"}
INVERTER_GATE = "byp_on"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--pre-layout", choices=("0", "1"), default="1")
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.source.read_text().splitlines()
        merged = merge(lines, DRAINS, rfmode="0", pre_layout=arguments.pre_layout, prefix="Xsw",
                       kept_gates=(INVERTER_GATE,))
        names = {line.split()[0] for line in merged if line.startswith("Xsw_")}
        if len(names) != len(DRAINS):
            raise MergeError(f"{len(names)} switches merged, not {len(DRAINS)}")
    except (MergeError, OSError) as error:
        print(f"merge_switch: {error}", file=sys.stderr)
        return 1
    header = (f"* bypass_switch, extracted by the project: the switch fingers of {arguments.source}"
              f" merged into one device each, pre_layout={arguments.pre_layout}")
    arguments.target.write_text("\n".join([header, *merged]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

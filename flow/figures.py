"""The flow's figures from its three report logs, each in the log that makes it.

Given another routed netlist, it also counts the lines in which the flow's own
differs from it, so that the figures are shown to be those of that netlist.
"""

import difflib
import sys
from pathlib import Path

from penrix.records import RecordError, read_figures

LOGS = {
    "timing_slow.log": ["setup_slack_slow_ns", "hold_slack_slow_ns"],
    "timing_fast.log": ["setup_slack_fast_ns", "hold_slack_fast_ns"],
    "layout.log": ["drc_violations", "antenna_violations", "unrouted_nets", "cells",
                   "cell_area_um2", "die_area_um2"],
}
COUNTS = {"drc_violations", "antenna_violations", "unrouted_nets", "cells"}


def netlist_differences(netlist, other):
    """Lines taken out or put in between two netlists."""
    lines = [Path(path).read_text().splitlines() for path in (netlist, other)]
    return sum(1 for line in difflib.unified_diff(*lines, lineterm="", n=0)
               if line[:1] in "+-" and line[:3] not in ("+++", "---"))


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: figures.py WORK_FOLDER [NETLIST]", file=sys.stderr)
        return 2
    work = Path(argv[0])
    try:
        found = {}
        for log, names in LOGS.items():
            found.update(read_figures(work / log, names, counts=COUNTS))
        if len(argv) == 2:
            found["netlist_differences"] = netlist_differences(work / "6_final.v", argv[1])
    except (RecordError, OSError, UnicodeDecodeError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

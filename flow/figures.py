import math
import re
import sys

NAMES = [
    "setup_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_slow_ns",
    "hold_slack_fast_ns",
    "drc_violations",
    "antenna_violations",
    "unrouted_nets",
    "cells",
    "cell_area_um2",
    "die_area_um2",
]
COUNTS = {"drc_violations", "antenna_violations", "unrouted_nets", "cells"}
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read(paths):
    found = {}
    for path in paths:
        with open(path) as log:
            for line in log:
                match = LINE.match(line)
                if not match or match.group(1) not in NAMES:
                    continue
                name, text = match.groups()
                if name in found:
                    raise ValueError(f"{name} is printed twice")
                try:
                    value = int(text) if name in COUNTS else float(text)
                except ValueError:
                    raise ValueError(f"{name} is not a number in {path}: {text}") from None
                if not math.isfinite(value) or (name in COUNTS and value < 0):
                    raise ValueError(f"{name} is out of range in {path}: {text}")
                found[name] = text
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError("not reported: " + ", ".join(missing))
    return found


def main(paths):
    try:
        found = read(paths)
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

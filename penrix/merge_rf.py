"""Merge the RF fingers of an extracted netlist back into the schematic's devices.

Magic gives every finger of an rfnmos or rfpmos cell back as its own ng=1
device, which the kit's RF model treats as an edge finger. The fingers of one
device share its gate, bulk and source/drain pair, so they are summed into one
device of ng fingers with the diffusion that Magic measured. Every other line,
wiring capacitance included, is kept as Magic wrote it.

The merged device is the drawn RF cell that the model is calibrated on, so it
keeps the cell's own overlap and fringe capacitance, which a capacitance-only
extraction does not put back. Its pre_layout is the global parameter
pair_pre_layout (1 in spice/pair_pre_layout.spice), so that the bound rows can
scale that estimate; with 0 the core would look faster and less stable than
drawn. The plain switches on the RF nets (the gn clamp and the drain switch)
keep the same estimate at its calibrated value, pre_layout=1, so that their
off capacitance loads gn and out in full.
"""

import re
import sys
from pathlib import Path

RF_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
PRE_LAYOUT = "pair_pre_layout"
RF_NETS = ("gn", "out")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    """The netlist holds no RF finger, or fingers that cannot be one device."""


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable number {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise MergeError(f"unreadable number {text!r}") from None


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_device(line, rfmode="1"):
    """A MOS line of the given rfmode as a dict, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in RF_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field {field!r} in {line!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    if params.get("rfmode", "0") != rfmode:
        return None
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], "params": params}


def merge(lines, drains, rfmode="1", pre_layout=f"{{{PRE_LAYOUT}}}", prefix="Xrf", kept_gates=()):
    """Return the merged netlist lines.

    drains maps a finger's gate net, or else its model, to the drain net of the
    device it belongs to: the RF pair's two models each have one drain, while
    the bypass path's switches share a model and differ by gate. A device whose
    gate is in kept_gates stays as Magic wrote it.
    """
    lines = join_continuations(lines)
    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_device(line, rfmode) if line[:1] in "xXmM" else None
        if device is not None and device["nodes"][1] in kept_gates:
            device = None
        if device is None:
            kept.append(line)
            continue
        drain_net, gate, source_net, bulk = device["nodes"]
        wanted = drains.get(gate, drains.get(device["model"]))
        if wanted is None:
            raise MergeError(f"no drain net given for {device['name']} ({device['model']}, gate {gate})")
        if source_net == wanted and drain_net != wanted:
            # a finger drawn the other way round: swap its ends and their diffusion
            drain_net, source_net = source_net, drain_net
            params = device["params"]
            for first, second in (("as", "ad"), ("ps", "pd")):
                if first in params and second in params:
                    params[first], params[second] = params[second], params[first]
        if drain_net != wanted:
            raise MergeError(f"{device['name']} has neither end on {wanted}")
        key = (device["model"], drain_net, gate, source_net, bulk)
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    if not groups:
        raise MergeError(f"the netlist holds no finger of rfmode={rfmode}")

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]["params"]
        lengths = {finger["params"]["l"] for finger in fingers}
        if len(lengths) != 1:
            raise MergeError(f"fingers of {item} differ in length: {sorted(lengths)}")
        totals = {}
        for key in SUMMED:
            if all(key in finger["params"] for finger in fingers):
                totals[key] = sum(value(finger["params"][key]) for finger in fingers)
        fields = [f"{prefix}_{item[0][-4:]}_{item[1]}", *item[1:], item[0]]
        fingers_total = sum(int(value(finger["params"].get("ng", "1"))) for finger in fingers)
        for key, text in first.items():
            if key in totals:
                fields.append(f"{key}={totals[key]:.6g}")
            elif key == "pre_layout":
                fields.append(f"pre_layout={pre_layout}")
            elif key != "ng":
                fields.append(f"{key}={text}")
        fields.append(f"ng={fingers_total}")
        merged.append(" ".join(fields))
    return merged


def switches_in_full(lines, nets=RF_NETS):
    """Give the plain MOS devices with a drain or source on an RF net pre_layout=1."""
    kept = []
    for line in lines:
        fields = line.split()
        if line[:1] in "xXmM" and len(fields) > 5 and fields[5] in RF_MODELS and \
                "rfmode=1" not in fields and ({fields[1], fields[3]} & set(nets)):
            if not any(field.startswith("pre_layout=") for field in fields):
                raise MergeError(f"{fields[0]} on an RF net has no pre_layout to set")
            line = " ".join("pre_layout=1" if field.startswith("pre_layout=") else field for field in fields)
        kept.append(line)
    return kept


def main(source, target, nmos_drain="out", pmos_drain="out"):
    lines = Path(source).read_text().splitlines()
    merged = switches_in_full(merge(lines, {"sg13_lv_nmos": nmos_drain, "sg13_lv_pmos": pmos_drain}))
    header = f"* lna_core, extracted by the project: the RF fingers of {source} merged into one device each"
    Path(target).write_text("\n".join([header, *merged]) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MergeError, OSError, TypeError) as error:
        print(f"merge_rf: {error}", file=sys.stderr)
        sys.exit(1)

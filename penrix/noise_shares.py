"""Shares of the amplifier's own output noise at 4 GHz, by contributor, from the noise bench."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from penrix.records import RecordError

RAW_FILE = "noise_4ghz.raw"
FREQUENCY_HZ = 4e9
TOTAL = "onoise_spectrum"

# relative tolerance on sums of squares, loose against the file's 16 digits
SUM_TOLERANCE = 1e-6

PAIR_PATHS = {
    "extracted": (("xdut", "xcore", "xrf_nmos_out"), ("xdut", "xcore", "xrf_pmos_out")),
    "schematic": (("xdut", "xcore", "xpair", "xmn"), ("xdut", "xcore", "xpair", "xmp")),
}
CHANNEL_SOURCES = ("idid", "ididedge")
GATE_RESISTANCE = "rgate"

SHARE_NAMES = (
    "mn_rgate_share_pct",
    "mp_rgate_share_pct",
    "mn_channel_share_pct",
    "mp_channel_share_pct",
    "mn_other_share_pct",
    "mp_other_share_pct",
    "rd_share_pct",
    "input_coils_share_pct",
    "output_coils_share_pct",
    "bypass_path_share_pct",
    "rest_share_pct",
)


@dataclass
class Device:
    name: str
    path: tuple
    power: float
    sources: list


def read_raw(path):
    """The (name, value) pairs of a one-point ascii raw file, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines(keepends=True)
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing; the deck wrote no noise contributions") from error
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not an ascii raw file") from error
    if not lines or not lines[-1].endswith("\n"):
        raise RecordError(f"{path} does not end in a newline; the file is cut")
    # ngspice closes each point with an empty line
    lines = [line.rstrip("\n") for line in lines]
    while lines and not lines[-1].strip():
        lines.pop()

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise RecordError(f"{path}:{index + 1}: unexpected header line {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise RecordError(f"{path} has no variable list")
    if header.get("Flags") != "real":
        raise RecordError(f"{path}: flags {header.get('Flags')!r}, a real ascii plot expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path} lacks a readable variable or point count") from None
    if points != 1:
        raise RecordError(f"{path} holds {points} points, one expected")

    # names may hold spaces (the rppd's sources), so split on tabs
    names = []
    for number in range(index + 1, index + 1 + count):
        fields = lines[number].split("\t") if number < len(lines) else []
        if len(fields) < 4 or fields[0] or fields[1] != str(len(names)):
            raise RecordError(f"{path}:{number + 1}: variable {len(names)} expected")
        names.append(fields[2])

    start = index + 1 + count
    if start >= len(lines) or lines[start] != "Values:":
        raise RecordError(f"{path}:{start + 1}: the value list is missing")
    values = []
    for number in range(start + 1, len(lines)):
        fields = lines[number].split()
        expected = 2 if number == start + 1 else 1
        if len(fields) != expected or (expected == 2 and fields[0] != "0"):
            raise RecordError(f"{path}:{number + 1}: unparsed value line {lines[number]!r}")
        try:
            value = float(fields[-1])
        except ValueError:
            raise RecordError(f"{path}:{number + 1}: unparsed value line {lines[number]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number + 1}: a value that is not finite")
        values.append(value)
    if len(values) != count:
        raise RecordError(f"{path} holds {len(values)} values for {count} variables; the file is cut")
    return list(zip(names, values))


def device_path(device):
    """Instance path of a flattened device name: n.xdut.xout.xrd.nr1 gives (xdut, xout, xrd)."""
    if "." not in device:
        return ()
    return tuple(device.split(".")[1:-1])


def devices(vectors):
    """Group the contributions into devices and check them against the total.

    A vector is a source of another when its name is that one's followed by
    '_' or a space, so a device's total and its own sources are never added.
    """
    noise = [(name, value) for name, value in vectors if name.startswith("onoise_") and name != TOTAL]
    totals = [value for name, value in vectors if name == TOTAL]
    if len(totals) != 1:
        raise RecordError(f"{len(totals)} {TOTAL} vectors, one expected")
    if not noise:
        raise RecordError("no noise contributions")
    names = {name for name, _ in noise}

    def parent(name):
        heads = [match.start() for match in re.finditer(r"[_ ]", name)]
        found = [name[:head] for head in heads if name[:head] in names and name[:head] != "onoise"]
        return found[-1] if found else None

    found = {}
    for name, value in noise:
        if parent(name) is None:
            if name in found:
                raise RecordError(f"{name} is given twice")
            device = name[len("onoise_"):]
            found[name] = Device(device, device_path(device.lower()), value**2, [])
    for name, value in noise:
        head = parent(name)
        if head is not None:
            if head not in found:
                raise RecordError(f"{name} belongs to {head}, which is itself a source")
            found[head].sources.append((name[len(head) + 1:], value**2))

    for device in found.values():
        if device.sources:
            inner = sum(power for _, power in device.sources)
            if abs(inner - device.power) > SUM_TOLERANCE * device.power:
                raise RecordError(f"the sources of {device.name} do not add up to its total")
    spectrum = totals[0] ** 2
    if abs(sum(device.power for device in found.values()) - spectrum) > SUM_TOLERANCE * spectrum:
        raise RecordError(f"the devices do not add up to {TOTAL}")
    return list(found.values())


def pair_devices(found):
    """Mn and Mp under whichever naming the run used."""
    namings = []
    for naming, paths in PAIR_PATHS.items():
        pair = [[device for device in found if device.path[: len(path)] == path] for path in paths]
        if any(pair):
            namings.append((naming, pair))
    if not namings:
        raise RecordError("neither Mn nor Mp is among the noise contributions")
    if len(namings) > 1:
        raise RecordError("the pair appears under both the extracted and the schematic names")
    naming, pair = namings[0]
    for label, matches in zip(("Mn", "Mp"), pair):
        if len(matches) != 1:
            raise RecordError(f"{len(matches)} devices for {label} under the {naming} names, one expected")
        sources = {name for name, _ in matches[0].sources}
        if GATE_RESISTANCE not in sources or CHANNEL_SOURCES[0] not in sources:
            raise RecordError(f"{label} ({matches[0].name}) has no separate gate resistance and channel sources")
    return pair[0][0], pair[1][0]


def split_transistor(device):
    rgate = sum(power for name, power in device.sources if name == GATE_RESISTANCE)
    channel = sum(power for name, power in device.sources if name in CHANNEL_SOURCES)
    other = sum(power for name, power in device.sources if name != GATE_RESISTANCE and name not in CHANNEL_SOURCES)
    return rgate, channel, other


def group(device):
    # coils are the L instances of the matching networks
    path = device.path
    if path[:3] == ("xdut", "xout", "xrd"):
        return "rd"
    if path[:2] == ("xdut", "xin") and len(path) > 2 and path[2].startswith("xl"):
        return "input_coils"
    if path[:2] == ("xdut", "xout") and len(path) > 2 and path[2].startswith("xl"):
        return "output_coils"
    if path[:2] == ("xdut", "xbyp"):
        return "bypass_path"
    return "rest"


def shares(vectors):
    """Shares in percent of the noise that the devices under xdut make at rfout."""
    found = devices(vectors)
    frequencies = [value for name, value in vectors if name == "frequency"]
    if len(frequencies) != 1 or abs(frequencies[0] - FREQUENCY_HZ) > 1:
        raise RecordError(f"the contributions are not at {FREQUENCY_HZ / 1e9:g} GHz")

    # the bench's own supply feed and control resistors are outside the amplifier
    amplifier = [device for device in found if device.path[:1] == ("xdut",)]
    own = sum(device.power for device in amplifier)
    if own <= 0:
        raise RecordError("the amplifier makes no output noise")

    mn, mp = pair_devices(amplifier)
    powers = {}
    for label, device in (("mn", mn), ("mp", mp)):
        rgate, channel, other = split_transistor(device)
        powers[f"{label}_rgate_share_pct"] = rgate
        powers[f"{label}_channel_share_pct"] = channel
        powers[f"{label}_other_share_pct"] = other

    groups = {"rd": [], "input_coils": [], "output_coils": [], "bypass_path": [], "rest": []}
    for device in amplifier:
        if device is not mn and device is not mp:
            groups[group(device)].append(device.power)
    for name, members in groups.items():
        if not members:
            raise RecordError(f"no noise contribution found for {name.replace('_', ' ')}")
        powers[f"{name}_share_pct"] = sum(members)
    return {name: 100 * powers[name] / own for name in SHARE_NAMES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = shares(read_raw(folder / RAW_FILE))
    except RecordError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name in SHARE_NAMES:
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Per-bench time table of a signoff run, for the README.

signoff records no processor time. It creates each tool's log just before
starting the tool, and the tool last writes the log as it ends, so the time
between the two is the run's wall time. The .cmd file beside the log is
written before the run waits for a core, so it does not mark the start.
Every bench run (ngspice deck, post script or bench command) is one thread,
so with a core for each run its wall time is its processor time, and on a
busier machine an upper bound.

    python3 scripts/bench_cpu.py build/signoff/penrix build/signoff/penrix_core
"""

import ctypes
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

KINDS = ("corners", "at values", "samples", "faults")
SAMPLE = re.compile(r"_sample_\d+$")

AT_FDCWD = -100
STATX_MTIME = 0x40
STATX_BTIME = 0x800
LIBC = ctypes.CDLL(None, use_errno=True)


class RunError(Exception):
    """A run folder is missing, incomplete or no longer holds its own file times."""


class Timestamp(ctypes.Structure):
    _fields_ = [("seconds", ctypes.c_int64), ("nanoseconds", ctypes.c_uint32), ("reserved", ctypes.c_int32)]


class Statx(ctypes.Structure):
    _fields_ = [
        ("mask", ctypes.c_uint32),
        ("block_size", ctypes.c_uint32),
        ("attributes", ctypes.c_uint64),
        ("links", ctypes.c_uint32),
        ("uid", ctypes.c_uint32),
        ("gid", ctypes.c_uint32),
        ("mode", ctypes.c_uint16),
        ("spare", ctypes.c_uint16),
        ("inode", ctypes.c_uint64),
        ("size", ctypes.c_uint64),
        ("blocks", ctypes.c_uint64),
        ("attributes_mask", ctypes.c_uint64),
        ("accessed", Timestamp),
        ("created", Timestamp),
        ("changed", Timestamp),
        ("modified", Timestamp),
        ("rest", ctypes.c_uint8 * 128),
    ]


def nanoseconds(stamp):
    return stamp.seconds * 1_000_000_000 + stamp.nanoseconds


def log_times(path):
    """Creation and last write of a file, in nanoseconds."""
    result = Statx()
    if LIBC.statx(AT_FDCWD, os.fsencode(path), 0, STATX_BTIME | STATX_MTIME, ctypes.byref(result)):
        error = ctypes.get_errno()
        raise RunError(f"{path}: {os.strerror(error)}")
    if not result.mask & STATX_BTIME:
        raise RunError(f"{path}: the file system keeps no creation time")
    return nanoseconds(result.created), nanoseconds(result.modified)


def log_seconds(path):
    created, modified = log_times(path)
    if modified < created:
        raise RunError(f"{path} was last written before it was created; the run folder is a copy")
    return (modified - created) / 1e9


def runs(folder):
    """(bench, point folder, fault or None) of every bench run under a signoff run's folder."""
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        point = command.parent
        if point.parent.parent.name != "spec":
            continue
        parts = point.relative_to(folder).parts
        fault = parts[1] if parts[0] == "faults" else None
        found.append((point.parent.name, point, fault))
    return sorted(set(found), key=lambda run: (run[0], str(run[1])))


def run_seconds(point):
    total = 0.0
    for command in sorted(point.glob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise RunError(f"{log} is missing beside {command.name}; the run never started")
        total += log_seconds(log)
    return total


def corner_names(points):
    # a point's folder is its corner's name, followed by its at values and sample
    names = {point.name for point in points if not SAMPLE.search(point.name)}
    return {name for name in names if not any(name.startswith(other + "_") for other in names)}


def kind(point, fault, corners):
    if fault:
        return "faults"
    if SAMPLE.search(point.name):
        return "samples"
    return "corners" if point.name in corners else "at values"


def table(folders):
    seconds = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(int)
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RunError(f"{folder} is missing")
        found = runs(folder)
        if not found:
            raise RunError(f"{folder} holds no bench run (spec/BENCH/POINT with a log)")
        corners = corner_names([point for _, point, fault in found if not fault])
        for bench, point, fault in found:
            key = (folder.name, bench)
            seconds[key][kind(point, fault, corners)] += run_seconds(point)
            counts[key] += 1
    return seconds, counts


def row(cells):
    return "| " + " | ".join(cells) + " |"


def markdown(folders):
    seconds, counts = table(folders)
    lines = [
        "Wall seconds of each single-threaded bench run, from the creation of its logs to their"
        " last write, summed per bench over " + " and ".join(str(folder) for folder in folders) + ".",
        "",
        row(["configuration", "bench", "runs", *(f"{name} s" for name in KINDS), "total s", "total min"]),
        row(["---"] * 9),
    ]
    for (configuration, bench), parts in sorted(seconds.items()):
        total = sum(parts.values())
        shares = [f"{parts[name]:.0f}" if name in parts else "" for name in KINDS]
        lines.append(row([configuration, bench, str(counts[configuration, bench]), *shares, f"{total:.0f}", f"{total / 60:.1f}"]))
    everything = sum(sum(parts.values()) for parts in seconds.values())
    lines.append(row(["all", "", str(sum(counts.values())), "", "", "", "", f"{everything:.0f}", f"{everything / 60:.1f}"]))
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        print("usage: bench_cpu.py RUN_FOLDER ...", file=sys.stderr)
        return 2
    try:
        text = markdown(arguments)
    except RunError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

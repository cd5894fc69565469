"""Readers shared by the datasheet plots, and the figure conventions they keep."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import numpy as np

from penrix.records import RecordError, read_columns, read_figures

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SAMPLES = 20
BAND_GHZ = (3.1, 4.85)
DPI = 80


def run_label(run):
    """Name the run that made a spec folder, from the folder signoff gave it."""
    name = Path(run).resolve().parent.name
    if name == "penrix":
        return "signoff run"
    if name.startswith("penrix.sim."):
        return f"signoff sim run {name}"
    return f"run {name}"


def corner_records(run, bench, record, count):
    return {corner: read_columns(Path(run) / bench / corner / record, count) for corner in CORNERS}


def sample_folders(run, bench, corner="tt"):
    """The mismatch sample folders of one bench, by sample number; exactly SAMPLES of them."""
    folder = Path(run) / bench
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing")
    samples = {}
    for path in folder.iterdir():
        # a row's at settings stand between the corner and the sample (tt_twotone_levels_1_sample_3)
        match = re.fullmatch(rf"{corner}(_[a-z][\w.+-]*?)?_sample_(\d+)", path.name)
        if match and path.is_dir():
            sample = int(match.group(2))
            if sample in samples:
                raise RecordError(f"{folder} holds {corner} sample {sample} twice ({samples[sample].name}, {path.name})")
            samples[sample] = path
    if len(samples) != SAMPLES:
        raise RecordError(f"{folder} holds {len(samples)} {corner} samples, {SAMPLES} expected")
    return dict(sorted(samples.items()))


def read_power_sweep(path):
    """The model's two-tone power sweep: pin_dbm, fund_dbm and im3_dbm per tone."""
    path = Path(path)
    header = ["pin_dbm", "fund_dbm", "im3_dbm"]
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    except UnicodeDecodeError as error:
        raise RecordError(f"{path} is not a text record") from error

    if not rows or [field.strip() for field in rows[0]] != header:
        raise RecordError(f"{path}: the header is not {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            table.append([float(field) for field in row])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    if len(table) < 2:
        raise RecordError(f"{path} holds fewer than two levels")

    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    pin, fund, im3 = table.T
    if not np.all(np.diff(pin) > 0):
        raise RecordError(f"{path}: pin_dbm does not rise from row to row")
    return pin, fund, im3


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def run_main(main, *arguments):
    """Call main with the command line, and turn a record fault into one line and exit status 1."""
    name = Path(sys.argv[0]).stem
    if len(sys.argv) != len(arguments) + 1:
        print(f"usage: {name}.py {' '.join(arguments)}", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

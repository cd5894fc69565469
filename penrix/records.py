"""Readers for the numeric records that ngspice's wrdata writes, and for bench logs."""

import math
import re
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record is missing, garbled or too short."""


def read_columns(path, count):
    """Read a whitespace table of exactly `count` numeric columns."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    except UnicodeDecodeError as error:
        raise RecordError(f"{path} is not a text record") from error

    rows = []
    lengths = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise RecordError(f"{path}:{number}: {len(fields)} columns, {count} expected")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        lengths.append((number, len(line)))
    if not rows:
        raise RecordError(f"{path} is empty")

    # a copy cut inside a number still parses, so check the layout as well.
    # wrdata ends every line with a newline and prints each number at one
    # width, and a three digit exponent only ever makes a line longer
    if not text.endswith("\n"):
        raise RecordError(f"{path} does not end in a newline; the record is cut")
    if len(lengths) > 1:
        last, width = lengths[-1]
        shortest = min(length for _, length in lengths[:-1])
        if width < shortest:
            raise RecordError(
                f"{path}:{last}: last line holds {width} characters, the others at least"
                f" {shortest}; the record is cut"
            )

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return table.T


def read_figures(path, names, counts=()):
    """Read `name = number` lines from a bench log, each named figure exactly once.

    Names in counts must be whole numbers of at least zero, and come back as int.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not a text log") from error

    found = {}
    for number, line in enumerate(lines, 1):
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RecordError(f"{path}:{number}: {name} is printed a second time")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in counts:
            if value < 0 or not value.is_integer():
                raise RecordError(f"{path}:{number}: {name} is not a count")
            value = int(value)
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path} holds no {', '.join(missing)} line")
    return found

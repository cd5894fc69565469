"""Readers for the numeric records that ngspice's wrdata writes."""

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

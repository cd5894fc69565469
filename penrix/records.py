"""Readers for the numeric records that ngspice's wrdata writes."""

import numpy as np


class RecordError(Exception):
    """A record is missing, garbled or too short."""


def read_columns(path, count):
    """Read a whitespace table of exactly `count` numeric columns."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != count:
                    raise RecordError(f"{path}:{number}: {len(fields)} columns, {count} expected")
                try:
                    rows.append([float(x) for x in fields])
                except ValueError as error:
                    raise RecordError(f"{path}:{number}: {error}") from error
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    if not rows:
        raise RecordError(f"{path} is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return table.T

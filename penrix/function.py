"""Transducer gain of the function bench from its output and source records.

The deck writes the rfout voltage and the source EMF on one fixed grid, and
function_setup.txt with the tone and the number of whole periods to take.
"""

import math
import os
import sys
from pathlib import Path

from penrix.iip3 import RecordError, read_record, single_tone_dbm

SETUP_FILE = "function_setup.txt"


def read_setup(folder):
    path = folder / SETUP_FILE
    if not path.is_file():
        raise RecordError(f"{path} is missing; the deck wrote no record")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("tone", "periods"):
            raise RecordError(f"{path}:{number}: unexpected line {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}") from None
    if set(values) != {"tone", "periods"}:
        raise RecordError(f"{path} lacks the tone or the period count")
    return values["tone"], int(values["periods"])


def gain(folder):
    tone, periods = read_setup(folder)
    pout_dbm = single_tone_dbm(*read_record(folder / "function_rfout.txt"), tone, periods)
    # available power of an emf behind 50 ohm is a quarter of its power into 50 ohm
    pavail_dbm = single_tone_dbm(*read_record(folder / "function_emf.txt"), tone, periods)
    pavail_dbm -= 10 * math.log10(4)
    return pavail_dbm, pout_dbm, pout_dbm - pavail_dbm


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        pavail_dbm, pout_dbm, gain_db = gain(folder)
    except RecordError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"pavail_dbm = {pavail_dbm:.4f}")
    print(f"pout_dbm = {pout_dbm:.4f}")
    print(f"gain_db = {gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

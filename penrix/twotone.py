import os
import sys
from pathlib import Path

from penrix.iip3 import RecordError, extract, im3_slope

LEVELS_FILE = "twotone_levels.txt"


def read_levels(folder):
    path = folder / LEVELS_FILE
    if not path.is_file():
        raise RecordError(f"{path} is missing; the deck wrote no record")

    tones = None
    periods = None
    levels = None
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if fields[:1] == ["tones"] and len(fields) == 3:
                tones = (float(fields[1]), float(fields[2]))
            elif fields[:1] == ["periods"] and len(fields) == 2:
                periods = int(fields[1])
            elif fields[:1] == ["levels"] and len(fields) == 2 and levels is None:
                levels = int(fields[1])
            elif fields[:1] == ["record"] and len(fields) == 3:
                records.append((float(fields[1]), folder / fields[2]))
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{number}: unexpected line {line!r}") from None

    if tones is None or periods is None:
        raise RecordError(f"{path} lacks the tones or the period count")

    # the model's deck names no level count and always records two
    if levels is None:
        levels = 2
    if levels not in (1, 2):
        raise RecordError(f"{path} asks for {levels} levels; the bench records one or two")
    if len(records) != levels:
        raise RecordError(f"{path} lists {len(records)} records, {levels} expected")
    if len({pin for pin, _ in records}) != len(records):
        raise RecordError(f"{path} lists one level twice")
    return tones, periods, records


def label(pin_dbm):
    return f"m{-pin_dbm:g}" if pin_dbm < 0 else f"p{pin_dbm:g}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        (f1, f2), periods, records = read_levels(folder)
        results = [extract(path, f1, f2, pin, periods) for pin, path in records]
    except RecordError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    results.sort(key=lambda result: result.pin_dbm, reverse=True)
    upper = results[0]
    print(f"iip3_dbm = {upper.iip3_dbm:.3f}")

    # the slope needs both levels; mismatch samples record the upper one alone
    if len(results) == 2:
        slope = im3_slope(*results)
        print(f"im3_slope = {slope.worst:.3f}")
        print(f"im3_slope_low = {slope.low:.3f}")
        print(f"im3_slope_high = {slope.high:.3f}")
    for result in results:
        name = label(result.pin_dbm)
        print(f"iip3_{name}_dbm = {result.iip3_dbm:.3f}")
        print(f"iip3_low_{name}_dbm = {result.iip3_low_dbm:.3f}")
        print(f"iip3_high_{name}_dbm = {result.iip3_high_dbm:.3f}")
        print(f"fund_{name}_dbm = {min(result.fund_low_dbm, result.fund_high_dbm):.3f}")
        print(f"im3_{name}_dbm = {max(result.im3_low_dbm, result.im3_high_dbm):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

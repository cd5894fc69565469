"""Figures of the bypass bench from the records that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from penrix.function import gain, read_setup
from penrix.iip3 import RecordError, extract, im3_slope, product_lines_dbm, window
from penrix.records import read_columns, read_figures
from penrix.twotone import label, read_levels

SETUP_FILE = "bypass_setup.txt"
LINEAR_RECORD = "bypass_linear.txt"
SWING_RECORD = "bypass_swing.txt"
SMALL_TONE = "tone_small"
LARGE_TONE = "tone_large"


def intermodulation(folder):
    (f1, f2), periods, records = read_levels(folder)
    if len(records) != 2:
        raise RecordError(f"{folder}: the bypass bench records two levels, {len(records)} listed")
    results = sorted(
        (extract(path, f1, f2, pin, periods) for pin, path in records),
        key=lambda result: result.pin_dbm,
        reverse=True,
    )
    return (f1, f2), periods, results


def floor_margin(folder, upper, tones, periods, linear_dbm):
    # the stand-in must carry the level whose IM3 it is held against
    if linear_dbm != upper.pin_dbm:
        raise RecordError(
            f"{folder / SETUP_FILE}: the linear stand-in runs at {linear_dbm:g} dBm, the upper"
            f" level is {upper.pin_dbm:g} dBm"
        )
    linear = product_lines_dbm(folder / LINEAR_RECORD, *tones, periods)
    if not all(np.isfinite(linear[name]) for name in ("im3_low", "im3_high")):
        raise RecordError(f"{folder / LINEAR_RECORD}: an IM3 line is exactly zero")
    margin = min(upper.im3_low_dbm - linear["im3_low"], upper.im3_high_dbm - linear["im3_high"])
    return margin, max(linear["im3_low"], linear["im3_high"])


def swing_peaks(folder, periods, tone):
    """Peaks over the large tone's window, in volts, from the node record.

    The record holds gn, sn, gp, out and vdd of the amplifier that carries the
    large tone; vss is the deck's ground.
    """
    columns = read_columns(folder / SWING_RECORD, 6)
    times = columns[0]
    nodes = {}
    for name, values in zip(("gn", "sn", "gp", "out", "vdd"), columns[1:]):
        _, nodes[name] = window(times, values, 1.0 / tone, periods)
    return {
        "mn_vgs": float(np.max(nodes["gn"] - nodes["sn"])),
        "mp_vsg": float(np.max(nodes["vdd"] - nodes["gp"])),
        "out_below_vss": float(np.max(-nodes["out"])),
        "gn_below_vss": float(np.max(-nodes["gn"])),
        "sn_below_vss": float(np.max(-nodes["sn"])),
        "out_above_vdd": float(np.max(nodes["out"] - nodes["vdd"])),
    }


def junction_forward(peaks):
    worst = max(peaks[name] for name in ("out_below_vss", "gn_below_vss", "sn_below_vss", "out_above_vdd"))
    return max(worst, 0.0)


def thresholds(folder):
    setup = read_figures(folder / SETUP_FILE, ["mn_vth", "mp_vth", "linear_dbm"])
    for name in ("mn_vth", "mp_vth"):
        if not setup[name] > 0:
            raise RecordError(f"{folder / SETUP_FILE}: {name} = {setup[name]:g} is not a positive threshold")
    return setup


def figures(folder):
    setup = thresholds(folder)
    tones, periods, (upper, lower) = intermodulation(folder)
    slope = im3_slope(upper, lower)
    margin, floor_dbm = floor_margin(folder, upper, tones, periods, setup["linear_dbm"])

    _, _, small_gain = gain(folder / SMALL_TONE)
    _, _, large_gain = gain(folder / LARGE_TONE)
    tone, tone_periods = read_setup(folder / LARGE_TONE)
    peaks = swing_peaks(folder, tone_periods, tone)

    values = {
        "iip3_dbm": upper.iip3_dbm,
        "im3_slope": slope.worst,
        "im3_slope_low": slope.low,
        "im3_slope_high": slope.high,
    }
    for result in (upper, lower):
        name = label(result.pin_dbm)
        values[f"iip3_{name}_dbm"] = result.iip3_dbm
        values[f"fund_{name}_dbm"] = min(result.fund_low_dbm, result.fund_high_dbm)
        values[f"im3_{name}_dbm"] = max(result.im3_low_dbm, result.im3_high_dbm)
    values.update(
        {
            "im3_floor_margin_db": margin,
            "im3_floor_dbm": floor_dbm,
            "gain_small_db": small_gain,
            "gain_large_db": large_gain,
            "compression_db": small_gain - large_gain,
            "mn_vth_mv": 1000 * setup["mn_vth"],
            "mn_vgs_peak_mv": 1000 * peaks["mn_vgs"],
            "mn_vgs_margin_mv": 1000 * (setup["mn_vth"] - peaks["mn_vgs"]),
            "mp_vth_mv": 1000 * setup["mp_vth"],
            "mp_vsg_peak_mv": 1000 * peaks["mp_vsg"],
            "mp_vsg_margin_mv": 1000 * (setup["mp_vth"] - peaks["mp_vsg"]),
        }
    )
    for name in ("out_below_vss", "gn_below_vss", "sn_below_vss", "out_above_vdd"):
        values[f"{name}_mv"] = 1000 * peaks[name]
    values["junction_forward_mv"] = 1000 * junction_forward(peaks)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (RecordError, ValueError) as error:
        print(f"bypass: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Two-tone output powers at tt: the model's long sweep and the transistor two-tone points."""

from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from plot_records import RecordError, read_figures, read_power_sweep, run_label, run_main, save

CORNER = "tt"
LEVELS_DBM = (-30, -36)
REFERENCE_DBM = -30


def level_name(pin_dbm):
    return f"m{-pin_dbm}"


def read_twotone(run, sweeps):
    """The model's sweep (pin, fund, im3 in dBm per tone), and the transistor points by input level."""
    model = read_power_sweep(Path(sweeps) / "twotone_power.csv")
    log = Path(run) / "twotone" / CORNER / "post.log"
    names = [f"{kind}_{level_name(level)}_dbm" for level in LEVELS_DBM for kind in ("fund", "im3")]
    figures = read_figures(log, names)
    points = {
        level: (figures[f"fund_{level_name(level)}_dbm"], figures[f"im3_{level_name(level)}_dbm"])
        for level in LEVELS_DBM
    }
    return model, points


def intercept(pin_dbm, fund_dbm, im3_dbm):
    """Input and output intercept of the slope-1 and slope-3 lines through one level."""
    iip3 = pin_dbm + (fund_dbm - im3_dbm) / 2
    return iip3, fund_dbm + iip3 - pin_dbm


def model_reference(model, path):
    pin, fund, im3 = model
    if not pin[0] <= REFERENCE_DBM <= pin[-1]:
        raise RecordError(f"{path} does not reach {REFERENCE_DBM} dBm per tone")
    return np.interp(REFERENCE_DBM, pin, fund), np.interp(REFERENCE_DBM, pin, im3)


def extrapolate(axes, pin_dbm, fund_dbm, im3_dbm, start, style, label):
    iip3, oip3 = intercept(pin_dbm, fund_dbm, im3_dbm)
    axes.plot([start, iip3], [fund_dbm + start - pin_dbm, oip3], style, color="0.3", linewidth=0.8,
              label=f"{label}, IIP3 {iip3:+.2f} dBm")
    axes.plot([start, iip3], [im3_dbm + 3 * (start - pin_dbm), oip3], style, color="0.3", linewidth=0.8)
    axes.plot(iip3, oip3, "x", color="0.3")
    return iip3


def main(run, sweeps, output):
    model, points = read_twotone(run, sweeps)
    pin, fund, im3 = model
    reference = model_reference(model, Path(sweeps) / "twotone_power.csv")

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    axes.plot(pin, fund, "-", color="C0", label="fundamental, model")
    axes.plot(pin, im3, "-", color="C1", label="IM3, model")
    levels = sorted(points)
    axes.plot(levels, [points[level][0] for level in levels], "o", color="C0", mfc="none",
              label="fundamental, transistors")
    axes.plot(levels, [points[level][1] for level in levels], "s", color="C1", mfc="none",
              label="IM3, transistors")

    # intercepts
    start = pin[0]
    right = max(
        extrapolate(axes, REFERENCE_DBM, *reference, start, "--", f"model from {REFERENCE_DBM} dBm"),
        extrapolate(axes, REFERENCE_DBM, *points[REFERENCE_DBM], start, ":", f"transistors from {REFERENCE_DBM} dBm"),
    )

    axes.set_xlim(start, max(pin[-1], right + 3))
    axes.set_ylim(bottom=min(im3 for _, im3 in points.values()) - 30)
    axes.set_xlabel("input power per tone (dBm, available)")
    axes.set_ylabel("output power per tone (dBm)")
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(
        f"two-tone at {CORNER}: model long sweep ({Path(sweeps).name}/twotone_power.csv)\n"
        f"and twotone bench on extracted lna_core, {run_label(run)}",
        fontsize=9,
    )
    save(figure, output)


if __name__ == "__main__":
    run_main(main, "RUN", "SWEEPS", "OUTPUT")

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


def read_intercepts(run):
    """IIP3 in dBm at the reference level, as the model and twotone benches logged it."""
    logs = {
        "model": Path(run) / "model" / CORNER / "command.log",
        "transistors": Path(run) / "twotone" / CORNER / "post.log",
    }
    return {name: read_figures(log, ["iip3_dbm"])["iip3_dbm"] for name, log in logs.items()}


def sweep_fundamental(model, path):
    pin, fund, _ = model
    if not pin[0] <= REFERENCE_DBM <= pin[-1]:
        raise RecordError(f"{path} does not reach {REFERENCE_DBM} dBm per tone")
    return float(np.interp(REFERENCE_DBM, pin, fund))


def intercept_lines(fund_dbm, iip3_dbm, start):
    """Output power at start of the slope-1 and slope-3 lines, and the output intercept they meet at.

    The slope-1 line passes through the fundamental at the reference level. The
    slope-3 line is drawn back from the bench's intercept, because the bench takes
    each side's fundamental with its own IM3 product and so its line need not pass
    through the plotted IM3 point.
    """
    oip3 = fund_dbm + iip3_dbm - REFERENCE_DBM
    return oip3 - (iip3_dbm - start), oip3 - 3 * (iip3_dbm - start), oip3


def extrapolate(axes, fund_dbm, iip3_dbm, start, style, label):
    first, third, oip3 = intercept_lines(fund_dbm, iip3_dbm, start)
    axes.plot([start, iip3_dbm], [first, oip3], style, color="0.3", linewidth=0.8,
              label=f"{label}, IIP3 {iip3_dbm:+.2f} dBm")
    axes.plot([start, iip3_dbm], [third, oip3], style, color="0.3", linewidth=0.8)
    axes.plot(iip3_dbm, oip3, "x", color="0.3")


def draw(run, sweeps):
    sweep = Path(sweeps) / "twotone_power.csv"
    model, points = read_twotone(run, sweeps)
    intercepts = read_intercepts(run)
    pin, fund, im3 = model
    reference = sweep_fundamental(model, sweep)

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    axes.plot(pin, fund, "-", color="C0", label="fundamental, model sweep")
    axes.plot(pin, im3, "-", color="C1", label="IM3, model sweep")
    levels = sorted(points)
    axes.plot(levels, [points[level][0] for level in levels], "o", color="C0", mfc="none",
              label="fundamental, transistors")
    axes.plot(levels, [points[level][1] for level in levels], "s", color="C1", mfc="none",
              label="IM3, transistors")

    # bench intercepts
    start = pin[0]
    extrapolate(axes, reference, intercepts["model"], start, "--", "model bench")
    extrapolate(axes, points[REFERENCE_DBM][0], intercepts["transistors"], start, ":", "twotone bench")

    axes.set_xlim(start, max(pin[-1], max(intercepts.values()) + 3))
    axes.set_ylim(bottom=min(im3 for _, im3 in points.values()) - 30)
    axes.set_xlabel("input power per tone (dBm, available)")
    axes.set_ylabel("output power per tone (dBm)")
    axes.legend(
        fontsize=7,
        title_fontsize=7,
        loc="lower right",
        title=(
            "fundamental is the lower tone, IM3 the higher product\n"
            f"bench IIP3 is the lower side's intercept at {REFERENCE_DBM} dBm\n"
            f"slope 1 through the {REFERENCE_DBM} dBm fundamental,\n"
            "slope 3 drawn back from the bench IIP3"
        ),
    )
    axes.set_title(
        f"two-tone at {CORNER}: model long sweep ({sweep.parent.name}/{sweep.name}),\n"
        f"model and twotone benches on extracted lna_core, {run_label(run)}",
        fontsize=9,
    )
    return figure


def main(run, sweeps, output):
    save(draw(run, sweeps), output)


if __name__ == "__main__":
    run_main(main, "RUN", "SWEEPS", "OUTPUT")

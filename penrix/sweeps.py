"""Long sweeps of the amplifier on the core's model, outside CI, and the page
that records them (doc/sweeps.rst)."""

import argparse
import csv
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from penrix.iip3 import extract, im3_slope, product_lines_dbm, read_record, single_tone_dbm, whole_hertz
from penrix.model import BenchError, compose, figures, simulate
from penrix.records import RecordError, read_figures

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("tt", "ss", "sf")
INPUTS = ("model_params.spice", "header.spice", "cells.spice")
AGREEMENT_CORNERS = ("ss", "sf")
AGREEMENT_FIGURES = ("iip3_error_db", "iip3_difference_db", "model_iip3_dbm", "transistor_iip3_dbm")

OSDI = ROOT / "build/model/lna_core.osdi"
MODEL_DECK = "benches/sweep_model.sp"
LNA_DECK = "benches/sweep_lna.sp"

STEP = 1e-12
SETTLE = 20e-9
MODEL_RECORD = 40e-9
LNA_RECORD = 2e-9
SOURCE_OHMS = 50.0
VKNEE_MV = 350.0

TWO_TONE = (3.9e9, 4.1e9)
POWER_LEVELS = tuple(-45 + 2.5 * index for index in range(15))
CENTRE = 4e9
SPACINGS_MHZ = (20, 40, 60, 100, 150, 200, 250, 300, 400)
SPACING_LEVEL = -30.0
P1DB_TONES = (3.1e9, 4e9, 4.85e9)
P1DB_LEVELS = (-40.0, -30.0, -25.0, -20.0) + tuple(float(level) for level in range(-18, 7))
LNA_TONE = 4e9
LNA_LEVELS = (-40.0, -20.0, -15.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 2.0)
SMALL_TONE = 4e9
SMALL_LEVEL = -40.0
BLOCKERS = (2.4e9, 5.8e9)
BLOCKER_LEVELS = (-30.0, -25.0, -20.0) + tuple(float(level) for level in range(-18, 11, 2))
DROP_DB = 1.0
TRACK_DB = 0.2


class SweepError(Exception):
    """The sweeps cannot start: an input is missing or belongs to another corner."""


@dataclass(frozen=True)
class Plan:
    tones: tuple
    period: float
    step: float
    samples: int
    periods: int

    @property
    def stop(self):
        # two spare steps, so that linearize never ends one sample short of the window
        return SETTLE + (self.samples * self.periods + 2) * self.step


def plan(tones, step=STEP, record=MODEL_RECORD):
    """Common period of the tones, the largest step at most `step` that divides
    it, and the whole periods that fill at least `record` (two at least)."""
    common = 0
    for tone in tones:
        common = math.gcd(common, whole_hertz(tone))
    period = 1.0 / common
    samples = math.ceil(period / step - 1e-9)
    periods = max(2, math.ceil(record / period - 1e-9))
    return Plan(tuple(tones), period, period / samples, samples, periods)


def centred_tones(spacing, centre=CENTRE):
    if spacing <= 0 or spacing >= centre:
        raise ValueError(f"spacing {spacing:g} Hz does not fit about {centre:g} Hz")
    return whole_hertz(centre - spacing / 2), whole_hertz(centre + spacing / 2)


def emf(pin_dbm):
    """Peak EMF behind 50 ohm for this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def crossing(levels, values, threshold):
    """Level at which `values` first falls to `threshold`, linearly interpolated;
    None when the sweep never gets there."""
    if len(levels) != len(values) or not levels:
        raise ValueError("levels and values differ in length or are empty")
    if any(second <= first for first, second in zip(levels, levels[1:])):
        raise ValueError("levels do not rise")
    if values[0] <= threshold:
        raise ValueError(f"the first value {values[0]:.3f} already lies at or below {threshold:.3f}")
    for index in range(1, len(levels)):
        if values[index] <= threshold:
            x0, x1 = levels[index - 1], levels[index]
            y0, y1 = values[index - 1], values[index]
            return x0 + (threshold - y0) * (x1 - x0) / (y1 - y0)
    return None


def p1db(levels, gains, drop=DROP_DB):
    """Input power at which the gain falls `drop` dB under that of the lowest level."""
    return crossing(levels, gains, gains[0] - drop)


def desense_point(levels, gains, clean_gain, drop=DROP_DB):
    """Blocker power at which the small tone's gain falls `drop` dB under its gain alone."""
    return crossing(levels, gains, clean_gain - drop)


def local_slopes(results):
    """IM3 slope of each level against the level below it (None for the lowest)."""
    ordered = sorted(results, key=lambda result: result.pin_dbm)
    slopes = [None]
    for lower, upper in zip(ordered, ordered[1:]):
        slopes.append(im3_slope(upper, lower).worst)
    return list(zip(ordered, slopes))


def digest(path):
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise SweepError(f"{path} is missing; make model builds it") from None


def check_inputs(folder, corners=CORNERS):
    for corner in corners:
        for name in INPUTS:
            path = folder / corner / name
            if not path.is_file() or path.stat().st_size == 0:
                raise SweepError(f"{path} is missing; copy it from the model bench's run first")
        title = (folder / corner / "header.spice").read_text().splitlines()[:1]
        if title != [f"* {corner}"]:
            raise SweepError(f"{folder / corner / 'header.spice'} is not the header of corner {corner}")


# points

@dataclass
class Point:
    sweep: str
    corner: str
    label: str
    level: float
    plan: Plan
    emfs: tuple
    deck: str = MODEL_DECK
    key: tuple = ()
    record: Path = None
    values: dict = field(default_factory=dict)
    error: str = ""

    @property
    def on_model(self):
        return self.deck == MODEL_DECK


def spice_init(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SweepError(f"{kit} holds no osdi models")
    lines += [f"osdi {path}" for path in models]
    lines.append(f"osdi {OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def settings(deck, values):
    """Replace the `set NAME = VALUE` lines of the deck's control block."""
    text = deck.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\s*set {name} = ).*$", rf"\g<1>{value:.12g}", text)
        if count != 1:
            raise BenchError(f"{deck.name} sets {name} {count} times, once expected")
    deck.write_text(text)


def run_point(point, folder):
    work = folder / point.corner / point.sweep / point.label
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    spice_init(work)

    inputs = folder / point.corner
    setting = {"header": inputs / "header.spice", "netlist": inputs / "cells.spice"}
    includes = [inputs / "model_params.spice"] if point.on_model else []
    deck = compose(work, "sweep", point.deck, setting, includes)
    tones = list(point.plan.tones) + [point.plan.tones[0]] * (2 - len(point.plan.tones))
    settings(deck, {
        "tone_a": tones[0], "emf_a": point.emfs[0], "tone_b": tones[1], "emf_b": point.emfs[1],
        "step": point.plan.step, "settle": SETTLE, "stop": point.plan.stop,
    })
    try:
        log = simulate(work, deck)
    except (BenchError, OSError) as error:
        point.error = str(error)
        return point
    point.values = figures(log)
    point.record = work / "sweep_rfout.txt"
    return point


def run_points(points, folder, jobs):
    # the transistor points are the longest, so they start first
    order = sorted(points, key=lambda point: point.on_model)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda point: run_point(point, folder), order))
    return points


def power_points(corner):
    tones = plan(TWO_TONE)
    return [Point("power", corner, f"m{-level:g}", level, tones, (emf(level), emf(level)))
            for level in POWER_LEVELS]


def spacing_points(corner):
    points = []
    for spacing in SPACINGS_MHZ:
        tones = plan(centred_tones(spacing * 1e6))
        points.append(Point("spacing", corner, f"{spacing}mhz", spacing, tones,
                            (emf(SPACING_LEVEL), emf(SPACING_LEVEL))))
    return points


def p1db_points(corner):
    points = []
    for tone in P1DB_TONES:
        tones = plan((tone,))
        for level in P1DB_LEVELS:
            points.append(Point("p1db", corner, f"{tone / 1e9:g}ghz_{level_name(level)}", level,
                                tones, (emf(level), 0.0), key=(tone,)))
    return points


def lna_points():
    tones = plan((LNA_TONE,), record=LNA_RECORD)
    return [Point("p1db_lna", "tt", level_name(level), level, tones, (emf(level), 0.0), LNA_DECK,
                  key=(LNA_TONE,)) for level in LNA_LEVELS]


def blocker_points(corner):
    points = []
    for blocker in BLOCKERS:
        tones = plan((SMALL_TONE, blocker))
        name = f"{blocker / 1e9:g}ghz"
        points.append(Point("blocker", corner, f"{name}_none", -math.inf, tones,
                            (emf(SMALL_LEVEL), 0.0), key=(blocker,)))
        for level in BLOCKER_LEVELS:
            points.append(Point("blocker", corner, f"{name}_{level_name(level)}", level, tones,
                                (emf(SMALL_LEVEL), emf(level)), key=(blocker,)))
    return points


def level_name(level):
    return f"m{-level:g}" if level < 0 else f"p{level:g}"


# analysis

def swing(point):
    """Larger gate swing of mn and mp on the model, in mV; None off the model or without a run."""
    if not point.on_model or "swing_n_mv" not in point.values or "swing_p_mv" not in point.values:
        return None
    return max(point.values["swing_n_mv"], point.values["swing_p_mv"])


def model_note(point):
    value = swing(point)
    if value is not None and value > VKNEE_MV:
        return f"gate swing {value:.0f} mV, past vknee"
    return ""


def measure(point, reader):
    """Apply `reader` to the point's record; a refusal becomes the point's error."""
    if point.error:
        return None
    try:
        return reader(point.record)
    except (RecordError, ValueError) as error:
        point.error = str(error)
        return None


def two_tone_result(point, level):
    return measure(point, lambda path: extract(path, *point.plan.tones, level, point.plan.periods))


def tone_gain(point):
    tone = point.key[0] if point.sweep != "blocker" else SMALL_TONE
    count = point.plan.periods * round(point.plan.period * tone)

    def reader(path):
        if point.sweep == "blocker" and point.emfs[1] > 0:
            lines = product_lines_dbm(path, SMALL_TONE, point.key[0], point.plan.periods)
            output = lines["fund_high"] if point.key[0] < SMALL_TONE else lines["fund_low"]
        else:
            output = single_tone_dbm(*read_record(path), tone, count)
        return output - (SMALL_LEVEL if point.sweep == "blocker" else point.level)

    return measure(point, reader)


def analyse_power(points):
    results = {}
    for point in points:
        result = two_tone_result(point, point.level)
        if result is not None:
            results[point.label] = result
    slopes = dict((result.pin_dbm, slope) for result, slope in local_slopes(results.values()))
    rows = []
    for point in points:
        result = results.get(point.label)
        if result is None:
            rows.append({"point": point, "pin": point.level})
            continue
        rows.append({
            "point": point, "pin": point.level,
            "fund": min(result.fund_low_dbm, result.fund_high_dbm),
            "im3": max(result.im3_low_dbm, result.im3_high_dbm),
            "slope": slopes[result.pin_dbm], "iip3": result.iip3_dbm,
        })
    return rows


def analyse_spacing(points):
    rows = []
    for point in points:
        result = two_tone_result(point, SPACING_LEVEL)
        row = {"point": point, "spacing": point.level, "tones": point.plan.tones,
               "period": point.plan.period, "periods": point.plan.periods}
        if result is not None:
            row["iip3"] = result.iip3_dbm
        rows.append(row)
    return rows


def gain_curve(points):
    """Levels and gains of the points that gave a gain, and every point with its gain."""
    rows = [(point, tone_gain(point)) for point in points]
    good = [(point.level, gain) for point, gain in rows if gain is not None]
    return [level for level, _ in good], [gain for _, gain in good], rows


def swing_at(rows, level):
    """Gate swing interpolated to `level` over the points that ran on the model."""
    known = [(point.level, swing(point)) for point, gain in rows if gain is not None and swing(point) is not None]
    if level is None or len(known) < 2:
        return None
    return float(np.interp(level, [x for x, _ in known], [y for _, y in known]))


def compression(points):
    levels, gains, rows = gain_curve(points)
    summary = {"levels": levels, "gains": gains, "rows": rows}
    if not levels or levels[0] != points[0].level:
        summary["error"] = f"the small-signal point at {points[0].level:g} dBm gave no gain"
        return summary
    summary["small_signal"] = gains[0]
    summary["p1db"] = p1db(levels, gains)
    summary["swing"] = swing_at(rows, summary["p1db"])
    summary["top"] = levels[-1]
    return summary


def desense(points):
    clean, blocked = points[0], points[1:]
    clean_gain = tone_gain(clean)
    levels, gains, rows = gain_curve(blocked)
    summary = {"levels": levels, "gains": gains, "rows": [(clean, clean_gain)] + rows}
    if clean_gain is None:
        summary["error"] = "the small tone alone gave no gain"
        return summary
    summary["clean"] = clean_gain
    if not levels:
        summary["error"] = "no blocker level gave a gain"
    elif gains[0] <= clean_gain - DROP_DB:
        summary["error"] = f"the gain is already {DROP_DB:g} dB down at the lowest blocker level"
    else:
        summary["point"] = desense_point(levels, gains, clean_gain)
        summary["swing"] = swing_at(rows, summary["point"])
        summary["top"] = levels[-1]
    return summary


def agreement(folder):
    rows = []
    for corner in AGREEMENT_CORNERS:
        run = folder / corner
        try:
            rows.append({"corner": corner, "run": run, **read_figures(run / "command.log", AGREEMENT_FIGURES)})
        except RecordError as error:
            rows.append({"corner": corner, "run": run, "error": str(error)})
    return rows


# records

def short(reason, folder):
    return str(reason).replace(f"{folder}/", "").replace(f"{ROOT}/", "")


def write_power_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin_dbm", "fund_dbm", "im3_dbm"])
        for row in rows:
            if "fund" in row:
                writer.writerow([f"{row['pin']:g}", f"{row['fund']:.4f}", f"{row['im3']:.4f}"])


def number(value, digits=2, signed=False):
    if value is None:
        return ""
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def plot_power(power, output, label):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner, style in zip(power, ("-", "--", ":")):
        rows = [row for row in power[corner] if "fund" in row]
        pins = [row["pin"] for row in rows]
        left.plot(pins, [row["fund"] for row in rows], style, color="C0", label=f"fundamental, {corner}")
        left.plot(pins, [row["im3"] for row in rows], style, color="C1", label=f"IM3, {corner}")
        right.plot(pins, [row["iip3"] for row in rows], style, marker=".", color="C2", label=f"IIP3, {corner}")
    left.set_xlabel("input power per tone (dBm, available)")
    left.set_ylabel("output power per tone (dBm)")
    left.legend(fontsize=7)
    right.set_xlabel("input power per tone (dBm, available)")
    right.set_ylabel("IIP3 (dBm)")
    right.legend(fontsize=7)
    figure.suptitle(f"two-tone at 3.9 and 4.1 GHz on the model, {label}", fontsize=9)
    save(figure, output)


def plot_spacing(spacing, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, style in zip(spacing, ("-", "--", ":")):
        rows = [row for row in spacing[corner] if "iip3" in row]
        axes.plot([row["spacing"] for row in rows], [row["iip3"] for row in rows], style, marker="o",
                  label=corner)
    axes.set_xlabel("tone spacing about 4 GHz (MHz)")
    axes.set_ylabel("IIP3 at -30 dBm per tone (dBm)")
    axes.legend(fontsize=7)
    axes.set_title(f"IIP3 against tone spacing on the model, {label}", fontsize=9)
    save(figure, output)


def plot_p1db(compressions, lna, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for index, tone in enumerate(P1DB_TONES):
        summary = compressions[("tt", tone)]
        axes.plot(summary["levels"], summary["gains"], "-", color=f"C{index}",
                  label=f"model, {tone / 1e9:g} GHz")
    axes.plot(lna["levels"], lna["gains"], "o", color="C1", mfc="none", label="extracted lna_core, 4 GHz")
    axes.set_xlabel("input power (dBm, available)")
    axes.set_ylabel("transducer gain (dB)")
    axes.legend(fontsize=7)
    axes.set_title(f"single-tone compression at tt, {label}", fontsize=9)
    save(figure, output)


def plot_blocker(blockers, output, label):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner, style in zip(("tt", "ss", "sf"), ("-", "--", ":")):
        for index, blocker in enumerate(BLOCKERS):
            summary = blockers.get((corner, blocker))
            if not summary or "clean" not in summary:
                continue
            axes.plot(summary["levels"], [gain - summary["clean"] for gain in summary["gains"]], style,
                      color=f"C{index}", label=f"{blocker / 1e9:g} GHz blocker, {corner}")
    axes.axhline(-DROP_DB, color="0.5", linewidth=0.8)
    axes.set_xlabel("blocker power (dBm, available)")
    axes.set_ylabel("gain change of the 4 GHz tone (dB)")
    axes.legend(fontsize=7)
    axes.set_title(f"desense of a -40 dBm tone at 4 GHz on the model, {label}", fontsize=9)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=False).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                             text=True, check=False).stdout.strip()
    if not commit:
        return "outside a git checkout"
    return f"at commit {commit}" + (" with uncommitted changes" if changed else "")


def failure_rows(groups, folder):
    rows = []
    for point in groups:
        if point.error:
            rows.append([point.sweep, point.corner, point.label, short(point.error, folder)])
    return rows


def power_table(power):
    header = ["input per tone (dBm)", "fundamental, tt (dBm)", "IM3, tt (dBm)"]
    for corner in CORNERS:
        header += [f"slope, {corner}", f"IIP3, {corner} (dBm)"]
    header.append("note")
    rows = []
    for index, level in enumerate(POWER_LEVELS):
        typical = power["tt"][index]
        if typical["point"].error:
            row = [f"{level:g}", "failed", "failed"]
        else:
            row = [f"{level:g}", number(typical.get("fund")), number(typical.get("im3"))]
        notes = []
        for corner in CORNERS:
            entry = power[corner][index]
            if entry["point"].error:
                row += ["failed", "failed"]
                notes.append(f"{corner} failed")
                continue
            row += [number(entry.get("slope"), 3), number(entry.get("iip3"), signed=True)]
            if model_note(entry["point"]):
                notes.append(f"{corner}: {model_note(entry['point'])}")
        rows.append(row + ["; ".join(notes)])
    return table(header, rows)


def spacing_table(spacing):
    header = ["spacing (MHz)", "tones (GHz)", "common period (ns)", "periods recorded"]
    header += [f"IIP3, {corner} (dBm)" for corner in CORNERS]
    rows = []
    for index, spacing_mhz in enumerate(SPACINGS_MHZ):
        first = spacing["tt"][index]
        low, high = first["tones"]
        row = [f"{spacing_mhz}", f"{low / 1e9:g} and {high / 1e9:g}", f"{first['period'] * 1e9:g}",
               f"{first['periods']}"]
        for corner in CORNERS:
            entry = spacing[corner][index]
            row.append("failed" if entry["point"].error else number(entry.get("iip3"), signed=True))
        rows.append(row)
    return table(header, rows)


def compression_text(summary):
    if "error" in summary:
        return "failed"
    if summary["p1db"] is None:
        return f"above {summary['top']:+g}"
    return number(summary["p1db"], signed=True)


def p1db_table(compressions, lna):
    header = ["tone (GHz)", "corner", "view", "small-signal gain (dB)", "input P1dB (dBm)",
              "gate swing there (mV)", "note"]
    rows = []
    for tone in P1DB_TONES:
        for corner in CORNERS:
            summary = compressions[(corner, tone)]
            rows.append([f"{tone / 1e9:g}", corner, "model", number(summary.get("small_signal")),
                         compression_text(summary), number(summary.get("swing"), 0), summary.get("error", "")])
    rows.append([f"{LNA_TONE / 1e9:g}", "tt", "transistors", number(lna.get("small_signal")),
                 compression_text(lna), "", lna.get("error", "")])
    return table(header, rows)


def p1db_points_table(model, lna):
    model_gain = dict(zip(model["levels"], model["gains"]))
    header = ["input (dBm)", "model gain (dB)", "transistor gain (dB)", "model less transistors (dB)"]
    rows = []
    for point, gain in lna["rows"]:
        other = model_gain.get(point.level)
        if gain is None:
            rows.append([f"{point.level:g}", number(other), "failed", ""])
            continue
        rows.append([f"{point.level:g}", number(other), number(gain),
                     number(other - gain, signed=True) if other is not None else ""])
    return table(header, rows)


def blocker_table(blockers):
    header = ["blocker (GHz)", "corner", "gain alone (dB)", "blocker for 1 dB desense (dBm)",
              "gate swing there (mV)", "note"]
    rows = []
    for blocker in BLOCKERS:
        for corner in CORNERS:
            summary = blockers[(corner, blocker)]
            if "clean" not in summary:
                rows.append([f"{blocker / 1e9:g}", corner, "failed", "failed", "", summary.get("error", "")])
                continue
            if "error" in summary:
                point = "failed"
            elif summary["point"] is None:
                point = f"above {summary['top']:+g}"
            else:
                point = number(summary["point"], signed=True)
            rows.append([f"{blocker / 1e9:g}", corner, number(summary["clean"]), point,
                         number(summary.get("swing"), 0), summary.get("error", "")])
    return table(header, rows)


def agreement_table(rows):
    header = ["corner"] + list(AGREEMENT_FIGURES) + ["run folder"]
    lines = []
    for row in rows:
        if "error" in row:
            lines.append([row["corner"]] + ["failed"] * len(AGREEMENT_FIGURES) + [relative(row["run"])])
            continue
        lines.append([row["corner"]] + [number(row[name], 3) for name in AGREEMENT_FIGURES]
                     + [relative(row["run"])])
    return table(header, lines)


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def heading(text, mark):
    return [text, mark * len(text), ""]


def write_page(path, results, folder, plots, date, runs):
    lna = results["lna"]
    typical = results["compressions"][("tt", LNA_TONE)]
    lines = heading("Sweeps on the model", "=")
    lines += [
        "The amplifier is swept on the core's model (spice/penrix_model.spice) with the card that the",
        "model bench fits at each corner from its own core_dc and core_ac runs on the extracted",
        "lna_core. The input and output networks are schematic. Each point is a transient of its own.",
        f"It settles for {SETTLE * 1e9:g} ns and then records whole periods of the common frequency of its",
        "tones, with a step of 1 ps or the largest step below it that divides the common period.",
        "Input powers and IIP3 are referred to the available power per tone of the 50 ohm source, and",
        "output powers are those in the 50 ohm load. The IIP3 extractor (penrix/iip3.py) refuses a",
        "record whose IM3 stands less than 20 dB over the spectrum floor or whose tones have not",
        "settled, and every refusal is listed under Failures.",
        "",
        "The model's polynomial holds exactly within 350 mV (vknee) of the gate bias of mn and mp. The",
        "gate swing is the larger of the two, and a note marks a point whose swing exceeds vknee.",
        "",
        "This page and its plots are written by ``make sweeps`` (penrix/sweeps.py with the decks",
        "benches/sweep_model.sp and benches/sweep_lna.sp) and are committed with their generator.",
        "",
    ]

    lines += heading("Two-tone power sweep", "-")
    lines += [
        "The two tones are at 3.9 and 4.1 GHz and at equal power. The fundamental is the lower of the",
        "two output tones and IM3 the higher of the two products. The slope is that of IM3 against the level",
        "below, and the IIP3 is the lower of the two products' intercepts at that level. The tt",
        "columns are also written to build/sweeps/twotone_power.csv.",
        "",
    ]
    lines += power_table(results["power"])
    lines += [f".. image:: plots/{plots['power'].name}", "", ""]

    lines += heading("IIP3 against tone spacing", "-")
    lines += [
        f"Two tones at {SPACING_LEVEL:g} dBm each, placed symmetrically about 4 GHz. The record holds",
        f"whole periods of the tones' common frequency and at least {MODEL_RECORD * 1e9:g} ns.",
        "",
    ]
    lines += spacing_table(results["spacing"])
    lines += [f".. image:: plots/{plots['spacing'].name}", "", ""]

    lines += heading("Input compression", "-")
    lines += [
        "A single tone is swept in power, and the input P1dB is the available power at which the",
        "transducer gain falls 1 dB below its value at -40 dBm, interpolated linearly between",
        "neighbouring points. The transistor sweep runs the extracted lna_core inside penrix_lna at",
        f"tt, with a record of {LNA_RECORD * 1e9:g} ns after the settling.",
        "",
    ]
    lines += p1db_table(results["compressions"], lna)
    lines += comparison(typical, lna)
    lines += p1db_points_table(typical, lna)
    lines += [
        "The servo, whose crossover lies near 1 MHz, does not move within a transient, so the",
        "compression holds for a signal that is short against the servo's time constant.",
        "",
        f".. image:: plots/{plots['p1db'].name}", "", "",
    ]

    lines += heading("Blocker desense", "-")
    lines += [
        f"A {SMALL_LEVEL:g} dBm tone at 4 GHz runs with a blocker at 2.4 or 5.8 GHz, whose power is",
        "swept. The desense point is the blocker power at which the small tone's gain falls 1 dB",
        "below its gain without the blocker, interpolated linearly. The common frequencies are 800",
        "and 200 MHz.",
        "",
    ]
    lines += blocker_table(results["blockers"])
    lines += [f".. image:: plots/{plots['blocker'].name}", "", ""]

    lines += heading("Agreement at ss and sf", "-")
    lines += [
        "The agreement bench fits the model at each corner and compares its two-tone with the",
        "transistor two-tone of the extracted amplifier, both at 3.9 and 4.1 GHz and -30 dBm per tone.",
        "These figures are recorded here and are not held to a limit.",
        "",
    ]
    lines += agreement_table(results["agreement"])
    for row in results["agreement"]:
        if "error" in row:
            lines += [f"The agreement run at {row['corner']} gave no figures ({short(row['error'], folder)}).", ""]

    lines += heading("Failures", "-")
    failures = failure_rows(results["points"], folder)
    if failures:
        lines += table(["sweep", "corner", "point", "reason"], failures)
    else:
        lines += ["No point failed.", ""]

    lines += [
        f"Every figure on this page comes from one run of ``make sweeps`` on {date} {runs}. It made",
        f"{len(results['points'])} ngspice runs under {relative(folder)}, {len(failures)} of which failed, and ran the",
        "agreement bench at ss and sf.",
    ]
    path.write_text("\n".join(lines) + "\n")


def tracking(typical, lna, tolerance=TRACK_DB):
    """Highest transistor level up to which the model's gain stays within `tolerance` of the
    transistors', offset by the small-signal difference, and the model's gate swing there."""
    model_gain = dict(zip(typical["levels"], typical["gains"]))
    pairs = [(level, model_gain[level] - gain) for level, gain in zip(lna["levels"], lna["gains"])
             if level in model_gain]
    if not pairs:
        return None, None
    offset = pairs[0][1]
    reach = None
    for level, difference in pairs:
        if abs(difference - offset) > tolerance:
            break
        reach = level
    return reach, swing_at(typical["rows"], reach)


def comparison(typical, lna):
    if "error" in typical or "error" in lna or typical["p1db"] is None or lna["p1db"] is None:
        return ["The model's P1dB at 4 GHz and tt could not be compared with the transistors', because",
                "one of the two sweeps did not reach its 1 dB point or failed.", ""]
    difference = typical["p1db"] - lna["p1db"]
    reach, reach_swing = tracking(typical, lna)
    lines = [
        f"At 4 GHz and tt the model compresses at {typical['p1db']:+.2f} dBm and the transistors at",
        f"{lna['p1db']:+.2f} dBm, so the model's P1dB lies {abs(difference):.2f} dB"
        f" {'above' if difference > 0 else 'below'} the transistors'. The small-signal gains",
        f"differ by {typical['small_signal'] - lna['small_signal']:+.2f} dB (model less transistors).",
    ]
    if reach is not None and reach_swing is not None:
        lines += [
            f"Beyond that offset the model's gain stays within {TRACK_DB:g} dB of the transistors' up to",
            f"{reach:+g} dBm, where the model's gate swing is {reach_swing:.0f} mV. A compression or desense",
            "figure of the model at a larger gate swing is not borne out by the transistors.",
        ]
    return lines + [""]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m penrix.sweeps")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/sweeps")
    parser.add_argument("--agreement", type=Path, default=ROOT / "build/sweeps/signoff/agreement/spec/agreement")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/sweeps.rst")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(arguments)
    folder = options.folder.resolve()
    check_inputs(folder)
    model = digest(OSDI)

    power = {corner: power_points(corner) for corner in CORNERS}
    spacing = {corner: spacing_points(corner) for corner in CORNERS}
    compression_points = {corner: p1db_points(corner) for corner in CORNERS}
    blocked = {corner: blocker_points(corner) for corner in CORNERS}
    lna = lna_points()
    points = [point for group in (power, spacing, compression_points, blocked) for corner in CORNERS
              for point in group[corner]] + lna
    run_points(points, folder, options.jobs)

    # a rebuild of the model during the run would mix two models in one page
    if digest(OSDI) != model:
        raise SweepError(f"{relative(OSDI)} changed during the sweeps; run them again")

    results = {"points": points}
    results["power"] = {corner: analyse_power(power[corner]) for corner in CORNERS}
    results["spacing"] = {corner: analyse_spacing(spacing[corner]) for corner in CORNERS}
    results["compressions"] = {
        (corner, tone): compression([point for point in compression_points[corner] if point.key == (tone,)])
        for corner in CORNERS for tone in P1DB_TONES
    }
    results["lna"] = compression(lna)
    results["blockers"] = {
        (corner, blocker): desense([point for point in blocked[corner] if point.key == (blocker,)])
        for corner in CORNERS for blocker in BLOCKERS
    }
    results["agreement"] = agreement(options.agreement)
    write_power_csv(results["power"]["tt"], folder / "twotone_power.csv")

    date = datetime.date.today().isoformat()
    runs = run_name()
    label = f"make sweeps {date}"
    plots = {name: options.plots / f"sweep_{name}.png" for name in ("power", "spacing", "p1db", "blocker")}
    plot_power(results["power"], plots["power"], label)
    plot_spacing(results["spacing"], plots["spacing"], label)
    plot_p1db(results["compressions"], results["lna"], plots["p1db"], label)
    plot_blocker(results["blockers"], plots["blocker"], label)
    write_page(options.doc, results, folder, plots, date, runs)

    failures = sum(1 for point in points if point.error)
    failures += sum(1 for row in results["agreement"] if "error" in row)
    print(f"sweeps: {len(points)} points, {failures} failures recorded in {relative(options.doc)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, RecordError, OSError, KeyError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)

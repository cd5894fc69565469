"""Error budget of NF and IIP3 at 4 GHz over the amplifier's three stages."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from penrix.noise_shares import SHARE_NAMES
from penrix.records import RecordError, read_figures

CLOSURE_DB = 0.3
STAGES = ("input network", "core", "output network")

MODEL_NAMES = (
    "n_source",
    "n_input",
    "n_core",
    "n_output",
    "ga_input_db",
    "ga_core_db",
    "gain_input_db",
    "iip3_core_dbm",
    "iip3_model_dbm",
    "iip3_nodrain_dbm",
    "iip3_cubic_dbm",
)
BENCH_NAMES = ("nf_bench_db", "iip3_bench_dbm")

# bench figure, the bench's folder, its log and the name it prints
BENCH_LOGS = {
    "nf_bench_db": ("noise", "run.log", "nf_db"),
    "iip3_bench_dbm": ("twotone", "post.log", "iip3_dbm"),
}

# contributors from the noise bench's post script, with their stage
SHARES_LOG = ("noise", "post.log")
CONTRIBUTORS = {
    "input_coils_share_pct": ("losses of Lin, L1 and Ls", "input network"),
    "mn_rgate_share_pct": ("Mn gate resistance", "core"),
    "mp_rgate_share_pct": ("Mp gate resistance", "core"),
    "mn_channel_share_pct": ("Mn channel", "core"),
    "mp_channel_share_pct": ("Mp channel", "core"),
    "mn_other_share_pct": ("Mn, other sources", "core"),
    "mp_other_share_pct": ("Mp, other sources", "core"),
    "rd_share_pct": ("Rd across Ld", "output network"),
    "output_coils_share_pct": ("losses of Ld and L2", "output network"),
    "bypass_path_share_pct": ("bypass switch, off", "bypass path"),
    "rest_share_pct": ("bias, servo, power-down, decoupling and capacitor losses", "all"),
}

# the post script rounds each share, so their sum may stray from 100 by this much
SHARE_SUM_TOLERANCE_PCT = 0.1

NUMBER = r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)"
LINE = re.compile(rf"\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*", re.IGNORECASE)


def to_linear(db):
    return 10 ** (db / 10)


def to_db(ratio):
    return 10 * math.log10(ratio)


def friis_nf_db(stages):
    """Cascade NF of (gain_db, nf_db) stages; the last stage's gain may be None."""
    factor = 1.0
    gain_before = 1.0
    for index, (gain_db, nf_db) in enumerate(stages):
        factor += (to_linear(nf_db) - 1) / gain_before
        if index < len(stages) - 1:
            if gain_db is None:
                raise ValueError(f"stage {index + 1} needs a gain, since a stage follows it")
            gain_before *= to_linear(gain_db)
    return to_db(factor)


def cascade_iip3_dbm(stages):
    """Input IIP3 of (gain_db, iip3_dbm) stages, where None marks a linear stage.

    An all-linear cascade has no intercept and gives None.
    """
    inverse_mw = 0.0
    gain_before = 1.0
    for index, (gain_db, iip3_dbm) in enumerate(stages):
        if iip3_dbm is not None:
            inverse_mw += gain_before / to_linear(iip3_dbm)
        if index < len(stages) - 1:
            if gain_db is None:
                raise ValueError(f"stage {index + 1} needs a gain, since a stage follows it")
            gain_before *= to_linear(gain_db)
    if inverse_mw == 0:
        return None
    return -to_db(inverse_mw)


@dataclass(frozen=True)
class NoiseRow:
    stage: str
    gain_db: float | None
    nf_db: float
    cascade_nf_db: float
    share_pct: float


@dataclass(frozen=True)
class Iip3Budget:
    gain_input_db: float
    core_gate_dbm: float
    core_source_dbm: float
    second_order_db: float
    output_share_db: float
    total_dbm: float


@dataclass(frozen=True)
class Closure:
    quantity: str
    budget: float
    bench: float

    @property
    def difference(self):
        return self.budget - self.bench

    @property
    def closed(self):
        return abs(self.difference) <= CLOSURE_DB


def parse_number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not a finite number")
    return value


def read_budget(path):
    """Read a budget.txt record into a dict. The bench figures may be absent."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not a text record") from error

    known = MODEL_NAMES + BENCH_NAMES
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        match = LINE.fullmatch(line)
        if not match:
            raise RecordError(f"{where}: unparsed line {line!r}")
        name = match.group(1)
        if name not in known:
            raise RecordError(f"{where}: unknown name {name}")
        if name in values:
            raise RecordError(f"{where}: {name} is given twice")
        values[name] = parse_number(match.group(2), where)

    missing = [name for name in MODEL_NAMES if name not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")

    # negative densities mean the grouping went wrong
    if values["n_source"] <= 0:
        raise RecordError(f"{path}: n_source must be positive")
    for name in ("n_input", "n_core", "n_output"):
        if values[name] < 0:
            raise RecordError(f"{path}: {name} is negative")
    return values


def read_log_figure(path, name):
    """The one `name = number` line of a bench log."""
    return read_figures(path, [name])[name]


def read_shares(path):
    """The contributor shares of a noise bench's post log, in percent."""
    shares = read_figures(path, list(SHARE_NAMES))
    negative = [name for name, value in shares.items() if value < 0]
    if negative:
        raise RecordError(f"{path}: {', '.join(negative)} below zero")
    total = sum(shares.values())
    if abs(total - 100) > SHARE_SUM_TOLERANCE_PCT:
        raise RecordError(f"{path}: the shares add up to {total:.3f}%, not 100%")
    return shares


def noise_budget(record):
    n_source = record["n_source"]
    ga_input = to_linear(record["ga_input_db"])
    ga_core = to_linear(record["ga_core_db"])

    # noise factors of each stage in place, from the densities at rfout
    factors = [
        1 + record["n_input"] / n_source,
        1 + ga_input * record["n_core"] / n_source,
        1 + ga_input * ga_core * record["n_output"] / n_source,
    ]
    gains = [record["ga_input_db"], record["ga_core_db"], None]
    stages = [(gain, to_db(factor)) for gain, factor in zip(gains, factors)]

    excess = to_linear(friis_nf_db(stages)) - 1
    if excess <= 0:
        raise RecordError("the record holds no excess noise")

    rows = []
    gain_before = 1.0
    for index, (name, (gain_db, nf_db)) in enumerate(zip(STAGES, stages)):
        share = (factors[index] - 1) / gain_before / excess
        rows.append(NoiseRow(name, gain_db, nf_db, friis_nf_db(stages[: index + 1]), 100 * share))
        if gain_db is not None:
            gain_before *= to_linear(gain_db)
    return rows


def iip3_budget(record):
    stages = [
        (record["gain_input_db"], None),
        (record["ga_core_db"], record["iip3_core_dbm"]),
        (None, None),
    ]
    core_source = cascade_iip3_dbm(stages)

    # the second-order products of the pair mix back into IM3 through ls and
    # the drain, which the gate-referred cubic leaves out; their share is what
    # the model's g2 terms move its two-tone by, with the drain terms at zero
    second_order = record["iip3_nodrain_dbm"] - record["iip3_cubic_dbm"]

    # the output match is linear, but its load sets the drain swing, so its
    # share is what the model's drain terms move the model's own two-tone by
    output_share = record["iip3_model_dbm"] - record["iip3_nodrain_dbm"]
    return Iip3Budget(
        record["gain_input_db"],
        record["iip3_core_dbm"],
        core_source,
        second_order,
        output_share,
        core_source + second_order + output_share,
    )


def closures(record):
    nf = noise_budget(record)[-1].cascade_nf_db
    iip3 = iip3_budget(record).total_dbm
    return Closure("NF", nf, record["nf_bench_db"]), Closure("IIP3", iip3, record["iip3_bench_dbm"])


def fill_bench(record, path, corner, given, run):
    """Add the bench figures, naming where each came from.

    A figure given on the command line wins over the record, and the run
    folder's logs are read only for a figure that neither holds.
    """
    record = dict(record)
    sources = {}
    for name in BENCH_NAMES:
        if given.get(name) is not None:
            value = given[name]
            if not math.isfinite(value):
                raise RecordError(f"{corner}: {name} on the command line is not finite")
            record[name] = value
            sources[name] = "the command line"
        elif name in record:
            sources[name] = str(path)
        elif run is not None:
            bench, log, printed = BENCH_LOGS[name]
            log_path = Path(run) / bench / corner / log
            record[name] = read_log_figure(log_path, printed)
            sources[name] = str(log_path)
        else:
            raise RecordError(f"{corner}: {name} is in neither {path}, the command line nor a run folder")
    return record, sources


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for column, cell in enumerate(row):
            mark = "*" if column == 0 else " "
            lines.append(f"   {mark} - {cell}".rstrip())
    return lines


def closure_line(corner, closure, source):
    unit, form = ("dB", ".2f") if closure.quantity == "NF" else ("dBm", "+.2f")
    verdict = "closes" if closure.closed else f"misses the {CLOSURE_DB:g} dB closure"
    return (
        f"{corner}: {closure.quantity} {verdict}, {closure.budget:{form}} {unit} from the stages"
        f" against {closure.bench:{form}} {unit} from {source}, a difference of"
        f" {closure.difference:+.2f} dB"
    )


def corner_section(corner, record, sources, shares, shares_source):
    lines = [corner, "-" * len(corner), ""]

    rows = []
    for row in noise_budget(record):
        gain = "" if row.gain_db is None else f"{row.gain_db:.2f}"
        rows.append([row.stage, gain, f"{row.nf_db:.2f}", f"{row.cascade_nf_db:.2f}", f"{row.share_pct:.1f}"])
    header = ["stage", "available gain (dB)", "NF (dB)", "cascade NF (dB)", "share of excess noise (%)"]
    lines += list_table(header, rows) + [""]

    rows = [[label, stage, f"{shares[name]:.2f}"] for name, (label, stage) in CONTRIBUTORS.items()]
    lines += list_table(["contributor", "stage", "share of excess noise (%)"], rows) + [""]

    iip3 = iip3_budget(record)
    rows = [
        ["input network step-up (gain_input_db)", f"{iip3.gain_input_db:.2f} dB"],
        ["core cubic at its gate, the model with g2 and drain terms at zero (iip3_core_dbm)", f"{iip3.core_gate_dbm:+.2f} dBm"],
        ["core referred to the source", f"{iip3.core_source_dbm:+.2f} dBm"],
        ["second-order products of the pair, g2 terms of the model", f"{iip3.second_order_db:+.2f} dB"],
        ["output match, drain terms of the model", f"{iip3.output_share_db:+.2f} dB"],
        ["sum", f"{iip3.total_dbm:+.2f} dBm"],
    ]
    lines += list_table(["part", "IIP3"], rows) + [""]

    nf, intercept = closures(record)
    model_gap = iip3.total_dbm - record["iip3_model_dbm"]
    lines += [
        f"- {corner}: contributor shares from {shares_source}",
        f"- {closure_line(corner, nf, sources['nf_bench_db'])}",
        f"- {closure_line(corner, intercept, sources['iip3_bench_dbm'])}",
        f"- {corner}: the sum less the model's own two-tone ({record['iip3_model_dbm']:+.2f} dBm)"
        f" is {model_gap:+.2f} dB",
        "",
    ]
    return lines


def page(corners, paths, core_view):
    title = "Error budget at 4 GHz"
    lines = [
        title,
        "=" * len(title),
        "",
        f"Generated by penrix/budget.py from {' and '.join(str(path) for path in paths)}.",
        "",
        "The model amplifier's output noise at 4 GHz is grouped by the stage whose"
        " sources made it and combined with Friis' formula over available gains (the"
        " last stage's gain does not enter it).",
        "IIP3, referred to the available source power per tone, is the core's cubic"
        " intercept at its gate referred back through the input network's step-up, plus"
        " the shifts that the pair's second-order terms and the drain terms (set by the"
        " output match's load) bring to the model's two-tone.",
        f"Both sums come from the Verilog-A model, and each must close within {CLOSURE_DB:g} dB"
        f" on the transistor bench of the same corner on the {core_view} core.",
        "The contributor tables come from the noise bench's .noise on the transistors of the"
        f" {core_view} amplifier at the same corner, not from the model. They give each source's"
        " share of the amplifier's own output noise at 4 GHz, which is its excess noise because"
        " the bench's source resistor is silent. The gate resistance and the channel of Mn and"
        " Mp are given apart, and their other sources (induced gate, substrate, junction, gate"
        " current and flicker noise) together.",
        "",
    ]
    for corner, record, sources, shares, shares_source in corners:
        lines += corner_section(corner, record, sources, shares, shares_source)
    return "\n".join(lines).rstrip("\n") + "\n"


def corner_name(text):
    if not re.fullmatch(r"[A-Za-z0-9_]+", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a corner name")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m penrix.budget")
    parser.add_argument("record_tt", type=Path)
    parser.add_argument("record_worst", type=Path)
    parser.add_argument("--worst-corner", required=True, type=corner_name)
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--run", type=Path, help="sign-off spec folder whose bench logs give the noise shares and any missing figures")
    parser.add_argument("--core-view", choices=("extracted", "schematic"), default="extracted")
    for corner in ("tt", "worst"):
        parser.add_argument(f"--nf-bench-{corner}", type=float)
        parser.add_argument(f"--iip3-bench-{corner}", type=float)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    given = {
        "tt": {"nf_bench_db": args.nf_bench_tt, "iip3_bench_dbm": args.iip3_bench_tt},
        "worst": {"nf_bench_db": args.nf_bench_worst, "iip3_bench_dbm": args.iip3_bench_worst},
    }
    inputs = [("tt", args.record_tt, given["tt"]), (args.worst_corner, args.record_worst, given["worst"])]

    try:
        if args.run is None:
            raise RecordError("the noise shares need --run, the sign-off spec folder")
        corners = []
        for corner, path, figures in inputs:
            record, sources = fill_bench(read_budget(path), path, corner, figures, args.run)
            shares_path = args.run.joinpath(SHARES_LOG[0], corner, SHARES_LOG[1])
            corners.append((corner, record, sources, read_shares(shares_path), shares_path))
        text = page(corners, [args.record_tt, args.record_worst], args.core_view)
    except RecordError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)

    status = 0
    for corner, record, sources, _, _ in corners:
        for closure in closures(record):
            name = "nf_bench_db" if closure.quantity == "NF" else "iip3_bench_dbm"
            print(closure_line(corner, closure, sources[name]))
            if not closure.closed:
                status = 1
        gap = iip3_budget(record).total_dbm - record["iip3_model_dbm"]
        print(f"{corner}: IIP3 sum less the model's own two-tone, {gap:+.2f} dB")
    return status


if __name__ == "__main__":
    sys.exit(main())

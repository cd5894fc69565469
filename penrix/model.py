"""The model bench: core_dc and core_ac on this corner's core, the fit, and the
two-tone transient of the amplifier on the fitted model."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from penrix import model_fit
from penrix.iip3 import extract, im3_slope
from penrix.records import RecordError
from penrix.twotone import read_levels

ROOT = Path(__file__).resolve().parent.parent
MODEL_NAME = "lna_core_fit"

# ngspice falls back to a transient operating point without failing, so its
# notes are searched for that as well as for errors
FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|transient op started|gmin stepping failed|source stepping failed"
    r"|timestep too small|simulation interrupted|no such vector|operating point off",
    re.I | re.M,
)

NONLINEAR = ("g2", "g3", "gd2", "gd3", "x11", "x21", "x12")
DRAIN = ("gd2", "gd3", "x11", "x21", "x12")


class BenchError(Exception):
    """A simulation of the bench failed or left its operating point."""


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; the bench runs under signoff") from None


def compose(folder, name, deck, setting, includes=()):
    """Write a deck of the project's bench with this run's models and cells in front."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include spice/")]
    local = [line for line in lines[1:] if line.lower().startswith(".include spice/")]
    text = [lines[0], f".include {setting['header']}", f".include {setting['netlist']}"]
    text += [f".include {ROOT / line.split()[1]}" for line in local]
    text += [f".include {path}" for path in includes]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text + body) + "\n")
    return path


def simulate(folder, deck):
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(log)
    if failure:
        raise BenchError(f"{deck.name}: {failure.group(0).strip()}")
    return log


def figures(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*) = (\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def model_card(parameters, zeroed=()):
    values = dict(parameters)
    for key in list(values):
        if key.rsplit("_", 1)[0] in zeroed:
            values[key] = 0.0
    fields = [f"+ {key}={value:.10g}" for key, value in sorted(values.items()) if key in CARD_KEYS]
    return f".model {MODEL_NAME} lna_core_model\n" + "\n".join(fields) + "\n"


CARD_KEYS = {
    "i0", "vgs0_n", "vds0_n", "vsb0_n", "vsg0_p", "vsd0_p", "vfeed_n", "vfeed_p",
    "rg_n", "cgs_n", "cgd_n", "cds_n", "tau_n", "gmb_n", "taub_n",
    "rg_p", "cgs_p", "cgd_p", "cds_p", "tau_p",
    "gfeed_n", "cfeed_n", "gfeed_p", "cfeed_p", "cgp", "cgg", "cgo", "cout", "csn", "cdd", "rdd", "cdd2", "rdd2", "gdd", "csub", "rsub",
    "sid_n", "sid_p", "sfeed_n", "sfeed_p",
} | {f"{term}_{side}" for term in model_fit.TAYLOR_TERMS for side in ("n", "p")}


def fit_core(setting):
    """Run core_dc and core_ac on this run's core and fit the model's parameters."""
    folder = setting["folder"]
    simulate(folder, compose(folder, "core_dc", "benches/core_dc.sp", setting))
    simulate(folder, compose(folder, "core_ac", "benches/core_ac.sp", setting))
    parameters, rms = model_fit.fit(folder, folder, setting["vdd"], setting["temp"])
    return parameters, rms


def write_card(folder, name, parameters, zeroed=()):
    path = folder / name
    path.write_text(model_card(parameters, zeroed))
    return path


def two_tone_records(setting, name, deck="benches/model_twotone.sp", includes=()):
    """Run a two-tone deck in its own folder; returns its log figures, tones and records by level."""
    folder = setting["folder"] / name
    folder.mkdir(exist_ok=True)
    log = simulate(folder, compose(folder, Path(deck).stem, deck, setting, includes))
    (f1, f2), periods, records = read_levels(folder)
    return figures(log), (f1, f2, periods), dict(records)


def two_tone(setting, name, deck="benches/model_twotone.sp", includes=()):
    """Two-tone of the amplifier; returns both levels' results (upper first), slope, log figures,
    tones and records."""
    values, (f1, f2, periods), records = two_tone_records(setting, name, deck, includes)
    results = sorted((extract(path, f1, f2, pin, periods) for pin, path in records.items()),
                     key=lambda result: result.pin_dbm, reverse=True)
    return results, im3_slope(*results), values, (f1, f2, periods), records


def noise_groups(log):
    """Output noise in V^2/Hz of the input network, the core and the output network."""
    lines = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(onoise_\S+) = (\S+)\s*$", line)
        if match and match.group(1) != "onoise_spectrum":
            lines[match.group(1)] = float(match.group(2))
    # a source's parts repeat its name with a suffix, so only whole sources count
    whole = {name: value for name, value in lines.items()
             if not any(name.startswith(other + "_") for other in lines if other != name)}
    groups = {"n_input": 0.0, "n_core": 0.0, "n_output": 0.0}
    for name, value in whole.items():
        if ".xamp.xin." in name and ".xls." not in name:
            groups["n_input"] += value ** 2
        elif ".xamp.xout." in name:
            groups["n_output"] += value ** 2
        else:
            groups["n_core"] += value ** 2
    return groups


def gate_intercept_dbm(parameters, beta):
    """Intercept of the pair's cubic alone, as the available power of a 50 ohm
    source whose emf equals mn's gate-source amplitude.

    A hand figure that leaves out the feedback through ls, printed beside the
    model's own cubic run.
    """
    g1 = parameters["g1_n"] + parameters["g1_p"] * beta
    g3 = parameters["g3_n"] + parameters["g3_p"] * abs(beta) ** 2 * beta
    amplitude_squared = 4 / 3 * abs(g1 / g3)
    return 10 * math.log10(amplitude_squared / (8 * 50) / 1e-3)


def budget_record(setting, parameters, model_iip3):
    """Parts of the error budget at this corner, written to budget.txt."""
    folder = setting["folder"]
    nodrain = write_card(folder, "model_params_nodrain.spice", parameters, DRAIN)
    cubic = write_card(folder, "model_params_cubic.spice", parameters, DRAIN + ("g2",))
    (nodrain_upper, _), *_ = two_tone(setting, "nodrain", includes=[nodrain])
    (cubic_upper, _), *_ = two_tone(setting, "cubic", includes=[cubic])

    budget_folder = folder / "budget"
    budget_folder.mkdir(exist_ok=True)
    card = folder / "model_params.spice"
    log = simulate(budget_folder, compose(budget_folder, "model_budget", "benches/model_budget.sp",
                                          setting, [card]))
    values = figures(log)
    groups = noise_groups(log)
    total = sum(groups.values())
    if abs(total / values["n_total"] - 1) > 1e-3:
        raise BenchError(f"noise groups add to {total:.4g} V^2/Hz against {values['n_total']:.4g}")

    beta = complex(values["beta_re"], values["beta_im"])
    record = {
        "n_source": values["n_source"],
        **groups,
        "ga_input_db": values["ga_input_db"],
        "ga_core_db": values["ga_core_db"],
        "gain_input_db": 20 * math.log10(values["x_4ghz"]),
        "iip3_core_dbm": cubic_upper.iip3_dbm + 20 * math.log10(values["x_4ghz"]),
        "iip3_model_dbm": model_iip3,
        "iip3_nodrain_dbm": nodrain_upper.iip3_dbm,
        "iip3_cubic_dbm": cubic_upper.iip3_dbm,
    }
    (folder / "budget.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in record.items()))
    record["gate_cubic_dbm"] = gate_intercept_dbm(parameters, beta)
    return record


def main():
    setting = environment()
    folder = setting["folder"]
    parameters, rms = fit_core(setting)
    card = write_card(folder, "model_params.spice", parameters)
    results, slope, values, *_ = two_tone(setting, "model", includes=[card])
    upper, lower = results

    print(f"iip3_dbm = {upper.iip3_dbm:.3f}")
    print(f"iip3_m36_dbm = {lower.iip3_dbm:.3f}")
    print(f"im3_slope = {slope.worst:.3f}")
    print(f"x_4ghz = {values['x_4ghz']:.4f}")
    print(f"gain_4ghz_db = {values['gain_4ghz_db']:.3f}")
    print(f"drain_peak_m30_mv = {values['drain_peak_m30_mv']:.2f}")
    print(f"fit_error_pct = {100 * rms:.3f}")
    for side in ("n", "p"):
        for term in ("g1", "g2", "g3"):
            print(f"{term}_{side} = {parameters[f'{term}_{side}']:.5g}")

    # the budget's parts at each corner; mismatch samples leave them out
    if not os.environ.get("SIGNOFF_SEED"):
        record = budget_record(setting, parameters, upper.iip3_dbm)
        nf = 10 * math.log10(1 + (record["n_input"] + record["n_core"] + record["n_output"])
                             / record["n_source"])
        print(f"nf_model_db = {nf:.3f}")
        print(f"iip3_nodrain_dbm = {record['iip3_nodrain_dbm']:.3f}")
        print(f"iip3_cubic_dbm = {record['iip3_cubic_dbm']:.3f}")
        print(f"gate_cubic_dbm = {record['gate_cubic_dbm']:.3f}")
    return 0


def run_command(command, name):
    """Exit with the command's status, or 1 with one line when a simulation or record failed."""
    try:
        sys.exit(command())
    except (BenchError, RecordError, OSError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main, "model")

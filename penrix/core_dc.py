"""Per-device transconductance coefficients from the core_dc sweeps.

Each device's current is fitted as a polynomial in its own gate and drain
voltages about the closed-loop operating point. The Taylor coefficients
follow i = g1 v + g2 v^2 + g3 v^3 + gds vd + ..., with v the device's own
vgs (nmos) or vsg (pmos), so a well-cancelled pair has g2n close to g2p.
"""

import math
import os
import sys

import numpy as np

from penrix.records import read_columns, RecordError

GATE_ORDER = 5
DRAIN_ORDER = 3
HELD_TOLERANCE = 0.005


def fit_device(gate, drain, current, gate0, drain0, pmos=False, full=False):
    """Return Taylor coefficients of one device about (gate0, drain0).

    With full, every term (gate order, drain order) of the fit is returned.
    """
    gate = np.asarray(gate, float)
    drain = np.asarray(drain, float)
    current = np.asarray(current, float)
    if gate.size < 3 * (GATE_ORDER + 1):
        raise RecordError("sweep too short for the fit")
    sign = -1.0 if pmos else 1.0
    u = sign * (gate - gate0)
    w = sign * (drain - drain0)
    terms = [(p, q) for p in range(GATE_ORDER + 1) for q in range(DRAIN_ORDER + 1)
             if p + q <= GATE_ORDER]
    if len(np.unique(np.round(w, 9))) < DRAIN_ORDER + 1:
        raise RecordError("drain sweep has too few points")
    if len(np.unique(np.round(u, 9))) < GATE_ORDER + 1:
        raise RecordError("gate sweep has too few distinct values")
    matrix = np.column_stack([u ** p * w ** q for p, q in terms])
    coeffs, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    table = dict(zip(terms, coeffs))
    if full:
        return table
    return {
        "g1": table[(1, 0)],
        "g2": table[(2, 0)],
        "g3": table[(3, 0)],
        "gds": table[(0, 1)],
        "g1d": table[(1, 1)],
    }


def net_g2(mn, mp, alpha_n, alpha_p):
    """Second-order current into the load for a common gate signal.

    The load current is i_p - i_n, with vgs,n = alpha_n v and vsg,p = -alpha_p v.
    """
    return mp["g2"] * alpha_p ** 2 - mn["g2"] * alpha_n ** 2


def _read_pairs(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields:
                    continue
                if len(fields) < 2:
                    raise RecordError(f"{path}: unreadable line {line!r}")
                values[fields[0]] = [float(x) for x in fields[1:]]
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    return values


def held_current(folder):
    """Mp's current in the closed loop and with every node held, in amperes."""
    currents = _read_pairs(os.path.join(folder, "currents.txt"))
    if "mp" not in currents or len(currents["mp"]) != 2:
        raise RecordError("currents.txt has no mp line with two currents")
    closed, held = currents["mp"]
    if not closed > 0:
        raise RecordError(f"mp carries no current in the closed loop ({closed!r} A)")
    error = held / closed - 1
    if abs(error) > HELD_TOLERANCE:
        raise RecordError(
            f"held sweep carries {1e3 * held:.4g} mA in mp against {1e3 * closed:.4g} mA"
            f" in the closed loop ({100 * error:+.3g}%), so it sees other devices"
        )
    return closed, held, error


def main(folder):
    closed, held, error = held_current(folder)
    centres = _read_pairs(os.path.join(folder, "centres.txt"))
    alphas = _read_pairs(os.path.join(folder, "alphas.txt"))
    for key in ("mn", "mp"):
        if key not in centres:
            raise RecordError(f"centres.txt has no {key} line")
    for key in ("alpha_n", "alpha_p"):
        if key not in alphas:
            raise RecordError(f"alphas.txt has no {key} line")
    result = {}
    for key, pmos in (("mn", False), ("mp", True)):
        columns = read_columns(os.path.join(folder, f"{key}_sweep.txt"), 4)
        gate0, drain0 = centres[key][0], centres[key][1]
        result[key] = fit_device(columns[1], columns[2], columns[3], gate0, drain0, pmos)
    alpha_n = alphas["alpha_n"][0]
    alpha_p = alphas["alpha_p"][0]
    net = net_g2(result["mn"], result["mp"], alpha_n, alpha_p)
    for key in ("mn", "mp"):
        coeff = result[key]
        print(f"{key}_g1_ms = {1e3 * coeff['g1']:.4g}")
        print(f"{key}_g2_ms_per_v = {1e3 * coeff['g2']:.4g}")
        print(f"{key}_g3_ms_per_v2 = {1e3 * coeff['g3']:.4g}")
        print(f"{key}_gds_ms = {1e3 * coeff['gds']:.4g}")
    print(f"net_g2_diff_ms_per_v = {1e3 * net:.4g}")
    print(f"mp_closed_ma = {1e3 * closed:.5g}")
    print(f"mp_held_ma = {1e3 * held:.5g}")
    print(f"mp_held_error_pct = {100 * error:.3g}")
    single = abs(result["mn"]["g2"]) * alpha_n ** 2
    if single > 0 and net != 0:
        print(f"g2_cancellation_db = {20 * math.log10(abs(net) / single):.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except RecordError as error:
        print(f"core_dc: {error}", file=sys.stderr)
        sys.exit(1)

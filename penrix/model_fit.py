"""Parameters of the core's Verilog-A model from the core_dc and core_ac records.

The linear part is the small-signal circuit that model/lna_core.va holds:
for each device a gate resistance in front of Cgs and Cgd, a transconductance
with a delay, and Cds, with mn's body effect and its delay; a resistive feed and a
capacitance at each gate; the drain, source and supply shunts; the drain's
loss to the substrate as a series RC; and the supply's decoupling as two
series RC branches.
Its values are fitted to the five-port admittance of the held core at gn, sn,
gp, out and vdd, after the admittance of Cp and Cc is taken out.
"""

import math
import re
from pathlib import Path

import numpy as np

from penrix.core_dc import fit_device, held_current, _read_pairs
from penrix.records import RecordError, read_columns

BOLTZMANN = 1.380649e-23
PORTS = ("gn", "sn", "gp", "out", "vdd")
HOLDS = ("vgn_hold", "vsn_hold", "vgp_hold", "vout_hold", "vsupply")
GN, SN, GP, OUT, VDD, GIN, GIP = range(7)

# name, start, whether fitted on a log scale
LINEAR_PARAMETERS = (
    ("rg_n", 5.0, True),
    ("cgs_n", 60e-15, True),
    ("cgd_n", 20e-15, True),
    ("tau_n", 0.0, False),
    ("gmb_n", 3e-3, True),
    ("taub_n", 0.0, False),
    ("rg_p", 5.0, True),
    ("cgs_p", 150e-15, True),
    ("cgd_p", 50e-15, True),
    ("tau_p", 0.0, False),
    ("gfeed_n", 1e-4, True),
    ("cfeed_n", 10e-15, True),
    ("gfeed_p", 1e-4, True),
    ("cfeed_p", 10e-15, True),
    ("cgp", 10e-15, True),
    ("cgg", 0.0, False),
    ("cgo", 2e-15, True),
    ("cds_n", 10e-15, True),
    ("cds_p", 10e-15, True),
    ("cout", 10e-15, True),
    ("csn", 10e-15, True),
    ("cdd", 10e-12, True),
    ("rdd", 1.0, True),
    ("cdd2", 30e-12, True),
    ("rdd2", 0.3, True),
    ("gdd", 1e-3, True),
    ("csub", 50e-15, True),
    ("rsub", 300.0, True),
)
TIME_SCALE = 1e-12
CAP_SCALE = 1e-15


def _branch(matrix, a, b, admittance):
    matrix[a, a] += admittance
    if b is not None:
        matrix[b, b] += admittance
        matrix[a, b] -= admittance
        matrix[b, a] -= admittance


def _source(matrix, start, end, plus, minus, gain):
    """A current gain*(v(plus) - v(minus)) that flows from start to end."""
    matrix[start, plus] += gain
    matrix[start, minus] -= gain
    matrix[end, plus] -= gain
    matrix[end, minus] += gain


def admittance(values, dc, omega):
    """Five-port admittance of the model at gn, sn, gp, out and vdd."""
    v = values
    s = 1j * omega
    full = np.zeros((7, 7), complex)
    _branch(full, GN, GIN, 1 / v["rg_n"])
    _branch(full, GIN, SN, s * v["cgs_n"])
    _branch(full, GIN, OUT, s * v["cgd_n"])
    _source(full, OUT, SN, GIN, SN, dc["g1_n"] * (1 - s * v["tau_n"]))
    _source(full, OUT, SN, OUT, SN, dc["gd1_n"])
    # body effect, because mn's bulk is vss and its source is sn
    body = v["gmb_n"] * (1 - s * v["taub_n"])
    full[OUT, SN] -= body
    full[SN, SN] += body
    _branch(full, GP, GIP, 1 / v["rg_p"])
    _branch(full, GIP, VDD, s * v["cgs_p"])
    _branch(full, GIP, OUT, s * v["cgd_p"])
    _source(full, VDD, OUT, VDD, GIP, dc["g1_p"] * (1 - s * v["tau_p"]))
    _source(full, VDD, OUT, VDD, OUT, dc["gd1_p"])
    _branch(full, GN, None, v["gfeed_n"] + s * v["cfeed_n"])
    _branch(full, GP, VDD, v["gfeed_p"] + s * v["cfeed_p"])
    _branch(full, GP, None, s * v["cgp"])
    _branch(full, GN, GP, s * v["cgg"])
    # wiring from the gate feed to the drain, outside mn's gate resistance
    _branch(full, GN, OUT, s * v["cgo"])
    _branch(full, OUT, SN, s * v["cds_n"])
    _branch(full, OUT, VDD, s * v["cds_p"])
    _branch(full, OUT, None, s * v["cout"])
    _branch(full, SN, None, s * v["csn"])
    _branch(full, VDD, None, v["gdd"] + 1 / (v["rdd"] + 1 / (s * v["cdd"]))
            + 1 / (v["rdd2"] + 1 / (s * v["cdd2"])))
    _branch(full, OUT, None, 1 / (v["rsub"] + 1 / (s * v["csub"])))
    outer, inner = slice(0, 5), slice(5, 7)
    return full[outer, outer] - full[outer, inner] @ np.linalg.solve(full[inner, inner], full[inner, outer])


def read_admittance(folder):
    """Measured admittance of the held core, Cp and Cc taken out, by frequency."""
    folder = Path(folder)
    columns = []
    frequency = None
    for hold in HOLDS:
        table = read_columns(folder / f"y_{hold}.txt", 11)
        if frequency is None:
            frequency = table[0]
        elif table[0].shape != frequency.shape or np.any(table[0] != frequency):
            raise RecordError(f"y_{hold}.txt has other frequencies than y_{HOLDS[0]}.txt")
        columns.append(table[1::2] + 1j * table[2::2])
    if len(frequency) < 3:
        raise RecordError("the admittance records hold fewer than three frequencies")
    # measured[f, row, column]: current into row per volt at column
    measured = np.stack(columns, axis=-1).transpose(1, 0, 2)

    caps = read_columns(folder / "y_caps.txt", 5)
    if caps[0].shape != frequency.shape or np.any(caps[0] != frequency):
        raise RecordError("y_caps.txt has other frequencies than the admittance records")
    y_cc = caps[1] + 1j * caps[2]
    y_cp = caps[3] + 1j * caps[4]
    core = measured.copy()
    for a, b, y in ((GN, GP, y_cc), (GN, SN, y_cp)):
        core[:, a, a] -= y
        core[:, b, b] -= y
        core[:, a, b] += y
        core[:, b, a] += y
    return frequency, core


def _pack(values):
    vector = []
    for name, _, logarithmic in LINEAR_PARAMETERS:
        value = values[name]
        if logarithmic:
            vector.append(math.log(value))
        elif name.startswith("tau"):
            vector.append(value / TIME_SCALE)
        else:
            vector.append(value / CAP_SCALE)
    return np.array(vector)


def _unpack(vector):
    values = {}
    for (name, _, logarithmic), x in zip(LINEAR_PARAMETERS, vector):
        if logarithmic:
            values[name] = math.exp(x)
        elif name.startswith("tau"):
            values[name] = x * TIME_SCALE
        else:
            values[name] = x * CAP_SCALE
    return values


def _residual(vector, dc, omegas, measured, scale):
    values = _unpack(vector)
    parts = []
    for omega, target in zip(omegas, measured):
        error = (admittance(values, dc, omega) - target) / scale
        parts.append(error.real.ravel())
        parts.append(error.imag.ravel())
    return np.concatenate(parts)


def _first_guess(dc, omegas, measured):
    middle = len(omegas) // 2
    omega = omegas[middle]
    y = measured[middle]

    def across(a, b):
        return max(-y[a, b].imag / omega, 1e-15)

    values = {name: start for name, start, _ in LINEAR_PARAMETERS}
    values["cgd_n"] = across(GN, OUT)
    values["cgs_n"] = across(GN, SN)
    values["cgd_p"] = across(GP, OUT)
    values["cgs_p"] = max(across(GP, VDD) - values["cfeed_p"], 1e-15)
    values["cdd"] = max(y[VDD].sum().imag / omega, 1e-13)
    return values


def fit_linear(dc, frequency, measured, iterations=200):
    """Levenberg-Marquardt fit of the linear parameters; returns values and rms error."""
    omegas = 2 * np.pi * np.asarray(frequency)
    diagonal = np.abs(np.diagonal(measured, axis1=1, axis2=2)).mean(axis=0)
    scale = np.sqrt(np.outer(diagonal, diagonal))
    vector = _pack(_first_guess(dc, omegas, measured))
    residual = _residual(vector, dc, omegas, measured, scale)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((residual.size, vector.size))
        for k in range(vector.size):
            step = 1e-6 * max(1.0, abs(vector[k]))
            shifted = vector.copy()
            shifted[k] += step
            jacobian[:, k] = (_residual(shifted, dc, omegas, measured, scale) - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e12:
            trial = vector - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            # a long step can leave the range of exp or make the core matrix
            # singular; such a trial counts as worse and the damping grows
            try:
                trial_residual = _residual(trial, dc, omegas, measured, scale)
                trial_cost = trial_residual @ trial_residual
            except (OverflowError, np.linalg.LinAlgError, ZeroDivisionError):
                trial_cost = math.inf
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                vector, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
        if not improved:
            break
    rms = math.sqrt(cost / residual.size)
    return _unpack(vector), rms


def device_coefficients(folder):
    """Third-order Taylor coefficients of mn and mp from the core_dc records."""
    folder = Path(folder)
    closed, _, _ = held_current(folder)
    centres = _read_pairs(folder / "centres.txt")
    coefficients = {"i0": closed}
    for key, pmos in (("mn", False), ("mp", True)):
        if key not in centres or len(centres[key]) != 2:
            raise RecordError(f"centres.txt has no {key} line with gate and drain")
        columns = read_columns(folder / f"{key}_sweep.txt", 4)
        gate0, drain0 = centres[key]
        table = fit_device(columns[1], columns[2], columns[3], gate0, drain0, pmos, full=True)
        suffix = "_n" if key == "mn" else "_p"
        for name, term in TAYLOR_TERMS.items():
            coefficients[name + suffix] = table[term]
    return coefficients


TAYLOR_TERMS = {
    "g1": (1, 0), "g2": (2, 0), "g3": (3, 0),
    "gd1": (0, 1), "gd2": (0, 2), "gd3": (0, 3),
    "x11": (1, 1), "x21": (2, 1), "x12": (1, 2),
}


NOISE_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


def read_noise(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise RecordError(f"{path} is missing") from error
    for line in lines:
        match = NOISE_LINE.match(line.strip())
        if match and match.group(1).startswith(("onoise", "inoise")):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{path}: {line!r}") from error
    if "onoise_spectrum" not in values:
        raise RecordError(f"{path} holds no onoise_spectrum")
    return values


def _device_total(values, device):
    # a device's own line is the root sum of its parts, so only whole-device lines are added
    keys = [key for key in values if re.fullmatch(rf"onoise_n\.xcore\.{device}\.nsg13_lv_[np]mos", key)]
    if len(keys) != 1:
        raise RecordError(f"noise record names {len(keys)} lines for {device}")
    return values[keys[0]] ** 2


def _whole_devices(values):
    parts = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell)$")
    return {key: value for key, value in values.items()
            if key.startswith("onoise_") and key != "onoise_spectrum" and not parts.search(key)}


def fit_noise(folder, values, dc, temperature_c, frequency=4e9):
    """Drain, gate-resistance and feed noise currents in A^2/Hz at 4 GHz."""
    folder = Path(folder)
    omega = 2 * math.pi * frequency
    y = admittance(values, dc, omega)
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    noise = {}

    # drain: each device's output noise with out open, less what its gate
    # resistance gives through the model's own rg
    out = read_noise(folder / "noise_out.txt")
    for device, suffix in (("xrf_nmos_out", "_n"), ("xrf_pmos_out", "_p")):
        total = _device_total(out, device) * abs(y[OUT, OUT]) ** 2
        rg = values["rg" + suffix]
        gate = 1 + 1j * omega * rg * (values["cgs" + suffix] + values["cgd" + suffix])
        through_gate = kt4 * rg * abs(dc["g1" + suffix]) ** 2 / abs(gate) ** 2
        noise["sid" + suffix] = max(total - through_gate, 0.0)

    # feeds: each gate's noise less its own device's
    for node, record, device, suffix in ((GN, "noise_gn.txt", "xrf_nmos_out", "_n"),
                                         (GP, "noise_gp.txt", "xrf_pmos_out", "_p")):
        gate = read_noise(folder / record)
        whole = _whole_devices(gate)
        own = _device_total(gate, device)
        rest = sum(v ** 2 for v in whole.values()) - own
        noise["sfeed" + suffix] = max(rest, 0.0) * abs(y[node, node]) ** 2
    return noise


def read_centre(folder):
    path = Path(folder) / "core_ac_centre.txt"
    values = _read_pairs(path)
    if "centre" not in values or len(values["centre"]) != 4:
        raise RecordError(f"{path} has no centre line with four voltages")
    if "supply" not in values or len(values["supply"]) != 2:
        raise RecordError(f"{path} has no supply line")
    closed, held = values["supply"]
    if abs(held / closed - 1) > 0.005:
        raise RecordError(f"held core draws {held:.5g} A against {closed:.5g} A closed")
    return dict(zip(("gn", "sn", "gp", "out"), values["centre"]))


def fit(dc_folder, ac_folder, vdd, temperature_c):
    """Every parameter of the model, with the fit's rms admittance error."""
    dc = device_coefficients(dc_folder)
    centre = read_centre(ac_folder)
    frequency, measured = read_admittance(ac_folder)
    values, rms = fit_linear(dc, frequency, measured)
    noise = fit_noise(ac_folder, values, dc, temperature_c)
    parameters = dict(dc)
    parameters.update(values)
    parameters.update(noise)
    parameters.update({
        "vgs0_n": centre["gn"] - centre["sn"],
        "vds0_n": centre["out"] - centre["sn"],
        "vsg0_p": vdd - centre["gp"],
        "vsd0_p": vdd - centre["out"],
        "vfeed_n": centre["gn"],
        "vfeed_p": vdd - centre["gp"],
    })
    return parameters, rms

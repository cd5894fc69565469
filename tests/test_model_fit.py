import numpy as np
import pytest

from penrix import model_fit
from penrix.model import model_card, noise_groups
from penrix.records import RecordError

CENTRES = {"mn": (0.78, 0.60), "mp": (0.47, 0.60)}

# unequal per-device polynomials in the device's own u (vgs or vsg) and w (vds or vsd)
FIRST = {"g1": 0.0357, "g2": 0.0491, "g3": -0.0349, "gd1": 0.0021, "gd2": -0.0013,
         "gd3": 0.0021, "x11": 0.0088, "x21": 0.0148, "x12": -0.0115}
SECOND = {"g1": 0.0375, "g2": 0.0549, "g3": -0.0278, "gd1": 0.0029, "gd2": -0.0014,
          "gd3": 0.0026, "x11": 0.0140, "x21": 0.0266, "x12": -0.0153}
CURRENT = 6.3e-3


def polynomial(table, u, w):
    terms = model_fit.TAYLOR_TERMS
    return CURRENT + sum(table[name] * u ** p * w ** q for name, (p, q) in terms.items())


def write_sweep(path, device, table):
    gate0, drain0 = CENTRES[device]
    gate, drain = np.meshgrid(np.linspace(gate0 - 0.1, gate0 + 0.1, 41),
                              np.linspace(drain0 - 0.1, drain0 + 0.1, 5))
    gate, drain = gate.ravel(), drain.ravel()
    sign = -1.0 if device == "mp" else 1.0
    current = polynomial(table, sign * (gate - gate0), sign * (drain - drain0))
    with open(path, "w") as handle:
        for index, row in enumerate(zip(gate, drain, current)):
            handle.write(f" {index:.10e} {row[0]:.10e} {row[1]:.10e} {row[2]:.10e}\n")


def core_dc_folder(folder, mn_table, mp_table):
    write_sweep(folder / "mn_sweep.txt", "mn", mn_table)
    write_sweep(folder / "mp_sweep.txt", "mp", mp_table)
    (folder / "centres.txt").write_text(
        "".join(f"{key} {gate} {drain}\n" for key, (gate, drain) in CENTRES.items()))
    (folder / "currents.txt").write_text(f"mp {CURRENT} {CURRENT}\n")
    return folder


@pytest.mark.parametrize("mn_table, mp_table", [(FIRST, SECOND), (SECOND, FIRST)])
def test_unequal_devices_in_both_orders(tmp_path, mn_table, mp_table):
    coefficients = model_fit.device_coefficients(core_dc_folder(tmp_path, mn_table, mp_table))
    for name in model_fit.TAYLOR_TERMS:
        assert coefficients[f"{name}_n"] == pytest.approx(mn_table[name], rel=1e-5, abs=1e-9)
        assert coefficients[f"{name}_p"] == pytest.approx(mp_table[name], rel=1e-5, abs=1e-9)


def test_missing_sweep_fails(tmp_path):
    core_dc_folder(tmp_path, FIRST, SECOND)
    (tmp_path / "mp_sweep.txt").unlink()
    with pytest.raises(RecordError):
        model_fit.device_coefficients(tmp_path)


def test_cut_sweep_fails(tmp_path):
    core_dc_folder(tmp_path, FIRST, SECOND)
    path = tmp_path / "mn_sweep.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(RecordError):
        model_fit.device_coefficients(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    core_dc_folder(tmp_path, FIRST, SECOND)
    path = tmp_path / "mp_sweep.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        model_fit.device_coefficients(tmp_path)


def test_admittance_fit_recovers_circuit():
    dc = {"g1_n": 0.0357, "gd1_n": 0.0021, "g1_p": 0.0375, "gd1_p": 0.0029}
    known = {name: start for name, start, _ in model_fit.LINEAR_PARAMETERS}
    known.update(rg_n=38.0, cgs_n=62e-15, cgd_n=31e-15, tau_n=0.35e-12, gmb_n=4.2e-3,
                 rg_p=36.0, cgs_p=72e-15, cgd_p=88e-15, tau_p=0.1e-12, gfeed_n=2.5e-5,
                 gfeed_p=4.7e-4, cds_n=24e-15, cds_p=86e-15, cout=40e-15, cdd=100e-12,
                 rdd=2.0, cdd2=32e-12, rdd2=0.3)
    frequency = np.linspace(2e9, 6e9, 9)
    measured = np.stack([model_fit.admittance(known, dc, 2 * np.pi * f) for f in frequency])
    values, rms = model_fit.fit_linear(dc, frequency, measured)
    assert rms < 1e-4
    for name in ("rg_n", "cgs_n", "cgd_n", "gmb_n", "rg_p", "cgs_p", "cgd_p", "cds_n", "cds_p"):
        assert values[name] == pytest.approx(known[name], rel=0.02), name


def test_card_zeroes_named_terms():
    parameters = {f"{name}_{side}": 1.0 for name in model_fit.TAYLOR_TERMS for side in "np"}
    card = model_card(parameters, ("g2", "g3"))
    assert "+ g2_n=0\n" in card and "+ g3_p=0\n" in card
    assert "+ g1_n=1\n" in card and "+ x21_p=1\n" in card


def test_noise_groups_count_whole_sources_once():
    log = "\n".join([
        "onoise_spectrum = 1.0e-09",
        "onoise_n.xamp.ncore = 5.0e-10",
        "onoise_n.xamp.ncore_id_n = 4.0e-10",
        "onoise_n.xamp.ncore_rg_n = 3.0e-10",
        "onoise_r.xamp.xin.xl1.r1 = 2.0e-10",
        "onoise_r.xamp.xin.xl1.r1_thermal = 2.0e-10",
        "onoise_r.xamp.xin.xls.r1 = 1.0e-10",
        "onoise_r.xamp.xout.xl2.r1 = 3.0e-10",
    ])
    groups = noise_groups(log)
    assert groups["n_input"] == pytest.approx(4e-20)
    assert groups["n_core"] == pytest.approx(25e-20 + 1e-20)
    assert groups["n_output"] == pytest.approx(9e-20)

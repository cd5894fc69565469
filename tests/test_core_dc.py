import numpy as np
import pytest

from penrix.core_dc import fit_device, net_g2
from penrix.records import RecordError, read_columns


def grid(centre_gate, centre_drain):
    gate, drain = np.meshgrid(np.linspace(centre_gate - 0.1, centre_gate + 0.1, 41),
                              np.linspace(centre_drain - 0.1, centre_drain + 0.1, 5))
    return gate.ravel(), drain.ravel()


def test_nmos_coefficients_recovered():
    gate, drain = grid(0.72, 0.6)
    u, w = gate - 0.72, drain - 0.6
    current = 5e-3 + 0.034 * u + 0.08 * u ** 2 - 0.15 * u ** 3 + 0.004 * w + 0.01 * u * w
    coeff = fit_device(gate, drain, current, 0.72, 0.6)
    assert coeff["g1"] == pytest.approx(0.034, rel=1e-6)
    assert coeff["g2"] == pytest.approx(0.08, rel=1e-6)
    assert coeff["g3"] == pytest.approx(-0.15, rel=1e-6)
    assert coeff["gds"] == pytest.approx(0.004, rel=1e-6)


def test_pmos_signs_follow_source_gate_voltage():
    gate, drain = grid(0.49, 0.6)
    vsg = -(gate - 0.49)
    vsd = -(drain - 0.6)
    current = 5e-3 + 0.030 * vsg + 0.05 * vsg ** 2 - 0.09 * vsg ** 3 + 0.003 * vsd
    coeff = fit_device(gate, drain, current, 0.49, 0.6, pmos=True)
    assert coeff["g1"] == pytest.approx(0.030, rel=1e-6)
    assert coeff["g2"] == pytest.approx(0.05, rel=1e-6)
    assert coeff["g3"] == pytest.approx(-0.09, rel=1e-6)
    assert coeff["gds"] == pytest.approx(0.003, rel=1e-6)


def test_net_g2_in_both_orders():
    strong = {"g2": 0.08}
    weak = {"g2": 0.05}
    assert net_g2(strong, weak, 1.0, 1.0) == pytest.approx(-0.03)
    assert net_g2(weak, strong, 1.0, 1.0) == pytest.approx(0.03)
    assert net_g2(strong, weak, 0.5, 1.0) == pytest.approx(0.05 - 0.02)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(RecordError):
        read_columns(tmp_path / "absent.txt", 4)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.7 0.6 1e-3\n1 0.71 nope 2e-3\n")
    with pytest.raises(RecordError):
        read_columns(bad, 4)
    short = tmp_path / "short.txt"
    short.write_text("0 0.7 0.6\n")
    with pytest.raises(RecordError):
        read_columns(short, 4)


def nmos_current(gate, drain):
    u, w = gate - 0.72, drain - 0.6
    return 5e-3 + 0.034 * u + 0.08 * u ** 2 - 0.15 * u ** 3 + 0.004 * w + 0.01 * u * w


def scattered(count, seed=7):
    generator = np.random.default_rng(seed)
    gate = 0.72 + generator.uniform(-0.1, 0.1, count)
    drain = 0.6 + generator.uniform(-0.1, 0.1, count)
    return gate, drain


def test_short_sweep_fails():
    gate = np.linspace(0.6, 0.8, 5)
    with pytest.raises(RecordError, match="too short"):
        fit_device(gate, np.full(5, 0.6), gate, 0.7, 0.6)


def test_sweep_length_limit():
    # eighteen terms, so seventeen points are refused and eighteen solve exactly
    gate, drain = scattered(17)
    with pytest.raises(RecordError, match="too short"):
        fit_device(gate, drain, nmos_current(gate, drain), 0.72, 0.6)
    gate, drain = scattered(18)
    coeff = fit_device(gate, drain, nmos_current(gate, drain), 0.72, 0.6)
    assert coeff["g2"] == pytest.approx(0.08, rel=1e-6)
    assert coeff["g3"] == pytest.approx(-0.15, rel=1e-6)


@pytest.mark.parametrize("drain_values, passes", [(1, False), (3, False), (4, True)])
def test_drain_values_needed(drain_values, passes):
    gate, drain = np.meshgrid(np.linspace(0.62, 0.82, 41), np.linspace(0.5, 0.7, drain_values))
    gate, drain = gate.ravel(), drain.ravel()
    current = nmos_current(gate, drain)
    if passes:
        coeff = fit_device(gate, drain, current, 0.72, 0.6)
        assert coeff["gds"] == pytest.approx(0.004, rel=1e-6)
        assert coeff["g1d"] == pytest.approx(0.01, rel=1e-6)
    else:
        with pytest.raises(RecordError, match="drain sweep has too few points"):
            fit_device(gate, drain, current, 0.72, 0.6)


def test_gate_values_needed():
    gate, drain = np.meshgrid(np.linspace(0.62, 0.82, 4), np.linspace(0.5, 0.7, 10))
    gate, drain = gate.ravel(), drain.ravel()
    with pytest.raises(RecordError):
        fit_device(gate, drain, nmos_current(gate, drain), 0.72, 0.6)

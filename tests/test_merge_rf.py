from pathlib import Path

import pytest

from penrix.merge_rf import MergeError, merge, switches_in_full, value

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"
DRAINS = {"sg13_lv_nmos": "out", "sg13_lv_pmos": "out"}


def device(lines, model):
    found = [line for line in lines if line.startswith("Xrf_") and f" {model} " in line]
    assert len(found) == 1
    fields = found[0].split()
    return fields[1:5], dict(field.split("=", 1) for field in fields[6:])


def test_fingers_become_one_device_each():
    lines = merge(CASE.read_text().splitlines(), DRAINS)
    nodes, params = device(lines, "sg13_lv_nmos")
    assert nodes == ["out", "gn", "sn", "vss"]
    assert value(params["w"]) == pytest.approx(3 * 6.58e-6)
    assert params["ng"] == "3"
    assert params["rfmode"] == "1" and params["pre_layout"] == "{pair_pre_layout}"
    # the reversed finger's source diffusion counts as drain
    assert value(params["ad"]) == pytest.approx(1.2e-12 + 1.5e-12 + 1.2e-12)
    assert value(params["as"]) == pytest.approx(2.0e-12 + 1.0e-12 + 1.0e-12)
    assert value(params["pd"]) == pytest.approx(7.2e-6 + 9.0e-6 + 7.2e-6)
    nodes, params = device(lines, "sg13_lv_pmos")
    assert nodes == ["out", "gp", "vdd", "vdd"]
    assert value(params["w"]) == pytest.approx(2 * 8.04e-6)
    assert params["ng"] == "2"


def test_everything_else_is_kept():
    lines = merge(CASE.read_text().splitlines(), DRAINS)
    assert "C0 gn vss 12.5f" in lines and "C1 out vss 30.1f" in lines
    assert any(line.startswith("X5 vss vdd vss vss sg13_lv_nmos") for line in lines)
    assert lines[-1] == ".ends"
    assert not any(line.startswith(("X0 ", "X1 ", "X2 ", "X3 ", "X4 ")) for line in lines)


def test_netlist_without_fingers_fails():
    lines = [line for line in CASE.read_text().splitlines() if "rfmode=1" not in line and not line.startswith("+")]
    with pytest.raises(MergeError):
        merge(lines, DRAINS)


def test_finger_off_the_drain_fails():
    lines = CASE.read_text().splitlines() + ["X9 gn gn sn vss sg13_lv_nmos w=6.58u l=0.13u ng=1 rfmode=1"]
    with pytest.raises(MergeError):
        merge(lines, DRAINS)


def test_garbled_number_fails():
    lines = [line.replace("w=6.58u", "w=6.5.8u", 1) if line.startswith("X2") else line
             for line in CASE.read_text().splitlines()]
    with pytest.raises(MergeError):
        merge(lines, DRAINS)


def test_switches_on_rf_nets_keep_the_in_cell_estimate():
    lines = CASE.read_text().splitlines()
    lines.insert(-1, "X6 gn off vss vss sg13_lv_nmos w=5u l=0.13u ad=1p as=1p pd=7u ps=7u pre_layout=0")
    lines.insert(-1, "X7 vss off out vss sg13_lv_nmos w=5u l=0.13u ad=1p as=1p pd=7u ps=7u pre_layout=0")
    kept = switches_in_full(merge(lines, DRAINS))
    switches = [line for line in kept if line.startswith(("X6 ", "X7 "))]
    assert len(switches) == 2 and all(line.endswith("pre_layout=1") for line in switches)
    # the decoupling device sits on vdd and vss only and keeps magic's value
    assert any(line.startswith("X5 ") and "pre_layout=0" in line for line in kept)
    # the merged pair keeps its own parameter
    assert any(line.startswith("Xrf_") and "pre_layout={pair_pre_layout}" in line for line in kept)


def test_switch_without_pre_layout_fails():
    lines = CASE.read_text().splitlines()
    lines.insert(-1, "X6 gn off vss vss sg13_lv_nmos w=5u l=0.13u")
    with pytest.raises(MergeError):
        switches_in_full(merge(lines, DRAINS))

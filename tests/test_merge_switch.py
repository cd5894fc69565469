from pathlib import Path

import pytest

from penrix.merge_rf import value
from penrix.merge_switch import main

CASE = Path(__file__).parent / "cases" / "extracted_switch_fingers.spice"


def merged(tmp_path, *options):
    target = tmp_path / "merged.spice"
    assert main([str(CASE), str(target), *options]) == 0
    return target.read_text().splitlines()


def switch(lines, gate):
    found = [line.split() for line in lines if line.startswith("Xsw_") and line.split()[2] == gate]
    assert len(found) == 1
    fields = found[0]
    return fields[1:5], dict(field.split("=", 1) for field in fields[6:])


def test_fingers_of_each_switch_become_one_device_with_the_in_cell_estimate(tmp_path):
    lines = merged(tmp_path)
    nodes, params = switch(lines, "gate_in")
    assert nodes == ["sw_in", "gate_in", "mid", "vss"]
    assert params["ng"] == "2"
    assert value(params["w"]) == pytest.approx(21.5e-6)
    # the reversed finger's diffusion is swapped before it is summed
    assert value(params["ad"]) == pytest.approx(5e-12)
    assert value(params["as"]) == pytest.approx(3e-12)
    assert params["pre_layout"] == "1"
    assert switch(lines, "gate_out")[0] == ["sw_out", "gate_out", "mid", "vss"]
    assert switch(lines, "gate_shunt")[0] == ["mid", "gate_shunt", "vss", "vss"]


def test_inverter_and_wiring_stay_as_written(tmp_path):
    lines = merged(tmp_path)
    original = CASE.read_text().splitlines()
    for name in ("X4 ", "X5 ", "X6 ", "Cw0 "):
        assert [line for line in lines if line.startswith(name)] == [line for line in original if line.startswith(name)]
    assert lines[-1] == ".ends bypass_switch"


def test_record_without_the_estimate(tmp_path):
    lines = merged(tmp_path, "--pre-layout", "0")
    for gate in ("gate_in", "gate_out", "gate_shunt"):
        assert switch(lines, gate)[1]["pre_layout"] == "0"


def test_a_missing_switch_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text("\n".join(line for line in CASE.read_text().splitlines() if "gate_shunt" not in line) + "\n")
    assert main([str(source), str(tmp_path / "merged.spice")]) == 1
    assert not (tmp_path / "merged.spice").exists()


def test_a_finger_off_its_drain_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text(CASE.read_text().replace("X2 sw_out gate_out mid", "X2 rfout gate_out mid"))
    assert main([str(source), str(tmp_path / "merged.spice")]) == 1

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
SIZE = re.compile(r"\b(w|l|ng)=([0-9.eE+-]+u?)")


def value(text):
    return float(text[:-1]) * 1e-6 if text.endswith("u") else float(text)


def sizes(line):
    return {key: value(number) for key, number in SIZE.findall(line)}


BIAS_CELLS = ("rf_pair", "bias_mirror", "servo")
ALL_CELLS = BIAS_CELLS + ("power_down", "bypass_switch")


def schematic_devices(cells=ALL_CELLS):
    devices = {}
    for cell in cells:
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlist first")
        for line in path.read_text().splitlines():
            if line.startswith("XM"):
                name = line.split()[0][1:].lower()
                device = (line.split()[5], sizes(line))
                # a name drawn in two cells is only a copy's name if both are the same device
                if devices.get(name, device) != device:
                    pytest.fail(f"{name} differs between the cells, so a copy of it is ambiguous")
                devices[name] = device
    return devices


def bench_copies(bench):
    copies = {}
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        match = re.match(r"x(?:c_|copy_)(\w+) ", line)
        if match:
            copies[match.group(1)] = (line.split()[5], sizes(line))
    return copies


@pytest.mark.parametrize("bench", ["headroom.sp", "twotone.sp", "sparam.sp", "bypass.sp"])
def test_copies_match_schematic(bench):
    devices = schematic_devices()
    copies = bench_copies(bench)
    assert copies, f"{bench} holds no device copies"
    for name, (model, size) in copies.items():
        assert name in devices, f"{bench} copies {name}, which no schematic holds"
        assert model == devices[name][0], f"{name}: model {model} against {devices[name][0]}"
        for key in ("w", "l", "ng"):
            assert size[key] == pytest.approx(devices[name][1][key], rel=1e-9), f"{bench} {name} {key}"


def test_headroom_copies_every_bias_and_servo_device():
    devices = schematic_devices(BIAS_CELLS)
    wanted = {name for name in devices if name not in ("mn", "mp")}
    assert set(bench_copies("headroom.sp")) == wanted


# cc and cp stand outside the model, so the model and core_ac's probes repeat
# rf_pair's sizes; a retune that misses a copy must fail here
CAPACITOR_COPIES = {
    "cc": [("spice/penrix_model.spice", "xcc"), ("benches/core_ac.sp", "xcc_probe")],
    "cp": [("spice/penrix_model.spice", "xcp"), ("benches/core_ac.sp", "xcp_probe")],
}


def capacitor_sizes(path, instance):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            assert "cap_cmim" in fields, f"{path}: {instance} is not a cap_cmim"
            found = sizes(line)
            assert {"w", "l"} <= set(found), f"{path}: {instance} lacks w or l"
            return found["w"], found["l"]
    pytest.fail(f"{path} holds no {instance}")


def capacitor_mismatches(rf_pair):
    wrong = []
    for name, copies in CAPACITOR_COPIES.items():
        drawn = capacitor_sizes(rf_pair, f"X{name}")
        for path, instance in copies:
            copy = capacitor_sizes(ROOT / path, instance)
            if copy != pytest.approx(drawn, rel=1e-9):
                wrong.append(f"{path} {instance}")
    return wrong


def test_capacitor_copies_match_rf_pair():
    rf_pair = NETLISTS / "rf_pair.spice"
    if not rf_pair.is_file():
        pytest.fail(f"{rf_pair} is missing; run make netlist first")
    assert capacitor_mismatches(rf_pair) == []


def test_retuned_cc_is_caught(tmp_path):
    rf_pair = NETLISTS / "rf_pair.spice"
    if not rf_pair.is_file():
        pytest.fail(f"{rf_pair} is missing; run make netlist first")
    lines = []
    for line in rf_pair.read_text().splitlines():
        if line.split()[:1] == ["XCc"]:
            line = re.sub(r"\bw=\S+", "w=31e-6", line)
            line = re.sub(r"\bl=\S+", "l=31e-6", line)
        lines.append(line)
    retuned = tmp_path / "rf_pair.spice"
    retuned.write_text("\n".join(lines) + "\n")
    assert capacitor_mismatches(retuned) == ["spice/penrix_model.spice xcc", "benches/core_ac.sp xcc_probe"]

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


def schematic_devices():
    devices = {}
    for cell in ("rf_pair", "bias_mirror", "servo"):
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make netlist first")
        for line in path.read_text().splitlines():
            if line.startswith("XM"):
                devices[line.split()[0][1:].lower()] = (line.split()[5], sizes(line))
    return devices


def bench_copies(bench):
    copies = {}
    for line in (ROOT / "benches" / bench).read_text().splitlines():
        match = re.match(r"x(?:c_|copy_)(\w+) ", line)
        if match:
            copies[match.group(1)] = (line.split()[5], sizes(line))
    return copies


@pytest.mark.parametrize("bench", ["headroom.sp", "twotone.sp"])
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
    devices = schematic_devices()
    wanted = {name for name in devices if name not in ("mn", "mp")}
    assert set(bench_copies("headroom.sp")) == wanted

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lef.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a labelled plate on Metal1 and on Metal2, and a bare Metal2 wire between them
DRAWING = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
top.shapes(layout.layer(8, 0)).insert(db.DBox(-4, 2, 6, 4))
top.shapes(layout.layer(10, 0)).insert(db.DBox(16, 20, 26, 22))
top.shapes(layout.layer(10, 0)).insert(db.DBox(8, 7, 10, 17))
top.shapes(layout.layer(8, 25)).insert(db.DText("vss", 1, 3))
top.shapes(layout.layer(10, 25)).insert(db.DText("gn", 21, float(sys.argv[2])))
layout.write(sys.argv[1])
"""


def run(*arguments):
    if shutil.which(PYTHON) is None:
        pytest.fail(f"PYTHON_EXE={PYTHON} is missing; it must have the klayout module")
    return subprocess.run([PYTHON, *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def draw(path, label_y=21):
    result = run("-c", DRAWING, path, label_y)
    assert result.returncode == 0, result.stderr
    return path


def read_lef(text):
    found, owner, layer = {}, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found.setdefault(owner, []).append((layer, tuple(map(float, words[1:]))))
        elif words[:1] in (["SIZE"], ["ORIGIN"]):
            found[words[0]] = [float(word) for word in words[1:] if word != "BY"]
    return found


def test_pins_on_labels_and_bare_wire_in_obs(tmp_path):
    lef = tmp_path / "tiny.lef"
    result = run(SCRIPT, draw(tmp_path / "tiny.gds"), lef, "--ports", "gn", "vss")
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    found = read_lef(text)
    assert found["gn"] == [("Metal2", (16, 20, 26, 22))]
    assert found["vss"] == [("Metal1", (-4, 2, 6, 4))]
    assert found["OBS"] == [("Metal2", (8, 7, 10, 17))]
    assert found["SIZE"] == [30, 20]
    assert found["ORIGIN"] == [4, -2]
    assert "MACRO tiny" in text and "CLASS BLOCK ;" in text
    assert text.index("PIN gn") < text.index("PIN vss")
    assert "USE GROUND ;" in text.split("PIN vss")[1]


def test_missing_gds_fails(tmp_path):
    result = run(SCRIPT, tmp_path / "absent.gds", tmp_path / "absent.lef", "--ports", "gn", "vss")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "absent.lef").exists()


def test_label_off_metal_fails(tmp_path):
    gds = draw(tmp_path / "tiny.gds", label_y=10)
    result = run(SCRIPT, gds, tmp_path / "tiny.lef", "--ports", "gn", "vss")
    assert result.returncode != 0
    assert "gn" in result.stderr and "Metal2" in result.stderr
    assert not (tmp_path / "tiny.lef").exists()


def test_missing_port_fails(tmp_path):
    result = run(SCRIPT, draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef",
                 "--ports", "gn", "sn", "gp", "out", "iref", "vdd", "vss", "core_en")
    assert result.returncode != 0
    assert "sn gp out iref vdd" in result.stderr


def test_cell_with_no_known_ports_fails(tmp_path):
    result = run(SCRIPT, draw(tmp_path / "tiny.gds"), tmp_path / "tiny.lef")
    assert result.returncode != 0
    assert "no ports are known for tiny" in result.stderr
    assert not (tmp_path / "tiny.lef").exists()

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from penrix import model_fit
from penrix.model import model_card
from penrix.records import read_columns

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "lna_core.osdi"
HOLDS = ("vgn", "vsn", "vgp", "vout", "vdd")


def parameters():
    values = {name: start for name, start, _ in model_fit.LINEAR_PARAMETERS}
    values.update(rg_n=35.0, cgs_n=62e-15, cgd_n=32e-15, tau_n=0.7e-12, gmb_n=4.2e-3, taub_n=8e-12,
                  rg_p=30.0, cgs_p=103e-15, cgd_p=87e-15, tau_p=0.4e-12, gfeed_n=3.7e-5,
                  gfeed_p=3.0e-4, cds_n=47e-15, cds_p=107e-15, cout=20e-15, cgg=2e-15, cgo=4e-15,
                  cdd=100e-12, rdd=2.0, cdd2=32e-12, rdd2=0.3, csub=29e-15, rsub=820.0)
    dc = {"g1_n": 0.0358, "gd1_n": 0.0021, "g1_p": 0.0375, "gd1_p": 0.0029}
    values.update(dc)
    values.update(i0=6.3e-3, vgs0_n=0.77, vds0_n=0.59, vsg0_p=0.73, vsd0_p=0.59,
                  vfeed_n=0.78, vfeed_p=0.73)
    return values, dc


def test_compiled_model_matches_fitted_admittance(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make model first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values, dc = parameters()
    (tmp_path / "card.spice").write_text(model_card(values))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    sources = [("vgn", "gn", 0.78), ("vsn", "sn", 0.012), ("vgp", "gp", 0.47),
               ("vout", "out", 0.60), ("vdd", "vdd", 1.2)]
    lines = ["model admittance", ".include card.spice"]
    lines += [f"{name} {node} 0 dc {level} ac 0" for name, node, level in sources]
    lines += ["ncore gn sn gp out vdd 0 lna_core_fit", ".control", "set wr_singlescale",
              "foreach port vgn vsn vgp vout vdd", "  alter $port ac = 1", "  ac lin 5 2e9 6e9"]
    lines += [f"  let y_{node} = -i({name})" for name, node, _ in sources]
    lines += ["  wrdata y_{$port}.txt y_gn y_sn y_gp y_out y_vdd", "  alter $port ac = 0", "end",
              ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr

    columns = []
    for hold in HOLDS:
        table = read_columns(tmp_path / f"y_{hold}.txt", 11)
        frequency = table[0]
        columns.append(table[1::2] + 1j * table[2::2])
    simulated = np.stack(columns, axis=-1).transpose(1, 0, 2)
    for index, f in enumerate(frequency):
        expected = model_fit.admittance(values, dc, 2 * np.pi * f)
        scale = np.sqrt(np.outer(np.abs(np.diag(expected)), np.abs(np.diag(expected))))
        assert np.max(np.abs(simulated[index] - expected) / scale) < 1e-6, f

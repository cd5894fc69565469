import math

import numpy as np
import pytest

from penrix.function import gain
from penrix.iip3 import RecordError

TONE = 4e9
STEP = 1e-12


def write(path, values, times):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, values)))


def records(folder, emf, output, periods=40, phase=0.7):
    times = np.linspace(20e-9, 30e-9, 10001)
    write(folder / "function_emf.txt", emf * np.sin(2 * np.pi * TONE * times), times)
    write(folder / "function_rfout.txt", output * np.sin(2 * np.pi * TONE * times + phase), times)
    (folder / "function_setup.txt").write_text(f"tone {TONE:g}\nperiods {periods}\n")


def test_known_gain(tmp_path):
    # 3 dB of voltage gain over the halved emf is a transducer gain of 9 dB + 6 dB
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))
    records(tmp_path, emf, emf / 2 * 10 ** (9 / 20))
    pavail, pout, gain_db = gain(tmp_path)
    assert pavail == pytest.approx(-30, abs=1e-3)
    assert gain_db == pytest.approx(9, abs=1e-3)
    assert pout == pytest.approx(-21, abs=1e-3)


def test_gain_below_unity(tmp_path):
    emf = 0.02
    records(tmp_path, emf, emf / 2 * 10 ** (-4 / 20))
    assert gain(tmp_path)[2] == pytest.approx(-4, abs=1e-3)


def test_missing_record_fails(tmp_path):
    records(tmp_path, 0.02, 0.05)
    (tmp_path / "function_rfout.txt").unlink()
    with pytest.raises(RecordError):
        gain(tmp_path)


def test_missing_setup_fails(tmp_path):
    records(tmp_path, 0.02, 0.05)
    (tmp_path / "function_setup.txt").unlink()
    with pytest.raises(RecordError):
        gain(tmp_path)


def test_too_many_periods_fail(tmp_path):
    records(tmp_path, 0.02, 0.05, periods=41)
    with pytest.raises(RecordError):
        gain(tmp_path)

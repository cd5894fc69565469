import math

import numpy as np
import pytest

from penrix import twotone
from penrix.iip3 import (
    LOAD_OHMS,
    RecordError,
    Slope,
    common_period,
    extract,
    im3_slope,
    read_record,
    single_tone_dbm,
    two_tone,
)

F1 = 3.9e9
F2 = 4.1e9
STEP = 1e-12


def dbm_of_amplitude(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * LOAD_OHMS) / 1e-3)


def cubic_record(amplitude, a1=4.0, a3=-0.8, start=20e-9, stop=45e-9, extra=()):
    # 25 ns holds two whole 10 ns periods but five 5 ns ones, so a window
    # taken on 5 ns would put every IM3 line between bins
    times = np.linspace(start, stop, round((stop - start) / STEP) + 1)
    tones = amplitude * (np.cos(2 * np.pi * F1 * times) + np.cos(2 * np.pi * F2 * times))
    values = a1 * tones + a3 * tones**3
    for frequency, line_amplitude in extra:
        values = values + line_amplitude * np.cos(2 * np.pi * frequency * times)
    return times, values


def write_record(path, times, values):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, values)))
    return path


def analytic_iip3_dbm(a1=4.0, a3=-0.8):
    return dbm_of_amplitude(math.sqrt(4 / 3 * abs(a1 / a3)))


def amplitude_below_intercept(decibels, a1=4.0, a3=-0.8):
    return math.sqrt(4 / 3 * abs(a1 / a3)) * 10 ** (-decibels / 20)


def test_common_period():
    assert common_period(F1, F2) == pytest.approx(10e-9, rel=1e-12)
    assert common_period(F2, F1) == pytest.approx(10e-9, rel=1e-12)


def test_cubic_intercept(tmp_path):
    amplitude = amplitude_below_intercept(25)
    path = write_record(tmp_path / "record.txt", *cubic_record(amplitude))
    result = extract(path, F1, F2, dbm_of_amplitude(amplitude), periods=2)
    assert result.iip3_dbm == pytest.approx(analytic_iip3_dbm(), abs=0.5)
    assert result.iip3_low_dbm == pytest.approx(result.iip3_high_dbm, abs=0.01)


def test_tone_order(tmp_path):
    amplitude = amplitude_below_intercept(25)
    path = write_record(tmp_path / "record.txt", *cubic_record(amplitude))
    pin = dbm_of_amplitude(amplitude)
    forward = extract(path, F1, F2, pin, periods=2)
    reverse = extract(path, F2, F1, pin, periods=2)
    assert reverse == forward


def test_intercept_scaling(tmp_path):
    # twice a3 lowers the intercept by 3 dB, so a factor of 2 lost anywhere in
    # the chain shows up here as a 3 dB error
    amplitude = amplitude_below_intercept(30)
    pin = dbm_of_amplitude(amplitude)
    base = two_tone(*cubic_record(amplitude), F1, F2, pin, periods=2)
    steeper = two_tone(*cubic_record(amplitude, a3=-1.6), F1, F2, pin, periods=2)
    assert base.iip3_dbm - steeper.iip3_dbm == pytest.approx(3.01, abs=0.1)
    assert steeper.iip3_dbm == pytest.approx(analytic_iip3_dbm(a3=-1.6), abs=0.5)
    assert abs(steeper.iip3_dbm - analytic_iip3_dbm()) > 2.5


def test_intercept_independent_of_level():
    amplitude = amplitude_below_intercept(36)
    low = two_tone(*cubic_record(amplitude), F1, F2, dbm_of_amplitude(amplitude), periods=2)
    high = two_tone(
        *cubic_record(2 * amplitude), F1, F2, dbm_of_amplitude(2 * amplitude), periods=2
    )
    assert high.pin_dbm - low.pin_dbm == pytest.approx(6.02, abs=0.01)
    assert high.iip3_dbm == pytest.approx(low.iip3_dbm, abs=0.1)


def test_im3_slope():
    amplitude = amplitude_below_intercept(36)
    low = two_tone(*cubic_record(amplitude), F1, F2, dbm_of_amplitude(amplitude), periods=2)
    high = two_tone(
        *cubic_record(2 * amplitude), F1, F2, dbm_of_amplitude(2 * amplitude), periods=2
    )
    slope = im3_slope(high, low)
    assert slope.low == pytest.approx(3.0, abs=0.05)
    assert slope.high == pytest.approx(3.0, abs=0.05)
    assert im3_slope(low, high) == slope


def test_slope_worst_in_both_orders():
    assert Slope(low=2.9, high=3.2).worst == 3.2
    assert Slope(low=3.2, high=2.9).worst == 3.2
    assert Slope(low=2.6, high=3.1).worst == 2.6
    assert Slope(low=3.1, high=2.6).worst == 2.6


@pytest.mark.parametrize("order", [(F1, F2), (F2, F1)])
def test_worse_side_reported(order):
    amplitude = amplitude_below_intercept(25)
    pin = dbm_of_amplitude(amplitude)
    im3 = 0.75 * 0.8 * amplitude**3
    lower, upper = 2 * F1 - F2, 2 * F2 - F1

    # an extra line in phase with one IM3 product makes that side worse
    raised_low = two_tone(*cubic_record(amplitude, extra=[(lower, -im3)]), *order, pin, periods=2)
    assert raised_low.im3_low_dbm == pytest.approx(raised_low.im3_high_dbm + 6.02, abs=0.1)
    assert raised_low.iip3_dbm == raised_low.iip3_low_dbm
    assert raised_low.iip3_low_dbm < raised_low.iip3_high_dbm - 2.5

    raised_high = two_tone(*cubic_record(amplitude, extra=[(upper, -im3)]), *order, pin, periods=2)
    assert raised_high.iip3_dbm == raised_high.iip3_high_dbm
    assert raised_high.iip3_high_dbm < raised_high.iip3_low_dbm - 2.5


def test_single_tone_power():
    times = np.linspace(10e-9, 12e-9, 2001)
    values = 0.1 * np.sin(2 * np.pi * 4e9 * times + 0.3) + 0.01 * np.cos(2 * np.pi * 8e9 * times)
    assert single_tone_dbm(times, values, 4e9, periods=8) == pytest.approx(-10.0, abs=0.001)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError):
        extract(tmp_path / "absent.txt", F1, F2, -30)


def test_truncated_record(tmp_path):
    amplitude = amplitude_below_intercept(25)
    times, values = cubic_record(amplitude)
    short = write_record(tmp_path / "short.txt", times[:15000], values[:15000])
    with pytest.raises(RecordError, match="fewer than"):
        extract(short, F1, F2, -30, periods=2)

    text = write_record(tmp_path / "cut.txt", times, values).read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(RecordError):
        extract(cut, F1, F2, -30, periods=2)


def test_garbled_line(tmp_path):
    amplitude = amplitude_below_intercept(25)
    path = write_record(tmp_path / "record.txt", *cubic_record(amplitude))
    lines = path.read_text().splitlines(keepends=True)
    lines[1000] = " 2.10000000e-08  1.2345e-0x3 \n"
    path.write_text("".join(lines))
    with pytest.raises(RecordError, match="1001"):
        read_record(path)


def test_uneven_sampling():
    times, values = cubic_record(amplitude_below_intercept(25))
    keep = np.ones(len(times), dtype=bool)
    keep[12345] = False
    with pytest.raises(RecordError, match="uniformly"):
        two_tone(times[keep], values[keep], F1, F2, -30, periods=2)


def test_step_must_divide_period():
    times = np.arange(0, 30000) * 1.3e-12
    values = np.cos(2 * np.pi * F1 * times) + np.cos(2 * np.pi * F2 * times)
    with pytest.raises(RecordError, match="divide"):
        two_tone(times, values, F1, F2, -30, periods=2)


def test_missing_tone():
    times = np.linspace(20e-9, 45e-9, 25001)
    tones = 0.05 * np.cos(2 * np.pi * F1 * times)
    values = 4 * tones - 0.8 * tones**3
    with pytest.raises(RecordError, match="missing"):
        two_tone(times, values, F1, F2, -30, periods=2)


def write_levels(folder, records):
    lines = ["tones 3.9E+09 4.1E+09", "periods 2"]
    for level, name in records:
        lines.append(f"record {level} {name}")
    (folder / "twotone_levels.txt").write_text("\n".join(lines) + "\n")


def test_post_script(tmp_path, monkeypatch, capsys):
    for level in (-30, -36):
        amplitude = 10 ** ((level - 30) / 20) * math.sqrt(2 * LOAD_OHMS)
        write_record(tmp_path / f"record_{-level}.txt", *cubic_record(amplitude))
    write_levels(tmp_path, [(-36, "record_36.txt"), (-30, "record_30.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(analytic_iip3_dbm(), abs=0.5)
    assert float(figures["iip3_dbm"]) == float(figures["iip3_m30_dbm"])
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.05)


def test_post_script_truncated(tmp_path, monkeypatch, capsys):
    times, values = cubic_record(amplitude_below_intercept(25))
    write_record(tmp_path / "record_30.txt", times, values)
    write_record(tmp_path / "record_36.txt", times[:15000], values[:15000])
    write_levels(tmp_path, [(-30, "record_30.txt"), (-36, "record_36.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""


def test_post_script_missing(tmp_path, monkeypatch, capsys):
    times, values = cubic_record(amplitude_below_intercept(25))
    write_record(tmp_path / "record_30.txt", times, values)
    write_levels(tmp_path, [(-30, "record_30.txt"), (-36, "record_36.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""

    (tmp_path / "twotone_levels.txt").unlink()
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""

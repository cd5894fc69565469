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


def cubic_record(
    amplitude, a1=4.0, a3=-0.8, start=20e-9, stop=45e-9, extra=(), shortfall=0.0,
    time_constant=20e-9,
):
    # 25 ns holds two whole 10 ns periods but five 5 ns ones, so a window
    # taken on 5 ns would put every IM3 line between bins
    times = np.linspace(start, stop, round((stop - start) / STEP) + 1)
    tones = amplitude * (np.cos(2 * np.pi * F1 * times) + np.cos(2 * np.pi * F2 * times))
    tones = tones * (1.0 - shortfall * np.exp(-(times - start) / time_constant))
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


def test_one_period_fails():
    times, values = cubic_record(amplitude_below_intercept(25))
    with pytest.raises(RecordError, match="at least two"):
        two_tone(times, values, F1, F2, -30, periods=1)
    with pytest.raises(RecordError, match="at least two"):
        single_tone_dbm(times, values, F1, periods=1)


@pytest.mark.parametrize("shortfall", [0.1, -0.1])
def test_unsettled_record_fails(shortfall):
    # the tones still move by about 0.2 dB between the two periods of the window
    amplitude = amplitude_below_intercept(25)
    times, values = cubic_record(amplitude, shortfall=shortfall)
    with pytest.raises(RecordError, match="not settled"):
        two_tone(times, values, F1, F2, dbm_of_amplitude(amplitude), periods=2)


def test_nearly_settled_record_passes():
    # a drift of 0.04 dB is inside the limit and leaves the intercept alone
    amplitude = amplitude_below_intercept(25)
    pin = dbm_of_amplitude(amplitude)
    times, values = cubic_record(amplitude, shortfall=0.02)
    result = two_tone(times, values, F1, F2, pin, periods=2)
    assert result.iip3_dbm == pytest.approx(analytic_iip3_dbm(), abs=0.5)


def test_unsettled_single_tone_fails():
    times = np.linspace(10e-9, 12e-9, 2001)
    tone = 0.1 * np.sin(2 * np.pi * 4e9 * times + 0.3)
    with pytest.raises(RecordError, match="not settled"):
        slow = 1 - 0.1 * np.exp(-(times - 8e-9) / 4e-9)
        single_tone_dbm(times, tone * slow, 4e9, periods=8)
    fast = 1 - 0.1 * np.exp(-(times - 8e-9) / 0.2e-9)
    assert single_tone_dbm(times, tone * fast, 4e9, periods=8) == pytest.approx(-10.0, abs=0.001)


def test_linear_record_fails(tmp_path):
    amplitude = amplitude_below_intercept(25)
    times, values = cubic_record(amplitude, a3=0.0)
    with pytest.raises(RecordError, match="floor"):
        two_tone(times, values, F1, F2, dbm_of_amplitude(amplitude), periods=2)
    path = write_record(tmp_path / "record.txt", times, values)
    with pytest.raises(RecordError, match="floor"):
        extract(path, F1, F2, dbm_of_amplitude(amplitude), periods=2)


def floor_lines(amplitude):
    # one line on each multiple of 100 MHz up to 12.3 GHz that carries no
    # product of order five or less, so the floor is this amplitude
    products = {
        abs(39 * m + 41 * n) for m in range(-5, 6) for n in range(-5, 6) if abs(m) + abs(n) <= 5
    }
    return [(k * 1e8, amplitude) for k in range(1, 124) if k not in products]


@pytest.mark.parametrize("margin_db, passes", [(14.0, False), (26.0, True)])
def test_floor_margin(margin_db, passes):
    amplitude = amplitude_below_intercept(25)
    pin = dbm_of_amplitude(amplitude)
    im3 = 0.75 * 0.8 * amplitude**3
    extra = floor_lines(im3 * 10 ** (-margin_db / 20))
    times, values = cubic_record(amplitude, extra=extra)
    if passes:
        result = two_tone(times, values, F1, F2, pin, periods=2)
        assert result.iip3_dbm == pytest.approx(analytic_iip3_dbm(), abs=0.5)
    else:
        with pytest.raises(RecordError, match="14.0 dB over the spectrum floor"):
            two_tone(times, values, F1, F2, pin, periods=2)


def write_levels(folder, records, levels=None):
    lines = ["tones 3.9E+09 4.1E+09", "periods 2"]
    if levels is not None:
        lines.append(f"levels {levels}")
    for level, name in records:
        lines.append(f"record {level} {name}")
    (folder / "twotone_levels.txt").write_text("\n".join(lines) + "\n")


def level_amplitude(level):
    return 10 ** ((level - 30) / 20) * math.sqrt(2 * LOAD_OHMS)


def test_post_script(tmp_path, monkeypatch, capsys):
    for level in (-30, -36):
        write_record(tmp_path / f"record_{-level}.txt", *cubic_record(level_amplitude(level)))
    write_levels(tmp_path, [(-36, "record_36.txt"), (-30, "record_30.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(analytic_iip3_dbm(), abs=0.5)
    assert float(figures["iip3_dbm"]) == float(figures["iip3_m30_dbm"])
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("side", ["low", "high"])
def test_post_script_worse_side(tmp_path, monkeypatch, capsys, side):
    # a fixed line in phase with one IM3 product, four times that product at
    # -36 dBm, lifts it by 14.0 dB there and by 3.5 dB at -30 dBm
    other = {"low": "high", "high": "low"}[side]
    frequency = {"low": 2 * F1 - F2, "high": 2 * F2 - F1}[side]
    spur = -4 * 0.75 * 0.8 * level_amplitude(-36) ** 3
    for level in (-30, -36):
        record = cubic_record(level_amplitude(level), extra=[(frequency, spur)])
        write_record(tmp_path / f"record_{-level}.txt", *record)
    write_levels(tmp_path, [(-36, "record_36.txt"), (-30, "record_30.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = {
        name: float(value)
        for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())
    }

    worse = figures[f"iip3_{side}_m30_dbm"]
    better = figures[f"iip3_{other}_m30_dbm"]
    assert figures["iip3_dbm"] == min(worse, better) == worse
    assert better - worse == pytest.approx(10 * math.log10(1.5), abs=0.02)
    assert better == pytest.approx(analytic_iip3_dbm(), abs=0.5)

    assert figures[f"im3_slope_{other}"] == pytest.approx(3.0, abs=0.05)
    expected_slope = 20 * math.log10(12 / 5) / 6.0206
    assert figures[f"im3_slope_{side}"] == pytest.approx(expected_slope, abs=0.02)
    assert figures["im3_slope"] == figures[f"im3_slope_{side}"]


def test_post_script_linear(tmp_path, monkeypatch, capsys):
    for level in (-30, -36):
        record = cubic_record(level_amplitude(level), a3=0.0)
        write_record(tmp_path / f"record_{-level}.txt", *record)
    write_levels(tmp_path, [(-36, "record_36.txt"), (-30, "record_30.txt")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "floor" in captured.err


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


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_post_script_names_two_levels(tmp_path, monkeypatch, capsys):
    for level in (-30, -36):
        write_record(tmp_path / f"record_{-level}.txt", *cubic_record(level_amplitude(level)))
    write_levels(tmp_path, [(-30, "record_30.txt"), (-36, "record_36.txt")], levels=2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["iip3_dbm"] == figures["iip3_m30_dbm"]


def test_post_script_one_level(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "record_30.txt", *cubic_record(level_amplitude(-30)))
    write_levels(tmp_path, [(-30, "record_30.txt")], levels=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["iip3_dbm"] == pytest.approx(analytic_iip3_dbm(), abs=0.5)
    assert figures["iip3_dbm"] == figures["iip3_m30_dbm"]
    assert not any(name.startswith("im3_slope") or "m36" in name for name in figures)


@pytest.mark.parametrize("side", ["low", "high"])
def test_post_script_one_level_worse_side(tmp_path, monkeypatch, capsys, side):
    # a line of half the IM3 product in phase with it lifts that side by 3.5 dB
    other = {"low": "high", "high": "low"}[side]
    frequency = {"low": 2 * F1 - F2, "high": 2 * F2 - F1}[side]
    spur = -0.5 * 0.75 * 0.8 * level_amplitude(-30) ** 3
    record = cubic_record(level_amplitude(-30), extra=[(frequency, spur)])
    write_record(tmp_path / "record_30.txt", *record)
    write_levels(tmp_path, [(-30, "record_30.txt")], levels=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    figures = figures_of(capsys.readouterr().out)

    worse = figures[f"iip3_{side}_m30_dbm"]
    better = figures[f"iip3_{other}_m30_dbm"]
    assert figures["iip3_dbm"] == min(worse, better) == worse
    assert better - worse == pytest.approx(10 * math.log10(1.5), abs=0.02)
    assert better == pytest.approx(analytic_iip3_dbm(), abs=0.5)


@pytest.mark.parametrize(
    "levels, records",
    [
        (1, [(-30, "record_30.txt"), (-36, "record_36.txt")]),
        (2, [(-30, "record_30.txt")]),
        (None, [(-30, "record_30.txt")]),
        (3, [(-30, "record_30.txt"), (-36, "record_36.txt")]),
        (0, []),
        (2, [(-30, "record_30.txt"), (-30, "record_36.txt")]),
    ],
)
def test_post_script_level_count(tmp_path, monkeypatch, capsys, levels, records):
    for level in (-30, -36):
        write_record(tmp_path / f"record_{-level}.txt", *cubic_record(level_amplitude(level)))
    write_levels(tmp_path, records, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "twotone_levels.txt" in captured.err


@pytest.mark.parametrize("line", ["levels one", "levels 1.5", "levels", "levels 1 2", "levels 1"])
def test_post_script_garbled_level_count(tmp_path, monkeypatch, capsys, line):
    # the last case names the count twice
    write_record(tmp_path / "record_30.txt", *cubic_record(level_amplitude(-30)))
    write_levels(tmp_path, [(-30, "record_30.txt")], levels=1)
    path = tmp_path / "twotone_levels.txt"
    path.write_text(path.read_text() + line + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unexpected line" in captured.err


def test_post_script_one_level_missing_or_truncated(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, [(-30, "record_30.txt")], levels=1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""

    times, values = cubic_record(level_amplitude(-30))
    write_record(tmp_path / "record_30.txt", times[:15000], values[:15000])
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""

    text = write_record(tmp_path / "record_30.txt", times, values).read_text()
    (tmp_path / "record_30.txt").write_text(text[: len(text) // 2 + 7])
    assert twotone.main() != 0
    assert capsys.readouterr().out == ""

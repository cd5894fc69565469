import math

import numpy as np
import pytest

from penrix import bypass
from penrix.iip3 import RecordError

F1 = 3.9e9
F2 = 4.1e9
TONE = 4e9
STEP = 1.25e-12
UPPER = -10
LOWER = -16
VDD = 1.2


def amplitude(pin_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


# a1 over a3 of 7.5 puts the intercept at 3.16 V, which is +20 dBm into 50 ohm
A1 = 0.5
A3 = -A1 / 7.5


def write(path, times, *columns):
    rows = zip(times, *columns)
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))


def cubic(pin_dbm, a3=A3, extra=()):
    times = 5e-9 + STEP * np.arange(16000)
    tones = amplitude(pin_dbm) * (np.cos(2 * np.pi * F1 * times) + np.cos(2 * np.pi * F2 * times))
    values = A1 * tones + a3 * tones**3
    for frequency, size in extra:
        values = values + size * np.cos(2 * np.pi * frequency * times)
    return times, values


def tone_records(folder, gain_db, emf=0.2):
    folder.mkdir()
    times = 25e-9 + STEP * np.arange(1601)
    write(folder / "function_emf.txt", times, emf * np.sin(2 * np.pi * TONE * times))
    output = emf / 2 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * TONE * times + 0.4)
    write(folder / "function_rfout.txt", times, output)
    (folder / "function_setup.txt").write_text(f"tone {TONE:g}\nperiods 4\n")


def swing_record(folder, gn_peak=0.1, sn_low=0.002, gp_drop=0.09, out_low=0.088):
    times = 25e-9 + STEP * np.arange(1601)
    wave = np.sin(2 * np.pi * TONE * times)
    gn = gn_peak * wave
    sn = -sn_low * wave
    gp = VDD - gp_drop * wave
    out = -out_low * wave
    vdd = np.full_like(times, VDD)
    # a spike before the large tone's last four periods must not count
    gn[10] = 0.9
    write(folder / bypass.SWING_RECORD, times, gn, sn, gp, out, vdd)


def bench_folder(folder, linear_drop_db=40, linear_extra=(), small_gain=-5.0, large_gain=-5.3,
                 mn_vth=0.41, mp_vth=0.43, linear_dbm=UPPER, **swing):
    write(folder / "bypass_upper.txt", *cubic(UPPER))
    write(folder / "bypass_lower.txt", *cubic(LOWER))
    write(folder / bypass.LINEAR_RECORD, *cubic(UPPER, A3 * 10 ** (-linear_drop_db / 20), linear_extra))
    (folder / "twotone_levels.txt").write_text(
        f"tones {F1:g} {F2:g}\nperiods 2\nlevels 2\n"
        f"record {UPPER} bypass_upper.txt\nrecord {LOWER} bypass_lower.txt\n"
    )
    (folder / bypass.SETUP_FILE).write_text(
        f"mn_vth = {mn_vth}\nmp_vth = {mp_vth}\nlinear_dbm = {linear_dbm}\n"
    )
    tone_records(folder / bypass.SMALL_TONE, small_gain)
    tone_records(folder / bypass.LARGE_TONE, large_gain)
    swing_record(folder, **swing)
    return folder


def test_intercept_and_slope(tmp_path):
    values = bypass.figures(bench_folder(tmp_path))
    assert values["iip3_dbm"] == pytest.approx(20, abs=0.05)
    assert values["iip3_m16_dbm"] == pytest.approx(20, abs=0.05)
    assert values["im3_slope"] == pytest.approx(3, abs=0.01)


def test_floor_margin(tmp_path):
    # im3 follows a3, so a3 40 dB down puts the stand-in's im3 40 dB down
    values = bypass.figures(bench_folder(tmp_path))
    assert values["im3_floor_margin_db"] == pytest.approx(40, abs=0.05)
    assert values["im3_floor_dbm"] == pytest.approx(values["im3_m10_dbm"] - 40, abs=0.05)


@pytest.mark.parametrize("product", [2 * F1 - F2, 2 * F2 - F1])
def test_floor_takes_the_worse_product(tmp_path, product):
    # the stand-in's im3 line is negative, so 11 times its size on one product
    # leaves it 20 dB higher there and the margin must follow that product
    im3 = 0.75 * abs(A3) * 1e-2 * amplitude(UPPER) ** 3
    values = bypass.figures(bench_folder(tmp_path, linear_extra=[(product, 11 * im3)]))
    assert values["im3_floor_margin_db"] == pytest.approx(20, abs=0.05)


def test_compression_sign(tmp_path):
    values = bypass.figures(bench_folder(tmp_path, small_gain=-5.0, large_gain=-5.4))
    assert values["gain_small_db"] == pytest.approx(-5.0, abs=1e-3)
    assert values["compression_db"] == pytest.approx(0.4, abs=1e-3)


def test_expansion_is_negative(tmp_path):
    values = bypass.figures(bench_folder(tmp_path, small_gain=-5.4, large_gain=-5.0))
    assert values["compression_db"] == pytest.approx(-0.4, abs=1e-3)


def test_off_pair_margins(tmp_path):
    values = bypass.figures(bench_folder(tmp_path, gn_peak=0.1, gp_drop=0.09))
    assert values["mn_vgs_peak_mv"] == pytest.approx(102, abs=0.1)
    assert values["mn_vgs_margin_mv"] == pytest.approx(308, abs=0.1)
    assert values["mp_vsg_peak_mv"] == pytest.approx(90, abs=0.1)
    assert values["mp_vsg_margin_mv"] == pytest.approx(340, abs=0.1)


def test_junction_peaks(tmp_path):
    values = bypass.figures(bench_folder(tmp_path, out_low=0.088, sn_low=0.002))
    assert values["out_below_vss_mv"] == pytest.approx(88, abs=0.1)
    assert values["gn_below_vss_mv"] == pytest.approx(100, abs=0.1)
    assert values["sn_below_vss_mv"] == pytest.approx(2, abs=0.1)
    assert values["junction_forward_mv"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize(
    "peaks, worst",
    [
        ({"out_below_vss": 0.12, "gn_below_vss": 0.05, "sn_below_vss": 0.0, "out_above_vdd": -1.0}, 0.12),
        ({"out_below_vss": 0.05, "gn_below_vss": 0.12, "sn_below_vss": 0.0, "out_above_vdd": -1.0}, 0.12),
        ({"out_below_vss": -0.01, "gn_below_vss": -0.02, "sn_below_vss": -0.03, "out_above_vdd": 0.2}, 0.2),
        ({"out_below_vss": -0.01, "gn_below_vss": -0.02, "sn_below_vss": -0.03, "out_above_vdd": -0.5}, 0.0),
    ],
)
def test_junction_forward_worst(peaks, worst):
    assert bypass.junction_forward(peaks) == pytest.approx(worst)


def test_linear_level_must_match(tmp_path):
    with pytest.raises(RecordError):
        bypass.figures(bench_folder(tmp_path, linear_dbm=LOWER))


def test_negative_threshold_fails(tmp_path):
    with pytest.raises(RecordError):
        bypass.figures(bench_folder(tmp_path, mp_vth=-0.43))


@pytest.mark.parametrize(
    "name",
    [bypass.LINEAR_RECORD, bypass.SWING_RECORD, bypass.SETUP_FILE, "bypass_lower.txt", "twotone_levels.txt"],
)
def test_missing_record_fails(tmp_path, name):
    folder = bench_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(RecordError):
        bypass.figures(folder)


def test_cut_swing_record_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / bypass.SWING_RECORD
    path.write_text(path.read_text()[:-40])
    with pytest.raises(RecordError):
        bypass.figures(folder)


def test_garbled_setup_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / bypass.SETUP_FILE).write_text("mn_vth = 0.41\nmp_vth = n/a\nlinear_dbm = -10\n")
    with pytest.raises(RecordError):
        bypass.figures(folder)


def test_main_prints_no_figure_without_records(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path)
    (folder / bypass.SMALL_TONE / "function_rfout.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert bypass.main() == 1
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    assert bypass.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["compression_db"]) == pytest.approx(0.3, abs=1e-3)
    assert float(printed["junction_forward_mv"]) == pytest.approx(100, abs=0.1)


def test_one_level_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "twotone_levels.txt").write_text(
        f"tones {F1:g} {F2:g}\nperiods 2\nlevels 1\nrecord {UPPER} bypass_upper.txt\n"
    )
    with pytest.raises(RecordError):
        bypass.figures(folder)

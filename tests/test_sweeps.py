import math
from pathlib import Path

import pytest

from penrix import sweeps
from penrix.iip3 import TwoTone
from penrix.model import BenchError
from penrix.records import RecordError

CASES = Path(__file__).parent / "cases" / "sweeps"


def two_tone(pin, slope=3.0, offset=-120.0):
    im3 = offset + slope * (pin + 40)
    return TwoTone(pin, 3.9e9, 4.1e9, pin + 10, pin + 10, im3, im3 + 0.5, 0.0, 0.0)


# spacing and step

def test_narrow_spacing_takes_two_long_periods():
    low, high = sweeps.centred_tones(20e6)
    assert (low, high) == (3_990_000_000, 4_010_000_000)
    plan = sweeps.plan((low, high))
    assert plan.period == pytest.approx(100e-9)
    assert plan.step == pytest.approx(1e-12)
    assert plan.periods == 2


def test_specification_tones_fill_the_record():
    plan = sweeps.plan((3.9e9, 4.1e9))
    assert plan.period == pytest.approx(10e-9)
    assert plan.periods == 4
    assert plan.stop == pytest.approx(60e-9 + 2e-12)


def test_step_divides_a_period_of_no_whole_picoseconds():
    plan = sweeps.plan((3.1e9,))
    assert plan.step <= 1e-12
    assert plan.samples == 323
    assert plan.period / plan.step == pytest.approx(323, abs=1e-9)


def test_blocker_grid():
    assert sweeps.plan((4e9, 2.4e9)).period == pytest.approx(1.25e-9)
    assert sweeps.plan((4e9, 5.8e9)).period == pytest.approx(5e-9)


def test_tone_off_the_hertz_grid_is_refused():
    with pytest.raises(RecordError):
        sweeps.plan((4e9 + 0.5,))


def test_spacing_wider_than_the_centre_is_refused():
    with pytest.raises(ValueError):
        sweeps.centred_tones(9e9)


def test_emf_of_minus_30_dbm():
    assert sweeps.emf(-30) == pytest.approx(0.02)


# compression and desense

def test_p1db_interpolates_between_neighbours():
    assert sweeps.p1db([-40, -10, -5, 0], [10.0, 10.0, 9.5, 8.5]) == pytest.approx(-2.5)


def test_p1db_after_gain_expansion():
    assert sweeps.p1db([-40, -10, -5, 0], [10.0, 10.4, 9.6, 8.6]) == pytest.approx(-2.0)


def test_p1db_not_reached():
    assert sweeps.p1db([-40, -10, 0], [10.0, 9.8, 9.5]) is None


def test_levels_must_rise():
    with pytest.raises(ValueError):
        sweeps.p1db([-40, -10, -20], [10.0, 9.0, 8.0])


def test_desense_point():
    point = sweeps.desense_point([-20, -10, 0], [9.9, 9.5, 8.0], 10.0)
    assert point == pytest.approx(-10 + 10 / 3)


def test_desense_from_the_first_level_is_refused():
    with pytest.raises(ValueError):
        sweeps.desense_point([-20, -10], [8.5, 8.0], 10.0)


def test_model_tracks_the_transistors_up_to_the_first_departure():
    levels = [-40.0, -20.0, -10.0, -5.0]
    entries = []
    for level, gate in zip(levels, (5.0, 50.0, 160.0, 300.0)):
        entry = point(None, level)
        entry.values = {"swing_n_mv": gate, "swing_p_mv": gate / 2}
        entries.append((entry, 0.0))
    typical = {"levels": levels, "gains": [10.0, 9.9, 9.6, 9.0], "rows": entries}
    lna = {"levels": levels, "gains": [10.1, 10.0, 9.6, 8.5]}
    reach, gate = sweeps.tracking(typical, lna)
    assert reach == -10.0
    assert gate == pytest.approx(160.0)


# slope

def test_local_slope_of_a_cubic_product():
    rows = sweeps.local_slopes([two_tone(-30), two_tone(-35), two_tone(-40)])
    assert [result.pin_dbm for result, _ in rows] == [-40, -35, -30]
    assert rows[0][1] is None
    assert [slope for _, slope in rows[1:]] == pytest.approx([3.0, 3.0])


def test_local_slope_reports_the_worst_product():
    lower, upper = two_tone(-40), two_tone(-35, slope=2.0)
    assert sweeps.local_slopes([upper, lower])[1][1] == pytest.approx(2.0)


# records

def test_agreement_records():
    rows = {row["corner"]: row for row in sweeps.agreement(CASES / "agreement")}
    assert rows["ss"]["model_iip3_dbm"] == pytest.approx(2.571)
    assert rows["ss"]["iip3_difference_db"] == pytest.approx(0.127)
    assert "2.8.36" in rows["sf"]["error"]


def test_garbled_log_fails():
    with pytest.raises(RecordError):
        sweeps.read_figures(CASES / "agreement" / "sf" / "command.log", sweeps.AGREEMENT_FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        sweeps.read_figures(tmp_path / "command.log", sweeps.AGREEMENT_FIGURES)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("iip3_error_db = 0.1\nmodel_iip3_dbm = 2.0\n")
    with pytest.raises(RecordError, match="transistor_iip3_dbm"):
        sweeps.read_figures(log, sweeps.AGREEMENT_FIGURES)


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model_iip3_dbm = 2.0\nmodel_iip3_dbm = 2.1\n")
    with pytest.raises(RecordError):
        sweeps.read_figures(log, ("model_iip3_dbm",))


def point(record, level=-30.0):
    plan = sweeps.plan((4e9,))
    return sweeps.Point("p1db", "tt", "4ghz_m30", level, plan, (sweeps.emf(level), 0.0), key=(4e9,),
                        record=record)


def test_cut_record_fails():
    with pytest.raises(RecordError):
        sweeps.single_tone_dbm(*sweeps.read_record(CASES / "tone_cut.txt"), 4e9, 8)


def test_cut_record_is_kept_as_a_failure():
    entry = point(CASES / "tone_cut.txt")
    assert sweeps.tone_gain(entry) is None
    assert "cut" in entry.error


def test_missing_record_is_kept_as_a_failure(tmp_path):
    entry = point(tmp_path / "sweep_rfout.txt")
    assert sweeps.tone_gain(entry) is None
    assert "missing" in entry.error


def test_failed_small_signal_point_leaves_no_p1db(tmp_path):
    entries = [point(tmp_path / "none.txt", level) for level in (-40.0, -20.0)]
    summary = sweeps.compression(entries)
    assert "error" in summary and "p1db" not in summary


def test_record_of_a_known_gain(tmp_path):
    # 9 dB of transducer gain at -30 dBm available is -21 dBm into 50 ohm
    plan = sweeps.plan((4e9,))
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-21 / 10))
    steps = plan.samples * plan.periods
    lines = []
    for index in range(steps + 1):
        time = 20e-9 + index * plan.step
        lines.append(f" {time:.10e}  {amplitude * math.sin(2 * math.pi * 4e9 * time):.10e} \n")
    record = tmp_path / "sweep_rfout.txt"
    record.write_text("".join(lines))
    assert sweeps.tone_gain(point(record)) == pytest.approx(9.0, abs=1e-3)


# inputs and decks

def test_inputs_of_another_corner_fail(tmp_path):
    for corner in sweeps.CORNERS:
        (tmp_path / corner).mkdir()
        for name in sweeps.INPUTS:
            (tmp_path / corner / name).write_text("* tt\n")
    with pytest.raises(sweeps.SweepError, match="ss"):
        sweeps.check_inputs(tmp_path)


def test_missing_card_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "header.spice").write_text("* tt\n")
    with pytest.raises(sweeps.SweepError, match="model_params"):
        sweeps.check_inputs(tmp_path, ("tt",))


def test_settings_replace_the_control_values(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\n.control\nset tone_a = 3.9e9\nset emf_a = 0.02\n.endc\n")
    sweeps.settings(deck, {"tone_a": 3.99e9, "emf_a": 0.1})
    assert "set tone_a = 3990000000\nset emf_a = 0.1\n" in deck.read_text()


def test_settings_refuse_an_unknown_name(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text("title\n.control\nset tone_a = 3.9e9\n.endc\n")
    with pytest.raises(BenchError):
        sweeps.settings(deck, {"tone_b": 4.1e9})


@pytest.mark.parametrize("deck", [sweeps.MODEL_DECK, sweeps.LNA_DECK])
def test_decks_set_every_value(deck):
    text = (sweeps.ROOT / deck).read_text()
    for name in ("tone_a", "emf_a", "tone_b", "emf_b", "step", "settle", "stop"):
        assert text.count(f"set {name} = ") == 1
    assert "set num_threads=1" in text


def test_power_csv_header(tmp_path):
    rows = [{"pin": -30.0, "fund": -20.5, "im3": -89.2, "point": None}, {"pin": -27.5, "point": None}]
    path = tmp_path / "twotone_power.csv"
    sweeps.write_power_csv(rows, path)
    assert path.read_text().splitlines() == ["pin_dbm,fund_dbm,im3_dbm", "-30,-20.5000,-89.2000"]

from pathlib import Path

import numpy as np
import pytest

from penrix.iip3 import single_tone_dbm
from penrix.records import RecordError, read_columns

# 0.1 V at 4 GHz with a 10 mV second harmonic, 2 ps steps from 20 ns to 21 ns,
# laid out the way wrdata prints a scale and one vector
TONE_CASE = Path(__file__).parent / "cases" / "tone_4ghz_m10dbm.txt"


def case_text():
    return TONE_CASE.read_text()


def test_case_reads():
    times, values = read_columns(TONE_CASE, 2)
    assert len(times) == 501
    expected = 0.1 * np.sin(2 * np.pi * 4e9 * times + 0.7) + 0.01 * np.cos(2 * np.pi * 8e9 * times)
    assert np.max(np.abs(values - expected)) < 1e-9
    assert single_tone_dbm(times, values, 4e9, periods=4) == pytest.approx(-10.0, abs=0.001)


@pytest.mark.parametrize(
    "newline, message", [("", "newline"), ("\n", "holds 25 characters, the others at least 32")]
)
def test_cut_in_last_number(tmp_path, newline, message):
    text = case_text()
    last = text.rstrip("\n").rsplit("\n", 1)[1]
    cut = text[: len(text) - len(last) // 4]

    # the cut number still parses, with its exponent gone
    assert float(cut.split()[-1]) == pytest.approx(7.442, abs=1e-3)

    path = tmp_path / "cut.txt"
    path.write_text(cut + newline)
    with pytest.raises(RecordError, match=message):
        read_columns(path, 2)


def test_final_newline_dropped(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(case_text().rstrip("\n"))
    with pytest.raises(RecordError, match="newline"):
        read_columns(path, 2)


def test_wide_last_line_reads(tmp_path):
    # a three digit exponent makes the last line longer, which is no cut
    lines = case_text().splitlines(keepends=True)
    lines[-1] = " 2.10000000e-08  1.00000000e-100 \n"
    path = tmp_path / "record.txt"
    path.write_text("".join(lines))
    times, values = read_columns(path, 2)
    assert values[-1] == 1e-100
    assert len(times) == 501


def test_trailing_blank_line_reads(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(case_text() + "\n")
    assert read_columns(path, 2).shape == (2, 501)


def test_missing_empty_and_binary_records_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        read_columns(tmp_path / "absent.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n\n")
    with pytest.raises(RecordError, match="empty"):
        read_columns(empty, 2)
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b"\x00\xff\xfe\x80" * 16)
    with pytest.raises(RecordError):
        read_columns(binary, 2)

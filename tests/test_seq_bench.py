import pytest

from penrix.records import RecordError
from penrix.seq_bench import BENCHES, read_bench

RESET_NAMES = list(BENCHES["reset"]["figures"])

RESET_OUTPUT = """\
FAIL at 6690.000 ns, 50 MHz, clock running: ready rose 6.441 us after release
checks = 17217
failures = 1
unknown_outputs = 0
settle_us_20mhz = 16.1250
settle_us_50mhz = 6.4415
tb/penrix_seq_reset_tb.sv:191: $finish called at 18234626 (1ps)
"""


def read_text(tmp_path, text):
    log = tmp_path / "penrix_seq_reset_tb.log"
    log.write_text(text)
    return read_bench(log, RESET_NAMES)


def test_reads_every_figure(tmp_path):
    found = read_text(tmp_path, RESET_OUTPUT)
    assert found == {"checks": 17217, "failures": 1, "unknown_outputs": 0,
                     "settle_us_20mhz": pytest.approx(16.125), "settle_us_50mhz": pytest.approx(6.4415)}
    assert all(isinstance(found[name], int) for name in ("checks", "failures", "unknown_outputs"))


def test_failure_lines_and_other_names_are_left_alone(tmp_path):
    output = "FAIL at 1.0 ns: settle = 6.4 us\nsync_min_cycles_20mhz = 2.03\n" + RESET_OUTPUT
    assert "sync_min_cycles_20mhz" not in read_text(tmp_path, output)


def test_missing_line_fails(tmp_path):
    with pytest.raises(RecordError, match="unknown_outputs"):
        read_text(tmp_path, RESET_OUTPUT.replace("unknown_outputs = 0\n", ""))


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_count_that_does_not_parse(tmp_path, line):
    with pytest.raises(RecordError, match="failures|cannot read"):
        read_text(tmp_path, RESET_OUTPUT.replace("failures = 1", line))


@pytest.mark.parametrize("text", ["nan", "inf", "16.1.2", "x"])
def test_value_that_does_not_parse(tmp_path, text):
    with pytest.raises(RecordError, match="settle_us_20mhz|cannot read"):
        read_text(tmp_path, RESET_OUTPUT.replace("16.1250", text))


def test_repeated_line_fails(tmp_path):
    with pytest.raises(RecordError, match="failures is printed a second time"):
        read_text(tmp_path, RESET_OUTPUT + "failures = 0\n")


def test_no_checks_fails(tmp_path):
    with pytest.raises(RecordError, match="no checks"):
        read_text(tmp_path, RESET_OUTPUT.replace("checks = 17217", "checks = 0"))


def test_bench_names_every_clock():
    names = BENCHES["bench"]["figures"]
    assert names["checks"] == "seq_checks" and names["failures"] == "seq_failures"
    for clock in ("20mhz", "50mhz"):
        assert {f"return_us_{clock}", f"settle_us_{clock}", f"entry_us_{clock}"} <= set(names)

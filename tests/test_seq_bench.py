import pytest

from penrix.seq_bench import BENCHES, parse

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


def test_reads_every_figure():
    found, problems = parse(RESET_OUTPUT, RESET_NAMES)
    assert problems == []
    assert found == {"checks": 17217, "failures": 1, "unknown_outputs": 0,
                     "settle_us_20mhz": pytest.approx(16.125), "settle_us_50mhz": pytest.approx(6.4415)}


def test_failure_lines_and_other_names_are_left_alone():
    output = "FAIL at 1.0 ns: settle = 6.4 us\nsync_min_cycles_20mhz = 2.03\n" + RESET_OUTPUT
    found, problems = parse(output, RESET_NAMES)
    assert problems == []
    assert "sync_min_cycles_20mhz" not in found


def test_missing_line_gives_no_figure():
    output = RESET_OUTPUT.replace("unknown_outputs = 0\n", "")
    found, problems = parse(output, RESET_NAMES)
    assert "unknown_outputs" not in found
    assert problems == ["unknown_outputs missing"]


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_count_that_does_not_parse(line):
    found, problems = parse(RESET_OUTPUT.replace("failures = 1", line), RESET_NAMES)
    assert "failures" not in found
    assert len(problems) == 1 and problems[0].startswith("failures")


@pytest.mark.parametrize("text", ["nan", "inf", "16.1.2", "x"])
def test_value_that_does_not_parse(text):
    found, problems = parse(RESET_OUTPUT.replace("16.1250", text), RESET_NAMES)
    assert "settle_us_20mhz" not in found
    assert len(problems) == 1 and problems[0].startswith("settle_us_20mhz")


def test_repeated_line_gives_no_figure():
    found, problems = parse(RESET_OUTPUT + "failures = 0\n", RESET_NAMES)
    assert "failures" not in found
    assert problems == ["failures printed 2 times"]


def test_no_checks_is_a_problem():
    found, problems = parse(RESET_OUTPUT.replace("checks = 17217", "checks = 0"), RESET_NAMES)
    assert found["checks"] == 0
    assert problems == ["the bench made no checks"]


def test_bench_names_every_clock():
    names = BENCHES["bench"]["figures"]
    assert names["checks"] == "seq_checks" and names["failures"] == "seq_failures"
    for clock in ("20mhz", "50mhz"):
        assert {f"return_us_{clock}", f"settle_us_{clock}", f"entry_us_{clock}"} <= set(names)

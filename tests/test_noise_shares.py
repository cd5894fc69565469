import subprocess
import sys
from pathlib import Path

import pytest

from penrix.noise_shares import RAW_FILE, SHARE_NAMES, read_raw, shares
from penrix.records import RecordError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "noise_shares"

# powers of 1e-20 V^2/Hz, 100 of them under xdut and 0.01 in the bench's supply feed
KNOWN = {
    "mn_rgate_share_pct": 16.0,
    "mp_rgate_share_pct": 12.0,
    "mn_channel_share_pct": 7.0,
    "mp_channel_share_pct": 14.0,
    "mn_other_share_pct": 7.0,
    "mp_other_share_pct": 6.0,
    "rd_share_pct": 0.5,
    "input_coils_share_pct": 28.0,
    "output_coils_share_pct": 2.5,
    "bypass_path_share_pct": 0.5,
    "rest_share_pct": 6.5,
}


def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "penrix.noise_shares"],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def run_folder(tmp_path, text):
    (tmp_path / RAW_FILE).write_text(text)
    return tmp_path


def edited(old, new, case="extracted_pair.txt"):
    text = (CASES / case).read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("case", ["extracted_pair.txt", "schematic_pair.txt"])
def test_known_shares(case):
    result = shares(read_raw(CASES / case))
    assert list(result) == list(SHARE_NAMES)
    assert result == pytest.approx(KNOWN, abs=1e-9)


def test_command_prints_every_share(tmp_path):
    folder = run_folder(tmp_path, (CASES / "extracted_pair.txt").read_text())
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == list(SHARE_NAMES)
    assert sum(float(value) for value in printed.values()) == pytest.approx(100, abs=0.01)


def test_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "missing" in done.stderr


def test_binary_write(tmp_path):
    (tmp_path / RAW_FILE).write_bytes((CASES / "binary_write.bin").read_bytes())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not an ascii raw file" in done.stderr


@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_truncated_file(tmp_path, keep):
    text = (CASES / "extracted_pair.txt").read_text()
    cut = text[: int(len(text) * keep)]
    with pytest.raises(RecordError):
        read_raw(run_folder(tmp_path, cut) / RAW_FILE)

    # cut at a line end, so only the count tells
    cut = cut[: cut.rindex("\n") + 1]
    with pytest.raises(RecordError, match="cut|expected|missing"):
        read_raw(run_folder(tmp_path, cut) / RAW_FILE)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("\t0.000000000000000e+00\n", "\t0.0000000000O0000e+00\n", "unparsed value"),
        ("\t0.000000000000000e+00\n", "\tnan\n", "not finite"),
        ("No. Points: 1", "No. Points: 101", "one expected"),
        ("Flags: real", "Flags: complex", "real ascii plot"),
        ("\t5\tonoise_n", "\t6\tonoise_n", "variable 5 expected"),
    ],
)
def test_garbled_file(tmp_path, old, new, message):
    with pytest.raises(RecordError, match=message):
        read_raw(run_folder(tmp_path, edited(old, new)) / RAW_FILE)


def test_altered_value_breaks_the_sums(tmp_path):
    # Mn's rgate density, 4e-10, read with one digit off
    text = edited("\t4.000000000000000e-10\n", "\t4.100000000000000e-10\n")
    with pytest.raises(RecordError, match="do not add up"):
        shares(read_raw(run_folder(tmp_path, text) / RAW_FILE))


def test_pair_not_found(tmp_path):
    text = edited("xrf_nmos_out", "xrf_nmos_in")
    with pytest.raises(RecordError, match="Mn"):
        shares(read_raw(run_folder(tmp_path, text) / RAW_FILE))

    text = edited("xrf_nmos_out", "xrf_nmos_in").replace("xrf_pmos_out", "xrf_pmos_in")
    done = run_post(run_folder(tmp_path, text))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "neither Mn nor Mp" in done.stderr


def test_pair_without_gate_resistance(tmp_path):
    text = edited("xrf_pmos_out.nsg13_lv_pmos_rgate", "xrf_pmos_out.nsg13_lv_pmos_rgatx")
    with pytest.raises(RecordError, match="Mp .* no separate gate resistance"):
        shares(read_raw(run_folder(tmp_path, text) / RAW_FILE))


def test_both_namings_at_once(tmp_path):
    text = edited("xrf_pmos_out", "xpair.xmp")
    with pytest.raises(RecordError, match="both"):
        shares(read_raw(run_folder(tmp_path, text) / RAW_FILE))


def test_missing_group(tmp_path):
    text = edited("xdut.xbyp.", "xdut.xrest.")
    with pytest.raises(RecordError, match="bypass path"):
        shares(read_raw(run_folder(tmp_path, text) / RAW_FILE))

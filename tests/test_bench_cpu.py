import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from bench_cpu import RunError, log_times, main, markdown, table

CASES = ROOT / "tests" / "cases" / "bench_cpu"

# seconds from each log's creation to its last write
SECONDS = {
    "penrix/spec/sparam/tt/run.log": 2.0,
    "penrix/spec/sparam/ss/run.log": 2.5,
    "penrix/spec/sparam/tt_pair_pre_layout_0.75/run.log": 3.0,
    "penrix/spec/startup/tt/run.log": 38.0,
    "penrix/spec/startup/tt_iref_delay_5u/run.log": 24.0,
    "penrix/spec/startup/tt_sample_1/run.log": 37.0,
    "penrix/spec/startup/tt_sample_2/run.log": 39.0,
    "penrix/spec/twotone/tt/run.log": 200.0,
    "penrix/spec/twotone/tt/post.log": 1.5,
    "penrix/spec/twotone/tt_twotone_levels_1_sample_1/run.log": 100.0,
    "penrix/spec/twotone/tt_twotone_levels_1_sample_1/post.log": 1.25,
    "penrix/spec/model/tt/command.log": 60.0,
    "penrix/faults/model_tone_level_slip/run/spec/model/tt/command.log": 61.0,
    "penrix/faults/model_tone_level_slip/run/spec/model/ss/command.log": 59.0,
    "penrix/faults/model_tone_level_slip/run.log": 900.0,
    "penrix/cells/lna_core/extract.log": 5.0,
    "penrix_core/spec/core_startup/tt/run.log": 30.0,
    "penrix_core/spec/core_startup/ff/run.log": 90.0,
}


def age(path, seconds):
    created, _ = log_times(path)
    stamp = created + round(seconds * 1e9)
    os.utime(path, ns=(stamp, stamp))


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(CASES, copy)
    for name, seconds in SECONDS.items():
        age(copy / name, seconds)
    return copy


def test_known_table(run):
    seconds, counts = table([run / "penrix", run / "penrix_core"])
    assert seconds["penrix", "sparam"] == pytest.approx({"corners": 4.5, "at values": 3.0})
    assert seconds["penrix", "startup"] == pytest.approx({"corners": 38.0, "at values": 24.0, "samples": 76.0})
    assert seconds["penrix", "twotone"] == pytest.approx({"corners": 201.5, "samples": 101.25})
    assert seconds["penrix", "model"] == pytest.approx({"corners": 60.0, "faults": 120.0})
    assert seconds["penrix_core", "core_startup"] == pytest.approx({"corners": 120.0})
    assert counts == {
        ("penrix", "sparam"): 3,
        ("penrix", "startup"): 4,
        ("penrix", "twotone"): 2,
        ("penrix", "model"): 3,
        ("penrix_core", "core_startup"): 2,
    }


def test_markdown(run):
    lines = markdown([run / "penrix", run / "penrix_core"]).splitlines()
    assert lines[0].startswith("Wall seconds of each single-threaded bench run")
    assert "| penrix | startup | 4 | 38 | 24 | 76 |  | 138 | 2.3 |" in lines
    assert "| penrix | twotone | 2 | 202 |  | 101 |  | 303 | 5.0 |" in lines
    assert lines[-1] == "| all |  | 14 |  |  |  |  | 748 | 12.5 |"


def test_missing_folder_fails(run, capsys):
    assert main([str(run / "penrix"), str(run / "penrix_gone")]) == 1
    assert "penrix_gone is missing" in capsys.readouterr().err


def test_folder_without_runs_fails(run):
    shutil.rmtree(run / "penrix_core" / "spec")
    with pytest.raises(RunError, match="holds no bench run"):
        table([run / "penrix_core"])


def test_missing_log_fails(run):
    (run / "penrix" / "spec" / "twotone" / "tt" / "post.log").unlink()
    with pytest.raises(RunError, match="post.log is missing"):
        table([run / "penrix"])


def test_copied_folder_fails(tmp_path):
    # a copy keeps the last writes but not the creation times
    copy = tmp_path / "copy"
    shutil.copytree(CASES, copy)
    log = copy / "penrix_core" / "spec" / "core_startup" / "tt" / "run.log"
    created, _ = log_times(log)
    os.utime(log, ns=(created - 10**9, created - 10**9))
    with pytest.raises(RunError, match="before it was created"):
        table([copy / "penrix_core"])

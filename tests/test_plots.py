import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from penrix.records import RecordError
from plot_iip3_histogram import read_iip3_samples
from plot_mode_switch import read_mode_switch
from plot_noise import read_noise
from plot_records import read_figures, run_label
from plot_startup import read_startup
from plot_twotone import draw, intercept_lines, read_intercepts, read_twotone, sweep_fundamental

# a signoff run's spec folder in miniature, and the model's sweep folder
CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "penrix" / "spec"
SWEEPS = CASES / "sweeps"
SAMPLES = np.arange(1, 21)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "penrix" / "spec"
    shutil.copytree(RUN, copy)
    return copy


@pytest.fixture
def sweeps(tmp_path):
    copy = tmp_path / "sweeps"
    shutil.copytree(SWEEPS, copy)
    return copy


def test_noise_reads():
    curves = read_noise(RUN)
    assert list(curves) == ["tt", "ss", "ff", "sf", "fs"]
    ghz, nf_db = curves["tt"]
    assert ghz == pytest.approx([2, 3, 4, 5, 6, 7])
    assert nf_db[2] == pytest.approx(3.0)
    assert curves["ss"][1][2] == pytest.approx(3.5)
    assert curves["fs"][1][0] == pytest.approx(8.4)


def test_startup_reads():
    traces = read_startup(RUN)
    us, supply, drain, gate = traces["ss"]
    assert us == pytest.approx([0, 1, 2, 3, 4, 5])
    assert supply[-1] == pytest.approx(1.08)
    assert drain[-1] == pytest.approx(0.54)
    assert gate[-1] == pytest.approx(0.44)
    assert traces["ff"][1][-1] == pytest.approx(1.32)


def test_mode_switch_reads():
    us, controls, drain, rfout, vdd = read_mode_switch(RUN)
    assert us == pytest.approx([0, 1, 2, 3, 4])
    assert vdd == pytest.approx(1.2)
    assert controls["byp_on"] == pytest.approx([0, 0, 0, 1, 0])
    assert controls["core_en"] == pytest.approx([0, 1, 0, 0, 1])
    assert drain[1] == pytest.approx(0.6)


def test_twotone_reads():
    (pin, fund, im3), points = read_twotone(RUN, SWEEPS)
    assert pin == pytest.approx(np.arange(-40, 5, 5))
    assert fund == pytest.approx(pin + 10)
    assert im3 == pytest.approx(3 * pin)
    assert points == {-30: (-20.0, -90.0), -36: (-26.0, -108.0)}
    assert sweep_fundamental((pin, fund, im3), "sweep") == pytest.approx(-20.0)


def test_twotone_quotes_bench_intercepts():
    # the lower fundamental and higher IM3 alone would give +5.00 dBm for both
    intercepts = read_intercepts(RUN)
    assert intercepts == {"model": pytest.approx(5.3), "transistors": pytest.approx(5.1)}

    figure = draw(RUN, SWEEPS)
    axes = figure.axes[0]
    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    assert "model bench, IIP3 +5.30 dBm" in labels
    assert "twotone bench, IIP3 +5.10 dBm" in labels
    assert "signoff run" in axes.get_title()

    # both lines of each pair end at the quoted intercept
    ends = sorted((line.get_xdata()[-1], line.get_ydata()[-1]) for line in axes.get_lines()[4:])
    assert np.ravel(ends) == pytest.approx([5.1, 15.1] * 3 + [5.3, 15.3] * 3)
    plt.close(figure)


def test_intercept_lines():
    first, third, oip3 = intercept_lines(-20.0, 5.1, -40.0)
    assert oip3 == pytest.approx(15.1)
    assert first == pytest.approx(-30.0)
    assert third == pytest.approx(-120.2)
    assert intercept_lines(-20.0, 5.1, -30.0)[:2] == pytest.approx((-20.0, -90.2))


def test_iip3_samples_read():
    samples, model_dbm, transistor_dbm = read_iip3_samples(RUN)
    assert samples == list(SAMPLES)
    assert model_dbm == pytest.approx(-2 + 0.1 * SAMPLES)
    assert transistor_dbm == pytest.approx(4 + 0.05 * SAMPLES)


def test_run_labels():
    assert run_label(RUN) == "signoff run"
    assert run_label("build/signoff/penrix.sim.noise/spec") == "signoff sim run penrix.sim.noise"
    assert run_label("/tmp/review/spec") == "run review"


def test_missing_corner_fails(run):
    shutil.rmtree(run / "noise" / "ss")
    with pytest.raises(RecordError, match="ss/nf_sweep.txt is missing"):
        read_noise(run)
    (run / "startup" / "fs" / "startup.txt").unlink()
    with pytest.raises(RecordError, match="fs/startup.txt is missing"):
        read_startup(run)


def test_garbled_records_fail(run):
    path = run / "noise" / "tt" / "nf_sweep.txt"
    path.write_text(path.read_text().replace("3.0000000000e+00", "3.0000000000e+0x"))
    with pytest.raises(RecordError, match="nf_sweep.txt:3"):
        read_noise(run)

    path = run / "startup" / "tt" / "startup.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]) + " ".join(lines[-1].split()[:3]) + "\n")
    with pytest.raises(RecordError, match="3 columns, 4 expected"):
        read_startup(run)


def test_short_noise_sweep_fails(run):
    path = run / "noise" / "sf" / "nf_sweep.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:4]))
    with pytest.raises(RecordError, match="does not span 2 to 7 GHz"):
        read_noise(run)


def test_sample_count_fails(run):
    shutil.rmtree(run / "model" / "tt_sample_7")
    with pytest.raises(RecordError, match="holds 19 tt samples, 20 expected"):
        read_iip3_samples(run)


def test_other_samples_fail(run):
    (run / "model" / "tt_sample_7").rename(run / "model" / "tt_sample_21")
    with pytest.raises(RecordError, match="different tt samples"):
        read_iip3_samples(run)


@pytest.mark.parametrize(
    "text, message",
    [
        ("iip3_dbm = -1.7O\n", "cannot read 'iip3_dbm = -1.7O'"),
        ("iip3_dbm =\n", "cannot read"),
        ("iip3_dbm = nan\n", "not finite"),
        ("iip3_dbm = -1.7\niip3_dbm = -1.6\n", "printed a second time"),
        ("iip3_m36_dbm = -1.7\n", "holds no iip3_dbm"),
    ],
)
def test_garbled_logs_fail(run, text, message):
    (run / "model" / "tt_sample_4" / "command.log").write_text(text)
    with pytest.raises(RecordError, match=message):
        read_iip3_samples(run)


def test_sample_names_with_settings(run):
    # signoff sim --at writes the value as a float
    for path in (run / "twotone").glob("tt_twotone_levels_1_sample_*"):
        path.rename(path.with_name(path.name.replace("levels_1_", "levels_1.0_")))
    samples, _, transistor_dbm = read_iip3_samples(run)
    assert samples == list(SAMPLES)
    assert transistor_dbm == pytest.approx(4 + 0.05 * SAMPLES)


def test_same_sample_twice_fails(run):
    shutil.copytree(run / "twotone" / "tt_twotone_levels_1_sample_5", run / "twotone" / "tt_sample_5")
    with pytest.raises(RecordError, match="tt sample 5 twice"):
        read_iip3_samples(run)


def test_missing_logs_fail(run):
    (run / "twotone" / "tt_twotone_levels_1_sample_9" / "post.log").unlink()
    with pytest.raises(RecordError, match="tt_twotone_levels_1_sample_9/post.log is missing"):
        read_iip3_samples(run)
    with pytest.raises(RecordError, match="holds no fund_m36_dbm"):
        read_figures(run / "twotone" / "tt_twotone_levels_1_sample_1" / "post.log", ["iip3_dbm", "fund_m36_dbm"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("pin,fund,im3\n-30,-20,-90\n-20,-10,-60\n", "header"),
        ("pin_dbm,fund_dbm,im3_dbm\n-30,-20,-90\n-20,-10\n", ":3: 2 fields"),
        ("pin_dbm,fund_dbm,im3_dbm\n-30,-20,-90\n-20,-10,-6O\n", ":3:"),
        ("pin_dbm,fund_dbm,im3_dbm\n-30,-20,-90\n-20,-10,-inf\n", "not finite"),
        ("pin_dbm,fund_dbm,im3_dbm\n-20,-10,-60\n-30,-20,-90\n", "does not rise"),
        ("pin_dbm,fund_dbm,im3_dbm\n-30,-20,-90\n", "fewer than two"),
        ("", "header"),
    ],
)
def test_garbled_sweep_fails(run, sweeps, text, message):
    (sweeps / "twotone_power.csv").write_text(text)
    with pytest.raises(RecordError, match=message):
        read_twotone(run, sweeps)


def test_missing_sweep_and_level_fail(run, sweeps):
    log = run / "twotone" / "tt" / "post.log"
    log.write_text(log.read_text().replace("im3_m36_dbm = -108.000\n", ""))
    with pytest.raises(RecordError, match="holds no im3_m36_dbm"):
        read_twotone(run, sweeps)
    (sweeps / "twotone_power.csv").unlink()
    with pytest.raises(RecordError, match="twotone_power.csv is missing"):
        read_twotone(run, sweeps)


def test_sweep_short_of_reference_fails(sweeps):
    path = sweeps / "twotone_power.csv"
    path.write_text("pin_dbm,fund_dbm,im3_dbm\n-20,-10,-60\n-10,0,-30\n")
    model, _ = read_twotone(RUN, sweeps)
    with pytest.raises(RecordError, match="does not reach -30 dBm"):
        sweep_fundamental(model, path)


@pytest.mark.parametrize("log", ["model/tt/command.log", "twotone/tt/post.log"])
@pytest.mark.parametrize(
    "replacement, message",
    [("", "holds no iip3_dbm"), ("iip3_dbm = 5.1O\n", "cannot read 'iip3_dbm = 5.1O'")],
)
def test_bench_intercept_faults_fail(run, log, replacement, message):
    path = run / log
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(replacement if line.startswith("iip3_dbm ") else line for line in lines))
    with pytest.raises(RecordError, match=message):
        read_intercepts(run)


def test_twotone_plot_names_missing_model_log(run, tmp_path):
    (run / "model" / "tt" / "command.log").unlink()
    output = tmp_path / "twotone.png"
    done = plot("plot_twotone.py", run, SWEEPS, output)
    assert done.returncode == 1
    assert done.stderr.startswith("plot_twotone: ") and "model/tt/command.log is missing" in done.stderr
    assert not output.exists()


def plot(script, *arguments):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "MPLBACKEND": "Agg"}
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / script), *map(str, arguments)],
        capture_output=True,
        text=True,
        env=environment,
        cwd=ROOT,
    )


@pytest.mark.parametrize(
    "script, inputs",
    [
        ("plot_sparam.py", (RUN,)),
        ("plot_noise.py", (RUN,)),
        ("plot_startup.py", (RUN,)),
        ("plot_twotone.py", (RUN, SWEEPS)),
        ("plot_iip3_histogram.py", (RUN,)),
    ],
)
def test_plots_draw(tmp_path, script, inputs):
    output = tmp_path / "plot.png"
    done = plot(script, *inputs, output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


def test_plot_names_missing_record(run, tmp_path):
    shutil.rmtree(run / "noise" / "fs")
    output = tmp_path / "noise.png"
    done = plot("plot_noise.py", run, output)
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("plot_noise: ") and "fs/nf_sweep.txt is missing" in lines[0]
    assert not output.exists()


def test_plot_wrong_arguments():
    done = plot("plot_startup.py", RUN)
    assert done.returncode == 2
    assert "usage" in done.stderr

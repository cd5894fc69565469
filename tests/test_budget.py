from pathlib import Path

import pytest

from penrix.budget import (
    cascade_iip3_dbm,
    closures,
    fill_bench,
    friis_nf_db,
    iip3_budget,
    main,
    noise_budget,
    read_budget,
    read_log_figure,
    read_shares,
)
from penrix.records import RecordError

# unequal stage noise (0.9, 8.2 and 0.5 against 8.0 for the source) that
# closes on both bench figures, laid out the way the model bench writes it
BUDGET_CASE = Path(__file__).parent / "cases" / "budget_tt.txt"

# the noise bench's post log for tests/cases/noise_shares/extracted_pair.txt
SHARES_CASE = Path(__file__).parent / "cases" / "noise_shares" / "post_log.txt"


def case_with(tmp_path, *names, value=None):
    lines = [line for line in BUDGET_CASE.read_text().splitlines() if line.split()[0] not in names]
    if value is not None:
        lines.append(f"{names[0]} = {value}")
    path = tmp_path / "budget.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def spec_folder(tmp_path, corners=("tt", "ss")):
    run = tmp_path / "spec"
    for corner in corners:
        (run / "noise" / corner).mkdir(parents=True)
        (run / "noise" / corner / "post.log").write_text(SHARES_CASE.read_text())
    return run


def test_known_cascade():
    # F = 1.585 + (3.981 - 1)/10 + (10 - 1)/(10*100) = 1.892, so NF = 2.769 dB
    assert friis_nf_db([(10, 2), (20, 6), (None, 10)]) == pytest.approx(2.769, abs=0.01)


def test_cascade_needs_inner_gains():
    with pytest.raises(ValueError):
        friis_nf_db([(None, 2), (20, 6)])


def test_iip3_two_nonlinear_stages():
    # 1/IIP3 = 1/10 mW + 10/31.62 mW = 0.4162 /mW, so IIP3 = 2.403 mW = 3.807 dBm
    assert cascade_iip3_dbm([(10, 10), (None, 15)]) == pytest.approx(3.807, abs=0.01)


def test_iip3_linear_stages():
    # a lossy stage ahead raises the input intercept by its loss
    assert cascade_iip3_dbm([(-3, None), (12, 9), (None, None)]) == pytest.approx(12.0, abs=1e-9)
    assert cascade_iip3_dbm([(-3, None), (None, None)]) is None


def test_unequal_parts_close():
    record = read_budget(BUDGET_CASE)
    rows = noise_budget(record)
    assert [round(row.share_pct, 1) for row in rows] == [9.4, 85.4, 5.2]

    # F = 1 + (0.9 + 8.2 + 0.5)/8.0 = 2.2, whatever the gains
    assert rows[-1].cascade_nf_db == pytest.approx(3.424, abs=0.001)
    assert rows[0].cascade_nf_db == pytest.approx(rows[0].nf_db)

    # 9.8 - 4.2 + (4.6 - 5.3) + (4.1 - 4.6)
    assert iip3_budget(record).total_dbm == pytest.approx(4.4, abs=1e-9)
    assert all(closure.closed for closure in closures(record))


@pytest.mark.parametrize("name, value, quantity", [("nf_bench_db", 3.924, "NF"), ("iip3_bench_dbm", 3.9, "IIP3")])
def test_miss_fails_closure(tmp_path, name, value, quantity):
    record = read_budget(case_with(tmp_path, name, value=value))
    missed = [closure for closure in closures(record) if not closure.closed]
    assert [closure.quantity for closure in missed] == [quantity]
    assert abs(missed[0].difference) == pytest.approx(0.5, abs=0.01)


def test_command_writes_page(tmp_path, capsys):
    output = tmp_path / "doc" / "error_budget.rst"
    run = spec_folder(tmp_path)
    status = main([str(BUDGET_CASE), str(BUDGET_CASE), "--worst-corner", "ss", "--output", str(output), "--run", str(run)])
    assert status == 0
    text = output.read_text()
    assert "penrix/budget.py" in text.splitlines()[3]
    assert str(BUDGET_CASE) in text.splitlines()[3]
    assert text.count("cascade NF (dB)") == 2
    assert "misses" not in capsys.readouterr().out


def table_rows(text, first_cell):
    """Rows of each list-table whose header starts with first_cell, as lists of cells."""
    tables = []
    for block in text.split(".. list-table::")[1:]:
        rows = []
        for line in block.splitlines()[2:]:
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):]])
            elif line.startswith("     - ") and rows:
                rows[-1].append(line[len("     - "):])
            elif line.strip() and not line.startswith("   "):
                break
        if rows and rows[0][0] == first_cell:
            tables.append(rows[1:])
    return tables


def test_page_names_contributors(tmp_path):
    output = tmp_path / "error_budget.rst"
    run = spec_folder(tmp_path)
    assert main([str(BUDGET_CASE), str(BUDGET_CASE), "--worst-corner", "ss", "--output", str(output), "--run", str(run)]) == 0
    text = output.read_text()
    assert "noise bench's .noise on the transistors" in text
    assert "not from the model" in text
    assert f"ss: contributor shares from {run / 'noise' / 'ss' / 'post.log'}" in text

    tables = table_rows(text, "contributor")
    assert len(tables) == 2
    for rows in tables:
        shares = {row[0]: (row[1], float(row[2])) for row in rows}
        assert shares["Mn gate resistance"] == ("core", 16.0)
        assert shares["Mp gate resistance"] == ("core", 12.0)
        assert shares["Mn channel"] == ("core", 7.0)
        assert shares["Mp channel"] == ("core", 14.0)
        assert shares["Rd across Ld"] == ("output network", 0.5)
        assert shares["losses of Ld and L2"] == ("output network", 2.5)
        assert shares["losses of Lin, L1 and Ls"] == ("input network", 28.0)
        assert sum(share for _, share in shares.values()) == pytest.approx(100, abs=0.05)


def test_missing_shares_log(tmp_path, capsys):
    output = tmp_path / "error_budget.rst"
    run = spec_folder(tmp_path, corners=("tt",))
    status = main([str(BUDGET_CASE), str(BUDGET_CASE), "--worst-corner", "ss", "--output", str(output), "--run", str(run)])
    assert status == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert str(run / "noise" / "ss" / "post.log") in error
    assert not output.exists()

    # without a run folder there is no shares log at all
    assert main([str(BUDGET_CASE), str(BUDGET_CASE), "--worst-corner", "ss", "--output", str(output)]) == 2
    assert "--run" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rest_share_pct = 6.500", "rest_share_pct = 7.500", "add up to 101.000%"),
        ("rd_share_pct = 0.500", "", "no rd_share_pct line"),
        ("rd_share_pct = 0.500", "rd_share_pct = -0.500", "below zero"),
        ("rd_share_pct = 0.500", "rd_share_pct = nan", "not finite"),
        ("rd_share_pct = 0.500", "rd_share_pct = 0.500\nrd_share_pct = 0.500", "second time"),
    ],
)
def test_shares_log_checked(tmp_path, old, new, message):
    log = tmp_path / "post.log"
    log.write_text(SHARES_CASE.read_text().replace(old, new))
    with pytest.raises(RecordError, match=message):
        read_shares(log)


def test_command_miss_exits_after_page(tmp_path, capsys):
    output = tmp_path / "error_budget.rst"
    worst = case_with(tmp_path, "nf_bench_db", value=3.924)
    run = spec_folder(tmp_path)
    status = main([str(BUDGET_CASE), str(worst), "--worst-corner", "ss", "--output", str(output), "--run", str(run)])
    assert status == 1
    assert output.is_file()
    assert "ss: NF misses" in capsys.readouterr().out


def test_bench_figures_from_run_folder(tmp_path):
    record = case_with(tmp_path, "nf_bench_db", "iip3_bench_dbm")
    run = spec_folder(tmp_path)
    for corner in ("tt", "ss"):
        (run / "noise" / corner / "run.log").write_text("drain_offset_mv = 1.2\nnf_db = 3.52\n")
        (run / "twotone" / corner).mkdir(parents=True)
        (run / "twotone" / corner / "post.log").write_text("iip3_dbm = 4.3\niip3_m30_dbm = 4.31\n")
    output = tmp_path / "error_budget.rst"
    arguments = [str(record), str(record), "--worst-corner", "ss", "--output", str(output)]
    assert main(arguments + ["--run", str(run)]) == 0
    assert str(run / "twotone" / "ss" / "post.log") in output.read_text()

    # the command line wins over the run folder
    assert main(arguments + ["--run", str(run), "--nf-bench-worst", "2.9"]) == 1

    # neither place holds them
    assert main(arguments) == 2
    with pytest.raises(RecordError, match="neither"):
        fill_bench(read_budget(record), record, "ss", {}, None)


def test_log_without_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rppd silent: rd makes no noise, so nf_db is not printed\n")
    with pytest.raises(RecordError, match="no nf_db line"):
        read_log_figure(log, "nf_db")


def test_missing_name(tmp_path):
    with pytest.raises(RecordError, match="lacks n_core"):
        read_budget(case_with(tmp_path, "n_core"))


@pytest.mark.parametrize(
    "line, message",
    [
        ("n_output = 0.5e-18 V^2/Hz", "unparsed"),
        ("n_output 0.5e-18", "unparsed"),
        ("n_output = 0.5e-1.8", "unparsed"),
        ("n_output = nan", "not a finite"),
        ("n_outptu = 0.5e-18", "unknown name"),
    ],
)
def test_garbled_line(tmp_path, line, message):
    path = case_with(tmp_path, "n_output")
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(RecordError, match=message):
        read_budget(path)


def test_repeated_name(tmp_path):
    path = tmp_path / "budget.txt"
    path.write_text(BUDGET_CASE.read_text() + "n_core = 8.2e-18\n")
    with pytest.raises(RecordError, match="twice"):
        read_budget(path)


def test_missing_record(tmp_path, capsys):
    with pytest.raises(RecordError, match="missing"):
        read_budget(tmp_path / "budget.txt")
    status = main([str(tmp_path / "budget.txt"), str(BUDGET_CASE), "--worst-corner", "ss", "--output", str(tmp_path / "page.rst")])
    assert status == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert not (tmp_path / "page.rst").exists()

# ----------------------------------------------------------------------------
# test_bench_times.py : tests of the bench run-time report
# ----------------------------------------------------------------------------

import os

import pytest

from tools import bench_times


def run_folder(root, bench, corner, log, start, end, text=""):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("deck\n")
    os.utime(deck, (start, start))
    record = folder / log
    record.write_text(text)
    os.utime(record, (end, end))
    return folder


@pytest.fixture
def report(tmp_path):
    run_folder(tmp_path, "idle", "tt", "run.log", 1000.0, 1600.0)
    run_folder(tmp_path, "dc", "tt", "command.log", 1000.0, 1300.0,
               "code_p0p00 = 0.0\ncpu_s = 850.5\nwall_s = 300.0\n")
    return tmp_path / "report.json"


def test_wall_time_is_log_end_minus_deck(report):
    rows = {(bench, run): (wall, cpu) for bench, run, wall, cpu in bench_times.bench_times(report)}
    assert rows[("idle", "tt")] == (pytest.approx(600.0), None)
    assert rows[("dc", "tt")] == (pytest.approx(300.0), pytest.approx(850.5))


def test_command_without_cpu_line_shows_none(tmp_path):
    run_folder(tmp_path, "dc", "ss_cold", "command.log", 0.0, 10.0, "dc bench failed\n")
    rows = bench_times.bench_times(tmp_path / "report.json")
    assert rows == [("dc", "ss_cold", pytest.approx(10.0), None)]


def test_two_cpu_lines_fail(tmp_path):
    run_folder(tmp_path, "dc", "tt", "command.log", 0.0, 10.0, "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path / "report.json")


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "report.json")
    assert bench_times.main(["bench_times.py", str(tmp_path / "report.json")]) == 1


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "report.json")


def test_report_lists_every_run(report, capsys):
    assert bench_times.main(["bench_times.py", str(report)]) == 0
    out = capsys.readouterr().out
    assert "idle" in out and "600.0" in out and "850.5" in out

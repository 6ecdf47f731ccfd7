# ----------------------------------------------------------------------------
# test_bench_times.py : tests of the bench run-time report
# ----------------------------------------------------------------------------

import json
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


def write_report(root, *texts):
    items = [{"name": f"row{k}", "status": "error", "text": text}
             for k, text in enumerate(texts)]
    report = root / "report.json"
    report.write_text(json.dumps({"verdict": "FAIL", "checks": {
        "lock": {"status": "n/a", "items": []},
        "spec": {"status": "error", "items": items}}}))
    return report


def time_out(root, bench, corner, minutes=50, runs="1 of 1", log="run.log"):
    return (f"{runs} runs gave no value: at {corner}, ngspice had not finished after "
            f"{minutes} minutes (patience = 3 triples every time-out); "
            f"see {root}/spec/{bench}/{corner}/{log}")


@pytest.fixture
def report(tmp_path):
    run_folder(tmp_path, "idle", "tt", "run.log", 1000.0, 1600.0, "bad_runs = 0\n")
    run_folder(tmp_path, "dc", "tt", "command.log", 1000.0, 1300.0,
               "code_p0p00 = 0.0\ncpu_s = 850.5\nwall_s = 300.0\n")
    return write_report(tmp_path)


# ------------------------------------------------------------ wall and cpu

def test_wall_time_is_log_end_minus_deck(report):
    rows = {(row.bench, row.run): row for row in bench_times.bench_times(report)}
    assert rows[("idle", "tt")].wall == pytest.approx(600.0)
    assert rows[("idle", "tt")].cpu is None
    assert rows[("dc", "tt")].wall == pytest.approx(300.0)
    assert rows[("dc", "tt")].cpu == pytest.approx(850.5)
    assert all(row.status == "" for row in rows.values())


def test_command_without_cpu_line_shows_none(tmp_path):
    run_folder(tmp_path, "dc", "ss_cold", "command.log", 0.0, 10.0, "dc bench failed\n")
    rows = bench_times.bench_times(write_report(tmp_path))
    assert rows == [("dc", "ss_cold", pytest.approx(10.0), None, "", None)]


def test_deck_analysis_time_is_the_last_and_not_cpu(tmp_path):
    run_folder(tmp_path, "offset", "tt_sample_1", "run.log", 0.0, 10.0,
               "Total analysis time (seconds) = 1.5\ninput_mv = 1\n"
               "Total analysis time (seconds) = 4.25E+00\n")
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0, "bad_runs = 0\n")
    rows = {row.run: row for row in bench_times.bench_times(write_report(tmp_path))}
    assert rows["tt_sample_1"].analysis == pytest.approx(4.25)
    assert rows["tt_sample_1"].cpu is None
    assert rows["tt"].analysis is None


def test_bench_totals_count_the_runs_with_cpu(tmp_path, capsys):
    run_folder(tmp_path, "dc", "tt", "command.log", 0.0, 10.0, "cpu_s = 600\n")
    run_folder(tmp_path, "dc", "ss_cold", "command.log", 0.0, 10.0, "cpu_s = 1200\n")
    run_folder(tmp_path, "dc", "ff_hot", "command.log", 0.0, 10.0, "dc bench failed\n")
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0,
               "Total analysis time (seconds) = 300\n")
    run_folder(tmp_path, "model", "tt", "command.log", 0.0, 10.0, "cpu_s = 300\n")
    report = write_report(tmp_path)
    totals, whole = bench_times.bench_totals(bench_times.bench_times(report))
    assert totals["dc"] == (pytest.approx(1800.0), 2, 3)
    assert totals["model"] == (pytest.approx(300.0), 1, 1)
    assert totals["idle"] == (pytest.approx(0.0), 0, 1)
    assert whole == (pytest.approx(2100.0), 3, 5)
    assert bench_times.main(["bench_times.py", str(report)]) == 0
    out = capsys.readouterr().out
    assert "30.0  2 of 3 runs" in out and "35.0  3 of 5 runs" in out


def test_two_cpu_lines_fail(tmp_path):
    run_folder(tmp_path, "dc", "tt", "command.log", 0.0, 10.0, "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ValueError):
        bench_times.bench_times(write_report(tmp_path))


def test_report_lists_every_run(report, capsys):
    assert bench_times.main(["bench_times.py", str(report)]) == 0
    out = capsys.readouterr().out
    assert "idle" in out and "600.0" in out and "850.5" in out


# ------------------------------------------------------------- time-outs

def test_stopped_run_shows_no_wall_time(tmp_path, capsys):
    # the log went quiet 11.3 s after the deck, signoff stopped it at 50 min
    run_folder(tmp_path, "idle", "tt", "run.log", 1000.0, 1011.3, "Circuit: idle\n")
    run_folder(tmp_path, "idle", "ff_hot", "run.log", 1000.0, 2650.0, "bad_runs = 0\n")
    report = write_report(tmp_path, time_out(tmp_path, "idle", "tt", runs="1 of 2"))
    rows = {row.run: row for row in bench_times.bench_times(report)}
    assert rows["tt"].wall is None
    assert rows["tt"].status == "stopped at its 50 minute limit"
    assert rows["ff_hot"].wall == pytest.approx(1650.0)
    assert rows["ff_hot"].status == ""
    assert bench_times.main(["bench_times.py", str(report)]) == 0
    out = capsys.readouterr().out
    assert "11.3" not in out and "stopped at its 50 minute limit" in out


def test_stopped_command_run(tmp_path):
    run_folder(tmp_path, "dc", "tt", "command.log", 0.0, 11.3, "")
    text = time_out(tmp_path, "dc", "tt", minutes=60, log="command.log").replace(
        "ngspice", "the command of bench dc")
    rows = bench_times.bench_times(write_report(tmp_path, text))
    assert rows == [("dc", "tt", None, None, "stopped at its 60 minute limit", None)]


def test_unnamed_runs_without_a_figure_are_not_timed(tmp_path):
    # signoff names one of the three stopped runs
    for corner in ("tt", "ss_cold", "ff_hot"):
        run_folder(tmp_path, "idle", corner, "run.log", 0.0, 11.3, "Circuit: idle\n")
    run_folder(tmp_path, "wake", "tt", "run.log", 0.0, 500.0, "time_us = 0.3\n")
    report = write_report(tmp_path, time_out(tmp_path, "idle", "ss_cold", runs="3 of 3"))
    rows = {(row.bench, row.run): row for row in bench_times.bench_times(report)}
    assert rows[("idle", "ss_cold")].status.startswith("stopped")
    for corner in ("tt", "ff_hot"):
        assert rows[("idle", corner)].wall is None
        assert rows[("idle", corner)].status.startswith("no value")
    assert rows[("wake", "tt")].wall == pytest.approx(500.0)


def test_run_with_figures_in_its_post_log_keeps_its_time(tmp_path):
    # idle prints its figures from the post script, not from ngspice
    folder = run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 1500.0, "Circuit: idle\n")
    (folder / "post.log").write_text("bad_runs = 0\ncode = 0.000000\n")
    run_folder(tmp_path, "idle", "ss_cold", "run.log", 0.0, 11.3, "Circuit: idle\n")
    run_folder(tmp_path, "idle", "ff_hot", "run.log", 0.0, 11.3, "Circuit: idle\n")
    report = write_report(tmp_path, time_out(tmp_path, "idle", "ss_cold", runs="2 of 3"))
    rows = {row.run: row for row in bench_times.bench_times(report)}
    assert rows["tt"].wall == pytest.approx(1500.0)
    assert rows["ss_cold"].status.startswith("stopped")
    assert rows["ff_hot"].wall is None and rows["ff_hot"].status.startswith("no value")


def test_time_out_without_a_log_fails(tmp_path):
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0)
    report = write_report(tmp_path, "at tt, ngspice had not finished after 50 minutes")
    with pytest.raises(ValueError):
        bench_times.bench_times(report)


def test_stopped_run_without_a_folder_fails(tmp_path):
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0, "bad_runs = 0\n")
    report = write_report(tmp_path, time_out(tmp_path, "wake", "tt"))
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(report)


# ------------------------------------------------------------ bad reports

def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "report.json")
    assert bench_times.main(["bench_times.py", str(tmp_path / "report.json")]) == 1


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(write_report(tmp_path))


def test_missing_report_fails(tmp_path, capsys):
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0, "bad_runs = 0\n")
    assert bench_times.main(["bench_times.py", str(tmp_path / "report.json")]) == 1
    assert "0.0" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{\"verdict\": \"FAIL\"", "[]", "{\"checks\": {}}",
                                  "{\"checks\": {\"spec\": {\"items\": 3}}}"])
def test_garbled_report_fails(tmp_path, text, capsys):
    run_folder(tmp_path, "idle", "tt", "run.log", 0.0, 10.0, "bad_runs = 0\n")
    (tmp_path / "report.json").write_text(text)
    assert bench_times.main(["bench_times.py", str(tmp_path / "report.json")]) == 1
    assert capsys.readouterr().out == ""

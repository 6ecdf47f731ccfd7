# ----------------------------------------------------------------------------
# test_flow_bench.py : known answers and bad reports for tools.flow_bench
# ----------------------------------------------------------------------------
# The excerpts under tests/cases/flow/ are cut from a real run (route log,
# ORFS metrics) or written in the form of flow/sta.tcl's reports. The slow
# report holds a negative setup slack, and the two corners differ in every
# figure, so that a swap or a lost sign shows.

import pathlib
import shutil

import pytest

from tools import flow_bench

CASES = pathlib.Path(__file__).parent / "cases" / "flow"

EXPECTED = {
    "route_violations": 0,
    "setup_slack_slow_ns": -0.0421,
    "hold_slack_slow_ns": 0.2299,
    "setup_slack_fast_ns": 0.9332,
    "hold_slack_fast_ns": 0.0768,
}

PRINTED = [
    "route_violations = 0",
    "setup_slack_slow_ns = -0.0421",
    "hold_slack_slow_ns = 0.2299",
    "setup_slack_fast_ns = 0.9332",
    "hold_slack_fast_ns = 0.0768",
]


def case(name):
    return (CASES / name).read_text()


def make_run(folder, route="route_clean.log", slow="sta_slow.rpt", fast="sta_fast.rpt",
             metrics="6_report.json"):
    """A finished run's reports in folder, in the places flow/run.sh leaves them."""
    log = flow_bench.route_log(folder)
    log.parent.mkdir(parents=True, exist_ok=True)
    if route:
        shutil.copy(CASES / route, log)
    if metrics:
        shutil.copy(CASES / metrics, flow_bench.final_metrics(folder))
    if slow:
        shutil.copy(CASES / slow, flow_bench.sta_report(folder, "slow"))
    if fast:
        shutil.copy(CASES / fast, flow_bench.sta_report(folder, "fast"))
    return folder


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ---------------------------------------------------------- known answers ---

def test_route_log_takes_last_iteration():
    # 36 after the first iteration, 0 after the last
    assert flow_bench.parse_route_log(case("route_clean.log")) == 0


def test_route_log_with_violations_left():
    assert flow_bench.parse_route_log(case("route_left.log")) == 3


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_bench.parse_sta_report(case("sta_slow.rpt"), "slow")
    assert setup == pytest.approx(-0.0421)
    assert hold == pytest.approx(0.2299)


def test_fast_corner():
    assert flow_bench.parse_sta_report(case("sta_fast.rpt"), "fast") == \
        pytest.approx((0.9332, 0.0768))


def test_figures_known_answer_and_order(folder):
    result = flow_bench.figures(make_run(folder))
    assert list(result) == list(EXPECTED)
    assert result == pytest.approx(EXPECTED)
    assert isinstance(result["route_violations"], int)


def test_metrics():
    assert flow_bench.parse_metrics(case("6_report.json")) == \
        {"cells": 192, "core_area_um2": pytest.approx(4702.92)}


def test_main_prints_exactly_the_figures(folder, capsys):
    make_run(folder)
    assert flow_bench.main(["--no-run"]) == 0
    assert capsys.readouterr().out.splitlines() == PRINTED
    report = (folder / flow_bench.REPORT).read_text().splitlines()
    assert all(line in report for line in PRINTED)
    assert "cells = 192" in report and "core_area_um2 = 4702.9" in report


def test_work_dir_without_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.work_dir() == flow_bench.ROOT / "build" / "flow"


# ----------------------------------------------------------- corner swap ---

def test_swapped_reports_fail(folder):
    # each report names its corner: the fast one in the slow one's place fails
    make_run(folder, slow="sta_fast.rpt", fast="sta_slow.rpt")
    with pytest.raises(flow_bench.FlowError, match="corner fast, slow expected"):
        flow_bench.figures(folder)


def test_corners_not_crossed(folder):
    result = flow_bench.figures(make_run(folder))
    assert result["setup_slack_slow_ns"] != result["setup_slack_fast_ns"]
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2299)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.0768)


# ------------------------------------------------------------ bad input ---

@pytest.mark.parametrize("name, message", [
    ("sta_fast_no_figures.rpt", "no '## figures' section"),
    ("sta_fast_no_hold.rpt", "lack worst_hold_slack_ns"),
    ("sta_fast_garbled.rpt", "does not parse"),
    ("sta_fast_no_path.rpt", "does not parse"),
])
def test_bad_sta_report_fails(name, message):
    with pytest.raises(flow_bench.FlowError, match=message):
        flow_bench.parse_sta_report(case(name), "fast")


def test_garbled_route_line_fails():
    with pytest.raises(flow_bench.FlowError, match="does not parse"):
        flow_bench.parse_route_log(case("route_garbled.log"))


def test_route_log_without_figure_fails():
    with pytest.raises(flow_bench.FlowError, match="no 'Number of violations' line"):
        flow_bench.parse_route_log(case("route_missing.log"))


@pytest.mark.parametrize("missing", ["route", "slow", "fast", "metrics"])
def test_missing_report_fails_main(folder, capsys, missing):
    make_run(folder, **{missing: None})
    assert flow_bench.main(["--no-run"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_garbled_report_fails_main(folder, capsys):
    make_run(folder, fast="sta_fast_garbled.rpt")
    assert flow_bench.main(["--no-run"]) != 0
    assert capsys.readouterr().out == ""


def test_failed_flow_fails_main(folder, monkeypatch, tmp_path_factory, capsys):
    # reports of an earlier run are there, but the flow fails: no figures
    make_run(folder)
    script = tmp_path_factory.mktemp("flow") / "run.sh"
    script.write_text("echo 'the flow broke' >&2\nexit 3\n")
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    assert flow_bench.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "status 3" in captured.err

# ----------------------------------------------------------------------------
# test_flow_bench.py : known answers and bad reports for tools.flow_bench
# ----------------------------------------------------------------------------
# The excerpts under tests/cases/flow/ are cut from a real run (route log,
# ORFS metrics, the clock tree's unannotated loads) or written in the form of
# flow/sta.tcl's reports. The slew, capacitance and fanout rows come from
# sta.tcl on the real layout with tighter limits in the SDC. The slow report
# holds a negative setup slack, and the two corners differ in every figure,
# so that a swap or a lost sign shows. The worst path comes last in the slow
# report's setup paths and first in the fast one's.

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


COUNTS = [*flow_bench.SETUP_COUNTS, *flow_bench.PARASITIC_COUNTS, *flow_bench.ELECTRICAL_COUNTS]

# report, corner, the count it shows, and the message it must fail with
VIOLATIONS = [
    ("sta_slow_unannotated.rpt", "slow", "unannotated_drivers", 7, "7 unannotated drivers"),
    ("sta_fast_partial.rpt", "fast", "partially_unannotated_drivers", 1,
     "1 partially unannotated drivers"),
    ("sta_slow_unconstrained.rpt", "slow", "unconstrained_endpoints", 4, "4 unconstrained endpoints"),
    ("sta_fast_unclocked.rpt", "fast", "unclocked_pins", 3, "3 unclocked register pins"),
    ("sta_fast_slew.rpt", "fast", "slew_violators", 5, "5 max slew violators"),
    ("sta_slow_capacitance.rpt", "slow", "capacitance_violators", 3, "3 max capacitance violators"),
    ("sta_slow_fanout.rpt", "slow", "fanout_violators", 3, "3 max fanout violators"),
]


def case(name):
    return (CASES / name).read_text()


def without_section(text, title):
    kept = []
    inside = False
    for line in text.splitlines(keepends=True):
        if line.startswith("## "):
            inside = line.strip() == f"## {title}"
        if not inside:
            kept.append(line)
    return "".join(kept)


def count_line(text, key):
    return next(line for line in text.splitlines() if line.split("=", 1)[0].strip() == key)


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


def test_garbled_count_fails():
    with pytest.raises(flow_bench.FlowError, match="does not parse"):
        flow_bench.parse_sta_report(case("sta_fast_garbled_count.rpt"), "fast")


# ---------------------------------------------------------- check counts ---

@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_clean_report_counts_nothing(corner):
    report = flow_bench.read_sta_report(case(f"sta_{corner}.rpt"), corner)
    assert report["counts"] == dict.fromkeys(COUNTS, 0)
    assert report["findings"] == []
    assert flow_bench.check_failures(report) == []


@pytest.mark.parametrize("name, corner, key, count, message", VIOLATIONS)
def test_violation_is_counted(name, corner, key, count, message):
    # the report parses in full, and its figures are those of the clean one
    report = flow_bench.read_sta_report(case(name), corner)
    assert report["counts"][key] == count
    clean = flow_bench.read_sta_report(case(f"sta_{corner}.rpt"), corner)
    assert (report["setup"], report["hold"]) == (clean["setup"], clean["hold"])


@pytest.mark.parametrize("name, corner, key, count, message", VIOLATIONS)
def test_violation_fails(name, corner, key, count, message):
    with pytest.raises(flow_bench.FlowError, match=f"checks failed: .*{message}"):
        flow_bench.parse_sta_report(case(name), corner)


@pytest.mark.parametrize("name, corner, key, count, message", VIOLATIONS)
def test_violation_fails_main(folder, capsys, name, corner, key, count, message):
    make_run(folder, **{corner: name})
    (folder / flow_bench.REPORT).write_text("\n".join(PRINTED) + "\n")
    assert flow_bench.main(["--no-run"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert not (folder / flow_bench.REPORT).exists()


def test_unconstrained_endpoints_name_their_cause():
    with pytest.raises(flow_bench.FlowError,
                       match="4 output ports without an output delay, 4 unconstrained endpoints"):
        flow_bench.parse_sta_report(case("sta_slow_unconstrained.rpt"), "slow")


def test_uncounted_check_setup_warning_fails():
    # the counts read zero, but check_setup printed a finding
    with pytest.raises(flow_bench.FlowError, match="check_setup: Warning: There are 3 unclocked"):
        flow_bench.parse_sta_report(case("sta_fast_uncounted.rpt"), "fast")


def test_listed_violators_must_be_counted():
    with pytest.raises(flow_bench.FlowError,
                       match="slew_violators = 0, but report_check_types lists 5"):
        flow_bench.read_sta_report(case("sta_fast_slew_uncounted.rpt"), "fast")


def test_unannotated_count_must_match_opensta():
    text = case("sta_slow_unannotated.rpt").replace(
        count_line(case("sta_slow_unannotated.rpt"), "unannotated_drivers"),
        "unannotated_drivers           = 0")
    with pytest.raises(flow_bench.FlowError, match="found 7 and listed 7"):
        flow_bench.read_sta_report(text, "slow")


def test_listed_drivers_must_match_count():
    text = case("sta_slow_unannotated.rpt").replace(" clkload6/Y\n", "")
    with pytest.raises(flow_bench.FlowError, match="found 7 and listed 6"):
        flow_bench.read_sta_report(text, "slow")


@pytest.mark.parametrize("corner, key, value", [
    ("slow", "worst_setup_slack_ns", "2.2340"),    # the better path, listed first
    ("fast", "worst_setup_slack_ns", "2.7010"),    # the better path, listed last
    ("slow", "worst_hold_slack_ns", "0.5700"),
    ("fast", "worst_hold_slack_ns", "0.1950"),
])
def test_figure_must_be_worst_path(corner, key, value):
    text = case(f"sta_{corner}.rpt").replace(count_line(case(f"sta_{corner}.rpt"), key),
                                             f"{key} = {value}")
    with pytest.raises(flow_bench.FlowError, match="but the worst slack"):
        flow_bench.read_sta_report(text, corner)


# ------------------------------------------------------ report structure ---

@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("section", flow_bench.SECTIONS)
def test_missing_section_fails(corner, section):
    text = without_section(case(f"sta_{corner}.rpt"), section)
    assert f"## {section}" not in text
    with pytest.raises(flow_bench.FlowError, match=f"no '## {section}' section"):
        flow_bench.parse_sta_report(text, corner)


@pytest.mark.parametrize("section", flow_bench.SECTIONS)
def test_missing_section_fails_main(folder, capsys, section):
    make_run(folder)
    report = flow_bench.sta_report(folder, "slow")
    report.write_text(without_section(report.read_text(), section))
    assert flow_bench.main(["--no-run"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"no '## {section}' section" in captured.err


@pytest.mark.parametrize("key", COUNTS)
def test_missing_count_fails(key):
    # a count that is not there is never read as a zero
    text = case("sta_fast.rpt").replace(count_line(case("sta_fast.rpt"), key) + "\n", "")
    with pytest.raises(flow_bench.FlowError, match=f"lacks {key}"):
        flow_bench.parse_sta_report(text, "fast")


@pytest.mark.parametrize("value", ["O", "", "-1", "0.5", "none", "0 0"])
@pytest.mark.parametrize("key", COUNTS)
def test_garbled_count_value_fails(key, value):
    text = case("sta_slow.rpt").replace(count_line(case("sta_slow.rpt"), key), f"{key} = {value}")
    with pytest.raises(flow_bench.FlowError, match="does not parse"):
        flow_bench.parse_sta_report(text, "slow")


@pytest.mark.parametrize("section, line", [
    ("check_setup", "Found 2 unconstrained endpoints"),
    ("parasitics", "Found some unannotated drivers."),
    ("parasitics", "unannotated drivers = 0"),
    ("electrical", "max transition"),
    ("electrical", "_150_/Y   3   8   -5"),
    ("setup paths", "  0.933   slack (MET"),
    ("hold paths", "  O.077   slack (MET)"),
])
def test_unparsed_line_fails(section, line):
    text = case("sta_fast.rpt").replace(f"## {section}\n", f"## {section}\n{line}\n")
    with pytest.raises(flow_bench.FlowError, match="does not parse"):
        flow_bench.parse_sta_report(text, "fast")


def test_row_without_verdict_fails():
    text = case("sta_fast_slew.rpt").replace("-0.01 (VIOLATED)", "-0.01")
    with pytest.raises(flow_bench.FlowError, match="does not parse: '_145_/Y"):
        flow_bench.read_sta_report(text, "fast")


def test_section_given_twice_fails():
    text = case("sta_fast.rpt") + "\n## parasitics\nFound 0 unannotated drivers.\n"
    with pytest.raises(flow_bench.FlowError, match="given twice"):
        flow_bench.parse_sta_report(text, "fast")


def test_paths_without_slack_fail():
    text = without_section(case("sta_fast.rpt"), "hold paths").replace(
        "## electrical", "## hold paths\nNo paths found.\n\n## electrical")
    with pytest.raises(flow_bench.FlowError, match="no path slack in '## hold paths'"):
        flow_bench.parse_sta_report(text, "fast")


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

# ----------------------------------------------------------------------------
# test_crossings_report.py : crossing table from a known log
# ----------------------------------------------------------------------------

import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "crossings"))
import report  # noqa: E402

LOG = """\
startup ss_cold_wcs: time_us=0.27964, ibop1_ua=35.916
startup ff_hot_low: time_us=0.22611, ibop1_ua=64.14
stab1 ss_cold_wcs: phase_margin_deg=70.5, cm_phase_margin_deg=66.0
stab1 ff_hot_low: phase_margin_deg=44.0, cm_phase_margin_deg=80.25
row startup, met on the schematic: 0.279643 us (at most 2) at ss_cold_wcs
row stability_int1, not met on the schematic: 44 deg (at least 45) at ff_hot_low
"""

LIMITS = """\
[[spec]]
name = "startup"
figure = "startup.time_us"
max = 2.0
unit = "us"

[[spec]]
name = "stability_int1"
figure = "stab1.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "power"
figure = "idle.power_mw"
max = 6.0
corners = ["tt"]
"""


def run(tmp_path, log, benches="startup,stab1", corners="ss_cold_wcs,ff_hot_low"):
    (tmp_path / "sim.log").write_text(log)
    (tmp_path / "limits.toml").write_text(LIMITS)
    out = tmp_path / "table.md"
    code = report.main([str(tmp_path / "sim.log"), "--benches", benches, "--corners", corners,
                        "--limits", str(tmp_path / "limits.toml"), "--out", str(out)])
    return code, out


def test_each_corner_in_its_own_column(tmp_path):
    code, out = run(tmp_path, LOG)
    assert code == 0
    text = out.read_text()
    assert "| stability_int1 | >= 45 deg | 70.5 | 44.0 |" in text
    assert "| startup | <= 2 us | 0.27964 | 0.22611 |" in text
    assert "- stability_int1: not met on the schematic" in text


def test_column_order_follows_the_corners(tmp_path):
    code, out = run(tmp_path, LOG, corners="ff_hot_low,ss_cold_wcs")
    assert code == 0
    assert "| stability_int1 | >= 45 deg | 44.0 | 70.5 |" in out.read_text()


def test_row_named_for_one_corner_is_left_out(tmp_path):
    code, out = run(tmp_path, LOG)
    assert code == 0
    assert "power" not in out.read_text()


def test_missing_corner_fails(tmp_path):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("stab1 ff_hot_low"))
    code, out = run(tmp_path, log)
    assert code == 1
    assert not out.exists()


def test_garbled_line_fails(tmp_path):
    code, _ = run(tmp_path, LOG.replace("stab1 ss_cold_wcs: phase_margin_deg=70.5, "
                                        "cm_phase_margin_deg=66.0", "stab1 ss_cold_wcs: ???"))
    assert code == 1


def test_missing_log_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    code = report.main([str(tmp_path / "none.log"), "--benches", "startup", "--corners", "tt",
                        "--limits", str(tmp_path / "limits.toml"), "--out", str(tmp_path / "t.md")])
    assert code == 1


@pytest.mark.parametrize("benches", ["startup,stab1,idle"])
def test_missing_bench_fails(tmp_path, benches):
    code, _ = run(tmp_path, LOG, benches=benches)
    assert code == 1


def test_failed_run_is_recorded(tmp_path):
    log = LOG.replace("stab1 ss_cold_wcs: phase_margin_deg=70.5, cm_phase_margin_deg=66.0",
                      "stab1 ss_cold_wcs: the post of bench stab1 exited with 1: no margin; see x")
    code, out = run(tmp_path, log)
    assert code == 0
    text = out.read_text()
    assert "| stability_int1 | >= 45 deg | failed | 44.0 |" in text
    assert "- stab1 at ss_cold_wcs: the post of bench stab1 exited with 1: no margin" in text


ZERO_INPUT_LIMITS = """\
[[spec]]
name = "idle"
figure = "dc.bad_runs"
max = 0
unit = "runs"

[[spec]]
name = "convert"
figure = "dc.error_pct_fs"
max = 1.0
"""

IDLE_LOG = """\
idle ss_cold_wcs: bad_runs=0, code=0.000122, power_mw=4.1, int1_peak_v=0.02, int2_peak_v=0.1
idle ff_hot_low: bad_runs=3, code=-0.00061, power_mw=5.2, int1_peak_v=0.03, int2_peak_v=0.2
"""


def test_zero_input_row_is_read_from_the_idle_deck(tmp_path):
    (tmp_path / "sim.log").write_text(IDLE_LOG)
    (tmp_path / "limits.toml").write_text(ZERO_INPUT_LIMITS)
    out = tmp_path / "table.md"
    code = report.main([str(tmp_path / "sim.log"), "--benches", "idle",
                        "--corners", "ss_cold_wcs,ff_hot_low",
                        "--limits", str(tmp_path / "limits.toml"), "--out", str(out)])
    assert code == 0
    text = out.read_text()
    assert "| idle | <= 0 runs | 0 | 3 |" in text
    assert "convert" not in text

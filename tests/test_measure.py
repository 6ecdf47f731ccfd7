# ----------------------------------------------------------------------------
# test_measure.py : known answers and bad input for tools.measure
# ----------------------------------------------------------------------------

import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
T = 3.125e-9
VDD = 1.2


# ---------------------------------------------------------------- helpers ---

def clock(time, duty=0.5, edge=20e-12):
    """Clock rising at k T, high for duty T, with linear edges."""
    phase = np.mod(time, T)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * T) / edge, 0, 1)
    return VDD * (rise - fall)


def stepped(time, bits, delay, initial=0):
    """A bit that takes bits[k] at k T + delay and holds it."""
    index = np.floor((time - delay) / T).astype(int)
    levels = np.concatenate(([initial], bits))
    return VDD * levels[np.clip(index + 1, 0, len(bits))].astype(float)


def write_wrdata(path, time, vectors):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write("".join(f" {t:.10e} {v[k]:.10e}" for v in vectors) + "\n")


PATTERN = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1])
TIME = np.linspace(0, len(PATTERN) * T, len(PATTERN) * 200 + 1)


# ---------------------------------------------------------------- records ---

def test_read_wrdata_layout():
    time, vectors = measure.read_wrdata(CASES / "wrdata_idle.txt", ["clk", "dout", "i_vdd", "int1"])
    assert len(time) == 241
    assert vectors["i_vdd"][0] == pytest.approx(-1e-3)
    assert vectors["int1"][0] == pytest.approx(0.15)
    assert np.max(vectors["int1"]) == pytest.approx(0.9)
    assert np.max(vectors["clk"]) == pytest.approx(VDD)


def test_read_wrdata_wrong_column_count():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_idle.txt", ["clk", "dout"])


def test_read_wrdata_garbled(tmp_path):
    good = (CASES / "wrdata_runs.txt").read_text().splitlines()

    text = tmp_path / "text.txt"
    text.write_text("\n".join(good[:5] + [good[5].replace("e-", "x-", 1)] + good[6:]))
    with pytest.raises(MeasureError, match="numbers"):
        measure.read_wrdata(text, ["clk", "dout"])

    short = tmp_path / "short.txt"
    short.write_text("\n".join(good[:5] + [" ".join(good[5].split()[:3])] + good[6:]))
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(short, ["clk", "dout"])

    nan = tmp_path / "nan.txt"
    words = good[7].split()
    nan.write_text("\n".join(good[:7] + [" ".join(words[:3] + ["nan"])] + good[8:]))
    with pytest.raises(MeasureError, match="NaN"):
        measure.read_wrdata(nan, ["clk", "dout"])

    skewed = tmp_path / "skewed.txt"
    words = good[9].split()
    skewed.write_text("\n".join(good[:9] + [" ".join([words[0], words[1], "1e-3", words[3]])] + good[10:]))
    with pytest.raises(MeasureError, match="time column"):
        measure.read_wrdata(skewed, ["clk", "dout"])

    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join([good[0], good[2], good[1]] + good[3:]))
    with pytest.raises(MeasureError, match="increasing"):
        measure.read_wrdata(backwards, ["clk", "dout"])

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(empty, ["clk", "dout"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt", ["clk", "dout"])


# ------------------------------------------------------------ sample_bits ---

def test_sample_bits_half_period_after_rising_edge():
    # dout moves at 0.3 T: half a period after the edge sees the new bit, the
    # edge itself or a quarter period after it would see the old one
    dout = stepped(TIME, PATTERN, 0.3 * T)
    bits = measure.sample_bits(TIME, clock(TIME), dout, VDD, T)
    assert list(bits) == list(PATTERN)


def test_sample_bits_not_from_the_falling_edge():
    # a 25% clock falls at 0.25 T; dout moves at 0.6 T, so half a period after
    # the rising edge reads the previous bit and after the falling edge the new
    dout = stepped(TIME, PATTERN, 0.6 * T, initial=1)
    bits = measure.sample_bits(TIME, clock(TIME, duty=0.25), dout, VDD, T)
    assert list(bits) == [1] + list(PATTERN[:-1])


def test_sample_bits_threshold_is_half_vdd():
    low = np.full_like(TIME, 0.45 * VDD)
    high = np.full_like(TIME, 0.55 * VDD)
    assert set(measure.sample_bits(TIME, clock(TIME), low, VDD, T)) == {0}
    assert set(measure.sample_bits(TIME, clock(TIME), high, VDD, T)) == {1}

    # a clock that reaches only 0.45 VDD has no edge
    with pytest.raises(MeasureError, match="edge"):
        measure.sample_bits(TIME, 0.45 * clock(TIME), high, VDD, T)


def test_sample_bits_estimates_the_period():
    dout = stepped(TIME, PATTERN, 0.3 * T)
    bits = measure.sample_bits(TIME, clock(TIME), dout, VDD)
    assert list(bits) == list(PATTERN)


def test_sample_bits_garbled():
    clk = clock(TIME)
    dout = stepped(TIME, PATTERN, 0.3 * T)

    backwards = TIME.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(MeasureError, match="increasing"):
        measure.sample_bits(backwards, clk, dout, VDD, T)

    holed = dout.copy()
    holed[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.sample_bits(TIME, clk, holed, VDD, T)

    with pytest.raises(MeasureError, match="points"):
        measure.sample_bits(TIME, clk, dout[:-1], VDD, T)

    with pytest.raises(MeasureError, match="edge"):
        measure.sample_bits(TIME, np.zeros_like(TIME), dout, VDD, T)

    with pytest.raises(MeasureError, match="vdd"):
        measure.sample_bits(TIME, clk, dout, 0.0, T)


# ------------------------------------------------------------ sinc2_code ---

def test_sinc2_code_rails():
    assert measure.sinc2_code(np.ones(512, int)) == pytest.approx(1.0, abs=1e-12)
    assert measure.sinc2_code(np.zeros(512, int)) == pytest.approx(-1.0, abs=1e-12)


def test_sinc2_code_step_is_triangular_not_plain_mean():
    # 128 zeros then 384 ones: the zeros carry weights 1..128 of a total of
    # 256 * 257, so the code is 1 - 2 * 8256 / 65792 (the plain mean is 0.5)
    bits = np.array([0] * 128 + [1] * 384)
    assert measure.sinc2_code(bits) == pytest.approx(1 - 2 * 8256 / 65792, abs=1e-12)
    assert measure.sinc2_code(bits[::-1]) == pytest.approx(1 - 2 * 8256 / 65792, abs=1e-12)


def test_sinc2_code_takes_the_last_n_bits():
    bits = np.array([1] * 100 + [0] * 512)
    assert measure.sinc2_code(bits) == pytest.approx(-1.0, abs=1e-12)
    assert measure.sinc2_code([1, 1, 0, 0], n=4) == pytest.approx((1 + 2 - 2 - 1) / 6)
    assert measure.sinc2_code([0, 1, 1, 1], n=4) == pytest.approx((-1 + 2 + 2 + 1) / 6)


def test_sinc2_code_bad_input():
    with pytest.raises(MeasureError, match="window"):
        measure.sinc2_code(np.ones(511, int))
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.sinc2_code(np.full(512, 2))
    with pytest.raises(MeasureError):
        measure.sinc2_code([])


# ------------------------------------------------------------------- runs ---

def test_run_lengths():
    assert list(measure.run_lengths([1, 1, 0, 0, 0, 1])) == [2, 3, 1]
    assert list(measure.run_lengths([0])) == [1]


def test_bad_runs_ignores_cut_ends():
    bits = [0, 0] + [1] * 4 + [0] * 3 + [1] * 4 + [0] * 4 + [1] * 5 + [0] * 4 + [1]
    assert measure.bad_runs(bits) == 2
    assert measure.bad_runs(bits, expected=3) == 5
    assert measure.bad_runs([1] * 4 + [0] * 4 + [1] * 4) == 0


def test_bad_runs_needs_a_complete_run():
    with pytest.raises(MeasureError, match="runs"):
        measure.bad_runs([1] * 20 + [0] * 20)
    with pytest.raises(MeasureError):
        measure.bad_runs([1, 0, 7])


# ------------------------------------------------------------ power, peak ---

def test_power_mw_sign_and_average():
    time = np.linspace(0, 10e-9, 101)
    ramp = -2e-3 * time / 10e-9
    absorbing = np.full_like(time, 0.5e-3)
    assert measure.power_mw(time, [ramp], [1.2], 0, 10e-9) == pytest.approx(1.2, rel=1e-9)
    assert measure.power_mw(time, [ramp], [1.2], 5e-9, 10e-9) == pytest.approx(1.8, rel=1e-9)
    assert measure.power_mw(time, [ramp, absorbing], [1.2, 0.9], 0, 10e-9) == pytest.approx(0.75, rel=1e-9)
    assert measure.power_mw(time, [-ramp], [1.2], 0, 10e-9) == pytest.approx(-1.2, rel=1e-9)


def test_power_mw_window_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, -1e-3, -1e-3, -5e-3])
    # mean over 0.5 .. 2 ns: (0.5 * 0.75 + 1 * 1) / 1.5 mA
    expected = 1.0 * (0.5 * 0.75e-3 + 1e-3) / 1.5 * 1e3
    assert measure.power_mw(time, [current], [1.0], 0.5e-9, 2e-9) == pytest.approx(expected)


def test_power_mw_bad_input():
    time = np.linspace(0, 10e-9, 11)
    current = np.full_like(time, -1e-3)
    with pytest.raises(MeasureError, match="voltages"):
        measure.power_mw(time, [current], [1.2, 0.9], 0, 10e-9)
    with pytest.raises(MeasureError, match="leaves"):
        measure.power_mw(time, [current], [1.2], 0, 11e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.power_mw(time, [current], [1.2], 5e-9, 5e-9)
    with pytest.raises(MeasureError, match="points"):
        measure.power_mw(time, [current[:-1]], [1.2], 0, 10e-9)


def test_peak_both_signs_and_orders():
    time = np.linspace(0, 10e-9, 11)
    early = np.array([0.9, 0, 0, 0, 0, 0.1, -0.3, 0.2, 0, 0, 0.25])
    late = np.array([0.9, 0, 0, 0, 0, 0.25, 0, 0.2, 0, 0, -0.3])
    assert measure.peak(time, early, 5e-9) == pytest.approx(0.3)
    assert measure.peak(time, late, 5e-9) == pytest.approx(0.3)
    assert measure.peak(time, early, 0) == pytest.approx(0.9)
    with pytest.raises(MeasureError, match="after"):
        measure.peak(time, early, 11e-9)


# ------------------------------------------------------------------ codes ---

def test_error_pct_fs_worst_first_and_last():
    inputs = [-0.45, 0.0, 0.45]
    first = [-0.75 + 0.006, 0.0005, 0.75 - 0.002]
    last = [-0.75 - 0.002, 0.0005, 0.75 + 0.006]
    assert measure.error_pct_fs(first, inputs) == pytest.approx(0.6)
    assert measure.error_pct_fs(last, inputs) == pytest.approx(0.6)
    assert measure.error_pct_fs(first[::-1], inputs[::-1]) == pytest.approx(0.6)


def test_error_pct_fs_sign():
    assert measure.error_pct_fs([-0.75, 0.75], [0.45, -0.45]) == pytest.approx(150.0)


def test_error_pct_fs_bad_input():
    with pytest.raises(MeasureError):
        measure.error_pct_fs([0.1, 0.2], [0.0])
    with pytest.raises(MeasureError):
        measure.error_pct_fs([], [])
    with pytest.raises(MeasureError, match="NaN"):
        measure.error_pct_fs([np.nan], [0.0])


def test_gain_error_pct():
    assert measure.gain_error_pct(-0.75, 0.75, -0.45, 0.45) == pytest.approx(0.0, abs=1e-12)
    assert measure.gain_error_pct(-0.7575, 0.7575, -0.45, 0.45) == pytest.approx(1.0)
    assert measure.gain_error_pct(-0.7425, 0.7425, -0.45, 0.45) == pytest.approx(-1.0)
    assert measure.gain_error_pct(0.75, -0.75, -0.45, 0.45) == pytest.approx(-200.0)
    with pytest.raises(MeasureError, match="above"):
        measure.gain_error_pct(-0.75, 0.75, 0.45, -0.45)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(np.nan, 0.75, -0.45, 0.45)


# -------------------------------------------------------------------- CLI ---

def run_main(argv):
    out = io.StringIO()
    code = measure.main(argv, out=out)
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures


def test_cli_runs():
    code, figures = run_main(["runs", str(CASES / "wrdata_runs.txt"), "--period", str(T),
                              "--vdd", str(VDD), "--window", "40"])
    assert code == 0
    assert figures == {"bad_runs": 2, "run_min": 3, "run_max": 5}


def test_cli_runs_window_cuts_the_record():
    code, figures = run_main(["runs", str(CASES / "wrdata_runs.txt"), "--period", str(T),
                              "--vdd", str(VDD), "--window", "24"])
    assert code == 0
    assert figures == {"bad_runs": 1, "run_min": 4, "run_max": 5}


def test_cli_idle():
    code, figures = run_main(["idle", str(CASES / "wrdata_idle.txt"), "--columns", "clk,dout,i_vdd,int1",
                              "--supply", "i_vdd=1.2", "--peak", "int1", "--period", str(T),
                              "--vdd", str(VDD), "--window", "32"])
    assert code == 0
    assert figures["bad_runs"] == 0
    assert figures["code"] == pytest.approx(0.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-6)
    assert figures["int1_peak_v"] == pytest.approx(0.25, rel=1e-6)


def test_cli_dc(tmp_path):
    time = np.linspace(0, 40 * T, 40 * 50 + 1)
    files = []
    for name, level in (("low", 0), ("mid", None), ("high", 1)):
        bits = np.array([1, 1, 1, 1, 0, 0, 0, 0] * 5) if level is None else np.full(40, level)
        files.append(tmp_path / f"{name}.txt")
        write_wrdata(files[-1], time, [clock(time), stepped(time, bits, 0.3 * T)])
    args = ["dc", *map(str, files), "--period", str(T), "--vdd", str(VDD), "--window", "32"]

    code, figures = run_main(args + ["--inputs=-0.6,0,0.6"])
    assert code == 0
    assert figures["code_0"] == pytest.approx(-1.0)
    assert figures["code_2"] == pytest.approx(1.0)
    assert figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-4)

    code, figures = run_main(args + ["--inputs=-0.45,0,0.45"])
    assert code == 0
    assert figures["error_pct_fs"] == pytest.approx(25.0, rel=1e-5)
    assert figures["gain_error_pct"] == pytest.approx(100 / 3, rel=1e-5)

    code, _ = run_main(args + ["--inputs=-0.45,0.45"])
    assert code == 1


def test_cli_fails_on_bad_input(tmp_path, capsys):
    common = ["--period", str(T), "--vdd", str(VDD), "--window", "40"]
    assert measure.main(["runs", str(tmp_path / "absent.txt")] + common, out=io.StringIO()) == 1
    assert measure.main(["runs", str(CASES / "wrdata_runs.txt"), "--columns", "clk,out"] + common,
                        out=io.StringIO()) == 1
    assert measure.main(["runs", str(CASES / "wrdata_runs.txt"), "--period", str(T), "--vdd", str(VDD),
                         "--window", "600"], out=io.StringIO()) == 1
    assert measure.main(["idle", str(CASES / "wrdata_idle.txt"), "--columns", "clk,dout,i_vdd,int1",
                         "--supply", "i_vdd"] + common[:4] + ["--window", "32"], out=io.StringIO()) == 1
    assert "error:" in capsys.readouterr().err


def test_cli_module_entry():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, "-m", "tools.measure", "runs", str(CASES / "wrdata_runs.txt"),
                             "--period", str(T), "--window", "40", "--vdd", str(VDD)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0
    assert "bad_runs = 2" in result.stdout.splitlines()

    result = subprocess.run([sys.executable, "-m", "tools.measure", "runs", str(CASES / "wrdata_runs.txt"),
                             "--period", str(T), "--window", "40"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2

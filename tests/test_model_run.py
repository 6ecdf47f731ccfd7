# ----------------------------------------------------------------------------
# test_model_run.py : model runner, agreement and SNDR figures
# ----------------------------------------------------------------------------

import json
import math
import pathlib
import subprocess

import numpy as np
import pytest

from tools import measure, model_run

NOMINAL = json.loads((pathlib.Path(__file__).parent / "cases" / "model_nominal.json").read_text())


# ------------------------------------------------------------- agreement ---

def test_agreement_known_answer():
    got = measure.agreement_pct_fs([-0.75, 0.0, 0.75], [-0.745, 0.001, 0.752])
    assert got == pytest.approx(0.5)


def test_agreement_worst_in_both_orders():
    assert measure.agreement_pct_fs([0.1, 0.2], [0.1, 0.23]) == pytest.approx(3.0)
    assert measure.agreement_pct_fs([0.2, 0.1], [0.23, 0.1]) == pytest.approx(3.0)


def test_agreement_sign_does_not_cancel():
    assert measure.agreement_pct_fs([0.5, -0.5], [0.49, -0.49]) == pytest.approx(1.0)


@pytest.mark.parametrize("model, circuit", [
    ([], []), ([0.1, 0.2], [0.1]), ([float("nan")], [0.0]), ([1.5], [0.0])])
def test_agreement_bad_input(model, circuit):
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct_fs(model, circuit)


# -------------------------------------------------------------- records ---

def write_run(folder, name, lines, log="x1_peak_v = 0.1\nx2_peak_v = 0.1\n"):
    (folder / f"{name}.txt").write_text(lines)
    (folder / f"{name}.log").write_text(log)


def test_record_reads_bits(tmp_path):
    write_run(tmp_path, "r", "1 1 0\n0 1 1\n")
    bits, peaks = model_run.read_record(tmp_path, model_run.Run("r", 2))
    assert bits[:, 0].tolist() == [1, 0] and bits[:, 2].tolist() == [0, 1]
    assert peaks == {"x1_peak_v": 0.1, "x2_peak_v": 0.1}


@pytest.mark.parametrize("lines, log", [
    ("1 1 0\n", "x1_peak_v = 0.1\nx2_peak_v = 0.1\n"),
    ("1 1 0\n2 1 0\n", "x1_peak_v = 0.1\nx2_peak_v = 0.1\n"),
    ("1 1 0\n1 x 0\n", "x1_peak_v = 0.1\nx2_peak_v = 0.1\n"),
    ("1 1 0\n0 1 0\n", "FATAL: unknown output\n"),
    ("1 1 0\n0 1 0\n", "x1_peak_v = 0.1\n")])
def test_record_bad(tmp_path, lines, log):
    write_run(tmp_path, "r", lines, log)
    with pytest.raises(model_run.ModelError):
        model_run.read_record(tmp_path, model_run.Run("r", 2))


def test_missing_record(tmp_path):
    (tmp_path / "r.log").write_text("x1_peak_v = 0.1\nx2_peak_v = 0.1\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_record(tmp_path, model_run.Run("r", 2))


def test_parameters_missing_or_garbled():
    params = dict(NOMINAL)
    del params["w_in1"]
    with pytest.raises(model_run.ModelError):
        model_run.check_parameters(params)
    with pytest.raises(model_run.ModelError):
        model_run.check_parameters({**NOMINAL, "w_d1": "fast"})


# ------------------------------------------------------------ model runs ---

def test_model_idle_and_dc_codes(tmp_path):
    vvp = model_run.build(tmp_path)
    runs = [model_run.Run("zero", 400), model_run.Run("plus", 700, dc=0.3),
            model_run.Run("minus", 700, dc=-0.3)]
    records = model_run.run_all(vvp, tmp_path, NOMINAL, runs)
    zero = records["zero"][0][:, 0]
    assert measure.bad_runs(zero[100:]) == 0
    plus = model_run.dc_code(records["plus"][0])
    minus = model_run.dc_code(records["minus"][0])
    assert plus == pytest.approx(0.5, abs=0.01)
    assert minus == pytest.approx(-0.5, abs=0.01)


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    vvp = model_run.build("runs")
    records = model_run.run_all(vvp, "runs", NOMINAL, [model_run.Run("zero", 200)])
    assert records["zero"][0].shape == (200, 3)


def test_model_stops_without_a_parameter(tmp_path):
    vvp = model_run.build(tmp_path)
    item = model_run.Run("bare", 10)
    command = [word for word in item.command(vvp, tmp_path, model_run.check_parameters(NOMINAL))
               if not word.startswith("+w_g=")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    assert "model parameter w_g not given" in result.stdout + result.stderr


def test_model_stops_on_a_whole_clock_of_comparator_delay(tmp_path):
    vvp = model_run.build(tmp_path)
    with pytest.raises(model_run.ModelError, match="comparator delay"):
        model_run.run_all(vvp, tmp_path, {**NOMINAL, "cmp_delay": 3.2e-9},
                          [model_run.Run("slow", 10)])


def test_model_same_bits_from_a_later_start(tmp_path):
    # A step of +0.45 V and its return, from clock 0 and 6000 clocks later:
    # a grid that drifts against the clock moves the return.
    vvp = model_run.build(tmp_path)
    runs = [model_run.Run(f"start_{start}", 1300, start_clocks=start, step=(0.45, 300, 400))
            for start in (0, 6000)]
    records = model_run.run_all(vvp, tmp_path, NOMINAL, runs)
    first, later = records["start_0"][0], records["start_6000"][0]
    assert np.array_equal(first, later)
    assert measure.run_lengths(first[300:700, 0]).max() > 8


# ------------------------------------------------------ recorded params ---

def write_params(path, corners):
    rows = [f"{corner},{name},{value}" for corner in corners for name, value in NOMINAL.items()]
    path.write_text("# written by a test\ncorner,name,value\n" + "\n".join(rows) + "\n")


def test_recorded_params_known_answer(tmp_path):
    path = tmp_path / "params.csv"
    write_params(path, ("tt", "ss_cold"))
    text = path.read_text().replace("ss_cold,w_in1,22000000.0", "ss_cold,w_in1,11000000.0")
    path.write_text(text)
    params = model_run.recorded_params(path, ("tt", "ss_cold"))
    assert params["tt"]["w_in1"] == 2.2e7 and params["ss_cold"]["w_in1"] == 1.1e7
    assert params["ss_cold"]["cmp_delay"] == 5e-10


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("ss_cold", "nokit"),
    lambda text: text.replace("tt,w_d1,-5440000.0\n", ""),
    lambda text: text.replace("tt,w_d1,-5440000.0", "tt,w_d1,fast"),
    lambda text: text.replace("corner,name,value", "corner,value")])
def test_recorded_params_missing_or_garbled(tmp_path, edit):
    path = tmp_path / "params.csv"
    write_params(path, ("tt", "ss_cold"))
    path.write_text(edit(path.read_text()))
    with pytest.raises(model_run.ModelError):
        model_run.recorded_params(path, ("tt", "ss_cold"))


def test_recorded_params_missing_file(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.recorded_params(tmp_path / "none.csv")


# ---------------------------------------------------------- step figures ---

def record_of(runs, running=None):
    """Bits with the given run lengths, from a 1, RUN high unless given."""
    dout = np.concatenate([np.full(length, (k + 1) % 2) for k, length in enumerate(runs)])
    running = np.ones(len(dout), dtype=int) if running is None else np.asarray(running)
    return np.column_stack([dout, running, np.zeros(len(dout), dtype=int)])


def test_step_figures_known_answer():
    # 40 clocks of runs of 4, a step with a run of 30, back at clock 72,
    # then 3 5 4 4 ... : the last bad run ends 8 clocks after the return
    runs = [4] * 10 + [30, 2, 3, 5] + [4] * 100
    bits = record_of(runs)
    found = model_run.step_figures(bits, 40, 32)
    assert found == {"longest_run": 30, "rearms": 0, "return_clocks": 8, "tail_bad_runs": 0}


def test_step_figures_rearm_and_a_dirty_tail():
    runs = [4] * 10 + [20, 4] + [4, 3, 5, 4] * 80
    bits = record_of(runs)
    bits[100:103, 1] = 0
    bits[200:203, 1] = 0
    found = model_run.step_figures(bits, 40, 24)
    assert found["rearms"] == 2 and found["longest_run"] == 20
    assert found["tail_bad_runs"] == 32 and found["return_clocks"] > 1200


def test_step_figures_longest_in_both_orders():
    first = model_run.step_figures(record_of([4] * 10 + [30, 20] + [4] * 100), 40, 50)
    second = model_run.step_figures(record_of([4] * 10 + [20, 30] + [4] * 100), 40, 50)
    assert first["longest_run"] == second["longest_run"] == 30


@pytest.mark.parametrize("bits, at, length", [
    (record_of([4] * 100), 300, 10),
    (record_of([4] * 100), 40, 300),
    (record_of([4] * 100)[:, :1], 40, 10),
    (np.where(record_of([4] * 100) == 1, 2, 0), 40, 10)])
def test_step_figures_bad_input(bits, at, length):
    with pytest.raises((model_run.ModelError, measure.MeasureError)):
        model_run.step_figures(bits, at, length)

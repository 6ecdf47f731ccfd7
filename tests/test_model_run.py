# ----------------------------------------------------------------------------
# test_model_run.py : model runner, agreement and SNDR figures
# ----------------------------------------------------------------------------

import json
import math
import pathlib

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


# ----------------------------------------------------------- SNDR record ---

def test_sndr_in_measure_known_tone():
    n = 16384
    rng = np.random.default_rng(3)
    k = np.arange(n)
    record = (0.5 * np.sin(2 * np.pi * 29 * k / n) + 0.05 * rng.standard_normal(n) + 1) / 2
    band = int(2e6 / measure.CLOCK_HZ * n)
    expected = 10 * math.log10((0.5 ** 2 / 2) / (0.05 ** 2 * (band - 13) / (n / 2)))
    assert measure.sndr_db(record, 29) == pytest.approx(expected, abs=0.5)


def test_sndr_in_measure_garbled():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.array([0.0, 1.0, 2.0] * 5000), 29)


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

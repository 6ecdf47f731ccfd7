# ----------------------------------------------------------------------------
# test_loop_search.py : score and weight scaling of the loop point search
# ----------------------------------------------------------------------------

import json
import pathlib
import sys
from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sizing"))
import loop_model as lm  # noqa: E402
import loop_search as ls  # noqa: E402
from tools import model_run  # noqa: E402

NOMINAL = json.loads((pathlib.Path(__file__).parent / "cases" / "model_nominal.json").read_text())


def test_score_known_answer():
    figures = {"tt": np.array([61.0, 59.0, 60.0, 62.0, 58.0]),
               "ss_cold": np.array([57.0, 60.0, 63.0, 56.0, 55.0])}
    low, median = ls.score(figures)
    assert low == pytest.approx(56.0)
    assert median == pytest.approx(59.5)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_score_takes_the_worst_corner_in_both_orders(order):
    values = {"tt": np.array([60.0, 61.0, 62.0]), "ff_hot": np.array([50.0, 51.0, 52.0])}
    figures = {corner: values[corner] for corner in order}
    assert ls.score(figures)[0] == pytest.approx(51.0)


def test_scaled_weights_follow_the_coefficients():
    recorded = replace(lm.Loop(), dac1_gain=1.0)
    candidate = replace(recorded, k1=recorded.k1 * 2, a0=recorded.a0 * 1.5, dac1_gain=0.5)
    params = ls.scaled(NOMINAL, recorded, candidate)
    assert params["w_in1"] == pytest.approx(2 * NOMINAL["w_in1"])
    assert params["w_d1"] == pytest.approx(NOMINAL["w_d1"])
    assert params["w_g"] == pytest.approx(2 * NOMINAL["w_g"])
    assert params["w_d20"] == pytest.approx(1.5 * NOMINAL["w_d20"])
    assert params["w_x1"] == pytest.approx(NOMINAL["w_x1"])
    assert params["lag1"] == NOMINAL["lag1"]


def test_scaled_fails_on_a_missing_parameter():
    params = dict(NOMINAL)
    del params["w_ff"]
    with pytest.raises((KeyError, model_run.ModelError)):
        ls.scaled(params, lm.Loop(), lm.Loop())

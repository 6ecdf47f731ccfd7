# ----------------------------------------------------------------------------
# test_loop_model.py : known answers and bad input for the loop model figures
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import loop_model as m  # noqa: E402


def pattern(runs, first=0):
    bits, level = [], first
    for run in runs:
        bits += [level] * run
        level = 1 - level
    return np.array(bits, dtype=np.int8)


# ------------------------------------------------------------ run lengths ---

def test_run_lengths_drop_the_cut_ends():
    assert list(m.run_lengths(pattern([2, 4, 4, 4, 1]))) == [4, 4, 4]


def test_run_lengths_unequal_in_both_orders():
    assert list(m.run_lengths(pattern([1, 3, 5, 1]))) == [3, 5]
    assert list(m.run_lengths(pattern([1, 5, 3, 1], first=1))) == [5, 3]


def test_idle_ok_needs_every_run_four():
    assert m.idle_ok(pattern([2] + [4] * 30 + [2]), start=0)
    assert not m.idle_ok(pattern([2] + [4] * 14 + [5] + [4] * 15 + [2]), start=0)
    assert not m.idle_ok(pattern([2] + [4] * 14 + [3] + [4] * 15 + [2]), start=0)
    assert not m.idle_ok(np.zeros(200, dtype=np.int8), start=0)


@pytest.mark.parametrize("bad", [[], [0, 1, 2, 1], [0, 1, np.nan], [[0, 1], [1, 0]]])
def test_run_lengths_bad_input(bad):
    with pytest.raises(ValueError):
        m.run_lengths(np.array(bad, dtype=float))


# ------------------------------------------------------------------ sinc2 ---

def test_sinc2_rails():
    assert m.sinc2_code(np.ones(512)) == pytest.approx(1.0)
    assert m.sinc2_code(np.zeros(512)) == pytest.approx(-1.0)


def test_sinc2_is_triangular_not_a_plain_mean():
    # ones after the first quarter: the triangle puts 1/8 of its weight
    # there, so the code is 7/8 - 1/8 = 0.75 (a plain mean gives 0.5)
    bits = np.r_[np.zeros(128), np.ones(384)]
    assert m.sinc2_code(bits) == pytest.approx(0.75, abs=0.005)
    assert m.sinc2_code(bits[::-1]) == pytest.approx(0.75, abs=0.005)
    assert m.sinc2_code(1 - bits) == pytest.approx(-0.75, abs=0.005)


def test_sinc2_takes_the_last_n_bits():
    bits = np.r_[np.ones(300), np.zeros(512)]
    assert m.sinc2_code(bits) == pytest.approx(-1.0)


@pytest.mark.parametrize("bad", [np.ones(511), np.r_[np.ones(511), 2.0], np.r_[np.ones(511), np.nan]])
def test_sinc2_bad_input(bad):
    with pytest.raises(ValueError):
        m.sinc2_code(bad)


# -------------------------------------------------------------- tap lags ---

def test_tap_lag_past_the_clock_fails():
    loop = m.Loop(lag20=0.9)
    with pytest.raises(ValueError):
        m.simulate(loop, [m.Case(lag=0.3)], 10)

# ----------------------------------------------------------------------------
# test_recovery.py : re-arm count and settling of the recovery benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import measure, recovery


def test_rising_edges_known_answer():
    assert recovery.rising_edges([0, 1.2, 1.2, 0, 0, 1.2, 0], 0.6) == 2


def test_rising_edges_ignores_falling():
    assert recovery.rising_edges([1.2, 0, 0], 0.6) == 0


@pytest.mark.parametrize("bad", [[], [0.0], [0.0, float("nan")]])
def test_rising_edges_bad_signal(bad):
    with pytest.raises(measure.MeasureError):
        recovery.rising_edges(bad, 0.6)


def cycle(runs, first=0):
    bits, level = [], first
    for run in runs:
        bits += [level] * run
        level = 1 - level
    return np.array(bits)


def test_settled_after_the_last_bad_run():
    assert measure.settled_clocks(cycle([5, 3, 4, 4, 4, 4])) == 8


def test_settled_bad_runs_in_both_orders():
    assert measure.settled_clocks(cycle([3, 5, 4, 4, 4])) == 8
    assert measure.settled_clocks(cycle([4, 4, 6, 4, 4])) == 14


def test_settled_at_once_and_last_run_cut():
    assert measure.settled_clocks(cycle([4, 4, 4, 2])) == 0


def test_settled_garbled():
    with pytest.raises(measure.MeasureError):
        measure.settled_clocks(np.array([0, 1, 2]))

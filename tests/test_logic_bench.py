# ----------------------------------------------------------------------------
# test_logic_bench.py : figures read from the logic testbenches
# ----------------------------------------------------------------------------

import pytest

from tools import logic_bench


def test_figures_known_answer():
    text = "FAIL at 10 ps: x\nchecks = 139\nfailures = 2\n"
    assert logic_bench.figures(text, ("checks", "failures")) == {"checks": 139, "failures": 2}


def test_figures_unequal_in_both_orders():
    first = logic_bench.figures("failures = 0\nunknown_outputs = 3\n", ("failures", "unknown_outputs"))
    second = logic_bench.figures("unknown_outputs = 0\nfailures = 3\n", ("failures", "unknown_outputs"))
    assert first == {"failures": 0, "unknown_outputs": 3}
    assert second == {"failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "checks = 10\n",
    "checks = 10\nfailures = 1\nfailures = 0\n",
    "checks = 10\nfailures = -1\n",
    "checks = 10\nfailures = x\n",
    ""])
def test_figures_missing_or_garbled(text):
    with pytest.raises(logic_bench.LogicError):
        logic_bench.figures(text, ("checks", "failures"))

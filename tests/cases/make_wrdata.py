# ----------------------------------------------------------------------------
# make_wrdata.py : writes the crafted wrdata records of test_measure
# ----------------------------------------------------------------------------
#
# python3 tests/cases/make_wrdata.py rewrites the records beside this file.

import math
from pathlib import Path

PERIOD = 3.125e-9
EDGE = 50e-12
VDD = 1.2
HERE = Path(__file__).parent


def runs_to_bits(runs, first=1):
    bits, level = [], first
    for length in runs:
        bits += [level] * length
        level = 1 - level
    return bits


def clock_and_bit(bits):
    """Breakpoints of a 50% clock rising at k T and of a bit that moves at k T + 0.3 T."""
    times = []
    for k in range(len(bits)):
        start = k * PERIOD
        times += [start, start + EDGE, start + 0.3 * PERIOD, start + 0.3 * PERIOD + EDGE,
                  start + 0.5 * PERIOD, start + 0.5 * PERIOD + EDGE]
    times.append(len(bits) * PERIOD)

    def clk(t):
        phase = t - PERIOD * math.floor(t / PERIOD + 1e-9)
        if phase <= EDGE:
            return VDD * phase / EDGE
        if phase <= 0.5 * PERIOD:
            return VDD
        if phase <= 0.5 * PERIOD + EDGE:
            return VDD * (1 - (phase - 0.5 * PERIOD) / EDGE)
        return 0.0

    def dout(t):
        k = min(int(math.floor(t / PERIOD + 1e-9)), len(bits) - 1)
        phase = t - k * PERIOD
        before = bits[k - 1] if k > 0 else 0
        if phase <= 0.3 * PERIOD:
            return VDD * before
        if phase <= 0.3 * PERIOD + EDGE:
            share = (phase - 0.3 * PERIOD) / EDGE
            return VDD * (before + (bits[k] - before) * share)
        return VDD * bits[k]

    return times, clk, dout


def write(name, times, vectors):
    with open(HERE / name, "w") as handle:
        for t in times:
            handle.write("".join(f" {t:.10e} {f(t):.10e}" for f in vectors) + "\n")


# runs of 2 and 6 at the ends, one run of 3 and one of 5 inside
runs_bits = runs_to_bits([2, 4, 4, 3, 4, 5, 4, 4, 4, 6])
times, clk, dout = clock_and_bit(runs_bits)
write("wrdata_runs.txt", times, [clk, dout])

# idle cycle with a supply current and an integrator output; the spike and
# the swing before 8 T lie outside the 32-clock window
idle_bits = [1, 1, 1, 1, 0, 0, 0, 0] * 5
times, clk, dout = clock_and_bit(idle_bits)
times = sorted(set(times + [2 * PERIOD, 2 * PERIOD + EDGE, 3 * PERIOD, 3 * PERIOD + EDGE,
                            20 * PERIOD, 20 * PERIOD + EDGE, 21 * PERIOD, 21 * PERIOD + EDGE]))


def supply(t):
    return -50e-3 if 2 * PERIOD + EDGE <= t <= 3 * PERIOD else -1e-3


def integrator(t):
    if 2 * PERIOD + EDGE <= t <= 3 * PERIOD:
        return 0.9
    if 20 * PERIOD + EDGE <= t <= 21 * PERIOD:
        return -0.25
    return 0.15


write("wrdata_idle.txt", times, [clk, dout, supply, integrator])

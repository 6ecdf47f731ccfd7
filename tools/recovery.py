# ----------------------------------------------------------------------------
# recovery.py : READY and runs of 4 after release and large inputs
# ----------------------------------------------------------------------------
"""Post scripts of the recovery configuration.

    python3 -m tools.recovery wake_input   READY time and runs after PD release
    python3 -m tools.recovery recovery     runs of 4 after the return from vbig
"""

import sys

import numpy as np

from tools import benches, measure

STEP_TIME = 1.25e-6
HOLD_TIME = 1.25e-6
TAIL_CLOCKS = 256


def _record(name):
    folder = benches._run_dir()
    vdd = benches._vdd()
    columns = benches._read(folder / f"{name}.txt", ["clk", "dout", "run", "ready", "rearm"])
    instants, bits = measure.sample_instants(columns["time"], columns["clk"], columns["dout"],
                                             vdd, benches.PERIOD)
    return columns, bits, instants, vdd


def rising_edges(values, threshold):
    """Low-to-high crossings of a sampled signal."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a signal of two or more finite samples is needed")
    high = values > threshold
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def wake_input():
    columns, bits, instants, vdd = _record("wake_input")
    release = benches._release_time(columns["time"], columns["run"], vdd)
    ready = np.flatnonzero(columns["ready"] > vdd / 2)
    if len(ready) == 0:
        raise benches.BenchError("READY never rose")
    after = bits[np.searchsorted(instants, release):]
    runs = measure.run_lengths(after)[1:-1]
    if len(runs) == 0:
        raise benches.BenchError("no complete run after the release")
    print(f"release_us = {(release - benches.PD_RELEASE) * 1e6:.4f}")
    print(f"ready_us = {(columns['time'][ready[0]] - benches.PD_RELEASE) * 1e6:.4f}")
    print(f"ready_clocks = {(columns['time'][ready[0]] - release) / benches.PERIOD:.1f}")
    print(f"rearms = {rising_edges(columns['rearm'], vdd / 2)}")
    print(f"longest_run = {runs.max()}")
    print(f"code_256 = {measure.sinc2_code(after, 256):.5f}")


def recovery():
    columns, bits, instants, vdd = _record("recovery")
    back = STEP_TIME + HOLD_TIME
    tail = bits[-TAIL_CLOCKS:]
    settled = measure.settled_clocks(bits[np.searchsorted(instants, back):])
    print(f"rearms = {rising_edges(columns['rearm'], vdd / 2)}")
    print(f"tail_bad_runs = {measure.bad_runs(tail)}")
    print(f"cycle_after_return_clocks = {settled}")


def main(argv):
    commands = {"wake_input": wake_input, "recovery": recovery}
    if len(argv) != 2 or argv[1] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[1]]()
    except (benches.BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"{argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_model.py : time-step system model of the limit-cycle loop
# ----------------------------------------------------------------------------
"""Normalised loop, integrators written k/(s T):

    dx1/dt = k1/T * (u - d1 - g * x2)
    dx2/dt = k2/T * (x1 - a * d0 + f * u)

u is the input over 0.6 V differential, d0 the DAC2 level (q0) and d1 the FIR
DAC mean of four chain taps, both +/-1. The comparator samples sign(x2) on
each rising edge, q0 takes that decision on the next edge, and each DAC level
moves `lag` clocks after its edge (circuit delay). x1 and x2 are in units of
0.6 V differential. Rin C1 and R2 C2 scale together by `rc`.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

STEPS = 32
FS = 320e6
T = 1 / FS
CHAIN = 5


@dataclass(frozen=True)
class Loop:
    k1: float = 0.14
    k2: float = 0.0616
    a: float = 1.5
    g: float = 0.0182
    f: float = 1.5
    tap_first: int = 0
    preset: tuple = (0, 0, 1, 1, 0)
    latch: int = 0
    lag: float = 0.35
    rc: float = 1.0


# ------------------------------------------------------------ discretisation

def _propagator(loop, h):
    """Exact ZOH step of length h (in clocks) for state [x1, x2]."""
    k1 = loop.k1 / loop.rc
    k2 = loop.k2 / loop.rc
    a_matrix = np.array([[0.0, -k1 * loop.g], [k2, 0.0]])
    b_matrix = np.array([[k1, -k1, 0.0], [k2 * loop.f, 0.0, -k2 * loop.a]])
    phi = np.eye(2)
    gamma = np.eye(2) * h
    term = np.eye(2)
    for n in range(1, 20):
        term = term @ a_matrix * h / n
        phi = phi + term
        gamma = gamma + term * h / (n + 1)
    return phi, gamma @ b_matrix


def simulate(loop, u, clocks):
    """Run the loop for `clocks` clocks from the PD preset.

    u is a scalar or an array of clocks * STEPS input samples. Returns the q0
    bit of every clock and the peaks of |x1| and |x2|.
    """
    if np.isscalar(u):
        u = np.full(clocks * STEPS, float(u))
    u = np.asarray(u, dtype=float).tolist()
    (p11, p12), (p21, p22) = _propagator(loop, 1.0 / STEPS)[0].tolist()
    gamma = _propagator(loop, 1.0 / STEPS)[1].tolist()
    (gu1, gd11, gd01), (gu2, gd12, gd02) = gamma
    delay_steps = int(round(loop.lag * STEPS))
    if not 0 <= delay_steps < STEPS:
        raise ValueError("lag must lie in [0, 1) clock")

    chain = [2.0 * bit - 1.0 for bit in loop.preset]
    first = loop.tap_first
    latch = decision = 2.0 * loop.latch - 1.0
    old0, old1 = chain[0], sum(chain[first:first + 4]) / 4
    x1 = x2 = 0.0
    peak1 = peak2 = 0.0
    bits = np.zeros(clocks, dtype=np.int8)
    for clock in range(clocks):
        if clock > 0:
            chain = [latch] + chain[:-1]
            latch = decision
        new0, new1 = chain[0], sum(chain[first:first + 4]) / 4
        bits[clock] = chain[0] > 0
        base = clock * STEPS
        for step in range(STEPS):
            if step < delay_steps:
                d0, d1 = old0, old1
            else:
                d0, d1 = new0, new1
            drive = u[base + step]
            x1, x2 = (p11 * x1 + p12 * x2 + gu1 * drive + gd11 * d1 + gd01 * d0,
                      p21 * x1 + p22 * x2 + gu2 * drive + gd12 * d1 + gd02 * d0)
            if abs(x1) > peak1:
                peak1 = abs(x1)
            if abs(x2) > peak2:
                peak2 = abs(x2)
        # comparator samples at the next rising edge
        decision = 1.0 if x2 >= 0 else -1.0
        old0, old1 = new0, new1
    return bits, peak1, peak2


# ------------------------------------------------------------ figures

def run_lengths(bits):
    edges = np.flatnonzero(np.diff(bits.astype(int)) != 0)
    return np.diff(edges)


def idle_ok(bits, start=100):
    """Runs of exactly 4 from clock `start` on, edge runs excluded."""
    runs = run_lengths(bits[start:])
    return len(runs) > 0 and bool(np.all(runs == 4))


def sinc2_code(bits, n=512):
    k = np.arange(n)
    weights = np.minimum(k + 1, n - k).astype(float)
    weights /= weights.sum()
    return float(np.dot(weights, bits[-n:] * 2.0 - 1.0))


def sndr_db(bits, bin_in, band_hz=2e6):
    """SNDR of a coherent record with a 4-term Blackman-Harris window."""
    y = bits * 2.0 - 1.0
    y = y - y.mean()
    n = len(y)
    k = np.arange(n)
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n)
         + 0.14128 * np.cos(4 * np.pi * k / n) - 0.01168 * np.cos(6 * np.pi * k / n))
    spectrum = np.abs(np.fft.rfft(y * w)) ** 2
    band = int(band_hz / FS * n)
    signal = spectrum[bin_in - 4:bin_in + 5].sum()
    noise = spectrum[5:band + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def sine_input(amplitude, bin_in, clocks):
    t = np.arange(clocks * STEPS) / STEPS
    return amplitude * np.sin(2 * np.pi * bin_in * t / clocks)


# ------------------------------------------------------------ gates

LAGS = np.round(np.arange(0.1, 0.601, 0.05), 3)
RC_SPREAD = (0.71, 1.0, 1.56)
IDLE_INPUTS = (0.0, 10e-6 / 0.6, -10e-6 / 0.6)
SNDR_CLOCKS = 16384
SNDR_BIN = 29
DC_POINTS = (-0.45 / 0.6, 0.45 / 0.6)
DC_CLOCKS = 3000

IDLE_CLOCKS_MIN = 100
SNDR_NOMINAL_MIN = 64.0
SNDR_EXTREME_MIN = 60.0
DC_ERROR_MAX_PCT = 0.1
SWING_MAX_V = 0.2


def _idle_case(args):
    loop, rc, lag, u, latch = args
    trial = replace(loop, rc=rc, lag=float(lag), latch=latch)
    bits, _, _ = simulate(trial, u, 700)
    return (rc, float(lag), u * 0.6, latch), idle_ok(bits, IDLE_CLOCKS_MIN)


def _sndr_case(args):
    loop, rc = args
    u = sine_input(0.5, SNDR_BIN, SNDR_CLOCKS)
    bits, _, _ = simulate(replace(loop, rc=rc), u, SNDR_CLOCKS)
    return rc, sndr_db(bits, SNDR_BIN)


def gate_idle(loop, pool=map):
    """Cases from the PD preset, both first comparator decisions."""
    cases = [(loop, rc, lag, u, latch) for rc in RC_SPREAD for lag in LAGS
             for u in IDLE_INPUTS for latch in (0, 1)]
    return [case for case, ok in pool(_idle_case, cases) if not ok], len(cases)


def gate_sndr(loop, pool=map):
    return dict(pool(_sndr_case, [(loop, rc) for rc in RC_SPREAD]))


def gate_dc(loop):
    codes, peaks1, peaks2 = [], [], []
    for u in DC_POINTS:
        bits, p1, p2 = simulate(loop, u, DC_CLOCKS)
        codes.append(sinc2_code(bits))
        peaks1.append(p1)
        peaks2.append(p2)
    errors = [abs(c - v) * 100 for c, v in zip(codes, DC_POINTS)]
    swing = sine_input(10 ** (-1 / 20), SNDR_BIN, 4096)
    _, q1, q2 = simulate(loop, swing, 4096)
    # one unit is 0.6 V differential, so 0.3 V a side
    side1 = max(peaks1 + [q1]) * 0.3
    side2 = max(peaks2 + [q2]) * 0.3
    return codes, max(errors), side1, side2


# ------------------------------------------------------------ recovery study

RECOVERY_LEVELS = (-1.2, -0.75, 0.75, 1.2)
RECOVERY_HOLD = 203
RECOVERY_CLOCKS = 3000


def _recovery_case(args):
    """Zero input, a held level from clock 150, then zero again."""
    loop, rc, lag, level = args
    trial = replace(loop, rc=rc, lag=float(lag))
    start = 150
    clocks = start + RECOVERY_HOLD + RECOVERY_CLOCKS
    u = np.zeros(clocks * STEPS)
    u[start * STEPS:(start + RECOVERY_HOLD) * STEPS] = level
    bits, _, _ = simulate(trial, u, clocks)
    runs = run_lengths(bits[-300:])[1:-1]
    return (rc, round(float(lag), 2), level), sorted(set(runs.tolist()))


def recovery(loop, pool=map):
    """Cases whose last 300 clocks hold runs other than 4."""
    cases = [(loop, rc, lag, level) for rc in RC_SPREAD for lag in LAGS
             for level in RECOVERY_LEVELS]
    results = list(pool(_recovery_case, cases))
    return [(case, runs) for case, runs in results if runs != [4]], len(cases)


# ------------------------------------------------------------ components

def components(loop, rin=3000.0, r2=50e3, source=25.0):
    """Per-side resistor and capacitor values of the chosen loop."""
    c1 = T / loop.k1 / rin
    c2 = T / loop.k2 / r2
    rff = r2 / loop.f
    return {
        "Rin (effective)": rin,
        "Rin (drawn)": rin - source * (1 + rin / rff),
        "4 Rdac1 (unit)": 4 * rin,
        "C1": c1,
        "Rg": rin / loop.g,
        "R2": r2,
        "C2": c2,
        "Rdac2": r2 / loop.a,
        "Rff (effective)": rff,
        "Rff (drawn)": rff - source * (1 + rff / rin),
        "resonator zero": math.sqrt(loop.g * loop.k1 * loop.k2) / (2 * math.pi * T),
    }


def _unit(name, value):
    if name.startswith("C"):
        return f"{value * 1e12:.3f} pF"
    if name.startswith("resonator"):
        return f"{value / 1e6:.3f} MHz"
    return f"{value / 1e3:.3f} kohm"


def write_table(loop, path, processes):
    from multiprocessing import Pool

    with Pool(processes) as pool:
        idle_fails, idle_count = gate_idle(loop, pool.imap)
        sndr = gate_sndr(loop, pool.imap)
    codes, dc_error, side1, side2 = gate_dc(loop)
    verdict = {True: "met", False: "not met"}
    rows = [
        ("runs of 4 within 100 clocks of the preset",
         f"0 of {idle_count} cases fail", f"{len(idle_fails)} of {idle_count} fail",
         verdict[not idle_fails]),
        ("SNDR at -6 dBFS, nominal R C", f">= {SNDR_NOMINAL_MIN:.0f} dB",
         f"{sndr[1.0]:.1f} dB", verdict[sndr[1.0] >= SNDR_NOMINAL_MIN]),
        ("SNDR at -6 dBFS, R C 0.71", f">= {SNDR_EXTREME_MIN:.0f} dB",
         f"{sndr[0.71]:.1f} dB", verdict[sndr[0.71] >= SNDR_EXTREME_MIN]),
        ("SNDR at -6 dBFS, R C 1.56", f">= {SNDR_EXTREME_MIN:.0f} dB",
         f"{sndr[1.56]:.1f} dB", verdict[sndr[1.56] >= SNDR_EXTREME_MIN]),
        ("DC code error at +/-0.45 V", f"<= {DC_ERROR_MAX_PCT} % FS",
         f"{dc_error:.3f} % FS", verdict[dc_error <= DC_ERROR_MAX_PCT]),
        ("integrator 1 peak, a side", f"<= {SWING_MAX_V} V", f"{side1:.3f} V",
         verdict[side1 <= SWING_MAX_V]),
        ("integrator 2 peak, a side", f"<= {SWING_MAX_V} V", f"{side2:.3f} V",
         verdict[side2 <= SWING_MAX_V]),
    ]
    lines = [
        "<!-- generated by sizing/loop_model.py --table; do not edit -->",
        "",
        "# Loop model gates",
        "",
        "The ideal time-step loop model (32 steps a clock) gives the following "
        "figures for the chosen coefficients. Idle cases sweep the extra lag from "
        "0.1 to 0.6 T in steps of 0.05 T, R C at 0.71, 1.0 and 1.56 times nominal, "
        "inputs of 0 and +/-10 uV, and both first comparator decisions.",
        "",
        "| coefficient | value |",
        "|---|---|",
    ]
    for name in ("k1", "k2", "a", "g", "f", "tap_first", "preset", "lag"):
        lines.append(f"| {name} | {getattr(loop, name)} |")
    lines += ["", "The gates are met or not as follows.", "",
              "| gate | limit | model | verdict |", "|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    lines += ["", "The DC codes at -0.45 and +0.45 V are "
              f"{codes[0]:.5f} and {codes[1]:.5f} (ideal -0.75 and +0.75).",
              "", "The coefficients give these component values per side.", "",
              "| component | value |", "|---|---|"]
    lines += [f"| {k} | {_unit(k, v)} |" for k, v in components(loop).items()]
    if idle_fails:
        lines += ["", "Failing idle cases (R C, lag, input V, first decision):", ""]
        lines += [f"- {case}" for case in idle_fails]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="limit-cycle loop model")
    parser.add_argument("--table", help="write the gate table here")
    parser.add_argument("--processes", type=int, default=4)
    parser.add_argument("--recovery", action="store_true",
                        help="print the cases that stay out of fs/8 after a held input")
    args = parser.parse_args(argv)
    loop = Loop()
    if args.recovery:
        fails, count = recovery(loop)
        print(f"recovery_failures = {len(fails)} of {count}")
        for (rc, lag, level), runs in fails:
            print(f"  rc {rc:4.2f}  lag {lag:4.2f}  level {level * 0.6:+.2f} V  runs {runs}")
        return 0
    if args.table:
        for row in write_table(loop, args.table, args.processes):
            print(" | ".join(row))
        return 0
    fails, count = gate_idle(loop)
    print(f"idle_failures = {len(fails)}")
    for rc, value in gate_sndr(loop).items():
        print(f"sndr_db_rc{rc} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

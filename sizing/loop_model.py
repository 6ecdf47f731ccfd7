#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_model.py : time-step system model of the limit-cycle loop
# ----------------------------------------------------------------------------
"""Normalised loop, integrators written k/(s T):

    dx1/dt = k1/T * ((u - G d1) / (r c) - g x2 / (p c))
    dx2/dt = k2/T * (x1 / (p c) - (a0 q0 + a1 q1) / (r c) + f u / (r c))
    d1     = (q1 + q2 + q3 + q4) / 4

u is the input over 0.6 V differential and every DAC level is +/-1. r, p
and c are the rsil, rppd and cap_cmim factors against nominal: Rin, the DAC1
taps, Rdac2 and Rff are rsil, Rg and R2 rppd. G is the designed DAC1 gain
(the Rin/Rdac1 ratio). The comparator samples sign(x2) on each rising edge
and q0 takes that decision on the next edge. The DAC2 tap q0 moves
`lag + r lag20` clocks after its edge, tap q1 `lag + r lag21` and DAC1
`lag + r lag1`, where each added term is the step delay of that tap's rsil
network at nominal rsil. DAC1 (benches/dac1_lag.sp: 0.14, 0.18 and 0.26 T
at ss_cold, tt and ff_hot, which is 0.18 T times r) may pass the next
edge. The DAC2 taps, each a T network of rsil units (benches/dac2_lag.sp:
q0 0.011, 0.014 and 0.019 T, q1 0.053, 0.067 and 0.094 T at ss_cold, tt
and ff_hot), stay within the clock. The Rff lag of the same bench (0.074 T
at tt) is left out: it delays only the input. x1 and x2 are the integrator
outputs over s1 and s2 times 0.6 V differential.

Every run is a batch of cases simulated side by side.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402  the project's tested sinc2, run lengths and SNDR
from tools.model_run import SNDR_TONES  # noqa: E402  the model bench's five tones

STEPS = 32
FS = 320e6
T = 1 / FS


@dataclass(frozen=True)
class Loop:
    """The design point: the reviewed point with a0 raised from 2.047 to
    2.354, which the search on the real-number model found to hold the
    bursts at ss_cold (sizing/loop_search.py, failure note on the SNDR
    margin of the sine-fit measure)."""
    k1: float = 0.2865
    k2: float = 0.2977
    g: float = 0.0084
    f: float = 2.708
    a0: float = 2.354
    a1: float = 0.45
    dac1_gain: float = 1.0
    lag1: float = 0.18
    lag20: float = 0.014
    lag21: float = 0.067
    preset: tuple = (0, 0, 1, 1, 0)
    s1: float = 0.24
    s2: float = 0.060


@dataclass(frozen=True)
class Case:
    r: float = 1.0
    p: float = 1.0
    c: float = 1.0
    lag: float = 0.25
    latch: int = 0
    u: float = 0.0
    amplitude: float = 0.0
    tone: int = 0


# ------------------------------------------------------------ passive spread

RSIL = {"bcs": 0.86, "typ": 1.0, "wcs": 1.14}
RPPD = {"bcs": 0.90, "typ": 1.0, "wcs": 1.10}
CMIM = {"bcs": 0.9, "typ": 1.0, "wcs": 1.1}
TEMPERATURE = {0: (0.916, 0.995), 27: (1.0, 1.0), 105: (1.242, 1.013)}


def spread():
    """The 81 passive cases: (label, r, p, c)."""
    cases = []
    for rs, r in RSIL.items():
        for rp, p in RPPD.items():
            for cc, c in CMIM.items():
                for temp, (tr, tp) in TEMPERATURE.items():
                    cases.append((f"rsil {rs} rppd {rp} cap {cc} {temp} C",
                                  r * tr, p * tp, c))
    return cases


# ------------------------------------------------------------ discretisation

def _propagators(loop, cases, h):
    """Exact zero-order-hold step of h clocks for every case.

    Inputs are u, the DAC1 level d1 and the inner DAC level a0 q0 + a1 q1.
    """
    n = len(cases)
    r = np.array([case.r for case in cases])
    p = np.array([case.p for case in cases])
    c = np.array([case.c for case in cases])
    a = np.zeros((n, 2, 2))
    a[:, 0, 1] = -loop.k1 * loop.g / (p * c)
    a[:, 1, 0] = loop.k2 / (p * c)
    b = np.zeros((n, 2, 3))
    b[:, 0, 0] = loop.k1 / (r * c)
    b[:, 1, 0] = loop.k2 * loop.f / (r * c)
    b[:, 0, 1] = -loop.k1 * loop.dac1_gain / (r * c)
    b[:, 1, 2] = -loop.k2 / (r * c)
    phi = np.broadcast_to(np.eye(2), (n, 2, 2)).copy()
    gamma = phi * h
    term = phi.copy()
    for k in range(1, 20):
        term = term @ a * (h / k)
        phi = phi + term
        gamma = gamma + term * (h / (k + 1))
    return phi, gamma @ b


def simulate(loop, cases, clocks, shape=None):
    """Run every case for `clocks` clocks from the PD preset.

    The input of a case is u + amplitude * shape, where shape holds
    clocks * STEPS samples, shared by every case, or one such row a case.
    Returns the q0 bits (cases by clocks) and the
    peaks of |x1| and |x2| of each case.
    """
    n = len(cases)
    phi, gamma = _propagators(loop, cases, 1.0 / STEPS)
    delay20 = np.array([int(round((case.lag + loop.lag20 * case.r) * STEPS)) for case in cases])
    delay21 = np.array([int(round((case.lag + loop.lag21 * case.r) * STEPS)) for case in cases])
    delay1 = np.array([int(round((case.lag + loop.lag1 * case.r) * STEPS)) for case in cases])
    if (min(delay20.min(), delay21.min()) < 0 or max(delay20.max(), delay21.max()) >= STEPS
            or delay1.max() >= 2 * STEPS):
        raise ValueError("lag + r lag20 and lag + r lag21 must lie in [0, 1) clock "
                         "and lag + r lag1 in [0, 2)")
    # DAC1 may lag past the next edge: whole clocks of delay pick an older level
    late1 = delay1 >= STEPS
    delay1 = delay1 - STEPS * late1
    level = np.array([case.u for case in cases])
    amplitude = np.array([case.amplitude for case in cases])
    if shape is None:
        shape = np.zeros(clocks * STEPS)
    shape = np.asarray(shape, dtype=float)
    if shape.ndim == 1:
        shape = shape[np.newaxis, :]
    if shape.shape[0] not in (1, n) or shape.shape[1] < clocks * STEPS:
        raise ValueError("input shape shorter than the run, or not one row a case")
    shape = np.ascontiguousarray(shape.T)

    chain = np.tile(2.0 * np.array(loop.preset, dtype=float) - 1.0, (n, 1))
    latch = 2.0 * np.array([case.latch for case in cases], dtype=float) - 1.0
    decision = latch.copy()
    old_q0, old_q1 = chain[:, 0].copy(), chain[:, 1].copy()
    old_fir = older_fir = chain[:, 1:5].mean(axis=1)
    x1 = np.zeros(n)
    x2 = np.zeros(n)
    peak1 = np.zeros(n)
    peak2 = np.zeros(n)
    bits = np.zeros((n, clocks), dtype=np.int8)
    p11, p12, p21, p22 = phi[:, 0, 0], phi[:, 0, 1], phi[:, 1, 0], phi[:, 1, 1]
    g1, g2 = gamma[:, 0, :], gamma[:, 1, :]
    for clock in range(clocks):
        if clock > 0:
            chain = np.column_stack([latch, chain[:, :-1]])
            latch = decision
        new_q0, new_q1 = chain[:, 0], chain[:, 1]
        new_fir = chain[:, 1:5].mean(axis=1)
        early_fir = np.where(late1, older_fir, old_fir)
        late_fir = np.where(late1, old_fir, new_fir)
        bits[:, clock] = chain[:, 0] > 0
        base = clock * STEPS
        for step in range(STEPS):
            inner = (loop.a0 * np.where(step < delay20, old_q0, new_q0)
                     + loop.a1 * np.where(step < delay21, old_q1, new_q1))
            fir = np.where(step < delay1, early_fir, late_fir)
            drive = level + amplitude * shape[base + step]
            x1, x2 = (p11 * x1 + p12 * x2 + g1[:, 0] * drive + g1[:, 1] * fir + g1[:, 2] * inner,
                      p21 * x1 + p22 * x2 + g2[:, 0] * drive + g2[:, 1] * fir + g2[:, 2] * inner)
            np.maximum(peak1, np.abs(x1), out=peak1)
            np.maximum(peak2, np.abs(x2), out=peak2)
        decision = np.where(x2 >= 0, 1.0, -1.0)
        old_q0, old_q1, older_fir, old_fir = new_q0, new_q1, old_fir, new_fir
    return bits, peak1, peak2


# ------------------------------------------------------------ figures

def run_lengths(bits):
    """Lengths of the runs between the first and the last change."""
    return measure.run_lengths(bits)[1:-1]


def idle_ok(bits, start=100):
    """Runs of exactly 4 from clock `start` on, edge runs excluded."""
    runs = run_lengths(bits[start:])
    return len(runs) > 0 and bool(np.all(runs == 4))


sinc2_code = measure.sinc2_code


sndr_db = measure.sndr_db


# ------------------------------------------------------------ gates

IDLE_LAGS = np.round(np.arange(0.05, 0.401, 0.05), 3)
IDLE_INPUTS = (0.0, 10e-6 / 0.6, -10e-6 / 0.6)
IDLE_CLOCKS = 700
IDLE_START = 100
SNDR_LAGS = (0.15, 0.35)
SNDR_CLOCKS = 16384
SNDR_SETTLE = 256
SNDR_AMPLITUDE = 0.5
DC_POINTS = (-0.45 / 0.6, 0.45 / 0.6)
DC_CLOCKS = 3000
NOMINAL_LAG = 0.25

SNDR_MIN = 60.0
DC_ERROR_MAX_PCT = 0.25
SWING_MAX_V = 0.2


def _run(batch, cases, size, pool):
    """Results of every case, run in batches of `size` on the pool if one is given."""
    chunks = [cases[start:start + size] for start in range(0, len(cases), size)]
    results = pool.map(batch, chunks) if pool is not None else [batch(chunk) for chunk in chunks]
    return [item for result in results for item in result]


class _Batch:
    def __init__(self, loop):
        self.loop = loop


class _IdleBatch(_Batch):
    def __call__(self, cases):
        bits, _, _ = simulate(self.loop, cases, IDLE_CLOCKS)
        return [idle_ok(row, IDLE_START) for row in bits]


def gate_idle(loop, pool=None):
    """Every passive case and lag from the PD preset, both first decisions."""
    cases = [(label, Case(r=r, p=p, c=c, lag=float(lag), latch=latch, u=u))
             for label, r, p, c in spread() for lag in IDLE_LAGS
             for u in IDLE_INPUTS for latch in (0, 1)]
    flags = _run(_IdleBatch(loop), [case for _, case in cases], 500, pool)
    fails = [(label, case) for (label, case), ok in zip(cases, flags) if not ok]
    return fails, len(cases)


class _SndrBatch(_Batch):
    def __call__(self, cases):
        clocks = SNDR_SETTLE + SNDR_CLOCKS
        t = np.arange(clocks * STEPS) / STEPS
        shapes = np.array([np.sin(2 * np.pi * case.tone * t / SNDR_CLOCKS) for case in cases])
        bits, peak1, peak2 = simulate(self.loop, cases, clocks, shapes)
        return [(sndr_db(row[SNDR_SETTLE:], case.tone), p1, p2)
                for row, case, p1, p2 in zip(bits, cases, peak1, peak2)]


def gate_sndr(loop, pool=None, lags=SNDR_LAGS, tones=SNDR_TONES):
    """SNDR at -6 dBFS at each tone, for every passive case at each lag and
    for the nominal passives: {(label, lag, tone): (sndr, peak1, peak2)}."""
    labels, cases = [], []
    for label, r, p, c in [("nominal", 1.0, 1.0, 1.0)] + spread():
        for lag in lags:
            for tone in tones:
                labels.append((label, lag, tone))
                cases.append(Case(r=r, p=p, c=c, lag=lag, amplitude=SNDR_AMPLITUDE, tone=tone))
    return dict(zip(labels, _run(_SndrBatch(loop), cases, 60, pool)))


class _DcBatch(_Batch):
    def __call__(self, cases):
        bits, peak1, peak2 = simulate(self.loop, cases, DC_CLOCKS)
        return [(sinc2_code(row), p1, p2) for row, p1, p2 in zip(bits, peak1, peak2)]


def gate_dc(loop, pool=None, lags=SNDR_LAGS):
    """Codes at +/-0.45 V for every passive case at each lag."""
    labels, cases = [], []
    for label, r, p, c in [("nominal", 1.0, 1.0, 1.0)] + spread():
        for lag in lags:
            for u in DC_POINTS:
                labels.append((label, lag, u))
                cases.append(Case(r=r, p=p, c=c, lag=lag, u=u))
    return dict(zip(labels, _run(_DcBatch(loop), cases, 60, pool)))


def gain_correction(loop):
    """DAC1 gain that zeroes the nominal code error at +/-0.45 V."""
    cases = [Case(lag=NOMINAL_LAG, u=u) for u in DC_POINTS]
    trial = replace(loop, dac1_gain=1.0)
    for _ in range(3):
        bits, _, _ = simulate(trial, cases, DC_CLOCKS)
        codes = [sinc2_code(row) for row in bits]
        slope = (codes[1] - codes[0]) / (DC_POINTS[1] - DC_POINTS[0])
        trial = replace(trial, dac1_gain=trial.dac1_gain * slope)
    return trial.dac1_gain


# ------------------------------------------------------------ idle window

WINDOW_INPUTS_UV = (2, 5, 10, 20, 40, 70, 100, 150, 200, 300, 400, 600, 800, 1000)


def idle_window(loop, pool=None):
    """Largest input (uV) below which every grid point keeps runs of 4, per lag."""
    cases = [Case(lag=float(lag), u=sign * uv * 1e-6 / 0.6, latch=latch)
             for lag in IDLE_LAGS for uv in WINDOW_INPUTS_UV for sign in (1, -1)
             for latch in (0, 1)]
    flags = _run(_IdleBatch(loop), cases, 500, pool)
    window = {}
    per_lag = len(WINDOW_INPUTS_UV) * 4
    for index, lag in enumerate(IDLE_LAGS):
        block = flags[index * per_lag:(index + 1) * per_lag]
        largest = 0
        for point, uv in enumerate(WINDOW_INPUTS_UV):
            if all(block[point * 4:(point + 1) * 4]):
                largest = uv
            else:
                break
        window[float(lag)] = largest
    return window


# ------------------------------------------------------------ recovery study

RECOVERY_LEVELS = (-1.2, -0.75, 0.75, 1.2)
RECOVERY_START = 150
RECOVERY_HOLD = 203
RECOVERY_CLOCKS = 3000


class _RecoveryBatch(_Batch):
    def __call__(self, cases):
        clocks = RECOVERY_START + RECOVERY_HOLD + RECOVERY_CLOCKS
        shape = np.zeros(clocks * STEPS)
        shape[RECOVERY_START * STEPS:(RECOVERY_START + RECOVERY_HOLD) * STEPS] = 1.0
        bits, _, _ = simulate(self.loop, cases, clocks, shape)
        return [sorted(set(run_lengths(row[-300:])[1:-1].tolist())) for row in bits]


def recovery(loop, pool=None):
    """Runs in the last 300 clocks after a held level, for every case."""
    labels, cases = [], []
    for label, r, p, c in spread():
        for lag in IDLE_LAGS:
            for level in RECOVERY_LEVELS:
                labels.append((label, float(lag), level))
                cases.append(Case(r=r, p=p, c=c, lag=float(lag), amplitude=level))
    return list(zip(labels, _run(_RecoveryBatch(loop), cases, 300, pool)))


# ------------------------------------------------------------ components

# four rsil units, and the 25 ohm source, which also carries the Rff current
RIN = 5946.0 + 25.0 * (1 + 5946.0 / 16058.0)
C2 = 4e-12


def components(loop, rin=RIN, c2=C2):
    """Per-side resistor and capacitor values of the scaled loop."""
    c1 = T / (loop.s1 * loop.k1) / rin
    r2 = T * loop.s1 / (loop.s2 * loop.k2) / c2
    return {
        "Rin": rin,
        "DAC1 tap (4 Rin / G)": 4 * rin / loop.dac1_gain,
        "C1": c1,
        "Rg": rin * loop.s2 / loop.g,
        "R2": r2,
        "C2": c2,
        "Rdac2 q0": T / (loop.s2 * loop.k2 * loop.a0) / c2,
        "Rdac2 q1": T / (loop.s2 * loop.k2 * loop.a1) / c2,
        "Rff": T / (loop.s2 * loop.k2 * loop.f) / c2,
        "resonator zero": math.sqrt(loop.g * loop.k1 * loop.k2) / (2 * math.pi * T),
    }


def _unit(name, value):
    if name.startswith("C"):
        return f"{value * 1e12:.3f} pF"
    if name.startswith("resonator"):
        return f"{value / 1e6:.3f} MHz"
    return f"{value / 1e3:.3f} kohm"


# ------------------------------------------------------------ table

def _worst(items, key):
    return min(items, key=key) if items else None


def write_table(loop, path, processes):
    from multiprocessing import Pool

    gain = gain_correction(loop)
    loop = replace(loop, dac1_gain=gain)
    with Pool(processes) as pool:
        idle_fails, idle_count = gate_idle(loop, pool)
        sndr = gate_sndr(loop, pool)
        dc = gate_dc(loop, pool)
        window = idle_window(loop, pool)
        stuck = recovery(loop, pool)

    verdict = {True: "met", False: "not met"}
    spread_sndr = {key: value for key, value in sndr.items() if key[0] != "nominal"}
    worst_sndr = {lag: min((value[0], key[0], key[2]) for key, value in spread_sndr.items()
                           if key[1] == lag) for lag in SNDR_LAGS}
    nominal_sndr = {lag: min((value[0], key[2]) for key, value in sndr.items()
                             if key[0] == "nominal" and key[1] == lag) for lag in SNDR_LAGS}
    errors = {}
    for (label, lag, u), (code, _, _) in dc.items():
        errors[(label, lag, u)] = abs(code - u) * 100
    spread_errors = {key: value for key, value in errors.items() if key[0] != "nominal"}
    worst_dc = max((value, key) for key, value in spread_errors.items())
    peak1 = max(value[1] for value in list(dc.values()) + list(sndr.values()))
    peak2 = max(value[2] for value in list(dc.values()) + list(sndr.values()))
    side1 = peak1 * loop.s1 * 0.3
    side2 = peak2 * loop.s2 * 0.3

    rows = [
        ("runs of exactly 4 from the PD preset", f"0 of {idle_count} cases fail",
         f"{len(idle_fails)} of {idle_count} fail", verdict[not idle_fails]),
    ]
    for lag in SNDR_LAGS:
        value, label, tone = worst_sndr[lag]
        rows.append((f"SNDR at -6 dBFS, lag {lag} T, worst of 81 cases and five tones",
                     f">= {SNDR_MIN:.0f} dB", f"{value:.1f} dB ({label}, bin {tone})",
                     verdict[value >= SNDR_MIN]))
        value, tone = nominal_sndr[lag]
        rows.append((f"SNDR at -6 dBFS, lag {lag} T, nominal passives, worst of five tones",
                     "recorded", f"{value:.1f} dB (bin {tone})", "recorded"))
    rows += [
        ("DC code error at +/-0.45 V after the gain correction, worst case",
         f"<= {DC_ERROR_MAX_PCT} % FS",
         f"{worst_dc[0]:.3f} % FS ({worst_dc[1][0]}, lag {worst_dc[1][1]} T)",
         verdict[worst_dc[0] <= DC_ERROR_MAX_PCT]),
        ("integrator 1 peak, a side, worst case", f"<= {SWING_MAX_V} V", f"{side1:.3f} V",
         verdict[side1 <= SWING_MAX_V]),
        ("integrator 2 peak, a side, worst case", f"<= {SWING_MAX_V} V", f"{side2:.3f} V",
         verdict[side2 <= SWING_MAX_V]),
    ]

    stuck_counts = {}
    for (label, lag, level), runs in stuck:
        key = abs(level) * 0.6
        stuck_counts.setdefault(key, [0, 0])
        stuck_counts[key][1] += 1
        if runs != [4]:
            stuck_counts[key][0] += 1

    lines = [
        "<!-- generated by sizing/loop_model.py --table; do not edit -->",
        "",
        "# Loop model gates",
        "",
        "The ideal time-step loop model (32 steps a clock, ideal integrators, comparator "
        "and DAC levels) gives the following figures for the chosen coefficients. "
        "The passive spread is 81 cases: rsil, rppd and cap_cmim each at bcs, typ and "
        "wcs, crossed, at 0, 27 and 105 C. Idle cases sweep the extra lag from 0.05 to "
        "0.40 T, inputs of 0 and +/-10 uV, and both first comparator decisions. SNDR "
        f"uses a {SNDR_CLOCKS}-clock coherent record after {SNDR_SETTLE} clocks at each of the "
        f"tones in bins {', '.join(str(b) for b in SNDR_TONES)} and a four-parameter sine "
        "fit (the model bench's measure), and DC codes are sinc2 averages "
        f"of the last 512 of {DC_CLOCKS} clocks.",
        "",
        "The coefficients are listed below. G is the designed DAC1 gain, the Rin/Rdac1 "
        f"ratio that zeroes the nominal code error at lag {NOMINAL_LAG} T.",
        "",
        "| coefficient | value |",
        "|---|---|",
    ]
    for name in ("k1", "k2", "g", "f", "a0", "a1", "lag1", "lag20", "lag21", "preset", "s1", "s2"):
        lines.append(f"| {name} | {getattr(loop, name)} |")
    lines.append(f"| G | {loop.dac1_gain:.5f} |")
    lines += ["", "The gates are met or not as follows.", "",
              "| gate | limit | model | verdict |", "|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    lines += ["", "The idle window is the largest DC input, on the grid "
              f"{', '.join(str(v) for v in WINDOW_INPUTS_UV)} uV, at which every smaller "
              "grid point keeps runs of exactly 4 from the preset at nominal passives.",
              "", "| lag (T) | idle window (uV) |", "|---|---|"]
    lines += [f"| {lag:.2f} | {uv} |" for lag, uv in window.items()]
    lines += ["", f"After a held input ({RECOVERY_HOLD} clocks) and {RECOVERY_CLOCKS} clocks "
              "at zero input, these cases still hold runs other than 4 in their last "
              "300 clocks (every passive case and idle lag, both signs).", "",
              "| held input | cases out of fs/8 |", "|---|---|"]
    for level in sorted(stuck_counts):
        count, total = stuck_counts[level]
        lines.append(f"| +/-{level:.2f} V | {count} of {total} |")
    lines += ["", "The scaled coefficients give these component values per side.", "",
              "| component | value |", "|---|---|"]
    lines += [f"| {k} | {_unit(k, v)} |" for k, v in components(loop).items()]
    if idle_fails:
        lines += ["", "Failing idle cases (passives, lag, input, first decision):", ""]
        lines += [f"- {label}, lag {case.lag} T, {case.u * 0.6 * 1e6:+.0f} uV, "
                  f"latch {case.latch}" for label, case in idle_fails[:40]]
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
    if args.table:
        for row in write_table(loop, args.table, args.processes):
            print(" | ".join(row))
        return 0
    loop = replace(loop, dac1_gain=gain_correction(loop))
    print(f"dac1_gain = {loop.dac1_gain:.5f}")
    if args.recovery:
        for (label, lag, level), runs in recovery(loop):
            if runs != [4]:
                print(f"  {label}  lag {lag:4.2f}  level {level * 0.6:+.2f} V  runs {runs}")
        return 0
    fails, count = gate_idle(loop)
    print(f"idle_failures = {len(fails)} of {count}")
    cases = [Case(lag=NOMINAL_LAG, amplitude=SNDR_AMPLITUDE, tone=tone) for tone in SNDR_TONES]
    nominal = [value[0] for value in _SndrBatch(loop)(cases)]
    print(f"sndr_db_nominal = {min(nominal):.2f} (worst of bins "
          f"{', '.join(str(tone) for tone in SNDR_TONES)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

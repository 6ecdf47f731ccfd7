# ----------------------------------------------------------------------------
# measure.py : bitstream, code and power figures from ngspice records
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

FULL_SCALE_V = 0.6
CLOCK_HZ = 320e6
SINC2_LENGTH = 512
IDLE_RUN = 4


class MeasureError(ValueError):
    """A record or argument that no figure can be taken from."""


# ---------------------------------------------------------------- records ---

def read_wrdata(path, columns):
    """Read an ngspice wrdata file.

    wrdata writes a time column before every vector, so a file of the
    vectors named in `columns`, in that order, has 2 * len(columns) columns.
    Returns the time and a dict of the vectors by name.
    """
    columns = list(columns)
    if not columns or len(set(columns)) != len(columns):
        raise MeasureError(f"column names must be distinct and not empty: {columns}")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(word) for word in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers") from None
            if len(rows[-1]) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, "
                                   f"expected {2 * len(columns)} for {', '.join(columns)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    time = table[:, 0]
    for k in range(1, len(columns)):
        if not np.array_equal(table[:, 2 * k], time):
            raise MeasureError(f"{path}: time column of {columns[k]} differs from the first")
    check_time(time)
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(columns)}


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("time must be a vector of two or more points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinite values")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")
    return time


def check_signal(time, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"{name} has {values.size} points, time has {time.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits must be a non-empty vector")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    return bits.astype(int)


# -------------------------------------------------------------- bitstream ---

def rising_edges(time, clk, threshold):
    """Interpolated times at which clk rises through threshold."""
    below = clk < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - clk[index]) / (clk[index + 1] - clk[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_instants(time, clk, dout, vdd, period=None):
    """Sampling instants and bits of sample_bits."""
    time = check_time(time)
    clk = check_signal(time, clk, "clk")
    dout = check_signal(time, dout, "dout")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")

    edges = rising_edges(time, clk, vdd / 2)
    if period is None:
        if len(edges) < 2:
            raise MeasureError("fewer than two rising clock edges, period unknown")
        period = float(np.median(np.diff(edges)))
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    if len(edges) == 0:
        raise MeasureError("no rising clock edge")

    instants = edges + period / 2
    instants = instants[instants <= time[-1]]
    if len(instants) == 0:
        raise MeasureError("no sampling instant inside the record")
    return instants, (np.interp(instants, time, dout) > vdd / 2).astype(int)


def sample_bits(time, clk, dout, vdd, period=None):
    """dout half a period after each rising clk edge, as 0 or 1.

    Both thresholds are vdd / 2. The period is the median edge spacing
    unless given.
    """
    return sample_instants(time, clk, dout, vdd, period)[1]


def sinc2_code(bits, n=SINC2_LENGTH):
    """Triangular-weighted average of the last n bits, scaled to -1 .. +1."""
    bits = check_bits(bits)
    if n < 2:
        raise MeasureError(f"window must be two bits or more, got {n}")
    if len(bits) < n:
        raise MeasureError(f"{len(bits)} bits, the window needs {n}")
    k = np.arange(n)
    weights = np.minimum(k + 1, n - k).astype(float)
    weights /= weights.sum()
    return float(np.dot(weights, 2 * bits[-n:] - 1))


def run_lengths(bits):
    bits = check_bits(bits)
    starts = np.concatenate(([0], np.nonzero(np.diff(bits))[0] + 1, [len(bits)]))
    return np.diff(starts)


def bad_runs(bits, expected=IDLE_RUN):
    """Runs not exactly `expected` long, the first and last (cut) left out."""
    runs = run_lengths(bits)
    if len(runs) < 3:
        raise MeasureError(f"{len(runs)} runs: the window holds no complete run")
    return int(np.count_nonzero(runs[1:-1] != expected))


def settled_clocks(bits, expected=IDLE_RUN):
    """Clocks until the last run that is not `expected` long has ended, the
    last (cut) run left out."""
    runs = run_lengths(bits)
    bad = np.flatnonzero(runs[:-1] != expected)
    return int(np.sum(runs[:bad[-1] + 1])) if len(bad) else 0


# ---------------------------------------------------------- power, swings ---

def window_mean(time, values, t_start, t_stop):
    """Time average of values over [t_start, t_stop], trapezoidal."""
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start} .. {t_stop} is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start} .. {t_stop} leaves the record {time[0]} .. {time[-1]}")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                        [np.interp(t_stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t_stop - t_start))


def power_mw(time, currents, volts, t_start, t_stop):
    """Average power delivered by supplies, in mW.

    currents are ngspice branch currents of the supply sources, which flow
    into the + terminal, so a source that delivers power reads negative.
    volts holds each source's voltage. Power is -sum(V * mean(I)).
    """
    time = check_time(time)
    currents = list(currents)
    volts = list(volts)
    if not currents or len(currents) != len(volts):
        raise MeasureError(f"{len(currents)} currents against {len(volts)} voltages")
    total = 0.0
    for k, (current, volt) in enumerate(zip(currents, volts)):
        current = check_signal(time, current, f"current {k}")
        if not np.isfinite(volt):
            raise MeasureError(f"voltage {k} is not finite")
        total -= volt * window_mean(time, current, t_start, t_stop)
    return total * 1e3


def peak(time, v, t_start):
    """Largest |v| at or after t_start."""
    time = check_time(time)
    v = check_signal(time, v, "v")
    after = time >= t_start
    if not np.any(after):
        raise MeasureError(f"no point at or after {t_start}")
    return float(np.max(np.abs(v[after])))


# ------------------------------------------------------------------ codes ---

def _paired(first, second, what):
    """Two equal, non-empty 1-D arrays of finite values."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasureError(f"{first.size} {what[0]} against {second.size} {what[1]}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{what[0]} or {what[1]} hold NaN or infinite values")
    return first, second


def error_pct_fs(codes, inputs):
    """Worst |code - input / 0.6 V| over the points, in % of full scale."""
    codes, inputs = _paired(codes, inputs, ("codes", "inputs"))
    return float(np.max(np.abs(codes - inputs / FULL_SCALE_V)) * 100)


def gain_error_pct(code_neg, code_pos, v_neg, v_pos):
    """Slope between two points against the ideal 1 / 0.6 V, in %."""
    values = np.array([code_neg, code_pos, v_neg, v_pos], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("codes or inputs hold NaN or infinite values")
    if not v_pos > v_neg:
        raise MeasureError(f"v_pos {v_pos} must lie above v_neg {v_neg}")
    slope = (code_pos - code_neg) / (v_pos - v_neg)
    return float((slope * FULL_SCALE_V - 1) * 100)


def agreement_pct_fs(model_codes, circuit_codes):
    """Worst |model code - circuit code| over the points, in % of full scale."""
    model_codes, circuit_codes = _paired(model_codes, circuit_codes,
                                         ("model codes", "circuit codes"))
    if np.any(np.abs(model_codes) > 1) or np.any(np.abs(circuit_codes) > 1):
        raise MeasureError("a code lies outside -1 .. +1")
    return float(np.max(np.abs(model_codes - circuit_codes)) * 100)


# ------------------------------------------------------------------- SNDR ---

def bipolar(bits):
    """A 0/1 record as levels -1/+1."""
    y = np.asarray(bits, dtype=float)
    if y.ndim != 1 or len(y) == 0:
        raise MeasureError("a record is a non-empty 1-D array")
    if not np.all(np.isfinite(y)) or y.min() < 0 or y.max() > 1:
        raise MeasureError("a record holds levels from 0 to 1 only")
    return y * 2.0 - 1.0


def blackman_harris(n):
    """4-term Blackman-Harris window of n samples."""
    k = np.arange(n)
    return (0.35875 - 0.48829 * np.cos(2 * np.pi * k / n)
            + 0.14128 * np.cos(4 * np.pi * k / n) - 0.01168 * np.cos(6 * np.pi * k / n))


def power_spectrum(bits):
    """Power spectrum of a 0/1 record, mean removed, 4-term Blackman-Harris window."""
    y = bipolar(bits)
    y = y - y.mean()
    return np.abs(np.fft.rfft(y * blackman_harris(len(y)))) ** 2


FIT_ITERATIONS = 8
# the fit may move the frequency within half a bin (at -60 dBFS the error
# near the tone moves it by about 0.1 bin); a tone in a neighbouring bin
# takes it a whole bin away
FIT_FREQUENCY_BINS = 0.5


def sine_fit(y, cycles):
    """Four-parameter least-squares sine fit (IEEE 1057).

    y is the record, cycles the tone's cycles over it (its coherent bin).
    The fit starts from the three-parameter fit at that frequency and then
    moves the frequency as a fourth parameter. Returns the fitted sine, its
    amplitude and its frequency in cycles over the record.
    """
    n = len(y)
    t = np.arange(n) / n
    omega = 2 * np.pi * cycles
    basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones(n)])
    a, b, c = np.linalg.lstsq(basis, y, rcond=None)[0]
    for _ in range(FIT_ITERATIONS):
        cosine, sine = np.cos(omega * t), np.sin(omega * t)
        slope = t * (-a * sine + b * cosine)
        basis = np.column_stack([cosine, sine, np.ones(n), slope])
        a, b, c, step = np.linalg.lstsq(basis, y, rcond=None)[0]
        omega += step
        if abs(step) < 1e-9:
            break
    cosine, sine = np.cos(omega * t), np.sin(omega * t)
    return a * cosine + b * sine + c, math.hypot(a, b), omega / (2 * np.pi)


def sndr_db(bits, bin_in, band_hz=2e6):
    """SNDR of a coherent record from a four-parameter sine fit.

    The signal is the fitted sine's power. The noise and distortion are
    the in-band power of the residual, from the first bin to band_hz,
    taken from its Blackman-Harris spectrum. The record fails when the fit
    leaves the coherent bin or when a line of the residual in the band
    holds more power than the fitted tone (the tone lies in another bin).
    """
    y = bipolar(bits)
    n = len(y)
    band = int(band_hz / CLOCK_HZ * n)
    if not 1 <= bin_in <= band:
        raise MeasureError(f"tone bin {bin_in} must lie from 1 to {band}")
    fitted, amplitude, cycles = sine_fit(y, bin_in)
    if abs(cycles - bin_in) > FIT_FREQUENCY_BINS:
        raise MeasureError(f"the fit left bin {bin_in} for {cycles:.3f}: no coherent tone there")
    window = blackman_harris(n)
    lines = np.abs(np.fft.rfft((y - fitted) * window)) ** 2 * 2 / (n * np.sum(window ** 2))
    noise = lines[1:band + 1].sum()
    signal = amplitude ** 2 / 2
    # a tone in another bin spreads over the window's main lobe of 9 lines
    strongest = np.convolve(lines[1:band + 1], np.ones(9), mode="same").max()
    if signal <= 0 or noise <= 0:
        raise MeasureError("no tone or no noise in the band")
    if strongest > signal:
        raise MeasureError(f"a line in the band holds more power than the tone in bin {bin_in}")
    return 10 * math.log10(signal / noise)


# -------------------------------------------------------------------- CLI ---

def bits_from_file(path, args):
    columns = args.columns.split(",")
    for needed in ("clk", "dout"):
        if needed not in columns:
            raise MeasureError(f"--columns must name {needed}")
    time, vectors = read_wrdata(path, columns)
    instants, bits = sample_instants(time, vectors["clk"], vectors["dout"], args.vdd, args.period)
    if len(bits) < args.window:
        raise MeasureError(f"{path}: {len(bits)} bits, the window needs {args.window}")
    return time, vectors, instants, bits


def command_runs(args, out):
    for path in args.files:
        _, _, _, bits = bits_from_file(path, args)
        window = bits[-args.window:]
        interior = run_lengths(window)[1:-1]
        print(f"bad_runs = {bad_runs(window, args.expected)}", file=out)
        print(f"run_min = {interior.min()}", file=out)
        print(f"run_max = {interior.max()}", file=out)


def command_idle(args, out):
    if len(args.files) != 1:
        raise MeasureError("idle takes one record")
    time, vectors, instants, bits = bits_from_file(args.files[0], args)
    t_start = instants[-args.window] - args.period / 2
    t_stop = min(time[-1], instants[-1] + args.period / 2)
    print(f"bad_runs = {bad_runs(bits[-args.window:], args.expected)}", file=out)
    print(f"code = {sinc2_code(bits, args.window):.6f}", file=out)

    if args.supply:
        names, volts = zip(*(parse_supply(item) for item in args.supply))
        for name in names:
            if name not in vectors:
                raise MeasureError(f"supply current {name} is not a column")
        power = power_mw(time, [vectors[n] for n in names], volts, t_start, t_stop)
        print(f"power_mw = {power:.6f}", file=out)
    for name in args.peak:
        if name not in vectors:
            raise MeasureError(f"peak vector {name} is not a column")
        print(f"{name}_peak_v = {peak(time, vectors[name], t_start):.6f}", file=out)


def command_dc(args, out):
    try:
        inputs = [float(v) for v in args.inputs.split(",")]
    except ValueError:
        raise MeasureError(f"--inputs wants volts separated by commas, got {args.inputs}") from None
    if len(inputs) != len(args.files):
        raise MeasureError(f"{len(args.files)} records against {len(inputs)} inputs")
    codes = []
    for k, path in enumerate(args.files):
        bits = bits_from_file(path, args)[3]
        codes.append(sinc2_code(bits, args.window))
        print(f"code_{k} = {codes[-1]:.6f}", file=out)
    print(f"error_pct_fs = {error_pct_fs(codes, inputs):.6f}", file=out)
    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    gain = gain_error_pct(codes[low], codes[high], inputs[low], inputs[high])
    print(f"gain_error_pct = {gain:.6f}", file=out)


def parse_supply(item):
    name, _, volts = item.partition("=")
    try:
        return name, float(volts)
    except ValueError:
        raise MeasureError(f"--supply wants NAME=VOLTS, got {item}") from None


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("files", nargs="+", metavar="FILE")
    common.add_argument("--columns", default="clk,dout",
                        help="vector names in wrdata order (default clk,dout)")
    common.add_argument("--period", type=float, required=True, help="clock period in s")
    common.add_argument("--vdd", type=float, default=None,
                        help="logic supply in V (default: $SIGNOFF_VDD)")
    common.add_argument("--window", type=int, default=SINC2_LENGTH, help="clocks judged (default 512)")
    common.add_argument("--expected", type=int, default=IDLE_RUN, help="run length of the idle cycle")

    top = argparse.ArgumentParser(prog="python3 -m tools.measure",
                                  description="Figures from ngspice wrdata records.")
    modes = top.add_subparsers(dest="mode", required=True)
    modes.add_parser("runs", parents=[common], help="run lengths of DOUT")
    idle = modes.add_parser("idle", parents=[common], help="idle runs, code, power and swings")
    idle.add_argument("--supply", action="append", default=[], metavar="NAME=VOLTS",
                      help="a supply current column and its source voltage")
    idle.add_argument("--peak", action="append", default=[], metavar="NAME",
                      help="a column whose largest |v| is printed")
    dc = modes.add_parser("dc", parents=[common], help="codes, error and gain over DC points")
    dc.add_argument("--inputs", required=True, help="differential input of each record in V, as --inputs=-0.45,0,0.45")
    return top


def main(argv=None, out=sys.stdout):
    args = parser().parse_args(argv)
    if args.vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("error: --vdd not given and SIGNOFF_VDD not set", file=sys.stderr)
            return 2
        args.vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        {"runs": command_runs, "idle": command_idle, "dc": command_dc}[args.mode](args, out)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

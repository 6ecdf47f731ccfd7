# ----------------------------------------------------------------------------
# model_params.py : block bench parameters of the real-number loop model
# ----------------------------------------------------------------------------
"""Real-number model parameters from the block benches at one corner.

    python3 -m tools.model_params [--out params.json]

It runs as a signoff command bench, and writes and runs the decks of
model/benches in $SIGNOFF_DIR. The parameters serve

    dx1/dt = w_in1 vin - w_d1 (vd1_1 + ... + vd1_4) - w_g x2 - x1 / tau_leak1
    dx2/dt = w_x1 x1 - w_d20 vd20 - w_d21 vd21 + w_ff vin - x2 / tau_leak2

each followed by a first-order lag tau_bw and a clip. vin is the input at
the sources and vd a differential DAC voltage at the driver outputs. The P
half of every DAC tap reaches the summing node that INP reaches, so w_d1,
w_d20 and w_d21 come out negative. Note that the drivers invert, so vd is
the level times (tap_n - tap_p) of the logic.

The leak and the lag of each integrator are read on the path from the
other integrator (Rg, R2), whose short rppd adds little delay of its own.
The DAC taps' own delays are lag1, lag20 and lag21.
"""

import argparse
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from tools import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "model" / "benches"
PERIOD = 3.125e-9

# longest first, so that the three slots empty together
DECKS = ("comparator", "int1_ac", "lags", "dac_timing", "int2_ac", "clip", "refs")
PARALLEL = 3
# The comparator deck, the longest, takes 1.6 minutes alone at ss_cold on a
# 2 GHz core and passed 5 minutes when CI's whole-circuit runs shared the
# machine.
MINUTES = 10

MID_BAND = (1e6, 10e6)
MID_FREQUENCY = 10 ** 6.5
LAG_BAND = (40e6, 80e6)
FLATNESS = 0.01
PHASE_TOLERANCE_DEG = 10.0
CLIP_ASYMMETRY = 0.05
TIMING_SKIP = 2
DECISION_EDGES = (5, 6)
SAMPLE_AFTER = 0.75

# path name in the AC record, sign that the model equation puts on it
INTEGRATOR_1 = {"w_in1": ("in", 1), "w_d1": ("d1", -1), "w_g": ("rg", -1)}
INTEGRATOR_2 = {"w_x1": ("x1", 1), "w_d20": ("d20", -1), "w_d21": ("d21", -1),
                "w_ff": ("ff", 1)}

NAMES = ("w_in1", "w_d1", "w_g", "tau_leak1", "tau_bw1",
         "w_x1", "w_d20", "w_d21", "w_ff", "tau_leak2", "tau_bw2",
         "x1_clip", "x2_clip", "vd1_level", "vd2_level",
         "vd1_high_v", "vd1_low_v", "vref_drop_v",
         "t_rise", "t_fall", "lag1", "lag20", "lag21",
         "cmp_offset", "cmp_hysteresis", "cmp_delay")

FAILURE = re.compile(r"^\s*error\b.*$|^.*failed!.*$|^.*timestep too small.*$"
                     r"|^.*simulation\(s\) aborted.*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class ParamError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def flop_count(netlist):
    """Number of sg13g2_dfrbpq_1 instances in the loop_logic subcircuit."""
    lines = []
    for raw in pathlib.Path(netlist).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    inside, found, count = False, False, 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "loop_logic":
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            cells = [word for word in words[1:] if "=" not in word]
            if cells and cells[-1] == "sg13g2_dfrbpq_1":
                count += 1
    if not found:
        raise ParamError(f"{netlist} holds no loop_logic subcircuit")
    if count == 0:
        raise ParamError(f"loop_logic in {netlist} holds no sg13g2_dfrbpq_1")
    return count


def clock_loads(flops):
    """Clock pins of the other flops: an inv_1, the flop's clock input, each."""
    lines = []
    for k in range(1, flops):
        lines.append(f"Xclkload{k} clkn{k} clkb vddl 0 sg13g2_inv_1")
        lines.append(f"Cclkload{k} clkn{k} 0 3f")
    return "\n".join(lines)


def write_deck(name, folder, header, netlist, flops, benches=BENCHES, root=ROOT):
    template = pathlib.Path(benches) / f"{name}.sp"
    try:
        text = template.read_text()
    except OSError as error:
        raise ParamError(f"cannot read the deck template {template}: {error}") from None

    text = (text.replace("$SIGNOFF_HEADER", str(header))
                .replace("$SIGNOFF_NETLIST", str(netlist))
                .replace("$ROOT", str(root))
                .replace("$CLOCK_LOADS", clock_loads(flops)))
    left = re.findall(r"\$(?:SIGNOFF_\w+|ROOT|CLOCK_LOADS)", text)
    if left:
        raise ParamError(f"{template}: {', '.join(sorted(set(left)))} not replaced")
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


def run_decks(decks, folder, minutes=MINUTES, parallel=PARALLEL):
    """Single-thread ngspice runs, `parallel` at once, each within `minutes`."""
    waiting = list(decks)
    running = {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                deck = waiting.pop(0)
                log = open(deck.with_suffix(".log"), "w")
                try:
                    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT)
                except OSError as error:
                    log.close()
                    raise ParamError(f"cannot start ngspice: {error}") from None
                running[deck] = (process, log, time.monotonic() + minutes * 60)

            for deck, (process, log, deadline) in list(running.items()):
                code = process.poll()
                if code is None:
                    if time.monotonic() > deadline:
                        raise ParamError(f"ngspice ran past {minutes:g} minutes on {deck.name}")
                    continue
                log.close()
                del running[deck]
                if code != 0:
                    raise ParamError(f"ngspice exited with {code} on {deck.name}, "
                                     f"see {deck.with_suffix('.log')}")
            time.sleep(0.2)
    finally:
        for process, log, _ in running.values():
            process.kill()
            process.wait()
            log.close()


# ---------------------------------------------------------------- logs

def check_log(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from None
    failure = FAILURE.search(text)
    if failure:
        raise ParamError(f"{path.name}: ngspice reported: {failure.group(0).strip()}")
    return text


def read_figures(path, names):
    """Values printed as `name = number` in an ngspice log."""
    text = check_log(path)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.group(1), match.group(2).strip()
        if name in found:
            raise ParamError(f"{path}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise ParamError(f"{path}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ParamError(f"{path}: {name} = {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParamError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_ac(path, paths):
    """Frequency and complex transfers of an AC wrdata record of real, imag pairs."""
    columns = []
    for name in paths:
        columns += [f"{name}_re", f"{name}_im"]
    try:
        freq, data = measure.read_wrdata(path, columns)
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from None
    if not np.all(freq > 0):
        raise ParamError(f"{path}: frequencies must be positive")
    return freq, {name: data[f"{name}_re"] + 1j * data[f"{name}_im"] for name in paths}


# ---------------------------------------------------------------- AC terms

def _nearest(freq, target):
    return int(np.argmin(np.abs(np.log(freq / target))))


def coefficient(freq, h):
    """Signed w of H = w / s, read at the mid frequency and checked flat over 1 to 10 MHz."""
    scaled = h * 2j * np.pi * freq
    band = (freq >= MID_BAND[0] * (1 - 1e-9)) & (freq <= MID_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise ParamError("fewer than three AC points from 1 to 10 MHz")

    middle = scaled[_nearest(freq, MID_FREQUENCY)]
    if abs(middle.imag) > math.tan(math.radians(PHASE_TOLERANCE_DEG)) * abs(middle.real):
        raise ParamError(f"the transfer at the mid frequency is "
                         f"{math.degrees(np.angle(middle)):.1f} deg from an integrator's")
    w = float(middle.real)
    magnitude = np.abs(scaled[band])
    spread = (magnitude.max() - magnitude.min()) / abs(w)
    if spread > FLATNESS:
        raise ParamError(f"|H| 2 pi f moves by {100 * spread:.2f} % from 1 to 10 MHz")
    return w


def leak_time(freq, h, w):
    """|H(f -> 0)| / |w|, from the two lowest frequencies, which must agree."""
    order = np.argsort(freq)
    lowest, next_lowest = abs(h[order[0]]), abs(h[order[1]])
    if abs(lowest / next_lowest - 1) > FLATNESS:
        raise ParamError(f"|H| is not flat at {freq[order[0]]:g} Hz, the leak cannot be read")
    return float(lowest / abs(w))


def bandwidth_lag(freq, h, w):
    """Mean of tan(excess phase) / (2 pi f) from 40 to 80 MHz."""
    band = (freq >= LAG_BAND[0]) & (freq <= LAG_BAND[1])
    if np.count_nonzero(band) < 2:
        raise ParamError("fewer than two AC points from 40 to 80 MHz")
    normalised = h[band] * 2j * np.pi * freq[band] / w
    excess = -np.angle(normalised)
    if np.any(excess <= 0) or np.any(excess >= np.pi / 2):
        raise ParamError(f"excess phase from 40 to 80 MHz outside 0 to 90 deg: "
                         f"{np.degrees(excess).round(2).tolist()}")
    return float(np.mean(np.tan(excess) / (2 * np.pi * freq[band])))


def integrator_terms(freq, transfers, signs, leak_path, lag_path, suffix):
    """Model coefficients of one integrator from its AC transfers."""
    signed = {path: coefficient(freq, transfers[path])
              for path in {path for path, _ in signs.values()} | {leak_path, lag_path}}
    terms = {name: sign * signed[path] for name, (path, sign) in signs.items()}
    terms[f"tau_leak{suffix}"] = leak_time(freq, transfers[leak_path], signed[leak_path])
    terms[f"tau_bw{suffix}"] = bandwidth_lag(freq, transfers[lag_path], signed[lag_path])
    return terms


# ---------------------------------------------------------------- DC terms

def clip_level(positive, negative):
    """Mean magnitude of the two output limits, which must be close."""
    if not positive > 0 > negative:
        raise ParamError(f"output limits {positive:g} and {negative:g} V do not bracket zero")
    if abs(positive + negative) > CLIP_ASYMMETRY * (positive - negative) / 2:
        raise ParamError(f"output limits {positive:g} and {negative:g} V differ by more "
                         f"than {100 * CLIP_ASYMMETRY:g} %")
    return (positive - negative) / 2


def reference_levels(nodes):
    """DAC levels from the node voltages of the refs deck."""
    dac1 = [nodes[f"d1p{k}"] - nodes[f"d1n{k}"] for k in range(1, 5)]
    dac2 = nodes["d2p0"] - nodes["d2n0"]
    swing = nodes["vrefp_pin"] - nodes["vrefn_pin"]
    for k, level in enumerate(dac1, 1):
        if abs(level) < swing / 2:
            raise ParamError(f"DAC1 tap {k} halves are not at opposite rails ({level:g} V)")
    if abs(dac2) < swing / 2:
        raise ParamError(f"DAC2 tap 0 halves are not at opposite rails ({dac2:g} V)")

    halves = [nodes[f"d1{side}{k}"] for side in "pn" for k in range(1, 5)]
    middle = (nodes["vrefp_pin"] + nodes["vrefn_pin"]) / 2
    return {
        "vd1_level": float(np.mean(np.abs(dac1))),
        "vd2_level": abs(dac2),
        "vd1_high_v": float(np.mean([v for v in halves if v > middle])),
        "vd1_low_v": float(np.mean([v for v in halves if v < middle])),
        "vref_drop_v": (nodes["vrefp_bus"] - nodes["vrefp_pin"])
                       + (nodes["vrefn_pin"] - nodes["vrefn_bus"]),
    }


# ---------------------------------------------------------------- transients

def crossings(time, values, level, direction):
    """Interpolated times at which values cross level, rising (+1) or falling (-1)."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delays(time, clk, out, vdd, period=PERIOD, skip=TIMING_SKIP):
    """Mean delay from each rising clock edge to the output's 50 % point, by direction."""
    edges = crossings(time, clk, vdd / 2, 1)
    edges = edges[skip:]
    edges = edges[edges + period <= time[-1]]
    if len(edges) < 4:
        raise ParamError(f"{len(edges)} clock edges after the first {skip}, four needed")

    levels = np.interp(edges - 0.1 * period, time, out)
    high, low = levels.max(), levels.min()
    if high - low < 0.1:
        raise ParamError(f"the driver output does not toggle ({low:g} to {high:g} V)")
    middle = (high + low) / 2
    found = {1: crossings(time, out, middle, 1), -1: crossings(time, out, middle, -1)}

    delays = {1: [], -1: []}
    for edge in edges:
        hits = [(t, direction) for direction, times in found.items()
                for t in times if edge < t < edge + period]
        if len(hits) != 1:
            raise ParamError(f"{len(hits)} output crossings in the clock after {edge:.4g} s, "
                             f"one expected")
        delays[hits[0][1]].append(hits[0][0] - edge)
    if not delays[1] or not delays[-1]:
        raise ParamError("the output moved in one direction only")
    return float(np.mean(delays[1])), float(np.mean(delays[-1]))


def decisions(time, clk, outp, vin, vdd, period=PERIOD):
    """Input at each rising clock edge and the decision read later in that clock."""
    edges = crossings(time, clk, vdd / 2, 1)
    edges = edges[edges + SAMPLE_AFTER * period <= time[-1]]
    if len(edges) < 3:
        raise ParamError("fewer than three clock edges")
    bits = np.interp(edges + SAMPLE_AFTER * period, time, outp) > vdd / 2
    return np.interp(edges, time, vin), bits


def _flip(inputs, bits, index, before):
    """Midpoint between the last decision `before` on a ramp and the next one."""
    ramp_bits = bits[index]
    if ramp_bits[0] != before or ramp_bits[-1] == before:
        raise ParamError(f"a ramp from {inputs[index[0]]:g} to {inputs[index[-1]]:g} V "
                         f"does not carry the decision from {int(before)} to {int(not before)}")
    last = np.nonzero(ramp_bits == before)[0][-1]
    return (inputs[index[last]] + inputs[index[last + 1]]) / 2


def flip_points(inputs, bits):
    """Up and down flip points of a ramp up and back, from the edges' inputs and decisions."""
    steps = np.diff(inputs)
    largest = np.max(np.abs(steps))
    if not largest > 0:
        raise ParamError("the comparator input does not move")
    up = np.nonzero(steps > largest / 4)[0] + 1
    down = np.nonzero(steps < -largest / 4)[0] + 1
    if len(up) < 3 or len(down) < 3:
        raise ParamError("the record holds no ramp up and back")
    for index in (up, down):
        if np.any(np.diff(index) != 1):
            raise ParamError("a ramp is broken into pieces")
    return _flip(inputs, bits, up, False), _flip(inputs, bits, down, True)


def ramp_resolution(inputs):
    """Largest input step between two decisions of the ramp."""
    return float(np.max(np.abs(np.diff(inputs))))


def comparator_terms(up, down, resolution):
    """Offset and hysteresis. A hysteresis below the ramp's resolution is
    no figure, so it is taken as zero and said so."""
    hysteresis = up - down
    if abs(hysteresis) < resolution:
        print(f"comparator hysteresis {hysteresis * 1e6:.2f} uV is below the ramp resolution "
              f"of {resolution * 1e6:.2f} uV: taken as zero", file=sys.stderr)
        hysteresis = 0.0
    return {"cmp_offset": (up + down) / 2, "cmp_hysteresis": hysteresis}


def decision_delay(time, clk, outp, outn, vdd, period=PERIOD, edges=DECISION_EDGES):
    """Worst delay from a clock edge to the later of OUTP and OUTN crossing VDD/2."""
    clock = crossings(time, clk, vdd / 2, 1)
    worst = 0.0
    for number in edges:
        if len(clock) < number:
            raise ParamError(f"clock edge {number} is not in the record")
        start = clock[number - 1]
        done = []
        for name, trace in (("OUTP", outp), ("OUTN", outn)):
            times = np.concatenate([crossings(time, trace, vdd / 2, 1),
                                    crossings(time, trace, vdd / 2, -1)])
            times = times[(times > start) & (times < start + period)]
            if len(times) == 0:
                raise ParamError(f"{name} did not switch in the clock after edge {number}")
            done.append(times.min())
        worst = max(worst, max(done) - start)
    return worst


# ---------------------------------------------------------------- derive

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParamError(f"{name} is not set")
    return value


def _wrdata(path, columns):
    try:
        return measure.read_wrdata(path, columns)
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from None


def results(folder, vdd):
    """Parameters from the records and logs of the decks in folder."""
    folder = pathlib.Path(folder)
    for name in DECKS:
        check_log(folder / f"{name}.log")
    params = {}

    freq, transfers = read_ac(folder / "int1_ac.txt", ["in", "d1", "rg"])
    params.update(integrator_terms(freq, transfers, INTEGRATOR_1, "rg", "rg", "1"))
    freq, transfers = read_ac(folder / "int2_ac.txt", ["x1", "d20", "d21", "ff"])
    params.update(integrator_terms(freq, transfers, INTEGRATOR_2, "x1", "x1", "2"))

    limits = read_figures(folder / "clip.log", ["x1_pos", "x1_neg", "x2_pos", "x2_neg"])
    params["x1_clip"] = clip_level(limits["x1_pos"], limits["x1_neg"])
    params["x2_clip"] = clip_level(limits["x2_pos"], limits["x2_neg"])

    nodes = [f"d1{side}{k}" for side in "pn" for k in range(1, 5)]
    nodes += ["d2p0", "d2n0", "vrefp_pin", "vrefn_pin", "vrefp_bus", "vrefn_bus"]
    params.update(reference_levels(read_figures(folder / "refs.log", nodes)))

    time_axis, traces = _wrdata(folder / "dac_timing.txt", ["clk", "out"])
    params["t_rise"], params["t_fall"] = edge_delays(time_axis, traces["clk"], traces["out"], vdd)

    params.update(read_figures(folder / "lags.log", ["lag1", "lag20", "lag21"]))

    time_axis, traces = _wrdata(folder / "ramp.txt", ["clk", "outp", "vin"])
    inputs, bits = decisions(time_axis, traces["clk"], traces["outp"], traces["vin"], vdd)
    params.update(comparator_terms(*flip_points(inputs, bits), ramp_resolution(inputs)))
    time_axis, traces = _wrdata(folder / "decision.txt", ["clk", "outp", "outn"])
    params["cmp_delay"] = decision_delay(time_axis, traces["clk"], traces["outp"],
                                         traces["outn"], vdd)
    return {name: float(params[name]) for name in NAMES}


def derive(folder=None):
    folder = pathlib.Path(folder or _environment("SIGNOFF_DIR"))
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    vdd = float(_environment("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    flops = flop_count(netlist)
    decks = [write_deck(name, folder, header, netlist, flops) for name in DECKS]
    run_decks(decks, folder)
    return results(folder, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model parameters at one corner.")
    parser.add_argument("--out", help="JSON file (default params.json in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        params = derive()
        out = pathlib.Path(args.out) if args.out else pathlib.Path(
            _environment("SIGNOFF_DIR")) / "params.json"
        out.write_text(json.dumps(params, indent=2) + "\n")
    except (ParamError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_params failed: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

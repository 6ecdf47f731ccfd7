# ----------------------------------------------------------------------------
# benches.py : figures of the whole-modulator benches
# ----------------------------------------------------------------------------
"""Post scripts and the dc command bench.

    python3 -m tools.benches idle          post script of benches/idle.sp
    python3 -m tools.benches wake          post script of benches/wake.sp
    python3 -m tools.benches dc CONFIG     command bench: three DC points in
                                           parallel, within the bench's time
                                           limit in CONFIG
"""

import os
import pathlib
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np

from tools import measure, model_run

PERIOD = 3.125e-9
PD_RELEASE = 10e-9
SETTLE_CLOCKS = 64
WINDOW = 512
FULL_SCALE = 0.6
DC_POINTS = (-0.45, 0.0, 0.45)
DC_BENCH = "dc"
DC_MARGIN_MINUTES = 5
DC_STOP = "2.2u"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- helpers

def _run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def _release_time(time_axis, run, vdd):
    high = np.flatnonzero(run > vdd / 2)
    if len(high) == 0:
        raise BenchError("the loop was never released (RUN stayed low)")
    return time_axis[high[0]]


def _window(bits, edges, start_time, settle=SETTLE_CLOCKS, count=WINDOW):
    """Bits of `count` clocks, `settle` clocks after start_time."""
    first = int(np.searchsorted(edges, start_time)) + settle
    if first + count > len(bits):
        raise BenchError(
            f"only {len(bits) - first} clocks after settling, {count} needed")
    return bits[first:first + count], edges[first], edges[first + count - 1]


def _read(path, names):
    time_axis, columns = measure.read_wrdata(path, names)
    columns["time"] = time_axis
    return columns


def _bits_and_edges(path, vdd):
    columns = _read(path, ["clk", "dout", "run"])
    instants, bits = measure.sample_instants(
        columns["time"], columns["clk"], columns["dout"], vdd, PERIOD)
    return columns, bits, instants - PERIOD / 2


def _vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


# ---------------------------------------------------------------- idle

def idle():
    folder = _run_dir()
    vdd = _vdd()
    columns, bits, edges = _bits_and_edges(folder / "idle.txt", vdd)
    release = _release_time(columns["time"], columns["run"], vdd)
    window, start, stop = _window(bits, edges, release)
    print(f"bad_runs = {measure.bad_runs(window)}")
    print(f"code = {measure.sinc2_code(window):.6f}")

    supply = _read(folder / "supply.txt", ["vdd", "vrefp", "vrefn"])
    volts = [vdd, float(os.environ.get("SIGNOFF_VREFP", "0.9")),
             float(os.environ.get("SIGNOFF_VREFN", "0.3"))]
    currents = [supply["vdd"], supply["vrefp"], supply["vrefn"]]
    print(f"power_mw = {measure.power_mw(supply['time'], currents, volts, start, stop):.4f}")

    swing = _read(folder / "swing.txt", ["x1p", "x1n", "x2p", "x2n"])
    for name in ("1", "2"):
        differential = (swing[f"x{name}p"] - swing[f"x{name}n"]) / 2
        print(f"int{name}_peak_v = {measure.peak(swing['time'], differential, start):.4f}")


# ---------------------------------------------------------------- wake

def wake():
    """PD release to biases within 2% and runs of exactly 4 again."""
    folder = _run_dir()
    vdd = _vdd()
    columns, bits, edges = _bits_and_edges(folder / "wake.txt", vdd)
    release_pd = PD_RELEASE
    runs = measure.run_lengths(bits)
    if len(runs) < 20:
        raise BenchError("fewer than 20 runs after PD release")
    # last run of the record is cut by its end, so it is left out
    bad = np.flatnonzero(runs[:-1] != 4)
    boundaries = np.concatenate([[0], np.cumsum(runs)])
    settled_clock = boundaries[bad[-1] + 1] if len(bad) else 0
    if len(runs) - (bad[-1] + 1 if len(bad) else 0) < 16:
        raise BenchError("the fs/8 cycle held for fewer than 16 runs at the end")
    cycle_time = edges[min(settled_clock, len(edges) - 1)]

    bias = _read(folder / "bias.txt", ["ibop1", "ibop2", "vcmref"])
    settle_times = []
    for name, tolerance in (("ibop1", 1e-3), ("ibop2", 1e-3), ("vcmref", None)):
        trace = bias[name]
        final = trace[-1]
        band = tolerance if tolerance else 0.02 * abs(final)
        outside = np.flatnonzero(np.abs(trace - final) > band)
        settle_times.append(bias["time"][outside[-1] + 1] if len(outside) else bias["time"][0])
    done = max([cycle_time] + settle_times)
    print(f"cycle_us = {(cycle_time - release_pd) * 1e6:.4f}")
    print(f"bias_us = {(max(settle_times) - release_pd) * 1e6:.4f}")
    print(f"time_us = {(done - release_pd) * 1e6:.4f}")


# ---------------------------------------------------------------- dc

# solver options and the 50 ps step cap as in benches/idle.sp
DC_DECK = """dc point {vin} V
.include {header}
.include {netlist}
.include {root}/circuits/integrator2.sp
.include {root}/circuits/modulator.sp
.param vin={vin}
.include {root}/benches/pins.inc
.model control_logic_cosim d_cosim simulation="{root}/build/logic/control_logic.so" delay=300p
.option reltol=1e-3 klu vntol=1e-4 chgtol=1e-13
.control
set num_threads=1
set xtrtol=7
save v(clk) v(dout) v(xdut.run)
tran 50p {stop}
wrdata {out} v(clk) v(dout) v(xdut.run)
.endc
.end
"""


def _label(vin):
    return f"{vin:+.2f}".replace("+", "p").replace("-", "m").replace(".", "p")


def _dc_name(vin):
    return f"vin_{_label(vin)}"


def _dc_deck(vin, folder, root, stop):
    name = _dc_name(vin)
    deck = folder / f"{name}.sp"
    deck.write_text(DC_DECK.format(
        vin=vin, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=root, stop=stop, out=folder / f"{name}.txt"))
    return deck


def _dc_code(vin, folder):
    name = _dc_name(vin)
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    if "too small" in text or "aborted" in text or not (folder / f"{name}.txt").exists():
        raise BenchError(f"ngspice stopped early at {vin} V, see {log}")
    if "error" in text.lower() and "no error" not in text.lower():
        raise BenchError(f"ngspice reported an error at {vin} V, see {log}")
    vdd = _vdd()
    columns, bits, edges = _bits_and_edges(folder / f"{name}.txt", vdd)
    release = _release_time(columns["time"], columns["run"], vdd)
    window, _, _ = _window(bits, edges, release)
    return measure.sinc2_code(window)


def bench_minutes(config, bench):
    """Time limit of a bench in a signoff configuration, patience included."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the time limit from {config}: {error}") from None

    entries = [entry for entry in data.get("bench", [])
               if isinstance(entry, dict) and entry.get("name") == bench]
    if len(entries) != 1:
        raise BenchError(f"{config} has {len(entries)} benches named {bench}, one expected")
    minutes = entries[0].get("minutes")
    patience = data.get("patience", 1)
    for name, value in (("minutes", minutes), ("patience", patience)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise BenchError(f"{config}: {name} of bench {bench} is {value!r}, "
                             f"a positive number expected")
    return minutes * patience


def dc_minutes(config):
    """Limit of the dc points, inside the bench's own so that a stuck point is named."""
    limit = bench_minutes(config, DC_BENCH) - DC_MARGIN_MINUTES
    if limit <= 0:
        raise BenchError(f"the {DC_BENCH} bench of {config} allows no more than "
                         f"{DC_MARGIN_MINUTES} minutes, too short for its points")
    return limit


def _run_parallel(decks, folder, minutes):
    """One single-thread ngspice a deck, all at once; the first failure stops the rest."""
    running = {}
    for deck in decks:
        log = open(deck.with_suffix(".log"), "w")
        running[deck] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                          stdout=log, stderr=subprocess.STDOUT), log)
    deadline = time.time() + minutes * 60
    try:
        while running:
            for deck, (process, log) in list(running.items()):
                code = process.poll()
                if code is None:
                    continue
                log.close()
                del running[deck]
                if code != 0:
                    raise BenchError(f"ngspice exited with {code} on {deck.name}")
            if time.time() > deadline:
                late = [deck.name for deck in running]
                raise BenchError(f"ngspice ran past {minutes:g} minutes on {', '.join(late)}")
            time.sleep(2)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()


def dc(config):
    minutes = dc_minutes(config)
    folder = _run_dir()
    root = pathlib.Path.cwd()
    stop = DC_STOP
    started = time.time()
    decks = [_dc_deck(vin, folder, root, stop) for vin in DC_POINTS]
    _run_parallel(decks, folder, minutes)
    codes = {vin: _dc_code(vin, folder) for vin in DC_POINTS}
    for vin, code in codes.items():
        print(f"code_{_label(vin)} = {code:.6f}")
    print(f"error_pct_fs = {measure.error_pct_fs(list(codes.values()), list(codes.keys())):.4f}")
    print(f"gain_error_pct = "
          f"{measure.gain_error_pct(codes[-0.45], codes[0.45], -0.45, 0.45):.4f}")

    # the model at the same points, parameters from this corner's block benches
    params = model_run.corner_params(folder / "model")
    model = model_run.model_codes(folder / "model", params, DC_POINTS)
    for vin, code in zip(DC_POINTS, model):
        print(f"model_code_{_label(vin)} = {code:.6f}")
    print(f"agreement_pct_fs = {measure.agreement_pct_fs(model, list(codes.values())):.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


def main(argv):
    commands = {"idle": (idle, 0), "wake": (wake, 0), "dc": (dc, 1)}
    if len(argv) < 2 or argv[1] not in commands or len(argv) != 2 + commands[argv[1]][1]:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[1]][0](*argv[2:])
    except (BenchError, model_run.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"{argv[1]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

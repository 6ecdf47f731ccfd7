# ----------------------------------------------------------------------------
# benches.py : figures of the whole-modulator benches
# ----------------------------------------------------------------------------
"""Post scripts and the dc command bench.

    python3 -m tools.benches idle          post script of benches/idle.sp
    python3 -m tools.benches wake          post script of benches/wake.sp
    python3 -m tools.benches pd            post script of benches/pd.sp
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
# release by clock 92 at ss_cold, then 64 + 512 clocks and some margin
DC_STOP = "2.15u"
IDLE_POINT = 0.0

# wake-up
BIASES = ("ibop1", "ibop2", "vcmref")
FINAL_CLOCKS = 64
BIAS_BAND = 0.02
DRIFT_LIMIT = 0.005
CYCLE_RUNS = 16

# power-down, clock stopped low and then high
PD_INPUTS = (-0.3, 0.0, 0.3)
PD_LOW_WINDOW = 100e-9
PD_HIGH_WINDOW = (250e-9, 300e-9)
PD_SOURCES = ("vdd", "vrefp", "vrefn")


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

def idle_figures(bits_path, supply_path, swing_path):
    """Run lengths, code, power and integrator peaks of a zero-input run."""
    vdd = _vdd()
    columns, bits, edges = _bits_and_edges(bits_path, vdd)
    release = _release_time(columns["time"], columns["run"], vdd)
    window, start, stop = _window(bits, edges, release)
    figures = {"bad_runs": measure.bad_runs(window), "code": measure.sinc2_code(window)}

    supply = _read(supply_path, ["vdd", "vrefp", "vrefn"])
    volts = [vdd, float(os.environ.get("SIGNOFF_VREFP", "0.9")),
             float(os.environ.get("SIGNOFF_VREFN", "0.3"))]
    currents = [supply["vdd"], supply["vrefp"], supply["vrefn"]]
    figures["power_mw"] = measure.power_mw(supply["time"], currents, volts, start, stop)

    swing = _read(swing_path, ["x1p", "x1n", "x2p", "x2n"])
    for name in ("1", "2"):
        differential = (swing[f"x{name}p"] - swing[f"x{name}n"]) / 2
        figures[f"int{name}_peak_v"] = measure.peak(swing["time"], differential, start)
    return figures


IDLE_FORMATS = {"bad_runs": "d", "code": ".6f", "power_mw": ".4f",
                "int1_peak_v": ".4f", "int2_peak_v": ".4f"}


def _print_figures(figures, names):
    for name in names:
        print(f"{name} = {figures[name]:{IDLE_FORMATS[name]}}")


def idle():
    folder = _run_dir()
    figures = idle_figures(folder / "idle.txt", folder / "supply.txt", folder / "swing.txt")
    _print_figures(figures, IDLE_FORMATS)


# ---------------------------------------------------------------- wake

def clock_mean(time, values, stop, clocks):
    """Time average over the `clocks` clock periods that end at stop."""
    return measure.window_mean(time, values, stop - clocks * PERIOD, stop)


def settling_time(time, values, final, band=BIAS_BAND):
    """First time after which values stay within band * |final| of final.

    The band edge is interpolated between the last sample outside and the
    first inside.
    """
    limit = band * abs(final)
    excess = np.abs(values - final) - limit
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(values) - 1:
        raise BenchError(f"still outside its {band:.0%} band at the end of the record")
    share = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def bias_settling(time, values, name):
    """Settling time of one bias against the mean of its last clocks, with a drift check."""
    stop = time[-1]
    final = clock_mean(time, values, stop, FINAL_CLOCKS)
    before = clock_mean(time, values, stop - FINAL_CLOCKS * PERIOD, FINAL_CLOCKS)
    if final == 0:
        raise BenchError(f"{name} ends at zero: the bias never started")
    drift = abs(final - before) / abs(final)
    if drift > DRIFT_LIMIT:
        raise BenchError(
            f"{name} still drifts at the end of the record: the means of the last two "
            f"stretches of {FINAL_CLOCKS} clocks differ by {drift:.2%} of final, "
            f"{DRIFT_LIMIT:.1%} allowed")
    try:
        return settling_time(time, values, final)
    except BenchError as error:
        raise BenchError(f"{name} {error}") from None


def cycle_start(bits, edges, runs_needed=CYCLE_RUNS):
    """Start of the last stretch of runs of exactly 4 that lasts to the end.

    The last run is cut by the end of the record, and the first by its
    start, so neither counts.
    """
    runs = measure.run_lengths(bits)
    first = measure.settled_clocks(bits) or int(runs[0])
    boundaries = np.concatenate([[0], np.cumsum(runs)])
    stretch = len(runs) - 1 - int(np.searchsorted(boundaries, first))
    if stretch < runs_needed:
        raise BenchError(f"the fs/8 cycle held for {max(stretch, 0)} runs at the end "
                         f"of the record, {runs_needed} needed")
    return edges[first]


def wake_figures(bits, edges, bias_time, biases):
    cycle = cycle_start(bits, edges)
    settled = {name: bias_settling(bias_time, values, name) for name, values in biases.items()}
    latest = max(max(settled.values()), PD_RELEASE)
    figures = {"bias_us": (latest - PD_RELEASE) * 1e6,
               "cycle_us": (cycle - PD_RELEASE) * 1e6,
               "record_us": (bias_time[-1] - PD_RELEASE) * 1e6}
    figures["time_us"] = max(figures["bias_us"], figures["cycle_us"])
    if figures["record_us"] < 2 * figures["time_us"]:
        raise BenchError(
            f"the record runs {figures['record_us']:.4f} us from PD release, less than twice "
            f"the wake-up of {figures['time_us']:.4f} us, so its final values are not "
            f"final: lengthen benches/wake.sp")
    return figures


def wake():
    folder = _run_dir()
    vdd = _vdd()
    _, bits, edges = _bits_and_edges(folder / "wake.txt", vdd)
    bias = _read(folder / "bias.txt", list(BIASES))
    figures = wake_figures(bits, edges, bias["time"],
                           {name: bias[name] for name in BIASES})
    for name in ("bias_us", "cycle_us", "time_us", "record_us"):
        print(f"{name} = {figures[name]:.4f}")


# ---------------------------------------------------------------- pd

def rising_edge(time, clock, vdd):
    """Time of the one rising crossing of vdd/2, the clock low before it."""
    time = measure.check_time(time)
    clock = measure.check_signal(time, clock, "clock")
    if clock[0] > vdd / 2:
        raise BenchError("the clock starts high, so no operating point had it low")
    rises = measure.rising_edges(time, clock, vdd / 2)
    if len(rises) != 1:
        raise BenchError(f"the clock rises {len(rises)} times, once expected")
    return float(rises[0])


def supply_ua(time, currents, start, stop):
    """Sum of the magnitudes of the mean source currents, in uA."""
    return 1e6 * sum(abs(measure.window_mean(time, current, start, stop))
                     for current in currents)


def pd_case(path, vdd):
    """Currents with the clock stopped low, before the edge, and high, after it."""
    columns = _read(path, ["clk", *PD_SOURCES])
    edge = rising_edge(columns["time"], columns["clk"], vdd)
    currents = [measure.check_signal(columns["time"], columns[name], name)
                for name in PD_SOURCES]
    return {"low": supply_ua(columns["time"], currents, edge - PD_LOW_WINDOW, edge),
            "high": supply_ua(columns["time"], currents,
                              edge + PD_HIGH_WINDOW[0], edge + PD_HIGH_WINDOW[1])}


def pd_figures(folder, vdd):
    figures = {}
    for vin in PD_INPUTS:
        case = pd_case(folder / f"pd_{vin:g}.txt", vdd)
        for level, current in case.items():
            figures[f"current_{level}_{_label(vin)}_ua"] = current
    figures["current_ua"] = max(figures.values())
    return figures


def pd():
    for name, value in pd_figures(_run_dir(), _vdd()).items():
        print(f"{name} = {value:.4f}")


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
save v(clk) v(dout) v(xdut.run){idle_save}
tran 50p {stop}
wrdata {out} v(clk) v(dout) v(xdut.run)
{idle_wrdata}.endc
.end
"""

# the zero-input point also keeps what benches/idle.sp records
IDLE_SAVE = """
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(vrefp_src) i(vrefn_src)"""
IDLE_WRDATA = """wrdata {swing} v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
wrdata {supply} i(vdd) i(vrefp_src) i(vrefn_src)
"""


def _label(vin):
    return f"{vin:+.2f}".replace("+", "p").replace("-", "m").replace(".", "p")


def _dc_name(vin):
    return f"vin_{_label(vin)}"


def _dc_records(vin, folder):
    name = _dc_name(vin)
    return {"bits": folder / f"{name}.txt", "swing": folder / f"{name}_swing.txt",
            "supply": folder / f"{name}_supply.txt"}


def _dc_deck(vin, folder, root, stop):
    records = _dc_records(vin, folder)
    idle_point = vin == IDLE_POINT
    deck = folder / f"{_dc_name(vin)}.sp"
    deck.write_text(DC_DECK.format(
        vin=vin, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=root, stop=stop, out=records["bits"],
        idle_save=IDLE_SAVE if idle_point else "",
        idle_wrdata=IDLE_WRDATA.format(**records) if idle_point else ""))
    return deck


def dc_idle_figures(folder):
    """Idle figures of the zero-input point, measured as the idle bench does."""
    records = _dc_records(IDLE_POINT, folder)
    return idle_figures(records["bits"], records["supply"], records["swing"])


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
    _print_figures(dc_idle_figures(folder), ("bad_runs", "power_mw", "int1_peak_v", "int2_peak_v"))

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
    commands = {"idle": (idle, 0), "wake": (wake, 0), "pd": (pd, 0), "dc": (dc, 1)}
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

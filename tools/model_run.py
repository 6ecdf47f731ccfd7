# ----------------------------------------------------------------------------
# model_run.py : runs the real-number model in Icarus
# ----------------------------------------------------------------------------
"""Real-number model runs and the model command bench.

    python3 -m tools.model_run model [--params FILE]   SNDR at -6 dBFS, worst of five tones (command bench)
    python3 -m tools.model_run sweep --params FILE --out FILE   SNDR against input level at one tone
    python3 -m tools.model_run steps --out FILE        return from large inputs, every corner
"""

import argparse
import csv
import json
import os
import pathlib
import resource
import subprocess
import sys
import time

import numpy as np

from tools import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORDED = ROOT / "doc" / "records" / "model_params.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = ("model/model_bench.sv", "model/modulator_model.sv", "rtl/modulator_logic.sv",
           "rtl/loop_logic.sv", "rtl/control_logic.sv")
PARAMETERS = ("w_in1", "w_d1", "w_g", "tau_leak1", "tau_bw1", "x1_clip",
              "w_x1", "w_d20", "w_d21", "w_ff", "tau_leak2", "tau_bw2", "x2_clip",
              "vd1_level", "vd2_level", "t_rise", "t_fall", "lag1", "lag20", "lag21",
              "cmp_offset", "cmp_hysteresis", "cmp_delay")

FULL_SCALE = 0.6
SNDR_CLOCKS = 16384
# coherent tones spread over the 2 MHz band (bin k is k * 19.53 kHz): odd bins,
# so that each is prime to the record, near 0.2, 0.6, 1.0, 1.4 and 1.9 MHz
SNDR_TONES = (11, 31, 51, 71, 97)
SNDR_LEVEL_DBFS = -6.0
SETTLE_CLOCKS = 256
DC_SETTLE_CLOCKS = 64
RUN_MINUTES = 10

STEP_LEVELS = (-0.45, 0.45, -0.72, 0.72)
STEP_PHASES = 8
STEP_STARTS = (0, 6000)
STEP_AT = 400
STEP_CLOCKS = 400
STEP_AFTER = 2048
TAIL_CLOCKS = 256


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- runs

def build(folder):
    """Compile the model and the logic RTL; returns the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)]
                            + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise ModelError(f"iverilog failed on the model:\n{result.stdout}{result.stderr}")
    return vvp


def check_parameters(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ModelError(f"model parameter {name} is {value!r}, a number expected")
    return {name: float(params[name]) for name in PARAMETERS}


class Run:
    """One model run: input, record length and its own output file.

    start_clocks holds PD that much longer before the release, and a step
    (volts, at, clocks) moves the input for a while, counted in clocks of
    the record.
    """

    def __init__(self, name, clocks, dc=0.0, amplitude=0.0, cycles=0, period_clocks=1,
                 start_clocks=0, step=None):
        self.name = name
        self.clocks = clocks
        self.arguments = {"vin_dc": dc, "vin_amplitude": amplitude,
                          "vin_cycles": cycles, "vin_clocks": period_clocks}
        self.bench = {"clocks": clocks, "start_clocks": start_clocks}
        if step:
            volts, at, length = step
            self.bench.update(step_volts=volts, step_at=at, step_clocks=length)

    def command(self, vvp, folder, params):
        bench = [f"+{name}={value}" for name, value in self.bench.items()]
        return (["vvp", "-n", str(vvp), *bench, f"+out={pathlib.Path(folder) / (self.name + '.txt')}"]
                + plusargs({**params, **self.arguments}))


def plusargs(values):
    return [f"+{name}={value:.9g}" for name, value in values.items()]


def run_processes(commands, folder, minutes):
    """Commands side by side, one process each, in folder, each writing
    NAME.log there, all within `minutes`. Returns {name: exit code}."""
    folder = pathlib.Path(folder)
    started = {}
    try:
        for name, argv in commands.items():
            log = open(folder / f"{name}.log", "w")
            started[name] = (subprocess.Popen(argv, cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT), log)
        deadline = time.time() + minutes * 60
        for name, (process, _) in started.items():
            try:
                process.wait(timeout=max(deadline - time.time(), 1))
            except subprocess.TimeoutExpired:
                raise ModelError(f"run {name} passed {minutes} minutes") from None
    finally:
        for process, log in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return {name: process.returncode for name, (process, _) in started.items()}


def run_all(vvp, folder, params, runs, minutes=RUN_MINUTES):
    """Every run side by side, one process each.

    Returns {name: (bits, peaks)}, bits holding DOUT, RUN and READY a clock.
    """
    params = check_parameters(params)
    folder = pathlib.Path(folder).resolve()
    vvp = pathlib.Path(vvp).resolve()
    run_processes({item.name: item.command(vvp, folder, params) for item in runs}, folder, minutes)
    return {item.name: read_record(folder, item) for item in runs}


def run_batched(vvp, folder, params, runs, processes, minutes=RUN_MINUTES):
    """Every run, `processes` at a time, each batch within `minutes`.

    Returns {name: (bits, peaks)} as run_all does.
    """
    records = {}
    for first in range(0, len(runs), processes):
        records.update(run_all(vvp, folder, params, runs[first:first + processes], minutes))
    return records


def read_record(folder, item):
    folder = pathlib.Path(folder)
    log = (folder / f"{item.name}.log").read_text(errors="replace")
    if "FATAL" in log or "error" in log.lower():
        raise ModelError(f"model run {item.name} failed:\n{log}")
    peaks = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("x1_peak_v", "x2_peak_v"):
            peaks[name] = float(value)
    if len(peaks) != 2:
        raise ModelError(f"model run {item.name} printed no integrator peaks")
    try:
        bits = np.loadtxt(folder / f"{item.name}.txt", dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"model run {item.name}: {error}") from None
    if bits.shape != (item.clocks, 3) or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"model run {item.name}: record of shape {bits.shape}, "
                         f"({item.clocks}, 3) bits expected")
    return bits, peaks


# ---------------------------------------------------------------- figures

def tone_khz(bin_in):
    """Frequency of a coherent tone in kHz, rounded."""
    return round(bin_in * measure.CLOCK_HZ / SNDR_CLOCKS / 1e3)


def tone_name(bin_in):
    return f"sndr_{tone_khz(bin_in)}khz_db"


def sine_run(level_dbfs=SNDR_LEVEL_DBFS, name=None, bin_in=SNDR_TONES[1]):
    """A coherent tone of bin_in cycles over the record at level_dbfs."""
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    run = Run(name or f"sine_{tone_khz(bin_in)}khz_{level_dbfs:+.0f}dbfs",
              SETTLE_CLOCKS + SNDR_CLOCKS, amplitude=amplitude, cycles=bin_in,
              period_clocks=SNDR_CLOCKS)
    run.bin_in = bin_in
    return run


def sine_record(bits):
    """DOUT of the coherent record, after the settling clocks."""
    return bits[SETTLE_CLOCKS:SETTLE_CLOCKS + SNDR_CLOCKS, 0]


def sine_sndr(bits, bin_in):
    return measure.sndr_db(sine_record(bits), bin_in)


def tone_figures(records, runs):
    """SNDR of each tone run under its tone's name, and the worst of them."""
    figures = {tone_name(item.bin_in): sine_sndr(records[item.name][0], item.bin_in)
               for item in runs}
    if len(figures) != len(runs):
        raise ModelError("two tone runs share a tone")
    return min(figures.values()), figures


def dc_run(volts):
    label = f"{volts:+.2f}".replace("+", "p").replace("-", "m").replace(".", "p")
    return Run(f"dc_{label}", DC_SETTLE_CLOCKS + measure.SINC2_LENGTH, dc=volts)


def dc_code(bits):
    window = bits[DC_SETTLE_CLOCKS:DC_SETTLE_CLOCKS + measure.SINC2_LENGTH, 0]
    return measure.sinc2_code(window)


def model_codes(folder, params, points):
    """Model codes at DC inputs in volts, with the window of the dc bench."""
    vvp = build(folder)
    runs = [dc_run(volts) for volts in points]
    records = run_all(vvp, folder, params, runs)
    return [dc_code(records[item.name][0]) for item in runs]


def read_params(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read model parameters from {path}: {error}") from None


def recorded_params(path=RECORDED, corners=CORNERS):
    """{corner: parameters} from the record of the model bench at each corner."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines()
                 if not line.startswith("#")]
        rows = list(csv.DictReader(lines))
        params = {}
        for row in rows:
            params.setdefault(row["corner"], {})[row["name"]] = float(row["value"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ModelError(f"cannot read recorded parameters from {path}: {error}") from None
    missing = [corner for corner in corners if corner not in params]
    if missing:
        raise ModelError(f"{path} holds no parameters for {', '.join(missing)}")
    return {corner: check_parameters(params[corner]) for corner in corners}


def corner_params(folder, given=None):
    """Parameters from a file, or from the block benches at this corner."""
    if given:
        return read_params(given)
    from tools import model_params
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    params = model_params.derive(folder)
    (pathlib.Path(folder) / "params.json").write_text(json.dumps(params, indent=1))
    return params


def step_run(corner, start, volts, phase):
    name = f"step_{corner}_{start}_{volts:+.2f}_{phase}".replace(".", "p")
    return Run(name, STEP_AT + STEP_CLOCKS + STEP_AFTER, start_clocks=start,
               step=(volts, STEP_AT + phase, STEP_CLOCKS))


def step_figures(bits, step_at, step_clocks, tail=TAIL_CLOCKS):
    """Return from a held step, from a record of DOUT and RUN a clock.

    longest_run is the longest run from the step on, rearms the falls of
    RUN, return_clocks the clocks from the end of the step until the last
    run that is not 4 long has ended, and tail_bad_runs the runs that are
    not 4 long in the last `tail` clocks.
    """
    bits = np.asarray(bits)
    back = step_at + step_clocks
    if bits.ndim != 2 or bits.shape[1] < 2 or not 0 <= step_at < back < len(bits) - tail:
        raise ModelError(f"a record of {bits.shape} does not hold the step and its tail")
    dout = measure.check_bits(bits[:, 0])
    running = measure.check_bits(bits[:, 1]).astype(bool)
    runs = measure.run_lengths(dout[step_at:])
    return {"longest_run": int(runs[:-1].max()) if len(runs) > 1 else int(runs[0]),
            "rearms": int(np.count_nonzero(running[step_at:-1] & ~running[step_at + 1:])),
            "return_clocks": measure.settled_clocks(dout[back:]),
            "tail_bad_runs": measure.bad_runs(dout[-tail:])}


# ---------------------------------------------------------------- commands

def cpu_seconds():
    """CPU time of the finished child processes, for the bench-time report."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def command_model(args):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = corner_params(folder, args.params)
    vvp = build(folder)
    tones = [sine_run(bin_in=bin_in) for bin_in in SNDR_TONES]
    idle = Run("idle", SETTLE_CLOCKS + measure.SINC2_LENGTH)
    records = run_all(vvp, folder, params, tones + [idle])
    worst, figures = tone_figures(records, tones)
    print(f"sndr_db = {worst:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    for peak in ("x1_peak_v", "x2_peak_v"):
        print(f"{peak} = {max(records[item.name][1][peak] for item in tones):.4f}")
    idle_bits = records[idle.name][0][SETTLE_CLOCKS:, 0]
    print(f"idle_bad_runs = {measure.bad_runs(idle_bits)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def command_sweep(args):
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params)
    vvp = build(folder)
    runs = [sine_run(level, f"sine_{index}", args.bin) for index, level in enumerate(args.levels)]
    records = run_all(vvp, folder, params, runs, minutes=args.minutes)
    rows = [(level, sine_sndr(records[item.name][0], args.bin))
            for level, item in zip(args.levels, runs)]
    with open(args.out, "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level, sndr in rows:
            handle.write(f"{level:.1f},{sndr:.2f}\n")
    for level, sndr in rows:
        print(f"{level:6.1f} dBFS  {sndr:6.2f} dB")


def command_steps(args):
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = recorded_params()
    vvp = build(folder)
    rows = []
    for corner in CORNERS:
        runs = [step_run(corner, start, volts, phase) for start in STEP_STARTS
                for volts in STEP_LEVELS for phase in range(STEP_PHASES)]
        records = run_batched(vvp, folder, params[corner], runs, args.processes, args.minutes)
        for item in runs:
            step = item.bench
            found = step_figures(records[item.name][0], step["step_at"], step["step_clocks"])
            rows.append([corner, step["start_clocks"], f"{step['step_volts']:+.2f}",
                         step["step_at"] - STEP_AT, *found.values()])
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by tools/model_run.py steps from the real-number model with "
                     f"{RECORDED.relative_to(ROOT)}; each step held {STEP_CLOCKS} clocks\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "start_clocks", "step_v", "phase", "longest_run", "rearms",
                         "return_clocks", "tail_bad_runs"])
        writer.writerows(rows)
    survivors = [row for row in rows if row[-1] > 0]
    print(f"cases = {len(rows)}")
    print(f"cases_not_back_to_runs_of_4 = {len(survivors)}")
    print(f"longest_return_clocks = {max(row[-2] for row in rows)}")


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m tools.model_run", description=__doc__,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    modes = top.add_subparsers(dest="mode", required=True)
    model = modes.add_parser("model")
    model.add_argument("--params", help="parameter file (default: the block benches)")
    model.add_argument("--folder", default="build/model", help="work folder outside signoff")
    sweep = modes.add_parser("sweep")
    sweep.add_argument("--params", required=True)
    sweep.add_argument("--folder", default="build/model/sweep")
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--levels", type=float, nargs="+",
                       default=[-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1])
    sweep.add_argument("--bin", type=int, default=SNDR_TONES[1], help="the tone's coherent bin")
    sweep.add_argument("--minutes", type=int, default=20)
    steps = modes.add_parser("steps")
    steps.add_argument("--out", required=True)
    steps.add_argument("--folder", default="build/model/steps")
    steps.add_argument("--processes", type=int, default=4)
    steps.add_argument("--minutes", type=int, default=10)
    args = top.parse_args(argv)
    try:
        {"model": command_model, "sweep": command_sweep, "steps": command_steps}[args.mode](args)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"{args.mode} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

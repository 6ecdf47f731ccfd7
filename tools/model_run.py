# ----------------------------------------------------------------------------
# model_run.py : runs the real-number model in Icarus
# ----------------------------------------------------------------------------
"""Real-number model runs and the model command bench.

    python3 -m tools.model_run model [--params FILE]   SNDR at -6 dBFS (command bench)
    python3 -m tools.model_run sweep --params FILE --out FILE   SNDR against input level
"""

import argparse
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

from tools import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("model/model_bench.sv", "model/modulator_model.sv", "rtl/modulator_logic.sv",
           "rtl/loop_logic.sv", "rtl/control_logic.sv")
PARAMETERS = ("w_in1", "w_d1", "w_g", "tau_leak1", "tau_bw1", "x1_clip",
              "w_x1", "w_d20", "w_d21", "w_ff", "tau_leak2", "tau_bw2", "x2_clip",
              "vd1_level", "vd2_level", "t_rise", "t_fall", "lag1", "lag20", "lag21",
              "cmp_offset", "cmp_hysteresis", "cmp_delay")

FULL_SCALE = 0.6
SNDR_CLOCKS = 16384
SNDR_BIN = 29
SNDR_LEVEL_DBFS = -6.0
SETTLE_CLOCKS = 256
DC_SETTLE_CLOCKS = 64
RUN_MINUTES = 10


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
    """One model run: input, record length and its own output file."""

    def __init__(self, name, clocks, dc=0.0, amplitude=0.0, cycles=0, period_clocks=1):
        self.name = name
        self.clocks = clocks
        self.arguments = {"vin_dc": dc, "vin_amplitude": amplitude,
                          "vin_cycles": cycles, "vin_clocks": period_clocks}

    def command(self, vvp, folder, params):
        plusargs = [f"+{name}={value:.9g}" for name, value in {**params, **self.arguments}.items()]
        return (["vvp", "-n", str(vvp), f"+clocks={self.clocks}",
                 f"+out={pathlib.Path(folder) / (self.name + '.txt')}"] + plusargs)


def run_all(vvp, folder, params, runs, minutes=RUN_MINUTES):
    """Every run side by side, one process each.

    Returns {name: (bits, peaks)}, bits holding DOUT, RUN and READY a clock.
    """
    params = check_parameters(params)
    folder = pathlib.Path(folder)
    started = {}
    for item in runs:
        log = open(folder / f"{item.name}.log", "w")
        started[item.name] = (item, subprocess.Popen(item.command(vvp, folder, params),
                                                     stdout=log, stderr=subprocess.STDOUT), log)
    deadline = time.time() + minutes * 60
    try:
        for name, (item, process, log) in started.items():
            try:
                process.wait(timeout=max(deadline - time.time(), 1))
            except subprocess.TimeoutExpired:
                raise ModelError(f"model run {name} passed {minutes} minutes") from None
    finally:
        for _, process, log in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return {name: read_record(folder, item) for name, (item, _, _) in started.items()}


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

def sine_run(level_dbfs=SNDR_LEVEL_DBFS, name=None):
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    return Run(name or f"sine_{level_dbfs:+.0f}dbfs", SETTLE_CLOCKS + SNDR_CLOCKS,
               amplitude=amplitude, cycles=SNDR_BIN, period_clocks=SNDR_CLOCKS)


def sine_record(bits):
    """DOUT of the coherent record, after the settling clocks."""
    return bits[SETTLE_CLOCKS:SETTLE_CLOCKS + SNDR_CLOCKS, 0]


def sine_sndr(bits):
    return measure.sndr_db(sine_record(bits), SNDR_BIN)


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


def corner_params(folder, given=None):
    """Parameters from a file, or from the block benches at this corner."""
    if given:
        return read_params(given)
    from tools import model_params
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    params = model_params.derive(folder)
    (pathlib.Path(folder) / "params.json").write_text(json.dumps(params, indent=1))
    return params


# ---------------------------------------------------------------- commands

def command_model(args):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = corner_params(folder, args.params)
    vvp = build(folder)
    sine = sine_run()
    idle = Run("idle", SETTLE_CLOCKS + measure.SINC2_LENGTH)
    records = run_all(vvp, folder, params, [sine, idle])
    bits, peaks = records[sine.name]
    print(f"sndr_db = {sine_sndr(bits):.2f}")
    print(f"x1_peak_v = {peaks['x1_peak_v']:.4f}")
    print(f"x2_peak_v = {peaks['x2_peak_v']:.4f}")
    idle_bits = records[idle.name][0][SETTLE_CLOCKS:, 0]
    print(f"idle_bad_runs = {measure.bad_runs(idle_bits)}")


def command_sweep(args):
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params)
    vvp = build(folder)
    runs = [sine_run(level, f"sine_{index}") for index, level in enumerate(args.levels)]
    records = run_all(vvp, folder, params, runs, minutes=args.minutes)
    rows = [(level, sine_sndr(records[item.name][0])) for level, item in zip(args.levels, runs)]
    with open(args.out, "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level, sndr in rows:
            handle.write(f"{level:.1f},{sndr:.2f}\n")
    for level, sndr in rows:
        print(f"{level:6.1f} dBFS  {sndr:6.2f} dB")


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
                       default=[-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2])
    sweep.add_argument("--minutes", type=int, default=20)
    args = top.parse_args(argv)
    try:
        {"model": command_model, "sweep": command_sweep}[args.mode](args)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"{args.mode} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py : datasheet records and plots
# ----------------------------------------------------------------------------
"""Long model records and the datasheet's plots.

    python3 doc/curves.py params RUN_FOLDER...     model parameters of signoff sim runs
    python3 doc/curves.py codes RUN_FOLDER         dc codes of a signoff run, circuit and model
    python3 doc/curves.py records                  SNDR sweep, spectrum, DC transfer
    python3 doc/curves.py plots [--wake FOLDER]    PNG plots from the records
"""

import argparse
import csv
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import measure, model_run  # noqa: E402

RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot")
CROSSINGS = ("ss_cold_wcs", "ff_hot_low", "ff_cold_bcs", "ss_hot_wcs")
LEVELS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
# the level sweep's tone, and the frequency sweep: every fourth odd bin to the band edge
LEVEL_BIN = 31
SWEEP_BINS = tuple(range(3, 102, 4))
PROCESSES = 6
TRANSFER_POINTS = np.round(np.arange(-0.575, 0.5751, 0.025), 3)
WORK = ROOT / "build" / "curves"
GENERATED = "# written by doc/curves.py"


class CurveError(RuntimeError):
    pass


# ---------------------------------------------------------------- records

def write_csv(path, header, rows, source):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"{GENERATED} from {source}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if len(lines) < 2:
        raise CurveError(f"{path} holds no rows")
    return list(csv.DictReader(lines))


def command_params(args):
    rows = []
    for folder in args.folders:
        found = sorted(pathlib.Path(folder).rglob("params.json"))
        if not found:
            raise CurveError(f"no params.json under {folder}")
        for path in found:
            corner = next((c for c in CORNERS + CROSSINGS if c in path.parts), None)
            if corner is None:
                raise CurveError(f"{path} names no corner")
            params = model_run.check_parameters(json.loads(path.read_text()))
            rows += [(corner, name, f"{value:.6g}") for name, value in params.items()]
    write_csv(RECORDS / "model_params.csv", ("corner", "name", "value"), rows,
              "the model bench of signoff sim at each corner and crossing")


def command_codes(args):
    rows = []
    for corner in CORNERS:
        log = pathlib.Path(args.folder) / "spec" / "dc" / corner / "command.log"
        figures = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith(("code_", "model_code_")):
                figures[name] = float(value)
        for label, volts in (("m0p45", -0.45), ("p0p00", 0.0), ("p0p45", 0.45)):
            for source, key in (("schematic", f"code_{label}"), ("model", f"model_code_{label}")):
                if key not in figures:
                    raise CurveError(f"{log} has no {key}")
                rows.append((corner, source, f"{volts:.2f}", f"{figures[key]:.6f}"))
    write_csv(RECORDS / "dc_codes.csv", ("corner", "source", "input_v", "code"), rows,
              "the dc bench of a CI run")


def run_batches(vvp, folder, params, runs):
    """Every run, PROCESSES at a time; {name: bits}."""
    found = model_run.run_batched(vvp, folder, params, runs, PROCESSES, minutes=30)
    return {name: bits for name, (bits, _) in found.items()}


def sndr_or_failure(bits, bin_in):
    """(figure, "") of a record, or ("", reason) where the measure refuses it."""
    try:
        return f"{model_run.sine_sndr(bits, bin_in):.2f}", ""
    except measure.MeasureError as error:
        return "", str(error)


def command_records(args):
    corners = CORNERS + CROSSINGS
    params = model_run.recorded_params(RECORDS / "model_params.csv", corners)
    level_rows, tone_rows, transfer_rows = [], [], []
    for corner in corners:
        folder = WORK / corner
        vvp = model_run.build(folder)
        levels = [model_run.sine_run(level, f"level_{index}", LEVEL_BIN)
                  for index, level in enumerate(LEVELS)]
        tones = [model_run.sine_run(model_run.SNDR_LEVEL_DBFS, f"tone_{bin_in}", bin_in)
                 for bin_in in SWEEP_BINS]
        records = run_batches(vvp, folder, params[corner], levels + tones)
        for level, item in zip(LEVELS, levels):
            level_rows.append((corner, level, *sndr_or_failure(records[item.name], LEVEL_BIN)))
            if corner == "tt" and level == model_run.SNDR_LEVEL_DBFS:
                np.save(WORK / "spectrum_bits.npy", records[item.name])
        for bin_in, item in zip(SWEEP_BINS, tones):
            tone_rows.append((corner, f"{model_run.tone_khz(bin_in)}",
                              *sndr_or_failure(records[item.name], bin_in)))
        if corner not in CORNERS:
            continue
        points = [model_run.dc_run(volts) for volts in TRANSFER_POINTS]
        codes = run_batches(vvp, folder, params[corner], points)
        for volts, item in zip(TRANSFER_POINTS, points):
            transfer_rows.append((corner, f"{volts:.3f}", f"{model_run.dc_code(codes[item.name]):.6f}"))
    tone = f"{model_run.tone_khz(LEVEL_BIN)} kHz"
    write_csv(RECORDS / "sndr_sweep.csv", ("corner", "level_dbfs", "sndr_db", "failure"), level_rows,
              f"the real-number model with doc/records/model_params.csv, a {tone} tone, "
              f"16384 clocks a level, four-parameter sine fit")
    write_csv(RECORDS / "sndr_tones.csv", ("corner", "tone_khz", "sndr_db", "failure"), tone_rows,
              f"the real-number model with doc/records/model_params.csv, "
              f"{model_run.SNDR_LEVEL_DBFS:.0f} dBFS, 16384 clocks a tone, four-parameter sine fit")
    write_csv(RECORDS / "dc_transfer.csv", ("corner", "input_v", "code"), transfer_rows,
              "the real-number model, sinc2 code of 512 clocks after 64")


# ---------------------------------------------------------------- plots

def figure(width=5.0, height=3.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return plt, fig, axis


def save(plt, fig, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(PLOTS / name)
    plt.close(fig)


def plot_spectrum():
    spectrum = measure.power_spectrum(model_run.sine_record(np.load(WORK / "spectrum_bits.npy")))
    spectrum /= spectrum.max()
    frequency = np.arange(len(spectrum)) * model_run.SNDR_CLOCKS ** -1 * measure.CLOCK_HZ
    plt, fig, axis = figure()
    axis.semilogx(frequency[1:] / 1e6, 10 * np.log10(spectrum[1:] + 1e-20), linewidth=0.6)
    axis.axvline(2.0, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB, tone at 0)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Output spectrum, {model_run.tone_khz(LEVEL_BIN)} kHz at -6 dBFS, model at tt",
                   fontsize=9)
    save(plt, fig, "spectrum.png")


def plot_by_corner(record, column, scale, name, xlabel, title):
    """SNDR of a record against one of its columns, a line per corner and
    a dotted line per crossing; refused records are left out."""
    rows = read_csv(RECORDS / record)
    plt, fig, axis = figure()
    for corner in CORNERS + CROSSINGS:
        points = [(float(r[column]) * scale, float(r["sndr_db"])) for r in rows
                  if r["corner"] == corner and r["sndr_db"]]
        axis.plot(*zip(*points), marker="o", markersize=2, label=corner,
                  linestyle="-" if corner in CORNERS else ":")
    axis.axhline(58, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("SNDR over 2 MHz (dB)")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title(title, fontsize=9)
    save(plt, fig, name)


def plot_sweep():
    plot_by_corner("sndr_sweep.csv", "level_dbfs", 1.0, "sndr_sweep.png", "input level (dBFS)",
                   f"SNDR against input level, {model_run.tone_khz(LEVEL_BIN)} kHz tone, model")


def plot_tones():
    plot_by_corner("sndr_tones.csv", "tone_khz", 1e-3, "sndr_tones.png", "tone frequency (MHz)",
                   "SNDR against tone frequency, -6 dBFS, model")


def plot_transfer():
    rows = read_csv(RECORDS / "dc_transfer.csv")
    plt, fig, axis = figure()
    for corner in CORNERS:
        points = np.array([(float(r["input_v"]), float(r["code"])) for r in rows
                           if r["corner"] == corner])
        axis.plot(points[:, 0], (points[:, 1] - points[:, 0] / model_run.FULL_SCALE) * 100,
                  marker="o", markersize=2, label=corner)
    codes = RECORDS / "dc_codes.csv"
    if codes.exists():
        for index, corner in enumerate(CORNERS):
            points = np.array([(float(r["input_v"]), float(r["code"])) for r in read_csv(codes)
                               if r["corner"] == corner and r["source"] == "schematic"])
            axis.plot(points[:, 0], (points[:, 1] - points[:, 0] / model_run.FULL_SCALE) * 100,
                      linestyle="none", marker="s", markersize=6, fillstyle="none",
                      color=f"C{index}", label=f"{corner}, schematic")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("code error (% FS)")
    axis.legend(fontsize=8)
    axis.set_title("DC error: model (lines) and schematic (squares)", fontsize=9)
    save(plt, fig, "dc_error.png")


def plot_wake(folder):
    from tools import benches
    folder = pathlib.Path(folder)
    columns = benches._read(folder / "wake.txt", ["clk", "dout", "run"])
    ready = benches._read(folder / "ready.txt", ["clk", "run", "ready", "rearm"])
    bias = benches._read(folder / "bias.txt", ["ibop1", "ibop2", "vcmref"])
    plt, fig, axis = figure(5.0, 3.0)
    axis.plot(columns["time"] * 1e6, columns["dout"], linewidth=0.4, label="DOUT")
    axis.plot(columns["time"] * 1e6, columns["run"] + 1.5, linewidth=0.8, label="RUN + 1.5 V")
    axis.plot(ready["time"] * 1e6, ready["ready"] + 3.0, linewidth=0.8, label="READY + 3 V")
    axis.plot(bias["time"] * 1e6, bias["ibop1"] / max(abs(bias["ibop1"][-1]), 1e-12) + 4.5,
              linewidth=0.8, label="opamp 1 bias current / final + 4.5")
    axis.set_xlabel("time (us), PD released at 0.01 us")
    axis.set_ylabel("V, or the current's ratio to final")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Wake-up from PD release at tt, drawn integrator 1", fontsize=9)
    save(plt, fig, "wake.png")


def command_plots(args):
    plot_spectrum()
    plot_sweep()
    plot_tones()
    plot_transfer()
    if args.wake:
        plot_wake(args.wake)


def main(argv=None):
    top = argparse.ArgumentParser(description=__doc__,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
    modes = top.add_subparsers(dest="mode", required=True)
    params = modes.add_parser("params")
    params.add_argument("folders", nargs="+")
    codes = modes.add_parser("codes")
    codes.add_argument("folder", help="signoff output folder of the modulator")
    modes.add_parser("records")
    plots = modes.add_parser("plots")
    plots.add_argument("--wake", help="run folder of a wake bench")
    args = top.parse_args(argv)
    try:
        {"params": command_params, "codes": command_codes, "records": command_records,
         "plots": command_plots}[args.mode](args)
    except (CurveError, model_run.ModelError, measure.MeasureError, OSError, KeyError) as error:
        print(f"{args.mode} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# delay.py : loop delay tables from the block testbenches
# ----------------------------------------------------------------------------
"""Write build/tables/delay.csv from the DAC driver and comparator benches.

    python3 sizing/delay.py --out build/tables [--corners tt ss_cold ff_hot]

The benches are run as they are, under a header that loads the corner's
models, so the table and the bench figures come from the same decks. The
loop delay of an edge is the flop's clock-to-Q plus the driver delay of the
output edge that it causes (Q rising gives OUT falling).
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

# ---------------------------------------------------------------- settings ---

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIMITS = os.path.join(ROOT, "signoff", "modulator.limits.toml")
CELLS = ("bias", "comparator", "dac_driver")
BENCHES = ("dac_driver_ron", "comparator_decision")

PROCESS_DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
PASSIVE = {None: "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}

COLUMNS = (
    "corner",
    "clk_q_rise_ps", "clk_q_fall_ps",
    "dac1_rise_ps", "dac1_fall_ps", "dac2_rise_ps", "dac2_fall_ps",
    "loop_rise_ps", "loop_fall_ps", "loop_mean_ps",
    "comparator_1mv_ps", "comparator_15mv_ps",
)


# --------------------------------------------------------------- corners ---

def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits.get("corner", []):
        corners[corner["name"]] = corner
    if not corners:
        raise RuntimeError("no corners in %s" % path)
    return corners


def header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stdcell = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                           "sg13g2_stdcell.spice")
    process = corner["process"]
    lines = [
        ".lib %s mos_%s" % (os.path.join(models, "cornerMOSlv.lib"), process),
        ".lib %s res_%s" % (os.path.join(models, "cornerRES.lib"), PASSIVE[corner.get("res")]),
        ".lib %s cap_%s" % (os.path.join(models, "cornerCAP.lib"), PASSIVE[corner.get("cap")]),
        ".lib %s hbt_%s" % (os.path.join(models, "cornerHBT.lib"), PASSIVE[corner.get("hbt")]),
        ".lib %s %s" % (os.path.join(models, "cornerDIO.lib"), PROCESS_DIODE[process]),
        ".temp %g" % corner["temp"],
        ".param vdd=%g" % corner["vdd"],
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(".param %s=%g" % (name, value))
    lines.append('.include "%s"' % stdcell)
    for cell in CELLS:
        lines.append(".include %s" % os.path.join(ROOT, "circuits", cell + ".sp"))
    return "\n".join(lines) + "\n"


def spiceinit():
    root = os.environ["PDK_ROOT"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    with open(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")) as handle:
        for line in handle:
            match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                lines.append("osdi " + match.group(1).replace("$PDK_ROOT", root)
                             .replace("$PDK", "ihp-sg13g2"))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------- runs ---

def run_bench(bench, corner):
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = title + "\n" + header(corner) + body
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed on %s at %s:\n%s"
                           % (bench, corner["name"], (result.stdout + result.stderr)[-2000:]))
    return parse_figures(result.stdout, bench, corner["name"])


def parse_figures(text, bench="bench", corner="corner"):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if not figures:
        raise RuntimeError("%s at %s printed no figures" % (bench, corner))
    return figures


def need(figures, name, bench, corner):
    if name not in figures:
        raise RuntimeError("%s at %s did not print %s" % (bench, corner, name))
    return figures[name]


# ------------------------------------------------------------------ table ---

def delay_row(name, dac, comparator):
    def pick(figures, key, bench):
        return need(figures, key, bench, name)

    clk_q_rise = pick(dac, "clk_q_rise_ps_1", "dac_driver_ron")
    clk_q_fall = pick(dac, "clk_q_fall_ps_1", "dac_driver_ron")
    dac1_rise = pick(dac, "driver_rise_ps_1", "dac_driver_ron")
    dac1_fall = pick(dac, "driver_fall_ps_1", "dac_driver_ron")
    dac2_rise = pick(dac, "driver_rise_ps_2", "dac_driver_ron")
    dac2_fall = pick(dac, "driver_fall_ps_2", "dac_driver_ron")
    loop_rise = clk_q_fall + dac1_rise
    loop_fall = clk_q_rise + dac1_fall
    small = pick(comparator, "decision_1mv_ns", "comparator_decision") * 1000
    large = pick(comparator, "decision_15mv_ns", "comparator_decision") * 1000
    values = (clk_q_rise, clk_q_fall, dac1_rise, dac1_fall, dac2_rise, dac2_fall,
              loop_rise, loop_fall, 0.5 * (loop_rise + loop_fall), small, large)
    for value in values:
        if not 0 < value < 3125:
            raise RuntimeError("delay of %g ps at %s is outside one clock" % (value, name))
    return (name,) + values


def write_table(rows, path):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(row[0] + "," + ",".join("%.1f" % value for value in row[1:]) + "\n")


def read_table(path):
    """Return {corner: {column: value}} from a delay.csv."""
    rows = {}
    with open(path) as handle:
        names = handle.readline().strip().split(",")
        if tuple(names) != COLUMNS:
            raise ValueError("%s is not a delay table" % path)
        for line in handle:
            cells = line.strip().split(",")
            if len(cells) != len(COLUMNS):
                raise ValueError("%s has a short row" % path)
            rows[cells[0]] = {key: float(value) for key, value in zip(COLUMNS[1:], cells[1:])}
    if not rows:
        raise ValueError("%s holds no rows" % path)
    return rows


# ------------------------------------------------------------------- main ---

def main():
    corners = read_corners()
    parser = argparse.ArgumentParser(description="loop delay tables from the block benches")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(corners), choices=list(corners))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    rows = []
    try:
        for name in args.corners:
            dac = run_bench("dac_driver_ron", corners[name])
            comparator = run_bench("comparator_decision", corners[name])
            rows.append(delay_row(name, dac, comparator))
            print("%s: loop %.0f ps, comparator %.0f ps at 1 mV" % (name, rows[-1][9], rows[-1][10]))
    except (RuntimeError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print("delay.py: %s" % error, file=sys.stderr)
        return 1
    path = os.path.join(args.out, "delay.csv")
    write_table(rows, path)
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

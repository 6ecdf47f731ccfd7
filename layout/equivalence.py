#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# equivalence.py : generated against Magic's integrator netlist
# ----------------------------------------------------------------------------
"""Compares the generated netlist of integrator 1 with Magic's own.

    python3 layout/equivalence.py --out build/equivalence --record doc/records/extracted_equivalence.md

Three comparisons at tt, each on Magic's netlist and on the generated one:
the offset bench with mismatch off, the 30 mismatch samples of the offset
row, and a 0.6 us whole-modulator run from the PD release with mismatch off
(the schematic of integrator 1 is run there too, for the CPU time).
"""

import argparse
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tools import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CONFIGS = {"magic": "layout/magic.toml", "generated": "signoff/integrator1.toml"}
NETLISTS = {"magic": "build/layout/integrator1_magic.spice",
            "generated": "build/layout/integrator1_sim.spice",
            "schematic": "circuits/integrator1.sp"}
SAMPLES = 30
WHOLE_STOP = "0.6u"
PERIOD = 3.125e-9
FIGURE = re.compile(r"^(v_coarse|v_opamp|comparator_mv|integrator_mv|input_mv)\s*=\s*(\S+)",
                    re.MULTILINE)


class EquivalenceError(RuntimeError):
    pass


def run(command, cwd, log):
    with open(log, "w") as handle:
        code = subprocess.call(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                               env={**os.environ, "PDK": "ihp-sg13g2"})
    if code != 0:
        raise EquivalenceError(f"{' '.join(map(str, command))} exited with {code}, see {log}")


def figures(log):
    text = pathlib.Path(log).read_text(errors="replace")
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if "input_mv" not in found:
        raise EquivalenceError(f"{log} prints no input_mv")
    return found


def spiceinit(folder):
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


def without_mismatch(text):
    return re.sub(r"^(\.lib \S+ \w+?)_mismatch$", r"\1", text, flags=re.MULTILINE)


# ---------------------------------------------------------------- offset

def offset(out, jobs):
    results = {}
    for name, config in CONFIGS.items():
        folder = out / f"offset_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        run(["signoff", "sim", config, "offset", "--corner", "tt", "-j", str(jobs),
             "--out", str(folder)], ROOT, out / f"offset_{name}.log")
        samples = [figures(folder / f"spec/offset/tt_sample_{k}/run.log")["input_mv"]
                   for k in range(1, SAMPLES + 1)]

        nominal = out / f"nominal_{name}"
        nominal.mkdir(parents=True, exist_ok=True)
        source = folder / "spec/offset/tt_sample_1"
        shutil.copy(source / "cells.spice", nominal)
        (nominal / "run.sp").write_text(without_mismatch((source / "run.sp").read_text()))
        spiceinit(nominal)
        run(["ngspice", "-b", "run.sp"], nominal, nominal / "run.log")
        results[name] = {"samples": samples, "nominal": figures(nominal / "run.log")}
    return results


# ---------------------------------------------------------------- whole circuit

def whole_deck(netlist, header):
    cells = ["bias", "comparator", "control_rail", "dac_driver", "logic_rail", "opamp"]
    lines = [f"equivalence: whole modulator, integrator 1 from {netlist}", header,
             f'.include "{PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"']
    lines += [f".include {ROOT}/circuits/{cell}.sp" for cell in cells]
    lines += [f".include {ROOT}/build/logic/loop_logic.sp", f".include {ROOT / netlist}",
              f".include {ROOT}/circuits/integrator2.sp", f".include {ROOT}/circuits/modulator.sp",
              ".param vin=0", f".include {ROOT}/benches/pins.inc",
              f'.model control_logic_cosim d_cosim simulation="{ROOT}/build/logic/control_logic.so"'
              " delay=300p",
              ".option reltol=1e-3 klu vntol=1e-4 chgtol=1e-13",
              ".control", "set num_threads=1", "set xtrtol=7",
              "save v(clk) v(dout) v(xdut.run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
              f"tran 50p {WHOLE_STOP}",
              "wrdata bits.txt v(clk) v(dout) v(xdut.run)",
              "wrdata swing.txt v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_of(deck):
    """Models, temperature and parameters of a signoff-written tt deck."""
    text = without_mismatch(pathlib.Path(deck).read_text())
    keep = [line for line in text.splitlines()[1:]
            if line.startswith((".lib", ".temp", ".param", ".option seed"))
            or line.startswith(".include /") and "bondpad" in line]
    return "\n".join(keep)


def whole(out, header):
    processes = {}
    for name, netlist in NETLISTS.items():
        folder = out / f"whole_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(whole_deck(netlist, header))
        spiceinit(folder)
        log = open(folder / "run.log", "w")
        processes[name] = (subprocess.Popen(
            ["bash", "-c", "TIMEFORMAT='cpu_s %U %S'; time ngspice -b run.sp"], cwd=folder,
            stdout=log, stderr=subprocess.STDOUT,
            env={**os.environ, "PDK": "ihp-sg13g2"}), log)
    results = {}
    for name, (process, log) in processes.items():
        code = process.wait()
        log.close()
        folder = out / f"whole_{name}"
        text = (folder / "run.log").read_text(errors="replace")
        if code != 0 or "too small" in text:
            raise EquivalenceError(f"the whole-circuit run on {name} stopped, see {folder}/run.log")
        cpu = re.findall(r"^cpu_s (\S+) (\S+)", text, re.MULTILINE)
        if not cpu:
            raise EquivalenceError(f"no CPU time in {folder}/run.log")
        time_axis, columns = measure.read_wrdata(folder / "bits.txt", ["clk", "dout", "run"])
        bits = measure.sample_bits(time_axis, columns["clk"], columns["dout"], 1.2, PERIOD)
        released = time_axis[columns["run"] > 0.6]
        if not len(released):
            raise EquivalenceError(f"the loop was never released on {name}")
        swing_time, swing = measure.read_wrdata(folder / "swing.txt", ["x1p", "x1n", "x2p", "x2n"])
        peaks = [measure.peak(swing_time, (swing[f"x{k}p"] - swing[f"x{k}n"]) / 2, released[0])
                 for k in (1, 2)]
        results[name] = {"bits": "".join(str(int(b)) for b in bits), "peaks": peaks,
                         "cpu_s": float(cpu[-1][0]) + float(cpu[-1][1])}
    return results


# ---------------------------------------------------------------- record

def spread(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, abs(mean) + 3 * sigma


def record(offsets, wholes):
    lines = ["# Generated against Magic's netlist of integrator 1", "",
             "Written by `make extracted-equivalence` (layout/equivalence.py) at tt. Both",
             "netlists come from the same drawn layout. The offset bench runs once with",
             "mismatch off and then with the 30 mismatch samples of the offset row. The",
             f"whole-modulator run lasts {WHOLE_STOP[:-1]} us from the PD preset with mismatch off.", "",
             "## 1 Offset bench, mismatch off", "",
             "The figures below are printed by the offset bench on each netlist.", "",
             "| figure | Magic | generated |", "|---|---|---|"]
    for key in ("v_coarse", "v_opamp", "comparator_mv", "integrator_mv", "input_mv"):
        lines.append(f"| {key} | {offsets['magic']['nominal'].get(key, float('nan')):.6g} | "
                     f"{offsets['generated']['nominal'].get(key, float('nan')):.6g} |")
    lines += ["", "## 2 Offset row, 30 mismatch samples", "",
              "The table below gives the input-referred offset over the samples (mV).", "",
              "| netlist | mean | sigma | &#124;mean&#124; + 3 sigma | lowest | highest |",
              "|---|---|---|---|---|---|"]
    for name in CONFIGS:
        values = offsets[name]["samples"]
        mean, sigma, figure = spread(values)
        lines.append(f"| {name} | {mean:.3f} | {sigma:.3f} | {figure:.3f} | "
                     f"{min(values):.3f} | {max(values):.3f} |")
    ratio = (spread(offsets["magic"]["samples"])[1] / spread(offsets["generated"]["samples"])[1]) ** 2
    lines += ["", f"The variance ratio is {ratio:.2f}, against 2.10 for a two-sided 5 % F test "
              "with 29 and 29 degrees of freedom.", "",
              "## 3 Whole modulator, mismatch off", "",
              "The table below compares the output bits and the integrator peaks after the "
              "release.", "",
              "| netlist | bits | bits equal to Magic's | int1 peak (V) | int2 peak (V) | CPU (s) |",
              "|---|---|---|---|---|---|"]
    reference = wholes["magic"]["bits"]
    for name, result in wholes.items():
        same = sum(a == b for a, b in zip(result["bits"], reference))
        lines.append(f"| {name} | {len(result['bits'])} | {same} | {result['peaks'][0]:.5f} | "
                     f"{result['peaks'][1]:.5f} | {result['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        offsets = offset(out, args.jobs)
        header = header_of(out / "offset_generated/spec/offset/tt_sample_1/run.sp")
        wholes = whole(out, header)
    except (EquivalenceError, measure.MeasureError, OSError, KeyError) as error:
        print(f"equivalence.py: {error}", file=sys.stderr)
        return 1
    text = record(offsets, wholes)
    pathlib.Path(args.record).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

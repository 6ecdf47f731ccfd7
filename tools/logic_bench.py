# ----------------------------------------------------------------------------
# logic_bench.py : logic testbench around the model and reset test
# ----------------------------------------------------------------------------
"""Command bench `logic`: the self-checking testbench of the loop and
control logic around the real-number model, at each corner's recorded
model parameters and two start times, and the Icarus reset test of the
synthesised logic with the kit's cell models.

    python3 -m tools.logic_bench
"""

import os
import pathlib
import re
import subprocess
import sys

from tools import model_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL_BENCH = ("model/logic_bench.sv", "model/modulator_model.sv", "rtl/modulator_logic.sv",
               "rtl/loop_logic.sv", "rtl/control_logic.sv")
GATE_NETLIST = "build/logic/modulator_logic.v"
RUN_MINUTES = 25
START_CLOCKS = (0, 6000)


class LogicError(RuntimeError):
    pass


def figures(text, names):
    """Integers printed as `name = N`; each must appear exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"{name} printed {len(values)} times, once expected")
        found[name] = int(values[0])
    return found


def compile_bench(folder, name, sources, defines=()):
    vvp = pathlib.Path(folder) / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), *map(str, sources)],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")
    return vvp


def simulate_all(folder, vvp, runs):
    """Every run of one compiled bench side by side; {name: its log}."""
    folder = pathlib.Path(folder)
    codes = model_run.run_processes({name: ["vvp", "-n", str(vvp), *plusargs]
                                     for name, plusargs in runs.items()}, folder, RUN_MINUTES)
    outputs = {}
    for name, code in codes.items():
        text = (folder / f"{name}.log").read_text(errors="replace")
        if "$finish called" not in text or code != 0:
            raise LogicError(f"{name} stopped with code {code}:\n{text[-2000:]}")
        outputs[name] = text
    return outputs


def model_runs(params):
    """Plusargs of the model bench at each corner and start time."""
    return {f"logic_{corner}_{start}": [f"+start_clocks={start}", *model_run.plusargs(values)]
            for corner, values in params.items() for start in START_CLOCKS}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / STDCELL
    try:
        if not (ROOT / GATE_NETLIST).exists():
            raise LogicError(f"{GATE_NETLIST} is missing: run make first")
        for cell_file in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
            if not (kit / cell_file).exists():
                raise LogicError(f"kit cell models missing: {kit / cell_file}")

        runs = model_runs(model_run.recorded_params())
        bench_vvp = compile_bench(folder, "logic_bench", MODEL_BENCH)
        reset_vvp = compile_bench(folder, "reset_gates", ["rtl/tb_reset.sv", GATE_NETLIST,
                                                          kit / "sg13g2_stdcell.v",
                                                          kit / "sg13g2_udp.v"])
        outputs = simulate_all(folder, bench_vvp, runs)
        reset = figures(simulate_all(folder, reset_vvp, {"reset_gates": []})["reset_gates"],
                        ("unknown_outputs",))
        checks = failures = 0
        for name, text in outputs.items():
            found = figures(text, ("checks", "failures"))
            if found["checks"] == 0:
                raise LogicError(f"{name} made no checks")
            checks += found["checks"]
            failures += found["failures"]
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(f"{name}: {line}", file=sys.stderr)
    except (LogicError, model_run.ModelError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cpu_s = {model_run.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

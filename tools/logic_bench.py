# ----------------------------------------------------------------------------
# logic_bench.py : logic testbench around the model and reset test
# ----------------------------------------------------------------------------
"""Command bench `logic`: the self-checking testbench of the loop and
control logic around the real-number model, and the Icarus reset test of
the synthesised logic with the kit's cell models.

    python3 -m tools.logic_bench
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL_BENCH = ("model/logic_bench.sv", "model/modulator_model.sv", "rtl/modulator_logic.sv",
               "rtl/loop_logic.sv", "rtl/control_logic.sv")
GATE_NETLIST = "build/logic/modulator_logic.v"
RUN_MINUTES = 10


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


def simulate(folder, name, sources, defines=()):
    folder = pathlib.Path(folder)
    vvp = folder / f"{name}.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(vvp), *map(str, sources)],
                              capture_output=True, text=True, cwd=ROOT)
    if compile_.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{compile_.stdout}{compile_.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                             cwd=folder, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name} ran past {RUN_MINUTES} minutes") from None
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if "$finish called" not in run.stdout + run.stderr and run.returncode != 0:
        raise LogicError(f"{name} stopped with code {run.returncode}:\n{run.stdout[-2000:]}")
    return run.stdout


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

        bench = figures(simulate(folder, "logic_bench", MODEL_BENCH), ("checks", "failures"))
        reset = figures(simulate(folder, "reset_gates",
                                 ["rtl/tb_reset.sv", GATE_NETLIST,
                                  kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]),
                        ("unknown_outputs",))
        if bench["checks"] == 0:
            raise LogicError("the logic testbench made no checks")
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# resistors.py : drawn length of a kit resistor for a resistance
# ----------------------------------------------------------------------------
"""Resistance of the kit's rsil and rppd at typical, 27 C, and the length
that gives a target value at a drawn width.

    python3 sizing/resistors.py rsil 0.5 5000        length (um) for 5 kohm

The resistance of a piece is linear in its length at a fixed width (sheet
over the effective width, plus the two heads), so two ngspice operating
points at that width give both terms and the length follows.
"""

import argparse
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from delay import spiceinit  # noqa: E402  the kit's OSDI lines, one thread

MODELS = ("rsil", "rppd")
PROBE_LENGTHS = (20.0, 200.0)


class ResistorError(RuntimeError):
    pass


def resistances(model, width, lengths):
    """Resistance in ohm of each length (um) at width (um), typical, 27 C."""
    if model not in MODELS:
        raise ResistorError(f"model {model!r} is not one of {', '.join(MODELS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResistorError("PDK_ROOT is not set")
    library = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerRES.lib")
    lines = ["* resistance of kit resistor pieces", f".lib {library} res_typ", ".temp 27"]
    for index, length in enumerate(lengths):
        lines += [f"V{index} A{index} 0 1", f"XR{index} A{index} 0 0 {model} w={width}u l={length}u"]
    lines += [".control", "op"]
    lines += [f"print -1/i(V{index})" for index in range(len(lengths))]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    values = []
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip().startswith("-1/i(v"):
            values.append(float(value))
    if result.returncode != 0 or len(values) != len(lengths):
        raise ResistorError(f"ngspice gave no resistances:\n{(result.stdout + result.stderr)[-1500:]}")
    return values


def length_for(model, width, ohms):
    """Drawn length (um) of one piece of `model` at `width` um for `ohms`."""
    short, long = PROBE_LENGTHS
    r_short, r_long = resistances(model, width, PROBE_LENGTHS)
    per_um = (r_long - r_short) / (long - short)
    heads = r_short - per_um * short
    if per_um <= 0 or ohms <= heads:
        raise ResistorError(f"{ohms:.0f} ohm is not reachable in {model} at w = {width} um")
    return (ohms - heads) / per_um


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("model", choices=MODELS)
    parser.add_argument("width", type=float, help="drawn width, um")
    parser.add_argument("ohms", type=float, help="target resistance of one piece")
    args = parser.parse_args(argv)
    try:
        print(f"l = {length_for(args.model, args.width, args.ohms):.2f} um")
    except ResistorError as error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

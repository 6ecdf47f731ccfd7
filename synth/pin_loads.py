#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pin_loads.py : input pin loads of a gate netlist as capacitors
# ----------------------------------------------------------------------------
"""Sums the Liberty input capacitance of every cell pin on each input port
of a gate netlist and writes a SPICE subcircuit with one capacitor a port,
for a block that the whole-circuit runs simulate as a co-simulation model.

    python3 synth/pin_loads.py --liberty LIB --netlist GATES.v --out LOADS.sp
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from liberty import LibertyError, read_cells  # noqa: E402
from netlist import NetlistError, read_module  # noqa: E402


def port_loads(module, cells):
    """{input port: (pin count, capacitance in pF)} in port order."""
    loads = {port: [0, 0.0] for port in module.inputs}
    for instance in module.instances:
        cell = cells[instance.cell]
        for pin, net in instance.pins.items():
            if pin not in cell.pins:
                raise LibertyError(f"{instance.name}: {instance.cell} has no pin {pin}")
            if net not in loads:
                continue
            if cell.pins[pin].direction != "input":
                raise NetlistError(f"{instance.name} drives input port {net}")
            loads[net][0] += 1
            loads[net][1] += cell.pins[pin].capacitance
    for port, (count, _) in loads.items():
        if count == 0:
            raise NetlistError(f"input port {port} of {module.name} loads no cell pin")
    return {port: tuple(value) for port, value in loads.items()}


def spice(module, loads, liberty_name):
    width = max(len(port) for port in loads)
    lines = [f"* input pin loads of {module.name}, from {liberty_name}",
             f".subckt {module.name}_loads {' '.join(loads)} VSS"]
    for port, (count, capacitance) in loads.items():
        lines.append(f"* {port}: {count} pins")
        lines.append(f"C{port:<{width}} {port:<{width}} VSS {capacitance * 1e3:.3f}f")
    lines.append(f".ends {module.name}_loads")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        module = read_module(args.netlist)
        cells = read_cells(args.liberty, {instance.cell for instance in module.instances})
        loads = port_loads(module, cells)
    except (LibertyError, NetlistError) as error:
        print(f"pin_loads: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(spice(module, loads, pathlib.Path(args.liberty).name))
    for port, (count, capacitance) in loads.items():
        print(f"pin_loads: {port} {count} pins {capacitance * 1e3:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

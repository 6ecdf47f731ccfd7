#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cell_models.py : Verilog models of netlist cells from Liberty
# ----------------------------------------------------------------------------
"""Writes a plain Verilog model of every cell that a gate netlist uses,
from the Liberty function and ff attributes, for simulators that refuse
the kit's UDP models (Verilator).

    python3 synth/cell_models.py --liberty LIB --netlist GATES.v --out CELLS.v
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from liberty import LibertyError, literal, read_cells, verilog_expression  # noqa: E402
from netlist import NetlistError, read_module  # noqa: E402


def _flop_lines(cell, inputs):
    flop = cell.flop
    clock, rising = literal(flop.clocked_on, inputs)
    events = [f"{'posedge' if rising else 'negedge'} {clock}"]
    branches = []
    if flop.clear and flop.preset:
        raise LibertyError(f"{cell.name} has both clear and preset, which is not modelled")
    for term, value in ((flop.clear, "1'b0"), (flop.preset, "1'b1")):
        if term:
            pin, high = literal(term, inputs)
            events.append(f"{'posedge' if high else 'negedge'} {pin}")
            branches.append((pin if high else f"!{pin}", value))
    next_state = verilog_expression(flop.next_state, inputs)

    lines = [f"    reg {flop.state};",
             f"    wire {flop.state_inverted} = ~{flop.state};",
             "",
             f"    always @({' or '.join(events)})"]
    keyword = "if"
    for condition, value in branches:
        lines.append(f"        {keyword} ({condition}) {flop.state} <= {value};")
        keyword = "else if"
    lines.append(f"        {'else ' if branches else ''}{flop.state} <= {next_state};")
    return lines


def model(cell):
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    if any(pin.direction == "inout" for pin in cell.pins.values()):
        raise LibertyError(f"{cell.name} has an inout pin, which is not modelled")
    if not outputs:
        raise LibertyError(f"{cell.name} has no output")

    lines = [f"module {cell.name} ({', '.join(inputs + outputs)});"]
    lines += [f"    input  {name};" for name in inputs]
    lines += [f"    output {name};" for name in outputs]
    lines.append("")
    names = list(inputs)
    if cell.flop:
        lines += _flop_lines(cell, inputs)
        lines.append("")
        names += [cell.flop.state, cell.flop.state_inverted]
    for name in outputs:
        function = cell.pins[name].function
        if function is None:
            raise LibertyError(f"output {cell.name}/{name} has no function")
        lines.append(f"    assign {name} = {verilog_expression(function, names)};")
    lines.append("endmodule")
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
        text = [f"// cell models of {module.name}, from {pathlib.Path(args.liberty).name}", ""]
        text += [model(cells[name]) for name in sorted(cells)]
    except (LibertyError, NetlistError) as error:
        print(f"cell_models: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text("\n".join(text))
    print(f"cell_models: {len(cells)} cells of {module.name} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

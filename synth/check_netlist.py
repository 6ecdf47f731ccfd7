#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_netlist.py : loop_logic netlists against the kit and DAC pairing
# ----------------------------------------------------------------------------

import argparse
import collections
import re
import sys

SUBCKT_PORTS = (
    ["clk", "pd", "bias_ok", "cmp", "rearm"]
    + [f"dac2_p.{i}" for i in range(2)]
    + [f"dac2_n.{i}" for i in range(2)]
    + [f"tap_p.{i}" for i in range(4)]
    + [f"tap_n.{i}" for i in range(4)]
    + ["dout", "run", "VDD", "VSS"]
)

DAC_PAIRS = ([(f"dac2_p[{i}]", f"dac2_n[{i}]") for i in range(2)]
             + [(f"tap_p[{i}]", f"tap_n[{i}]") for i in range(4)])

SUPPLY = {"VDD": "VDD", "VSS": "VSS"}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- readers ---

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def spice_lines(text):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_subckt_ports(text):
    ports = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError("kit SPICE holds no subcircuit")
    return ports


def kit_outputs(text):
    outputs = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S):
        name, body = match.group(1), match.group(3)
        pins = set()
        for declaration in re.finditer(r"^\s*output\s+([^;]+);", body, re.M):
            pins.update(p.strip() for p in declaration.group(1).split(","))
        outputs[name] = pins
    if not outputs:
        raise NetlistError("kit Verilog holds no module")
    return outputs


def read_spice_subckt(text, name):
    inside = False
    ports, instances = None, []
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            return ports, instances
        elif inside:
            if keyword[0] != "x":
                raise NetlistError(f"element other than a cell instance in {name}: {line}")
            instances.append((words[-1], words[1:-1]))
    raise NetlistError(f"no complete subcircuit {name} in the SPICE netlist")


VERILOG_ID = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"


def read_verilog_netlist(text, name):
    match = re.search(rf"^module\s+{name}\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S)
    if not match:
        raise NetlistError(f"no module {name} in the Verilog netlist")
    body = match.group(2)
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("Verilog netlist aliases nets with assign")

    widths = {}
    for declaration in re.finditer(rf"^\s*(?:wire|input|output|inout)\s*(\[\d+:\d+\])?\s*({VERILOG_ID})\s*;",
                                   body, re.M):
        bus, net = declaration.groups()
        widths[net.strip().lstrip("\\")] = 1 if bus is None else 2

    instances = []
    pattern = rf"^\s*(\w+)\s+({VERILOG_ID})\s*\((.*?)\);"
    for cell in re.finditer(pattern, body, re.M | re.S):
        kind, instance, pins = cell.group(1), cell.group(2).strip(), cell.group(3)
        if kind in ("wire", "input", "output", "inout"):
            continue
        connections = {}
        for pin in re.finditer(rf"\.(\w+)\s*\(\s*({VERILOG_ID}(?:\s*\[\d+\])?|[^)]*?)\s*\)", pins):
            connections[pin.group(1)] = pin.group(2).strip()
        instances.append((kind, instance, connections))
    if not instances:
        raise NetlistError("Verilog netlist holds no cell instance")
    return widths, instances


# -------------------------------------------------------------- net names ---

def spice_net(net, widths):
    """The name that write_spice gives a Verilog net expression."""
    if net == "":
        return None
    if re.fullmatch(r"1'[bh]1", net):
        return "VDD"
    if re.fullmatch(r"1'[bh]0", net):
        return "VSS"
    bit = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", net)
    if bit and widths.get(bit.group(1), 1) > 1:
        return f"{bit.group(1)}.{bit.group(2)}"
    return re.sub(r"[$\\\[\]()<>=]", "_", net.lstrip("\\").strip())


def spice_net_or_open(net):
    return None if re.fullmatch(r"_NC\d+", net) else net


# ----------------------------------------------------------------- checks ---

def check(kit_spice, kit_verilog, verilog, spice, name="loop_logic"):
    kit = kit_subckt_ports(kit_spice)
    outputs = kit_outputs(kit_verilog)
    ports, spice_cells = read_spice_subckt(spice, name)
    widths, verilog_cells = read_verilog_netlist(verilog, name)
    problems = []

    if ports != SUBCKT_PORTS:
        problems.append(f"subcircuit ports {' '.join(ports)} differ from {' '.join(SUBCKT_PORTS)}")

    # pin order of every instance
    expected = collections.Counter()
    for kind, instance, connections in verilog_cells:
        if kind not in kit:
            problems.append(f"{instance}: {kind} is not a kit cell")
            continue
        unknown = set(connections) - set(kit[kind])
        if unknown:
            problems.append(f"{instance}: {kind} has no pin {', '.join(sorted(unknown))}")
        nets = tuple(SUPPLY[pin] if pin in SUPPLY else spice_net(connections.get(pin, ""), widths)
                     for pin in kit[kind])
        expected[(kind, nets)] += 1

    found = collections.Counter()
    for kind, nets in spice_cells:
        if kind not in kit:
            problems.append(f"SPICE instance of {kind}, which is not a kit cell")
            continue
        if len(nets) != len(kit[kind]):
            problems.append(f"SPICE {kind} has {len(nets)} pins, the kit {len(kit[kind])}")
        found[(kind, tuple(spice_net_or_open(n) for n in nets))] += 1

    for (kind, nets), count in (expected - found).items():
        pins = " ".join(f"{p}={n}" for p, n in zip(kit[kind], nets))
        problems.append(f"no SPICE {kind} in kit pin order for {pins} (x{count})")
    for (kind, nets), count in (found - expected).items():
        problems.append(f"SPICE {kind} {' '.join(str(n) for n in nets)} matches no Verilog instance (x{count})")

    # DAC pairs: one cell type and one output pin, straight from a flop
    drivers = collections.defaultdict(list)
    for kind, instance, connections in verilog_cells:
        for pin, net in connections.items():
            if pin in outputs.get(kind, ()):
                drivers[net].append((kind, pin, connections))
    for positive, negative in DAC_PAIRS:
        pair = []
        for port in (positive, negative):
            if len(drivers[port]) != 1:
                problems.append(f"{port} has {len(drivers[port])} drivers")
                break
            kind, pin, connections = drivers[port][0]
            if connections.get("CLK") != "clk":
                problems.append(f"{port} is driven by {kind}.{pin}, not by a flop on clk")
                break
            pair.append((kind, pin))
        else:
            if pair[0] != pair[1]:
                problems.append(f"{positive} from {'.'.join(pair[0])} but {negative} from {'.'.join(pair[1])}")

    if problems:
        raise NetlistError("\n".join(problems))
    return len(spice_cells), len(DAC_PAIRS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the loop_logic netlists against the kit.")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--kit-verilog", required=True)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    args = parser.parse_args(argv)
    try:
        cells, pairs = check(read_text(args.kit_spice), read_text(args.kit_verilog),
                             read_text(args.verilog), read_text(args.spice))
    except NetlistError as error:
        print(f"netlist check FAILED\n{error}", file=sys.stderr)
        return 1
    print(f"netlist check passed: {cells} cells in kit pin order, {pairs} DAC pairs matched")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# netlist.py : reader of the synthesised gate netlist
# ----------------------------------------------------------------------------

import re
from typing import NamedTuple


class NetlistError(ValueError):
    pass


class Instance(NamedTuple):
    cell: str
    name: str
    pins: dict


class Module(NamedTuple):
    name: str
    ports: list
    inputs: list
    outputs: list
    instances: list


NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"{NAME}(?:\s*\[\s*\d+\s*\])?"
HEADER = re.compile(rf"module\s+({NAME})\s*\(([^)]*)\)", re.DOTALL)
DECLARATION = re.compile(rf"(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({NAME})")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(rf"\s*\.({NAME})\s*\(\s*({NET})?\s*\)\s*")


def _bits(name, high, low):
    if high is None:
        return [name]
    step = -1 if int(high) >= int(low) else 1
    return [f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step)]


def _net(text):
    return re.sub(r"\s+", "", text)


def read_module(path):
    """The one module of a Yosys gate netlist (write_verilog -noattr -noexpr)."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    if text.count("endmodule") != 1:
        raise NetlistError(f"{path} must hold exactly one module")
    body, tail = text.split("endmodule")
    if tail.strip():
        raise NetlistError(f"{path} has text after endmodule")

    statements = [part.strip() for part in body.split(";")]
    if statements[-1]:
        raise NetlistError(f"{path}: statement without a semicolon: {statements[-1][:60]!r}")
    header = HEADER.fullmatch(statements[0])
    if not header:
        raise NetlistError(f"{path} does not start with a module header")
    ports = [part.strip() for part in header.group(2).split(",") if part.strip()]

    inputs, outputs, instances = [], [], []
    for statement in statements[1:-1]:
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            kind, high, low, name = declaration.groups()
            if kind == "input":
                inputs += _bits(name, high, low)
            elif kind == "output":
                outputs += _bits(name, high, low)
            continue
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise NetlistError(f"{path}: cannot read statement {statement[:60]!r}")
        cell, name, connections = instance.groups()
        pins = {}
        for part in connections.split(","):
            connection = CONNECTION.fullmatch(part)
            if not connection:
                raise NetlistError(f"{path}: instance {name} has a garbled connection {part.strip()!r}")
            pin, net = connection.groups()
            if pin in pins:
                raise NetlistError(f"{path}: instance {name} connects {pin} twice")
            pins[pin] = _net(net) if net else None
        instances.append(Instance(cell, name, pins))

    if not instances:
        raise NetlistError(f"{path} holds no cell instances")
    declared = {re.sub(r"\[\d+\]$", "", bit) for bit in inputs + outputs}
    if declared != set(ports):
        raise NetlistError(f"{path}: ports {ports} do not match their declarations")
    return Module(header.group(1), ports, inputs, outputs, instances)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extracted.py : simulation netlist from Magic's extraction
# ----------------------------------------------------------------------------
"""Writes the extracted netlist that the benches simulate.

    python3 layout/extracted.py --magic build/layout/integrator1_magic.spice \\
        --schematic circuits/integrator1.sp circuits/opamp.sp \\
        --cell integrator1 --out build/layout/integrator1_sim.spice \\
        --part Xnet --part-out build/layout/integrator1_network_sim.spice

Magic leaves every rsil and rppd body as a node of its own that carries
only capacitance, tied off by 1e15 ohm. The kit's resistor model already
puts that body capacitance on its body pin, so these nodes are tied to VSS
here. Every drawn finger is then merged back into the schematic instance
that it belongs to, found by connectivity from the named nets, because the
kit draws its mismatch once per instance. One instance of the cell (the
passive network, for the DAC lag benches) can be written alone as well.
"""

import argparse
import collections
import pathlib
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rsil", "rppd", "rhigh"}
CAPACITOR_MODELS = {"cap_cmim"}
KIT_MODELS = MOS_MODELS | RESISTOR_MODELS | CAPACITOR_MODELS
SIZE_TOLERANCE = 0.01
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9}


class ExtractionError(RuntimeError):
    pass


Device = collections.namedtuple("Device", "name model nets params")


# ---------------------------------------------------------------- parsing

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_card(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(word)
    return words[0], nets, params


def read_subcircuits(paths):
    """Subcircuit name -> (ports, cards), from every file given."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current:
                    raise ExtractionError(f"{path}: .subckt {words[1]} inside {current}")
                current = words[1]
                subcircuits[current] = ([w for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                subcircuits[current][1].append(line)
    return subcircuits


def flatten(subcircuits, cell):
    """Kit devices of `cell` with Magic's flat names (x1/n becomes x1_n)."""
    if cell not in subcircuits:
        raise ExtractionError(f"no subcircuit {cell} in the schematic")
    devices = []

    def walk(name, mapping, prefix):
        ports, cards = subcircuits[name]
        for card in cards:
            instance, nets, params = split_card(card)
            if not instance.lower().startswith("x"):
                raise ExtractionError(f"{name}: {instance} is not a subcircuit instance "
                                      f"(only kit devices and subcircuits are merged)")
            model, nets = nets[-1], nets[:-1]

            def net(local):
                if local in mapping:
                    return mapping[local]
                return (prefix + local).lower()

            path = prefix + instance
            if model in KIT_MODELS:
                devices.append(Device(path, model, [net(n) for n in nets], params))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(nets):
                    raise ExtractionError(f"{path}: {len(nets)} nets for {model}'s "
                                          f"{len(child_ports)} ports")
                walk(model, dict(zip(child_ports, (net(n) for n in nets))), path + "_")
            else:
                raise ExtractionError(f"{path}: unknown model {model}")

    ports = subcircuits[cell][0]
    walk(cell, {port: port for port in ports}, "")
    return ports, devices


def part_of(subcircuits, cell, instance):
    """Model, ports and flat port nets of one instance of the top cell."""
    for card in subcircuits[cell][1]:
        name, nets, _ = split_card(card)
        if name == instance:
            model, nets = nets[-1], nets[:-1]
            top_ports = subcircuits[cell][0]
            flat = [net if net in top_ports else net.lower() for net in nets]
            return model, subcircuits[model][0], flat
    raise ExtractionError(f"{cell} has no instance {instance}")


def read_magic(path):
    """Ports, kit devices, capacitors and floating nodes of Magic's netlist."""
    ports = None
    devices, capacitors, floating = [], [], set()
    for line in logical_lines(pathlib.Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword == ".ends":
            continue
        elif keyword.startswith("rfloat"):
            if len(words) != 4 or words[2] != "0" or number(words[3]) < 1e12:
                raise ExtractionError(f"unexpected tie-off: {line}")
            floating.add(words[1])
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"unexpected capacitor: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        elif keyword.startswith("x"):
            name, nets, params = split_card(line)
            model, nets = nets[-1], nets[:-1]
            if model not in KIT_MODELS:
                raise ExtractionError(f"unknown device model {model}: {line}")
            devices.append(Device(name, model, nets, params))
        else:
            raise ExtractionError(f"line not understood: {line}")
    if ports is None:
        raise ExtractionError(f"{path} holds no .subckt")
    return ports, devices, capacitors, floating


# ---------------------------------------------------------------- matching

def close(a, b):
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


def shorted(device):
    return len(set(device.nets)) == 1


def heads(device):
    """Terminals whose order does not matter, and those whose order does."""
    if device.model in MOS_MODELS:
        drain, gate, source, bulk = device.nets
        return frozenset((drain, source)), (gate, bulk)
    if device.model in RESISTOR_MODELS:
        first, second, body = device.nets
        return frozenset((first, second)), (body,)
    return frozenset(), tuple(device.nets)


def same_kind(schematic, drawn):
    if schematic.model != drawn.model:
        return False
    keys = ("l",) if schematic.model in MOS_MODELS else ("w", "l")
    return all(close(number(schematic.params[k]), number(drawn.params[k])) for k in keys)


class Matcher:
    def __init__(self, schematic_devices, drawn_devices, drawn_nets):
        self.schematic = list(schematic_devices)
        self.drawn = [d for d in drawn_devices if not shorted(d)]
        self.dummies = [d for d in drawn_devices if shorted(d)]
        self.nets = {}                       # schematic net -> drawn net
        self.inverse = {}
        for net in drawn_nets:
            self.bind(net, net)
        self.groups = {}                     # schematic name -> drawn devices
        self.free = set(range(len(self.drawn)))

    def bind(self, schematic_net, drawn_net):
        if self.nets.get(schematic_net, drawn_net) != drawn_net or \
                self.inverse.get(drawn_net, schematic_net) != schematic_net:
            raise ExtractionError(f"net {schematic_net} maps to both "
                                  f"{self.nets.get(schematic_net)} and {drawn_net}")
        self.nets[schematic_net] = drawn_net
        self.inverse[drawn_net] = schematic_net

    def mapped(self, device):
        return [self.nets.get(net) for net in device.nets]

    def candidates(self, device):
        unordered, ordered = heads(Device(device.name, device.model,
                                          self.mapped(device), device.params))
        found = []
        for index in self.free:
            drawn = self.drawn[index]
            if not same_kind(device, drawn):
                continue
            drawn_unordered, drawn_ordered = heads(drawn)
            if any(a is not None and a != b for a, b in zip(ordered, drawn_ordered)):
                continue
            known = [net for net in unordered if net is not None]
            if unordered and not set(known) <= drawn_unordered:
                continue
            if len(unordered) == 2 and None not in unordered and unordered != drawn_unordered:
                continue
            found.append(index)
        return found

    def assign(self, device, indices):
        self.groups[device.name] = [self.drawn[i] for i in indices]
        self.free -= set(indices)
        first = self.drawn[indices[0]]
        unordered, ordered = heads(device)
        drawn_unordered, drawn_ordered = heads(first)
        for net, drawn_net in zip(ordered, drawn_ordered):
            self.bind(net, drawn_net)
        unknown = [net for net in device.nets if net not in self.nets]
        rest = set(drawn_unordered) - {self.nets[n] for n in unordered if n in self.nets}
        if len(unknown) == 1 and len(rest) == 1:
            self.bind(unknown[0], rest.pop())

    def signature(self, device):
        unordered, ordered = heads(Device(device.name, device.model,
                                          self.mapped(device), device.params))
        return (device.model, tuple(sorted(device.params.get(k, "") for k in ("w", "l"))),
                unordered, ordered)

    def run(self):
        waiting = [d for d in self.schematic]
        while waiting:
            progress = False

            # parallel pools: every terminal known
            pools = collections.defaultdict(list)
            for device in waiting:
                if all(net in self.nets for net in device.nets):
                    pools[self.signature(device)].append(device)
            for members in pools.values():
                found = self.candidates(members[0])
                if not found:
                    continue
                self.split(members, found)
                progress = True

            # chains: one terminal known, one drawn device fits
            waiting = [d for d in waiting if d.name not in self.groups]
            for device in waiting:
                if device.name in self.groups or all(net in self.nets for net in device.nets):
                    continue
                if not any(net in self.nets for net in device.nets):
                    continue
                found = self.candidates(device)
                rivals = [d for d in waiting if d.name not in self.groups and d is not device
                          and self.signature(d) == self.signature(device)]
                if len(found) == 1 and not rivals and device.model not in MOS_MODELS:
                    self.assign(device, found)
                    progress = True

            waiting = [d for d in waiting if d.name not in self.groups]
            if waiting and not progress:
                names = ", ".join(d.name for d in waiting[:8])
                raise ExtractionError(f"{len(waiting)} schematic devices have no drawn "
                                      f"counterpart ({names})")
        if self.free:
            names = ", ".join(self.drawn[i].name for i in sorted(self.free)[:8])
            raise ExtractionError(f"{len(self.free)} drawn devices belong to no schematic "
                                  f"device ({names})")

    def split(self, members, found):
        """Share a pool of parallel drawn devices out among equal schematic ones."""
        if members[0].model not in MOS_MODELS:
            if len(found) != len(members):
                raise ExtractionError(f"{len(members)} schematic devices like "
                                      f"{members[0].name}, {len(found)} drawn")
            for device, index in zip(members, sorted(found)):
                self.assign(device, [index])
            return
        widths = [number(d.params["w"]) for d in members]
        fingers = sorted(found, key=lambda i: (-number(self.drawn[i].params["w"]), i))
        total = sum(number(self.drawn[i].params["w"]) for i in fingers)
        if not close(total, sum(widths)):
            raise ExtractionError(f"{members[0].name} and its parallel twins: "
                                  f"{total * 1e6:.3f} um drawn, {sum(widths) * 1e6:.3f} um "
                                  f"in the schematic")
        shares = [[] for _ in members]
        filled = [0.0] * len(members)
        for index in fingers:
            width = number(self.drawn[index].params["w"])
            target = max(range(len(members)), key=lambda k: (widths[k] - filled[k], -k))
            shares[target].append(index)
            filled[target] += width
        for device, share, width, got in zip(members, shares, widths, filled):
            if not close(width, got):
                raise ExtractionError(f"{device.name}: fingers of {got * 1e6:.3f} um "
                                      f"for {width * 1e6:.3f} um")
            self.assign(device, share)


# ---------------------------------------------------------------- writing

def merged_params(device, group, nets):
    """Schematic sizes, with the drawn junctions summed in schematic order."""
    if device.model not in MOS_MODELS:
        return {k: device.params[k] for k in ("w", "l")}
    drain = nets[device.nets[0]]
    totals = dict.fromkeys(JUNCTION_KEYS, 0.0)
    for finger in group:
        flipped = finger.nets[0] != drain
        for key in JUNCTION_KEYS:
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
            totals[key] += number(finger.params.get(source_key, "0"))
    params = {"w": device.params["w"], "l": device.params["l"],
              "ng": device.params.get("ng", "1")}
    params.update({k: f"{v:.6g}" for k, v in totals.items()})
    params["pre_layout"] = "0"
    return params


def instance_name(path):
    return path if path.lower().startswith("x") else "X" + path


def write(cell, ports, schematic_devices, matcher, capacitors, floating, out):
    ground = "VSS"
    names = {drawn: schematic for schematic, drawn in matcher.nets.items()}
    lines = [f"* {cell}: drawn layout for simulation, written by layout/extracted.py",
             "* from Magic's extraction; resistor-body nodes tied to VSS, fingers merged",
             "* into the schematic's instances",
             f".subckt {cell} {' '.join(ports)}"]
    for device in schematic_devices:
        group = matcher.groups[device.name]
        params = merged_params(device, group, matcher.nets)
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{instance_name(device.name)} {' '.join(device.nets)} {device.model} {text}")

    kept = dropped = 0.0
    merged = collections.defaultdict(float)
    for first, second, value in capacitors:
        a = ground if first in floating else names.get(first)
        b = ground if second in floating else names.get(second)
        if a is None or b is None:
            raise ExtractionError(f"capacitor on a net with no schematic name: "
                                  f"{first} {second}")
        if a == b:
            dropped += value
            continue
        merged[tuple(sorted((a, b)))] += value
        kept += value
    for count, ((a, b), value) in enumerate(sorted(merged.items())):
        lines.append(f"Cx{count} {a} {b} {value:.6g}")
    lines.append(f".ends {cell}")
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return kept, dropped


def write_part(part, schematic_devices, matcher, capacitors, floating, out):
    """One instance of the top cell as a subcircuit of its own.

    Capacitors from its nets to nets outside it are put to VSS, so that its
    nets keep their whole load.
    """
    model, ports, port_nets, instance = part
    local = dict(zip(port_nets, ports))
    members = [d for d in schematic_devices if d.name.startswith(instance + "_")]
    inside = set(port_nets) | {n for d in members for n in d.nets}
    names = {drawn: schematic for schematic, drawn in matcher.nets.items()}
    ground = local.get("VSS", "VSS")
    lines = [f"* {model}: the drawn {instance} of the layout alone, written by",
             "* layout/extracted.py; its coupling to the rest of the cell goes to VSS",
             f".subckt {model} {' '.join(ports)}"]
    for device in members:
        params = merged_params(device, matcher.groups[device.name], matcher.nets)
        text = " ".join(f"{k}={v}" for k, v in params.items())
        nets = " ".join(local.get(n, n) for n in device.nets)
        lines.append(f"{instance_name(device.name)} {nets} {device.model} {text}")
    merged = collections.defaultdict(float)
    for first, second, value in capacitors:
        a = "VSS" if first in floating else names[first]
        b = "VSS" if second in floating else names[second]
        if a not in inside and b not in inside:
            continue
        a = local.get(a, a) if a in inside else ground
        b = local.get(b, b) if b in inside else ground
        if a != b:
            merged[tuple(sorted((a, b)))] += value
    for count, ((a, b), value) in enumerate(sorted(merged.items())):
        lines.append(f"Cx{count} {a} {b} {value:.6g}")
    lines.append(f".ends {model}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


def generate(magic, schematic_files, cell, out, part=None, part_out=None):
    ports, drawn, capacitors, floating = read_magic(magic)
    subcircuits = read_subcircuits(schematic_files)
    schematic_ports, schematic = flatten(subcircuits, cell)
    if [p.lower() for p in ports] != [p.lower() for p in schematic_ports]:
        raise ExtractionError(f"ports differ: {ports} drawn, {schematic_ports} in the schematic")
    on_devices = {net for device in drawn for net in device.nets}
    if on_devices & floating:
        raise ExtractionError(f"tied-off nodes on devices: {sorted(on_devices & floating)[:4]}")
    named = {net for device in schematic for net in device.nets}
    matcher = Matcher(schematic, drawn, {n for n in on_devices if n in named})
    matcher.run()
    kept, dropped = write(cell, schematic_ports, schematic, matcher, capacitors, floating, out)
    if part:
        found = part_of(subcircuits, cell, part)
        write_part(found + (part,), schematic, matcher, capacitors, floating, part_out)
    return {"drawn devices": len(matcher.drawn), "shorted dummies": len(matcher.dummies),
            "instances": len(schematic), "floating nodes": len(floating),
            "capacitance kept fF": kept * 1e15, "capacitance dropped fF": dropped * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--magic", required=True)
    parser.add_argument("--schematic", required=True, nargs="+")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--part", help="an instance of the cell to write alone as well")
    parser.add_argument("--part-out", help="file of that instance's subcircuit")
    args = parser.parse_args(argv)
    if bool(args.part) != bool(args.part_out):
        parser.error("--part and --part-out go together")
    try:
        summary = generate(args.magic, args.schematic, args.cell, args.out,
                           args.part, args.part_out)
    except (ExtractionError, OSError, KeyError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        pathlib.Path(args.out).unlink(missing_ok=True)
        if args.part_out:
            pathlib.Path(args.part_out).unlink(missing_ok=True)
        return 1
    print(", ".join(f"{k} {v:.1f}" if isinstance(v, float) else f"{k} {v}"
                    for k, v in summary.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

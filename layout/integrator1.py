#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# integrator1.py : gdstk layout of the first integrator
# ----------------------------------------------------------------------------
"""Draw the first integrator from circuits/integrator1.sp and opamp.sp.

    python3 layout/integrator1.py [--out build/layout/integrator1.gds]
"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# ----------------------------------------------------------------- layers ---

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL_TYPE = 25
NOTE = (63, 0)          # text layer, read by neither DRC nor LVS

# metal stack
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1}
CUT_SIZE = {VIA1: 0.19, VIA2: 0.19, VIA3: 0.19, VIA4: 0.19, TOPVIA1: 0.42}
PAD_SIZE = {METAL1: 0.29, METAL2: 0.40, METAL3: 0.40, METAL4: 0.40, METAL5: 0.62, TOPMETAL1: 1.64}
BUS_END = {METAL5: 0.25, TOPMETAL1: 0.70}

# Differential pairs. Both nets of a pair get tracks of the same span between
# VSS shields, nearest the devices, and neighbouring trunks with a shield
# between them. The two sides then see the same wiring.
PAIRS = (("SUMA", "SUMB"), ("OUTN", "OUTP"), ("G2P", "G2N"), ("ZP", "ZN"))

# ---------------------------------------------------------------- spacing ---

GRID = 0.005
WIRE = 0.20             # Metal2 stubs and Metal3 tracks
TRACK_PITCH = 0.50
TRUNK_WIDTH = 0.40      # Metal4
TRUNK_PITCH = 0.90
DEVICE_GAP = 2.0
ROW_GAP = 1.5
COLUMN_PITCH = 2.0      # resistor bank
TALL_PITCH = 2.5        # CMFB sense resistors
CAP_GAP = 6.0           # MIM to MIM, wide to cut A to B coupling

# -------------------------------------------------------------- schematic ---


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    return float(match[1]) * scale.get(match[2], 1.0)


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "elements": []}
                subcircuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes, values))
    return subcircuits


class Device:
    def __init__(self, name, model, nets, values):
        self.name, self.model, self.nets, self.values = name, model, nets, values

    def um(self, key):
        return number(self.values[key]) * 1e6


def flatten(subcircuits, top):
    devices = []

    def walk(name, prefix, outer):
        part = subcircuits[name]
        for element, nodes, values in part["elements"]:
            if element[0] in "Xx":
                model, nodes = nodes[-1], nodes[:-1]
                nets = [outer.get(node) or prefix + node for node in nodes]
                if model in subcircuits:
                    walk(model, prefix + element + ".", dict(zip(subcircuits[model]["ports"], nets)))
                else:
                    devices.append(Device(prefix + element, model, nets, values))

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return devices, subcircuits[top]["ports"]


# ------------------------------------------------------------ kit devices ---


class Kit:

    def __init__(self, library, folder):
        sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
        os.environ.setdefault("KLAYOUT_PATH", KIT)
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db, self.library, self.folder, self.cells = klayout.db, library, folder, {}
        os.makedirs(folder, exist_ok=True)

    def cell(self, kind, **params):
        key = kind + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        # Each PCell is drawn alone into its own small GDS and read back.
        if key not in self.cells:
            layout = self.db.Layout()
            layout.dbu = 0.001
            layout.technology_name = "sg13g2"
            drawn = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
            top = layout.create_cell(key)
            top.insert(self.db.CellInstArray(drawn.cell_index(), self.db.Trans()))
            top.flatten(True)
            path = os.path.join(self.folder, key + ".gds")
            layout.write(path, self.db.SaveLayoutOptions())
            read = gdstk.read_gds(path)
            cell = next(cell for cell in read.cells if cell.name == key)
            cell.filter([(63, 0), (51, 0), (52, 0)], remove=True)
            cell.remove(*cell.labels)
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def um_text(value):
    return f"{value:.6g}u"


# ---------------------------------------------------------------- drawing ---


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y):
        # Pads only on the metals between; the wires that meet here cover the end metals.
        first, last = sorted((STACK.index(lower), STACK.index(upper)))
        for level in range(first, last):
            cut = CUTS[STACK[level]]
            self.square(cut, x, y, CUT_SIZE[cut])
            if level > first:
                self.square(STACK[level], x, y, PAD_SIZE[STACK[level]])

    def place(self, cell, x, y, rotation=0.0, mirror=False):
        # x_reflection turned by 180 degrees mirrors left to right
        if mirror:
            rotation += math.pi
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


class Pin:
    def __init__(self, net, x, y, layer=METAL1):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Item:
    def __init__(self, width, bottom, top, draw, pins, name=""):
        self.width, self.bottom, self.top, self.draw, self.pins, self.name = width, bottom, top, draw, pins, name


# ---------------------------------------------------------------- devices ---


def mos_item(kit, device, dummy_net=None):
    kind = "pmos" if "pmos" in device.model else "nmos"
    ng = int(device.values.get("ng", 1))
    finger = device.um("w") / ng
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise SystemExit(f"{device.name}: the kit's PCell draws a {finger:g} um finger without contacts")
    cell = kit.cell(kind, w=um_text(device.um("w")), l=um_text(device.um("l")), ng=ng)
    drain, gate, source, body = [dummy_net] * 4 if dummy_net else device.nets
    active = max(boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    stripes = sorted({(box[0], box[2]) for box in boxes(cell, METAL1)})
    fingers = sorted({(box[0], box[2]) for box in boxes(cell, GATPOLY)})
    height, right = active[3], active[2]

    # The PCell leaves the fingers apart. They are joined by a poly bar above
    # the active, and the gate pin sits beyond the last stripe so that its
    # stub clears the source and drain stubs at any finger pitch.
    bar_y0, bar_y1 = height + 0.10, height + 0.54
    contact_y = height + 0.36
    gate_x = right + 0.55
    pins = [Pin(source if n % 2 == 0 else drain, (x0 + x1) / 2, height - 0.30) for n, (x0, x1) in enumerate(stripes)]
    pins.append(Pin(gate, gate_x, contact_y))

    def draw(canvas, x, y):
        canvas.place(cell, x, y)
        canvas.rect(GATPOLY, x + fingers[0][0] - 0.10, y + bar_y0, x + fingers[-1][1] + 0.10, y + bar_y1)
        for x0, x1 in fingers:
            canvas.square(CONT, x + (x0 + x1) / 2, y + contact_y, 0.16)
        canvas.rect(METAL1, x + (fingers[0][0] + fingers[0][1]) / 2 - 0.13, y + contact_y - 0.13, x + gate_x + 0.15, y + contact_y + 0.13)
        if kind == "pmos":
            # pSD grows over the gate bar, so the gate contacts are in one implant.
            canvas.rect(PSD, x - 0.18, y - 0.30, x + right + 0.18, y + bar_y1 + 0.10)
        # Metal1 pads for the Via1 on the 0.16 um stripes
        for x0, x1 in stripes:
            middle = (x0 + x1) / 2
            canvas.rect(METAL1, x + middle - 0.105, y + height - 0.445, x + middle + 0.105, y + height - 0.155)

    expected = "VDD" if kind == "pmos" else "VSS"
    if body != expected:
        raise SystemExit(f"{device.name}: body on {body}, only {expected} is drawn")
    return Item(gate_x + 0.4, -0.35, bar_y1, draw, pins, device.name)


def resistor_cell(kit, device):
    kind = device.model
    return kit.cell(kind, w=um_text(device.um("w")), l=um_text(device.um("l")))


def heads(cell):
    return sorted(boxes(cell, METAL1), key=lambda box: box[1])


def resistor_item(kit, device):
    cell = resistor_cell(kit, device)
    low, high = heads(cell)
    width = low[2] - low[0]
    pins = [Pin(device.nets[0], low[0] + 0.20, (low[1] + low[3]) / 2),
            Pin(device.nets[1], high[2] - 0.20, (high[1] + high[3]) / 2)]
    if width < 0.9:
        raise SystemExit(f"{device.name}: too narrow for two stubs")

    def draw(canvas, x, y):
        canvas.place(cell, x, y)

    (x0, y0), (x1, y1) = cell.bounding_box()
    return Item(x1 + 0.4, y0, y1, draw, pins, device.name)


def cap_item(kit, device, flip=False):
    # top plate out to the right, bottom plate to the left, or the other way round when flipped
    side = device.um("w")
    cell = kit.cell("cmim", w=um_text(side), l=um_text(device.um("l")))
    (x0, y0), (x1, y1) = cell.bounding_box()
    middle = (y0 + y1) / 2
    top_x = x1 + 0.21 + PAD_SIZE[METAL5] / 2 + 0.30
    bottom_x = x0 - 0.80
    left = bottom_x - 0.60
    width = top_x + 0.82 - left

    def across(u):
        return width - u if flip else u

    pins = [Pin(device.nets[0], across(top_x - left), middle, TOPMETAL1),
            Pin(device.nets[1], across(bottom_x - left), middle, METAL5)]

    def draw(canvas, x, y):
        canvas.place(cell, x + across(-left), y, mirror=flip)
        canvas.rect(TOPMETAL1, x + across(x1 - 2.0 - left), y + middle - 0.82, x + across(top_x + 0.82 - left), y + middle + 0.82)
        canvas.rect(METAL5, x + across(0.2), y + middle - 0.5, x + across(x0 + 0.1 - left), y + middle + 0.5)

    return Item(width, y0, y1, draw, pins, device.name)


def tap_item(kit, kind, net, length, pin_x=0.4):
    cell = kit.cell(kind, w="1u", l=um_text(length))

    def draw(canvas, x, y):
        canvas.place(cell, x + length, y, rotation=math.pi / 2)

    return Item(length, 0, 1, draw, [Pin(net, pin_x, 0.5)], kind)


# ------------------------------------------------------------------- rows ---


def pairs_among(nets):
    found = []
    for first, second in PAIRS:
        one = [net for net in nets if net.rsplit(".", 1)[-1] == first]
        two = [net for net in nets if net.rsplit(".", 1)[-1] == second]
        if len(one) != len(two):
            raise SystemExit(f"{first} and {second} must be drawn in the same places")
        found += list(zip(one, two))
    return found


def channel_order(nets):
    """Track levels from the devices up: each pair with a VSS shield on either side, then the rest."""
    levels = ["VSS"]
    pairs = pairs_among(nets)
    for first, second in pairs:
        levels += [first, "VSS", second, "VSS"]
    paired = {net for pair in pairs for net in pair}
    return levels + [net for net in nets if net not in paired and net != "VSS"], pairs


class Layout:
    def __init__(self, canvas, kit, ports):
        self.canvas, self.kit, self.ports_wanted = canvas, kit, set(ports)
        self.tracks = defaultdict(list)   # net: [(y, x_min, x_max)]
        self.track_layer, self.bus_width = {}, {}
        self.ports, self.drawn = set(), set()

    def stub(self, pin, x, y, track_y, top_y=None):
        px, py = x + pin.x, y + pin.y
        if pin.layer != METAL2:
            self.canvas.via(pin.layer, METAL2, px, py)
        self.canvas.rect(METAL2, px - WIRE / 2, py - 0.145, px + WIRE / 2, max(track_y, top_y or track_y) + 0.145)
        self.canvas.via(METAL2, METAL3, px, track_y)
        return px

    def row(self, items, y, right, well=False):
        """Items side by side up to x = right, every pin on a Metal3 track of the channel above."""
        taps = []
        width = round(sum(item.width for item in items) + DEVICE_GAP * (len(items) - 1), 2)
        x0 = right - width
        if well:
            # The substrate tie below the well keeps the well tie's N+ within LU.b.
            taps.append((tap_item(self.kit, "ptap1", "VSS", width + 2.0), x0 - 2.0, y))
            taps.append((tap_item(self.kit, "ntap1", "VDD", width + 2.0, pin_x=1.4), x0 - 2.0, y + 2.4))
            well_y0 = y + 2.4 - 0.6
            base = y + 2.4 + 1.0 + 1.2
        else:
            taps.append((tap_item(self.kit, "ptap1", "VSS", width + 2.0), x0 - 2.0, y))
            base = y + 1.0 + 1.0
        placed = []
        x = x0
        for item in items:
            placed.append((item, x, base - item.bottom))
            x += item.width + DEVICE_GAP
        top = max(oy + item.top for item, _, oy in placed)
        if well:
            self.canvas.rect(NWELL, x0 - 2.6, well_y0, right + 0.6, top + 0.3)
        nets = []
        for item, ox, oy in taps + placed:
            for pin in item.pins:
                if pin.net not in nets:
                    nets.append(pin.net)
        levels, pairs = channel_order(nets)
        channel = top + 0.8
        track_of = {}
        for n, net in enumerate(levels):
            track_of.setdefault(net, channel + n * TRACK_PITCH)

        # The lower net of a pair has its stubs run on to the upper track, so
        # both sides have stubs of the same length beside the devices.
        top_of = {net: max(track_of[other] for other in pair) for pair in pairs for net in pair}
        spans = defaultdict(list)
        for item, ox, oy in taps + placed:
            self.drawn.add(item.name)
            item.draw(self.canvas, ox, oy)
            for pin in item.pins:
                spans[pin.net].append(self.stub(pin, ox, oy, track_of[pin.net], top_of.get(pin.net)))

        # equal pair spans
        for pair in pairs:
            hull = [x for net in pair for x in spans[net]]
            for net in pair:
                spans[net] = [min(hull), max(hull)]
        for n, net in enumerate(levels):
            self.tracks[net].append((channel + n * TRACK_PITCH, min(spans[net]), max(spans[net])))
        return channel + len(levels) * TRACK_PITCH + ROW_GAP

    def trunks(self, x_start, order):
        """Metal4 verticals right of every row, for ports and for nets with tracks in several places.
        VSS may be named more than once in order, each time for a shield trunk."""
        order = [net for net in order if net in self.tracks]
        order += sorted(net for net in self.tracks if net not in order)
        trunked = [net for net in order if len(self.tracks[net]) > 1 or net in self.ports_wanted]
        places = defaultdict(list)
        for n, net in enumerate(trunked):
            places[net].append(x_start + n * TRUNK_PITCH)

        # pair wires matched in length
        partner = {}
        for first, second in pairs_among(list(self.tracks)):
            partner[first], partner[second] = second, first

        def reach(net):
            return max(places[net] + places.get(partner.get(net), []))

        def levels_of(net):
            return [y for y, _, _ in self.tracks[net] + self.tracks.get(partner.get(net), [])]

        shielded = [y for net in partner for y in levels_of(net)] + levels_of("VSS")

        # A Metal5 bus runs under the TopMetal1 bus stacked on it, so it must
        # end before the TopMetal1 trunk's Metal5 pad.
        for (net, level), layer in self.track_layer.items():
            if layer == METAL5:
                for (other, other_level), other_layer in self.track_layer.items():
                    if other_layer == TOPMETAL1 and other_level == level and min(places[other]) < reach(net) + 1.0:
                        raise SystemExit(f"the {net} bus must end left of the {other} trunk")

        for net in dict.fromkeys(order):
            levels = self.tracks[net]
            if net not in places:
                y, a, b = levels[0]
                layer = self.track_layer.get((net, y), METAL3)
                end = PAD_SIZE[layer] / 2 + 0.05
                self.canvas.rect(layer, a - end, y - WIRE / 2, max(b + end, a + 1.0), y + WIRE / 2)
                continue
            right = reach(net)
            for y, a, b in levels:
                layer = self.track_layer.get((net, y), METAL3)
                if layer in (METAL2, METAL3):
                    self.canvas.rect(layer, a - 0.145, y - WIRE / 2, right + 0.25, y + WIRE / 2)
                else:
                    self.canvas.rect(layer, a, y - self.bus_width[(net, y)] / 2, right + BUS_END[layer],
                                     y + self.bus_width[(net, y)] / 2)
                for x in places[net]:
                    self.canvas.via(layer, METAL4, x, y)
            ys = shielded if net == "VSS" else levels_of(net)
            for x in places[net]:
                self.canvas.rect(METAL4, x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)
            if net in self.ports_wanted:
                self.canvas.label(METAL4, net, places[net][0], max(self.tracks[net])[0])
        return places


def draw_upright(layout, kit, device, x, y):
    """A resistor standing on its first net's head at x, y, each head on a Metal2 track to the trunks."""
    cell = resistor_cell(kit, device)
    low, high = heads(cell)
    origin = y - (low[1] + low[3]) / 2
    layout.canvas.place(cell, x - (low[0] + low[2]) / 2, origin)
    layout.drawn.add(device.name)
    for net, head in zip(device.nets[:2], (low, high)):
        level = origin + (head[1] + head[3]) / 2
        layout.canvas.via(METAL1, METAL2, x, level)
        layout.tracks[net].append((level, x, x))
        layout.track_layer[(net, level)] = METAL2


# ----------------------------------------------------------------- C1 row ---


def draw_c1(layout, kit, rows, a_nets, y, right):
    """MIM units in rows. The a_nets units reach buses above their row, the others buses below,
    so both sides see the same bus length."""
    canvas = layout.canvas
    units = [device for row in rows for device in row]
    cells = {device.name: kit.cell("cmim", w=um_text(device.um("w")), l=um_text(device.um("l"))) for device in units}
    (cx0, cy0), (cx1, cy1) = max((cell.bounding_box() for cell in cells.values()), key=lambda box: box[1][0])
    pitch = cx1 - cx0 - 1.2 + CAP_GAP
    tab = 2.0
    b_nets = next(tuple(device.nets[:2]) for device in units if tuple(device.nets[:2]) != tuple(a_nets))

    # Each bus pair is stacked, top plates on TopMetal1 over bottom plates on
    # Metal5, and kept 3 um from the row so that a Metal5 bus couples little
    # into the other side's plates.
    groups = []
    shields = [y + 1.0]
    y += 2 * tab
    for row in rows:
        below = {"nets": b_nets, TOPMETAL1: y + 1.0, METAL5: y + 1.0}
        mim_y = y + 5.0 - cy0
        x0 = right - pitch * len(row) + CAP_GAP - cx0
        for n, device in enumerate(row):
            layout.drawn.add(device.name)
            x = x0 + n * pitch
            canvas.place(cells[device.name], x, mim_y)
            middle = x + (cx0 + cx1) / 2
            if tuple(device.nets[:2]) == tuple(a_nets):
                canvas.rect(METAL5, middle - tab / 2, mim_y + cy1 - 0.1, middle + tab / 2, mim_y + cy1 + 4.0)
                canvas.rect(TOPMETAL1, middle - tab / 2, mim_y + cy1 - 2.0, middle + tab / 2, mim_y + cy1 + 4.0)
            else:
                canvas.rect(METAL5, middle - tab / 2, mim_y + cy0 + 0.1, middle + tab / 2, below[METAL5])
                canvas.rect(TOPMETAL1, middle - tab / 2, mim_y + cy0 + 2.0, middle + tab / 2, below[TOPMETAL1])
        plate_top = mim_y + cy1
        groups += [below, {"nets": tuple(a_nets), METAL5: plate_top + 4.0, TOPMETAL1: plate_top + 4.0}]
        # 4 um between the facing bus pairs of two rows
        y = plate_top + 9.0

    left = right - pitch * max(len(row) for row in rows)
    for group in groups:
        for net, layer in zip(group["nets"], (TOPMETAL1, METAL5)):
            level = group[layer]
            layout.tracks[net].append((level, left, left))
            layout.track_layer[(net, level)] = layer
            layout.bus_width[(net, level)] = tab

    # TopMetal1 VSS shields outside the first and the last bus pair, so that
    # the outer output buses see the same ground and not the opamp's MIM plates.
    shields.append(groups[-1][TOPMETAL1] + 2 * tab)
    for level in shields:
        layout.tracks["VSS"].append((level, left, left))
        layout.track_layer[("VSS", level)] = TOPMETAL1
        layout.bus_width[("VSS", level)] = tab
    return shields[-1] + tab / 2 + ROW_GAP


# ---------------------------------------------------------- resistor bank ---


def strings_of(devices, models, ends):
    """Series chains of resistors, each from its free end to one of ends: [(start, end, devices)]."""
    chains = []
    by_net = defaultdict(list)
    for device in devices:
        if device.model in models:
            by_net[device.nets[0]].append(device)
            by_net[device.nets[1]].append(device)
    used = set()
    starts = sorted(net for net, found in by_net.items() if len(found) == 1 and net not in ends)
    for start in starts:
        chain, net = [], start
        while net not in ends:
            device = next(device for device in by_net[net] if device.name not in used)
            used.add(device.name)
            chain.append(device)
            net = device.nets[1] if device.nets[0] == net else device.nets[0]
        chains.append((start, net, chain))
    return chains


def draw_bank(layout, kit, rsil_strings, stacked_strings, right, y):
    """rsil strings interleaved a piece to a column, each stacked string in a column of its own.
    Every string has a Metal2 track of its own on each side for its links."""
    canvas = layout.canvas
    unit = max(device.um("l") for _, _, chain in rsil_strings for device in chain)

    # Each piece is placed at its share along its string, so that short
    # strings spread over the whole bank rather than crowd one end.
    pieces = []
    for order, (start, end, chain) in enumerate(rsil_strings):
        for n, device in enumerate(chain):
            pieces.append(((n + 0.5) / len(chain), order, n, device))
    pieces.sort()
    columns = len(pieces) + len(stacked_strings)
    x0 = right - columns * COLUMN_PITCH
    column_of = {device.name: k for k, (_, _, _, device) in enumerate(pieces)}

    full = kit.cell("rsil", w=um_text(1.0), l=um_text(unit))
    low, high = heads(full)
    # summing tracks, each between VSS shields
    sums = sorted({end for _, end, _ in rsil_strings + stacked_strings})
    sum_order = ["VSS"] + [net for end in sums for net in (end, "VSS")]
    sum_level = {net: len(rsil_strings) + sum_order.index(net) for net in sums}
    deepest = max(sum_level.values())

    base = y + 1.5 + (len(rsil_strings) + len(sum_order)) * TRACK_PITCH - low[1]
    levels = {"bottom": base + low[1] - 0.8, "top": base + high[3] + 0.8}

    def level(side, index):
        step = -TRACK_PITCH if side == "bottom" else TRACK_PITCH
        return levels[side] + index * step

    def column_x(column):
        return x0 + column * COLUMN_PITCH + 0.5

    def m1_down(x, y_from, y_to):
        canvas.rect(METAL1, x - 0.15, min(y_from, y_to) - 0.145, x + 0.15, max(y_from, y_to) + 0.145)

    def to_track(x, y_head, y_track, y_end=None):
        m1_down(x, y_head, y_end or y_track)
        canvas.via(METAL1, METAL2, x, y_track)

    # Every drop to a summing track runs on to the deepest one, which evens
    # out the Metal1 of the two sides.
    def to_sum(x, y_head, side, net):
        track = level(side, sum_level[net])
        to_track(x, y_head, track, level(side, deepest))
        sum_points[(net, side)].append(x)

    sum_points = defaultdict(list)
    for order, (start, end, chain) in enumerate(rsil_strings):
        side = "bottom"
        last = None
        for n, device in enumerate(chain):
            cell = resistor_cell(kit, device)
            lo, hi = heads(cell)
            x = column_x(column_of[device.name])
            exit_side = "top" if side == "bottom" else "bottom"
            # A short piece sits against the side it leaves by, so that the
            # long Metal1 to its other head lies on the inner node.
            origin = base if exit_side == "bottom" else base + unit - device.um("l")
            canvas.place(cell, x - 0.5, origin)
            y_lo, y_hi = origin + (lo[1] + lo[3]) / 2, origin + (hi[1] + hi[3]) / 2
            y_entry, y_exit = (y_lo, y_hi) if side == "bottom" else (y_hi, y_lo)
            layout.drawn.add(device.name)
            if n == 0:
                m1_down(x, y_entry, y + 0.2)
                canvas.label(METAL1, start, x, y + 0.2)
                layout.ports.add(start)
            else:
                track = level(side, order)
                to_track(x, y_entry, track)
                canvas.rect(METAL2, last - 0.145, track - WIRE / 2, x + 0.145, track + WIRE / 2)
            if n == len(chain) - 1:
                to_sum(x, y_exit, exit_side, end)
            else:
                to_track(x, y_exit, level(exit_side, order))
            last = x
            side = exit_side

    top_edge = base + high[3]
    for k, (start, end, chain) in enumerate(stacked_strings):
        x = column_x(len(pieces) + k)
        y_piece = base + low[1]
        previous = None
        for n, device in enumerate(chain):
            cell = resistor_cell(kit, device)
            lo, hi = heads(cell)
            origin = y_piece - lo[1]
            canvas.place(cell, x - 0.5, origin)
            layout.drawn.add(device.name)
            if n == 0:
                m1_down(x, origin + (lo[1] + lo[3]) / 2, y + 0.2)
                canvas.label(METAL1, start, x, y + 0.2)
                layout.ports.add(start)
            else:
                m1_down(x, previous, origin + (lo[1] + lo[3]) / 2)
            previous = origin + (hi[1] + hi[3]) / 2
            (_, _), (_, cell_top) = cell.bounding_box()
            y_piece = origin + cell_top + 0.6
        if y_piece > top_edge + 0.5:
            raise SystemExit(f"the {start} string is longer than a bank column")
        to_sum(x, previous, "top", end)

    # one span for the summing tracks and shields of a side
    for side in ("bottom", "top"):
        hull = [x for net in sums for x in sum_points.get((net, side), [])]
        if not hull:
            continue
        for n, net in enumerate(sum_order):
            track = level(side, len(rsil_strings) + n)
            layout.tracks[net].append((track, min(hull), max(hull)))
            layout.track_layer[(net, track)] = METAL2
    return level("top", len(rsil_strings) + len(sum_order)) + ROW_GAP


# --------------------------------------------------------------- the cell ---


def interleave(a_side, b_side):
    if len(a_side) != len(b_side):
        raise SystemExit(f"{len(a_side)} and {len(b_side)} units cannot be interleaved")
    order = []
    for n, pair in enumerate(zip(a_side, b_side)):
        order += list(pair if n % 2 == 0 else pair[::-1])
    return order


def build(out):
    circuits = os.path.join(ROOT, "circuits")
    subcircuits = read_subcircuits([os.path.join(circuits, "integrator1.sp"), os.path.join(circuits, "opamp.sp")])
    devices, ports = flatten(subcircuits, "integrator1")

    library = gdstk.Library("integrator1", unit=1e-6, precision=1e-9)
    top = library.new_cell("integrator1")
    kit = Kit(library, os.path.join(os.path.dirname(out), "pcells"))
    layout = Layout(Canvas(top), kit, ports)

    # resistor bank
    sums = {"SUMA", "SUMB"}
    rsil_strings = strings_of(devices, {"rsil"}, sums)
    rsil_strings.sort(key=lambda found: (found[1], found[0]))
    sides = defaultdict(list)
    for found in rsil_strings:
        sides[found[1]].append(found)
    rsil_strings = [found for pair in zip(*(sides[net] for net in sorted(sides))) for found in pair]
    network = [device for device in devices if device.name.startswith("Xnet.")]
    stacked = strings_of(network, {"rppd"}, sums)
    banked = {device.name for _, _, chain in rsil_strings + stacked for device in chain}

    right = 0.0
    y = draw_bank(layout, kit, rsil_strings, stacked, right, 0.0)

    # C1
    caps = [device for device in devices if device.model == "cap_cmim"]
    c1 = [device for device in caps if device.name.startswith("Xnet.")]
    a_side = sorted((device for device in c1 if device.nets[1] == "SUMA"), key=lambda device: device.name)
    b_side = sorted((device for device in c1 if device.nets[1] == "SUMB"), key=lambda device: device.name)
    # Two rows when each side splits evenly, ABBA along a row and BAAB in the next
    if len(a_side) % 2 == 0 and len(a_side) == len(b_side):
        half = len(a_side) // 2
        rows = [interleave(a_side[:half], b_side[:half]), interleave(b_side[half:], a_side[half:])]
    else:
        rows = [interleave(a_side, b_side)]
    y = draw_c1(layout, kit, rows, a_side[0].nets[:2], y, right)

    placed = banked | {device.name for device in caps}
    tall = [device for device in devices if device.model == "rppd" and device.name not in placed and device.um("l") > 100]
    placed |= {device.name for device in tall}

    # transistor rows
    mos = [device for device in devices if device.model.startswith("sg13_lv_")]
    pair = [device for device in mos if re.search(r"\.XIN_[PN]\d+$", device.name)]
    pair_a = sorted((device for device in pair if "_P" in device.name.rsplit(".", 1)[1]), key=lambda device: device.name)
    pair_b = sorted((device for device in pair if "_N" in device.name.rsplit(".", 1)[1]), key=lambda device: device.name)
    abba = interleave(pair_a, pair_b)
    dummy = mos_item(kit, pair_a[0], dummy_net="VSS")
    pair_items = [dummy] + [mos_item(kit, device) for device in abba] + [dummy]
    rest = [device for device in mos if device not in pair]
    nmos = [device for device in rest if "nmos" in device.model]
    pmos = [device for device in rest if "pmos" in device.model]
    loads_a = [device for device in pmos if re.search(r"\.XLF_P\d+$", device.name)]
    loads_b = [device for device in pmos if re.search(r"\.XLF_N\d+$", device.name)]
    pmos = interleave(loads_a, loads_b) + [device for device in pmos if device not in loads_a + loads_b]
    small_resistors = [device for device in devices if device.model == "rppd" and device.name not in placed]

    # The opamp's capacitors are mirrored about the middle of their group, so
    # each plate faces a plate of its own net or of its partner.
    cap_sides = [[device for device in caps if device not in c1 and device.name.endswith(end)] for end in ("_P", "_N")]
    if sum(map(len, cap_sides)) != len(caps) - len(c1):
        raise SystemExit("every capacitor of the opamp must end in _P or _N")

    # The rows fill the width that the passives take. Items nearest the
    # trunks (last in each list) get the shortest tracks.
    rows = [
        ("n", [mos_item(kit, device) for device in nmos if device.um("l") <= 0.13]
         + [cap_item(kit, device) for device in cap_sides[0][::-1]]
         + [cap_item(kit, device, flip=True) for device in cap_sides[1]]),
        ("n", [mos_item(kit, device) for device in nmos if device.um("l") >= 1.0]
         + [resistor_item(kit, device) for device in small_resistors]
         + [mos_item(kit, device) for device in nmos if 0.13 < device.um("l") < 1.0] + pair_items),
        ("p", [mos_item(kit, device) for device in pmos if device.um("l") >= 0.5]
         + [mos_item(kit, device) for device in pmos if device.um("l") < 0.5]),
    ]
    for kind, items in rows:
        if items:
            y = layout.row(items, y, right, well=(kind == "p"))

    # CMFB sense resistors, upright between the rows and the trunks. Their
    # heads must stay clear of every track level, because the via stack at
    # each trunk carries a Metal3 pad that would meet a track at that height.
    levels = [level for net in layout.tracks for level, _, _ in layout.tracks[net]]

    def clear(level):
        return all(abs(level - other) > 0.8 for other in levels)

    for k, device in enumerate(tall):
        low, high = heads(resistor_cell(kit, device))
        span = (high[1] + high[3] - low[1] - low[3]) / 2
        head = y + k * 1.5
        while not (clear(head) and clear(head - span)):
            head += 0.5
        draw_upright(layout, kit, device, right + 2.0 + k * TALL_PITCH, head - span)
        levels += [head, head - span]

    # pair trunks first, each pair between shields
    order = ["VSS"]
    for first, second in pairs_among(list(layout.tracks)):
        order += [first, "VSS", second, "VSS"]
    layout.trunks(right + 3.5 + len(tall) * TALL_PITCH, order + ["IBIAS", "VCMREF", "PD", "RST", "VDD"])
    missing = set(ports) - set(layout.tracks) - layout.ports
    if missing:
        raise SystemExit(f"ports without a wire: {' '.join(sorted(missing))}")
    missing = {device.name for device in devices} - layout.drawn
    if missing:
        raise SystemExit(f"devices not drawn: {' '.join(sorted(missing))}")

    (x0, y0), _ = top.bounding_box()
    top.add(gdstk.Label("integrator1: generated by layout/integrator1.py", (x0, y0), layer=NOTE[0], texttype=NOTE[1]))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(devices)} devices")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "layout", "integrator1.gds"))
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    # A failed run must not leave the last good layout behind.
    if os.path.exists(args.out):
        os.remove(args.out)
    build(args.out)


if __name__ == "__main__":
    main()

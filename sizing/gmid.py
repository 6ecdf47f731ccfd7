#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py : gm/ID tables of the sg13_lv devices
# ----------------------------------------------------------------------------
"""Write gm/ID tables for sg13_lv_nmos and sg13_lv_pmos and look them up.

    python3 sizing/gmid.py --out build/tables [--corners tt ss_cold ff_hot]

Each table is build/tables/gmid_<device>_<corner>.csv. Sizing scripts call
lookup(device, corner, l_um, gm_id) on the strong-inversion side of the
gm/ID curve.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

# ---------------------------------------------------------------- settings ---

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
VDS_V = (0.3, 0.6)
WIDTH_UM = 5.0
VGS_STOP = 1.32
VGS_STEP = 0.005

CORNERS = {
    "tt":      ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", 0.0),
    "ff_hot":  ("mos_ff", 105.0),
}
ALIASES = {"ss": "ss_cold", "ff": "ff_hot"}

COLUMNS = ("l_um", "vds", "vgs", "gm_id", "id_w", "gds_id", "ft_hz", "vdsat", "vth")
QUANTITIES = ("ids", "gm", "gds", "cgg", "vdss", "vth")

DEFAULT_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "tables")


# ------------------------------------------------------------------- kit ---

def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    ngspice_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    library = os.path.join(ngspice_dir, "models", "cornerMOSlv.lib")
    osdi = []
    with open(os.path.join(ngspice_dir, ".spiceinit")) as handle:
        for line in handle:
            match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                path = match.group(1).replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
                osdi.append(path)
    if not osdi:
        raise RuntimeError("no osdi lines found in the kit's .spiceinit")
    return library, osdi


# ------------------------------------------------------------------ deck ---

def instance_name(l_um, vds):
    return "xm_l%d_v%d" % (round(l_um * 100), round(vds * 10))


def build_deck(device, corner, data_file):
    library, osdi = kit_paths()
    section, temp = CORNERS[corner]
    sign = 1 if device == "nmos" else -1
    model = "sg13_lv_" + device
    area = WIDTH_UM * 0.3

    lines = ["gm/ID sweep %s %s" % (model, corner),
             ".lib %s %s" % (library, section),
             ".option num_threads=1",
             ".temp %g" % temp,
             "vg g 0 0"]
    for vds in VDS_V:
        lines.append("vd%d d%d 0 %g" % (round(vds * 10), round(vds * 10), sign * vds))
    saves = []
    for l_um in LENGTHS_UM:
        for vds in VDS_V:
            name = instance_name(l_um, vds)
            lines.append("%s d%d g 0 0 %s w=%gu l=%gu ng=1 as=%gp ad=%gp ps=%gu pd=%gu"
                         % (name, round(vds * 10), model, WIDTH_UM, l_um, area, area,
                            2 * WIDTH_UM + 0.6, 2 * WIDTH_UM + 0.6))
            for quantity in QUANTITIES:
                saves.append("@n.%s.n%s[%s]" % (name, model, quantity))

    lines += [".control"]
    lines += ["pre_osdi %s" % path for path in osdi]
    lines += ["set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(saves),
              "dc vg 0 %g %g" % (sign * VGS_STOP, sign * VGS_STEP),
              "wrdata %s %s" % (data_file, " ".join(saves)),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner):
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "sweep.sp")
        data_file = os.path.join(folder, "sweep.txt")
        with open(deck, "w") as handle:
            handle.write(build_deck(device, corner, data_file))
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise RuntimeError("ngspice failed on %s %s:\n%s"
                               % (device, corner, result.stdout[-2000:] + result.stderr[-2000:]))
        if not os.path.exists(data_file):
            raise RuntimeError("ngspice wrote no data for %s %s:\n%s"
                               % (device, corner, result.stdout[-2000:]))
        data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    expected = 1 + len(LENGTHS_UM) * len(VDS_V) * len(QUANTITIES)
    if data.shape[0] < 10 or data.shape[1] != expected:
        raise RuntimeError("ngspice data for %s %s has shape %s, expected %d columns"
                           % (device, corner, data.shape, expected))
    if not np.all(np.isfinite(data)):
        raise RuntimeError("ngspice data for %s %s holds non-finite values" % (device, corner))
    return data


# ----------------------------------------------------------------- table ---

def make_table(device, corner):
    data = run_sweep(device, corner)
    vgs = np.abs(data[:, 0])
    rows = []
    column = 1
    for l_um in LENGTHS_UM:
        for vds in VDS_V:
            block = {q: data[:, column + k] for k, q in enumerate(QUANTITIES)}
            column += len(QUANTITIES)
            ids = np.abs(block["ids"])
            valid = ids > 1e-12
            gm_id = np.abs(block["gm"][valid]) / ids[valid]
            id_w = ids[valid] / WIDTH_UM
            gds_id = np.abs(block["gds"][valid]) / ids[valid]
            ft = np.abs(block["gm"][valid]) / (2 * np.pi * np.abs(block["cgg"][valid]))
            vdsat = np.abs(block["vdss"][valid])
            vth = np.abs(block["vth"][valid])
            for k, v in enumerate(vgs[valid]):
                rows.append((l_um, vds, v, gm_id[k], id_w[k], gds_id[k], ft[k], vdsat[k], vth[k]))
    if not rows:
        raise RuntimeError("no rows for %s %s" % (device, corner))
    return np.array(rows)


def write_table(table, path):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write("%g,%g,%.4f,%.5g,%.5g,%.5g,%.5g,%.5g,%.5g\n" % tuple(row))


# ---------------------------------------------------------------- lookup ---

_cache = {}


def load_table(device, corner, tables_dir=None):
    corner = ALIASES.get(corner, corner)
    folder = tables_dir or DEFAULT_DIR
    path = os.path.join(folder, "gmid_%s_%s.csv" % (device, corner))
    if path not in _cache:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        if table.shape[1] != len(COLUMNS) or table.shape[0] == 0:
            raise ValueError("%s is not a gm/ID table" % path)
        _cache[path] = table
    return _cache[path]


def _lookup_one(table, l_um, vds, gm_id):
    rows = table[(np.isclose(table[:, 0], l_um)) & (np.isclose(table[:, 1], vds))]
    if rows.shape[0] == 0:
        raise ValueError("no rows at L = %g um, Vds = %g V" % (l_um, vds))

    # strong-inversion branch only: from the gm/ID peak upwards in Vgs
    peak = int(np.argmax(rows[:, 3]))
    branch = rows[peak:]
    if not branch[-1, 3] <= gm_id <= branch[0, 3]:
        raise ValueError("gm/ID %g outside %.2f to %.2f at L = %g um"
                         % (gm_id, branch[-1, 3], branch[0, 3], l_um))
    order = np.argsort(branch[:, 3])
    x = branch[order, 3]
    return {name: float(np.interp(gm_id, x, branch[order, k]))
            for k, name in enumerate(COLUMNS) if k >= 2}


def lookup(device, corner, l_um, gm_id, vds=0.6, tables_dir=None):
    """Return vgs, gm_id, id_w (A/um), gds_id (1/V), ft_hz, vdsat and vth.

    L between table lengths is interpolated on log L. Vds is 0.3 or 0.6 V.
    """
    table = load_table(device, corner, tables_dir)
    if l_um < LENGTHS_UM[0] - 1e-9 or l_um > LENGTHS_UM[-1] + 1e-9:
        raise ValueError("L = %g um outside the table" % l_um)
    for length in LENGTHS_UM:
        if abs(length - l_um) < 1e-9:
            return _lookup_one(table, length, vds, gm_id)
    upper = next(k for k, length in enumerate(LENGTHS_UM) if length > l_um)
    low_l, high_l = LENGTHS_UM[upper - 1], LENGTHS_UM[upper]
    low = _lookup_one(table, low_l, vds, gm_id)
    high = _lookup_one(table, high_l, vds, gm_id)
    weight = np.log(l_um / low_l) / np.log(high_l / low_l)
    return {key: low[key] + weight * (high[key] - low[key]) for key in low}


# ------------------------------------------------------------------ main ---

def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    try:
        for corner in args.corners:
            for device in DEVICES:
                table = make_table(device, corner)
                path = os.path.join(args.out, "gmid_%s_%s.csv" % (device, corner))
                write_table(table, path)
                print("%s: %d rows" % (path, table.shape[0]))
    except (RuntimeError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print("gmid.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

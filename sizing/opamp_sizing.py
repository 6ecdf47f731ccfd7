#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# opamp_sizing.py : device sizes of the integrator opamp
# ----------------------------------------------------------------------------
"""Print the opamp's sizes and the gm, gds and currents expected of them.

    python3 sizing/opamp_sizing.py [--tables build/tables]
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

# ---------------------------------------------------------------- targets ---

CORNERS = ("tt", "ss_cold", "ff_hot")
UNIT = 25e-6                 # every NMOS current source is a multiple of this
TAIL_UNITS = 18
SINK_UNITS = 16
AUX_UNITS = 4
PAIR_SIGMA = 0.55e-3         # input pair share of the 0.7 mV budget
FOOTER_DROP = 10e-3          # at ss_cold
FOOTER_RON_UM = 720.0        # ohm um, sg13_lv_nmos L 0.13u at ss, 1.08 V
CC = 1.3e-12
RZ = 810.0
LOAD_CAP = 1.2e-12           # summing node and output near the crossover
C1 = 7.44e-12
LOAD_RES = 50e3              # R2 into the next virtual ground
SENSE_RES = 100e3

# kit mismatch per instance: Vt in V um, beta in um, W and L errors in um
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}
ABETA = {"nmos": 0.005, "pmos": 0.0033}
SIGMA_DW = 0.004
SIGMA_DL = 0.002

# junction geometry of the kit's own default formula
Z1 = 0.34
Z2 = 0.38


# ---------------------------------------------------------------- helpers ---

def density(kind, l_um, gm_id, vds, corner="tt"):
    return gmid.lookup(kind, corner, l_um, gm_id, vds=vds)["id_w"] * 1e6


def operating_point(kind, corner, l_um, current, width, vds):
    """gm/ID, gds/ID and the rest at a fixed current density, by bisection."""
    target = current / width * 1e6
    low, high = 3.0, 26.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        try:
            value = density(kind, l_um, middle, vds, corner)
        except ValueError:
            high = middle
            continue
        if value > target:
            low = middle
        else:
            high = middle
    gm_id = 0.5 * (low + high)
    result = gmid.lookup(kind, corner, l_um, gm_id, vds=vds)
    result["gm_id"] = gm_id
    result["gm"] = gm_id * current
    result["gds"] = result["gds_id"] * current
    return result


def junctions(width, fingers):
    """as, ad (um2) and ps, pd (um) as the kit computes them when left out."""
    wf = width / fingers
    if fingers % 2:
        area = wf * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (wf * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    extra = max(0, (fingers - 2) / 2)
    return (wf * (2 * Z1 + extra * Z2), wf * Z2 / 2 * fingers,
            2 * (wf * (2 + extra) + 2 * Z1 + extra * Z2), (wf + Z2) * fingers)


# ------------------------------------------------------------------ sizing ---

def size():
    """Devices as name: kind, L, W per instance, instances, fingers, current,
    Vds of the table, and the width per instance that the table asks for."""
    devices = {}

    def add(name, kind, l_um, drawn, count, fingers, current, vds, wanted):
        devices[name] = (kind, l_um, drawn, count, fingers, current, vds, wanted)

    # current-source unit and its footer
    add("XUNIT", "nmos", 2.0, 9.0, 1, 1, UNIT, 0.6,
        UNIT / density("nmos", 2.0, 10.0, 0.6) * 1e6)
    add("FOOTER", "nmos", 0.13, 2.0, 1, 1, UNIT, 0.6, FOOTER_RON_UM * UNIT / FOOTER_DROP)

    # input pair: area from the offset share, four instances a side
    tail = TAIL_UNITS * UNIT
    pair_area = 2 * (AVT["nmos"] / PAIR_SIGMA) ** 2
    add("XIN", "nmos", 0.5, 50.0, 4, 5, tail / 2, 0.3, pair_area / 0.5 / 4)

    # fixed loads: six fingers of the load diode, which carries one unit
    finger = UNIT / density("pmos", 1.0, 8.0, 0.6) * 1e6
    fixed = 6 * UNIT
    add("XPV", "pmos", 1.0, 10.0, 1, 1, UNIT, 0.6, finger)
    add("XLF", "pmos", 1.0, 30.0, 2, 3, fixed, 0.6, 3 * finger)

    # output stage at a low gm/ID, which keeps the PD leakage down
    sink = SINK_UNITS * UNIT
    out_w = 56.0
    add("XOUT", "pmos", 0.25, out_w, 1, 8, sink, 0.6, sink / density("pmos", 0.25, 8.6, 0.6) * 1e6)

    # cross-coupled pair at the output devices' density
    cross = 20e-6
    add("XLX", "pmos", 0.25, 2.75, 1, 1, cross, 0.6, out_w * cross / sink)

    # CMFB: error pair, diode and the controlled loads that take the rest
    aux = AUX_UNITS * UNIT / 2
    diode_w = 10.0
    add("XAS", "nmos", 0.5, 24.0, 1, 4, aux, 0.3, aux / density("nmos", 0.5, 17.0, 0.3) * 1e6)
    add("XDS", "pmos", 0.5, diode_w, 1, 4, aux, 0.6, aux / density("pmos", 0.5, 8.0, 0.6) * 1e6)
    controlled = tail / 2 - fixed - cross
    add("XLC", "pmos", 0.5, 11.0, 1, 5, controlled, 0.6, diode_w * controlled / aux)
    return devices


def estimates(devices, corner):
    points = {name: operating_point(kind, corner, l_um, current, width * count, vds)
              for name, (kind, l_um, width, count, fingers, current, vds, _) in devices.items()
              if name != "FOOTER"}
    pair, fixed, controlled = points["XIN"], points["XLF"], points["XLC"]
    cross, output, unit = points["XLX"], points["XOUT"], points["XUNIT"]

    stage1_g = pair["gds"] + fixed["gds"] + controlled["gds"] + cross["gds"]
    gain1 = pair["gm"] / (stage1_g - cross["gm"])
    stage2_g = output["gds"] + SINK_UNITS * unit["gds"] + 1 / LOAD_RES + 1 / SENSE_RES
    gain2 = output["gm"] / stage2_g
    pair_cap = pair["gm"] / (2 * math.pi * pair["ft_hz"])
    feedback = C1 / (C1 + pair_cap + 0.2e-12)
    gate_cap = output["gm"] / (2 * math.pi * output["ft_hz"]) + 0.15e-12
    pole2 = output["gm"] / (2 * math.pi * (LOAD_CAP + gate_cap + LOAD_CAP * gate_cap / CC))

    def device_sigma(name, op):
        kind, l_um, width, count, fingers, current, vds, _ = devices[name]
        area = width * l_um * count
        vt = AVT[kind] / math.sqrt(area)
        beta = ABETA[kind] / math.sqrt(area)
        geometry = math.hypot(SIGMA_DW / width, SIGMA_DL / l_um) / math.sqrt(count)
        current_error = math.hypot(op["gm"] * vt, current * math.hypot(beta, geometry))
        return current_error / pair["gm"]

    offset = math.sqrt(2 * sum(device_sigma(name, points[name]) ** 2
                               for name in ("XIN", "XLF", "XLC", "XLX")))
    return dict(points=points, gain1=gain1, gain2=gain2,
                a0_db=20 * math.log10(gain1 * gain2),
                gbw_mhz=feedback * pair["gm"] / (2 * math.pi * CC) / 1e6,
                pole2_mhz=pole2 / 1e6, zero_mhz=1 / (2 * math.pi * RZ * CC) / 1e6,
                offset_mv=offset * 1e3, cancel=cross["gm"] / stage1_g)


# ------------------------------------------------------------------- print ---

def main():
    parser = argparse.ArgumentParser(description="opamp device sizes from the gm/ID tables")
    parser.add_argument("--tables", default=None)
    args = parser.parse_args()
    if args.tables:
        gmid.DEFAULT_DIR = args.tables

    try:
        devices = size()
        print("%-7s %-4s %6s %8s %8s %5s %4s %8s  %s" % ("device", "type", "L", "W", "table W", "inst", "ng",
                                                        "I (uA)", "as ad ps pd of one instance"))
        for name, (kind, l_um, width, count, fingers, current, vds, wanted) in devices.items():
            geometry = "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" % junctions(width, fingers)
            print("%-7s %-4s %6.2f %8.2f %8.2f %5d %4d %8.1f  %s"
                  % (name, kind, l_um, width, wanted, count, fingers, current * 1e6, geometry))
        tail = TAIL_UNITS * UNIT
        supply = tail + 2 * SINK_UNITS * UNIT + AUX_UNITS * UNIT + 4 * UNIT
        print("\nsupply %.2f mA (tail %.0f uA, sinks 2 x %.0f uA, CMFB %.0f uA, bias 4 units)"
              % (supply * 1e3, tail * 1e6, SINK_UNITS * UNIT * 1e6, AUX_UNITS * UNIT * 1e6))

        print("\n%-7s %-8s %7s %9s %9s %7s %7s %7s" % ("device", "corner", "gm/ID", "gm (mS)", "gds (uS)",
                                                      "Vgs", "Vdsat", "fT GHz"))
        results = {corner: estimates(devices, corner) for corner in CORNERS}
        for corner in CORNERS:
            for name, op in results[corner]["points"].items():
                print("%-7s %-8s %7.2f %9.3f %9.2f %7.3f %7.3f %7.2f"
                      % (name, corner, op["gm_id"], op["gm"] * 1e3, op["gds"] * 1e6,
                         op["vgs"], op["vdsat"], op["ft_hz"] / 1e9))

        print("\n%-8s %7s %7s %7s %7s %9s %8s %8s %9s" % ("corner", "cancel", "stage1", "stage2", "A0 dB",
                                                         "GBW MHz", "p2 MHz", "z MHz", "sigma mV"))
        for corner in CORNERS:
            figures = results[corner]
            print("%-8s %7.2f %7.1f %7.1f %7.1f %9.0f %8.0f %8.0f %9.3f"
                  % (corner, figures["cancel"], figures["gain1"], figures["gain2"], figures["a0_db"],
                     figures["gbw_mhz"], figures["pole2_mhz"], figures["zero_mhz"], figures["offset_mv"]))
    except (OSError, ValueError) as error:
        print("opamp_sizing.py: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

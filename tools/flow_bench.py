# ----------------------------------------------------------------------------
# flow_bench.py : figures of the logic's OpenROAD flow
# ----------------------------------------------------------------------------
"""Command bench 'flow': modulator_logic through the stock ORFS flow.

    python3 -m tools.flow_bench             run flow/run.sh, then read its reports
    python3 -m tools.flow_bench --no-run    read the reports of an earlier run

From the project's root. It works in $SIGNOFF_DIR when that is set (signoff
sets it) and otherwise in build/flow. It prints exactly

    route_violations = N
    setup_slack_slow_ns = X
    hold_slack_slow_ns = X
    setup_slack_fast_ns = X
    hold_slack_fast_ns = X

writes them, with the cell count and core area, into flow_report.txt there,
and exits non-zero if the flow fails, a report or a section of one is missing
or a line does not parse. A missing figure is never read as a zero.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DEFAULT_DIR = ROOT / "build" / "flow"
DESIGN = pathlib.Path("ihp-sg13g2") / "modulator_logic" / "base"
CORNERS = ("slow", "fast")
REPORT = "flow_report.txt"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- folders

def work_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) if folder else DEFAULT_DIR


def route_log(folder):
    return pathlib.Path(folder) / "logs" / DESIGN / "5_2_route.log"


def final_metrics(folder):
    return pathlib.Path(folder) / "logs" / DESIGN / "6_report.json"


def sta_report(folder, corner):
    return pathlib.Path(folder) / f"sta_{corner}.rpt"


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- parsers

def parse_route_log(text, name="5_2_route.log"):
    """Violations after the last iteration of the detailed router.

    Every line that names 'Number of violations' must parse, and the last
    one is the figure.
    """
    count = None
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.search(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise FlowError(f"{name}: line does not parse: {line.strip()!r}")
        count = int(match.group(1))
    if count is None:
        raise FlowError(f"{name}: no 'Number of violations' line (detailed routing did not report)")
    return count


def _value(line, key, name):
    match = re.fullmatch(rf"\s*{key}\s*=\s*({NUMBER})\s*", line)
    if not match:
        raise FlowError(f"{name}: line does not parse: {line.strip()!r}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise FlowError(f"{name}: {key} is not finite")
    return value


def parse_sta_report(text, corner, name=None):
    """(setup, hold) worst slack in ns from the '## figures' section of one
    corner's report of flow/sta.tcl, which must name that corner."""
    name = name or f"sta_{corner}.rpt"
    lines = text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "## figures")
    except StopIteration:
        raise FlowError(f"{name}: no '## figures' section") from None
    found = {}
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if not line.strip():
            continue
        key = line.split("=", 1)[0].strip()
        if key in found:
            raise FlowError(f"{name}: {key} given twice")
        if key == "corner":
            match = re.fullmatch(r"\s*corner\s*=\s*(\w+)\s*", line)
            if not match:
                raise FlowError(f"{name}: line does not parse: {line.strip()!r}")
            found[key] = match.group(1)
        elif key in ("worst_setup_slack_ns", "worst_hold_slack_ns"):
            found[key] = _value(line, key, name)
        else:
            raise FlowError(f"{name}: unexpected line in figures: {line.strip()!r}")
    for key in ("corner", "worst_setup_slack_ns", "worst_hold_slack_ns"):
        if key not in found:
            raise FlowError(f"{name}: figures lack {key}")
    if found["corner"] != corner:
        raise FlowError(f"{name}: report is of corner {found['corner']}, {corner} expected")
    return found["worst_setup_slack_ns"], found["worst_hold_slack_ns"]


def parse_metrics(text, name="6_report.json"):
    """Standard cells (fill aside) and core area in um2 from ORFS's metrics."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: does not parse: {error}") from None
    keys = {"cells": "finish__design__instance__count__stdcell",
            "core_area_um2": "finish__design__core__area"}
    found = {}
    for figure, key in keys.items():
        if not isinstance(data.get(key), (int, float)):
            raise FlowError(f"{name}: {key} missing")
        found[figure] = data[key]
    return found


# ---------------------------------------------------------------- figures

def figures(folder):
    """The five figures, in print order, from a finished run in folder."""
    result = {"route_violations": parse_route_log(_read(route_log(folder)))}
    for corner in CORNERS:
        setup, hold = parse_sta_report(_read(sta_report(folder, corner)), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def lines(result):
    out = []
    for key, value in result.items():
        out.append(f"{key} = {value:d}" if isinstance(value, int) else f"{key} = {value:.4f}")
    return out


def write_report(folder, result, extra):
    text = ["# modulator_logic: stock ORFS flow on sg13g2_stdcell, 320 MHz, 5% derate",
            "# slack from OpenSTA on 6_final.odb and 6_final.spef, one Liberty at a time",
            *lines(result),
            f"cells = {extra['cells']:d}",
            f"core_area_um2 = {extra['core_area_um2']:.1f}"]
    (pathlib.Path(folder) / REPORT).write_text("\n".join(text) + "\n")


def run_flow(folder):
    if not RUN_SCRIPT.is_file():
        raise FlowError(f"{RUN_SCRIPT}: missing")
    # Everything the flow says goes to stderr (descriptor 2): stdout holds
    # the figures only
    status = subprocess.run(["bash", str(RUN_SCRIPT), str(folder)], cwd=ROOT,
                            stdout=2, stderr=2).returncode
    if status != 0:
        raise FlowError(f"flow/run.sh failed with status {status}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of an earlier run, do not run the flow")
    args = parser.parse_args(argv)
    folder = work_dir()
    try:
        if not args.no_run:
            folder.mkdir(parents=True, exist_ok=True)
            run_flow(folder)
        result = figures(folder)
        extra = parse_metrics(_read(final_metrics(folder)))
        write_report(folder, result, extra)
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

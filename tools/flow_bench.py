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

writes them, with the cell count and core area, into flow_report.txt there.
It exits non-zero, with no figures, if the flow fails, a report or a section
of one is missing, a line does not parse, or a corner's STA shows an
unannotated driver, a check_setup finding or a max slew, capacitance or
fanout violator. A missing figure or count is never read as a zero.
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

# Sections of flow/sta.tcl's report, and the count lines each must hold
SECTIONS = ("check_setup", "parasitics", "setup paths", "hold paths", "electrical", "figures")
SETUP_COUNTS = {
    "missing_input_delays":          "input ports without an input delay",
    "missing_output_delays":         "output ports without an output delay",
    "multiple_clock_pins":           "register pins with multiple clocks",
    "unclocked_pins":                "unclocked register pins",
    "unconstrained_endpoints":       "unconstrained endpoints",
    "combinational_loops":           "combinational loops",
    "unsourced_generated_clocks":    "generated clocks without a source",
}
PARASITIC_COUNTS = {
    "unannotated_drivers":           "unannotated drivers",
    "partially_unannotated_drivers": "partially unannotated drivers",
}
ELECTRICAL_COUNTS = {
    "slew_violators":                "max slew violators",
    "capacitance_violators":         "max capacitance violators",
    "fanout_violators":              "max fanout violators",
}

# Path slack lines of report_checks -digits 3
PATH_DIGITS = 3
SLACK_LINE = re.compile(rf"\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*")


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


def _unparsed(line, name):
    return FlowError(f"{name}: line does not parse: {line.strip()!r}")


def _sections(text, name):
    """Lines of each section of a report of flow/sta.tcl, by title."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            if title not in SECTIONS:
                raise FlowError(f"{name}: unexpected section {line.strip()!r}")
            if title in sections:
                raise FlowError(f"{name}: section '## {title}' given twice")
            sections[title] = []
            current = title
        elif current is not None:
            sections[current].append(line)
        elif line.strip() and not line.startswith("#"):
            raise _unparsed(line, name)
    for title in SECTIONS:
        if title not in sections:
            raise FlowError(f"{name}: no '## {title}' section")
    return sections


def _counts(lines, keys, section, name):
    """The 'key = N' lines of one section, all required, and its other lines."""
    found = {}
    rest = []
    for line in lines:
        key = line.split("=", 1)[0].strip() if "=" in line else None
        if key not in keys:
            rest.append(line)
            continue
        match = re.fullmatch(rf"\s*{key}\s*=\s*(\d+)\s*", line)
        if not match:
            raise _unparsed(line, name)
        if key in found:
            raise FlowError(f"{name}: {key} given twice")
        found[key] = int(match.group(1))
    for key in keys:
        if key not in found:
            raise FlowError(f"{name}: '## {section}' lacks {key}")
    return found, rest


def _check_setup(lines, name):
    """Counts of check_setup's findings, and its warning lines."""
    counts, rest = _counts(lines, SETUP_COUNTS, "check_setup", name)
    findings = []
    for line in rest:
        if not line.strip():
            continue
        if re.match(r"(?:Warning|Error): ", line):
            findings.append(line.strip())
        elif line.startswith("  ") and findings:
            continue    # the pins and ports of a finding
        else:
            raise _unparsed(line, name)
    return counts, findings


def _parasitics(lines, name):
    """Unannotated drivers, which must agree with report_parasitic_annotation's
    own 'Found N ...' lines and with the drivers it lists."""
    counts, rest = _counts(lines, PARASITIC_COUNTS, "parasitics", name)
    stated = {}
    listed = {}
    current = None
    for line in rest:
        if not line.strip():
            continue
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            current = match.group(2).replace(" ", "_") + "_drivers"
            if current in stated:
                raise FlowError(f"{name}: {line.strip()!r} given twice")
            stated[current] = int(match.group(1))
            listed[current] = 0
        elif current and re.match(r" \S", line):
            listed[current] += 1
        elif current == "partially_unannotated_drivers" and re.match(r"  \S", line):
            continue    # a load without parasitics, under its driver
        else:
            raise _unparsed(line, name)
    for key, label in PARASITIC_COUNTS.items():
        if key not in stated:
            raise FlowError(f"{name}: parasitics lack the 'Found N {label}.' line")
        if not counts[key] == stated[key] == listed[key]:
            raise FlowError(f"{name}: {key} = {counts[key]}, but report_parasitic_annotation "
                            f"found {stated[key]} and listed {listed[key]}")
    return counts


def _worst_path_slack(lines, section, name):
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise _unparsed(line, name)
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"{name}: no path slack in '## {section}'")
    return min(slacks)


def _electrical(lines, name):
    """Max slew, capacitance and fanout violators, which must agree with the
    rows that report_check_types -violators lists."""
    counts, rest = _counts(lines, ELECTRICAL_COUNTS, "electrical", name)
    listed = dict.fromkeys(ELECTRICAL_COUNTS, 0)
    current = None
    for line in rest:
        text = line.strip()
        if not text:
            continue
        table = re.fullmatch(r"max (slew|capacitance|fanout)", text)
        if table:
            current = f"{table.group(1)}_violators"
        elif current and (re.fullmatch(r"Pin\s+Limit\s+(?:Slew|Cap|Fanout)\s+Slack", text)
                          or re.fullmatch(r"-+", text)):
            continue
        # Rows may lack the slack: report_check_types leaves it blank for a
        # fanout of one over the limit.
        elif current and re.fullmatch(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+(?:{NUMBER}\s+)?\(MET\)", text):
            continue
        elif current and re.fullmatch(rf"\S+\s+{NUMBER}\s+{NUMBER}\s+(?:{NUMBER}\s+)?\(VIOLATED\)", text):
            listed[current] += 1
        elif re.fullmatch(rf"tns (?:max|min) {NUMBER}", text):
            continue
        else:
            raise _unparsed(line, name)
    for key in ELECTRICAL_COUNTS:
        if counts[key] != listed[key]:
            raise FlowError(f"{name}: {key} = {counts[key]}, but report_check_types "
                            f"lists {listed[key]}")
    return counts


def _figures(lines, name):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        key = line.split("=", 1)[0].strip()
        if key in found:
            raise FlowError(f"{name}: {key} given twice")
        if key == "corner":
            match = re.fullmatch(r"\s*corner\s*=\s*(\w+)\s*", line)
            if not match:
                raise _unparsed(line, name)
            found[key] = match.group(1)
        elif key in ("worst_setup_slack_ns", "worst_hold_slack_ns"):
            found[key] = _value(line, key, name)
        else:
            raise FlowError(f"{name}: unexpected line in figures: {line.strip()!r}")
    for key in ("corner", "worst_setup_slack_ns", "worst_hold_slack_ns"):
        if key not in found:
            raise FlowError(f"{name}: figures lack {key}")
    return found


def read_sta_report(text, corner, name=None):
    """Figures, check counts and check_setup warnings of one corner's report
    of flow/sta.tcl, which must name that corner. Every section is required
    and every line of it must parse, whatever the checks show."""
    name = name or f"sta_{corner}.rpt"
    sections = _sections(text, name)
    figures_found = _figures(sections["figures"], name)
    if figures_found["corner"] != corner:
        raise FlowError(f"{name}: report is of corner {figures_found['corner']}, {corner} expected")

    counts, findings = _check_setup(sections["check_setup"], name)
    counts.update(_parasitics(sections["parasitics"], name))
    counts.update(_electrical(sections["electrical"], name))

    # The figures must be the worst of the paths listed, to the paths' digits
    tolerance = 0.5 * 10 ** -PATH_DIGITS + 1e-9
    for section, key in (("setup paths", "worst_setup_slack_ns"), ("hold paths", "worst_hold_slack_ns")):
        worst = _worst_path_slack(sections[section], section, name)
        if abs(worst - figures_found[key]) > tolerance:
            raise FlowError(f"{name}: {key} = {figures_found[key]}, but the worst slack "
                            f"in '## {section}' is {worst}")

    return {"setup": figures_found["worst_setup_slack_ns"],
            "hold": figures_found["worst_hold_slack_ns"],
            "counts": counts,
            "findings": findings}


def check_failures(report):
    """What a read report shows against the checks, empty when it is clean."""
    labels = {**SETUP_COUNTS, **PARASITIC_COUNTS, **ELECTRICAL_COUNTS}
    failures = [f"{count} {labels[key]}" for key, count in report["counts"].items() if count]
    if not any(report["counts"][key] for key in SETUP_COUNTS):
        # a check_setup warning that no count covers still fails
        failures += [f"check_setup: {finding}" for finding in report["findings"]]
    return failures


def parse_sta_report(text, corner, name=None):
    """(setup, hold) worst slack in ns of one corner's report of flow/sta.tcl,
    given only when the report passes every check."""
    name = name or f"sta_{corner}.rpt"
    report = read_sta_report(text, corner, name)
    failures = check_failures(report)
    if failures:
        raise FlowError(f"{name}: checks failed: {', '.join(failures)}")
    return report["setup"], report["hold"]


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

    # A failed run must not leave the figures of an earlier one behind
    (folder / REPORT).unlink(missing_ok=True)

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

# ----------------------------------------------------------------------------
# bench_times.py : run time of every bench of a sign-off run
# ----------------------------------------------------------------------------
"""Prints the wall time of each bench run under a sign-off output folder,
the CPU time where the run reports it, and the CPU time of each bench.

A deck run is one single-thread ngspice process, so its wall time is its CPU
time only while no more runs than cores share the machine. A deck prints
ngspice's total analysis time through `rusage time`, which this ngspice
build takes from the wall clock (it equalled the wall time of runs that
shared the machine), so it is shown apart and never counted as CPU. A
command bench prints the CPU time of its children (cpu_s). A run that
stopped early prints neither, and its figure is shown as a dash and left
out of the totals, which say how many runs they hold.

A run that signoff stopped at its time limit leaves no mark in its folder
and its log just ends early, so such runs are taken from the time-out errors
of report.json and shown as stopped, with no wall time.
"""

import json
import pathlib
import re
import sys
from typing import NamedTuple, Optional

CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)
ANALYSIS_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$",
                           re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w* = [-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?\s*$",
                         re.MULTILINE)
TIME_OUT = re.compile(r"had not finished after ([0-9.]+) minutes")
NO_VALUE = re.compile(r"([0-9]+) of ([0-9]+) runs gave no value")
SEE_LOG = re.compile(r"see (\S+?\.log)")
SPEC_LOG = re.compile(r"(?:^|/)spec/([^/]+)/([^/]+)/[^/]+$")


class Run(NamedTuple):
    bench: str
    run: str
    wall: Optional[float]
    cpu: Optional[float]
    status: str = ""
    analysis: Optional[float] = None


# ---------------------------------------------------------------- report

def _item_texts(report):
    try:
        data = json.loads(pathlib.Path(report).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{report} is not JSON: {error}") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{report} holds no checks")
    texts = []
    for name, check in checks.items():
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list):
            raise ValueError(f"{report}: check {name} has no item list")
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("text", ""), str):
                raise ValueError(f"{report}: check {name} has a garbled item")
            texts.append(item.get("text", ""))
    return texts


def stopped_runs(report):
    """Runs stopped at their time limit, and the no-value count of each bench.

    Returns {(bench, run): minutes} and {bench: runs without a value}.
    """
    stopped = {}
    no_value = {}
    for text in _item_texts(report):
        logs = list(SEE_LOG.finditer(text))
        for limit in TIME_OUT.finditer(text):
            after = [log for log in logs if log.start() > limit.end()]
            if not after:
                raise ValueError(f"a time-out in the report names no log: {text}")
            run = SPEC_LOG.search(after[0].group(1))
            if run:
                stopped[run.groups()] = float(limit.group(1))
        count = NO_VALUE.search(text)
        runs = [SPEC_LOG.search(log.group(1)) for log in logs]
        runs = [run for run in runs if run]
        if count and runs:
            bench = runs[0].group(1)
            no_value[bench] = max(no_value.get(bench, 0), int(count.group(1)))
    return stopped, no_value


# ------------------------------------------------------------------ runs

def bench_times(report):
    spec = pathlib.Path(report).parent / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder beside {report}")
    stopped, no_value = stopped_runs(report)
    named = {}
    for bench, _ in stopped:
        named[bench] = named.get(bench, 0) + 1

    rows = []
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        bench, run = log.parent.parent.name, log.parent.name
        text = log.read_text(errors="replace")
        cpu = analysis = None
        if log.name == "command.log":
            found = CPU_LINE.findall(text)
            if len(found) > 1:
                raise ValueError(f"{log} holds {len(found)} cpu_s lines, one expected")
            cpu = float(found[0]) if found else None
        else:
            # the count is cumulative over the analyses of one deck
            found = ANALYSIS_LINE.findall(text)
            analysis = float(found[-1]) if found else None

        # signoff names one stopped run a row, so the others of a bench with
        # more runs without a value are told by their logs holding no figure
        if (bench, run) in stopped:
            rows.append(Run(bench, run, None, cpu,
                            f"stopped at its {stopped[(bench, run)]:g} minute limit", analysis))
            continue
        figures = any(FIGURE_LINE.search(other.read_text(errors="replace"))
                      for other in log.parent.glob("*.log"))
        if no_value.get(bench, 0) > named.get(bench, 0) and not figures:
            rows.append(Run(bench, run, None, cpu, "no value, stopped or failed", analysis))
            continue

        first = min(p.stat().st_mtime for p in log.parent.iterdir()
                    if p.name.endswith((".sp", ".spice", ".cmd")))
        rows.append(Run(bench, run, log.stat().st_mtime - first, cpu, "", analysis))

    if not rows:
        raise FileNotFoundError(f"no bench runs under {spec}")
    missing = sorted(set(stopped) - {(row.bench, row.run) for row in rows})
    if missing:
        raise FileNotFoundError(f"stopped runs without a run folder: {missing}")
    return rows


def bench_totals(rows):
    """{bench: (CPU seconds, runs with a CPU time, runs)} and the sums over benches."""
    totals = {}
    for row in rows:
        cpu, counted, runs = totals.get(row.bench, (0.0, 0, 0))
        if row.cpu is not None:
            cpu, counted = cpu + row.cpu, counted + 1
        totals[row.bench] = (cpu, counted, runs + 1)
    whole = (sum(v[0] for v in totals.values()), sum(v[1] for v in totals.values()),
             sum(v[2] for v in totals.values()))
    return totals, whole


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    try:
        rows = bench_times(argv[1])
    except (OSError, ValueError) as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1

    print("bench run times (s):")
    print(f"  {'bench':<12} {'run':<24} {'wall':>8} {'cpu':>8} {'analysis':>9}")
    for row in rows:
        wall = f"{row.wall:8.1f}" if row.wall is not None else "       -"
        cpu = f"{row.cpu:8.1f}" if row.cpu is not None else "       -"
        analysis = f"{row.analysis:9.1f}" if row.analysis is not None else "        -"
        print(f"  {row.bench:<12} {row.run:<24} {wall} {cpu} {analysis}  {row.status}".rstrip())

    totals, whole = bench_totals(rows)
    print("bench CPU (min) of the command benches, over the runs that report it:")
    for bench, (cpu, counted, runs) in totals.items():
        print(f"  {bench:<12} {cpu / 60:8.1f}  {counted} of {runs} runs")
    print(f"  {'total':<12} {whole[0] / 60:8.1f}  {whole[1]} of {whole[2]} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

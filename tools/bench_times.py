# ----------------------------------------------------------------------------
# bench_times.py : run time of every bench of a sign-off run
# ----------------------------------------------------------------------------
"""Prints the wall time of each bench run under a sign-off output folder,
and the CPU time where the run reports it.

A deck run is one single-thread ngspice process, so its wall time is its CPU
time only while no more runs than cores share the machine. The dc command
prints the CPU time of its three ngspice runs (cpu_s), which is read from
its log. A command that stopped early prints none, and its CPU time is shown
as a dash.
"""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.MULTILINE)


def bench_times(report):
    spec = pathlib.Path(report).parent / "spec"
    if not spec.is_dir():
        raise FileNotFoundError(f"no spec folder beside {report}")
    rows = []
    for log in sorted(spec.glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        first = min(p.stat().st_mtime for p in log.parent.iterdir()
                    if p.name.endswith((".sp", ".spice", ".cmd")))
        cpu = None
        if log.name == "command.log":
            found = CPU_LINE.findall(log.read_text(errors="replace"))
            if len(found) > 1:
                raise ValueError(f"{log} holds {len(found)} cpu_s lines, one expected")
            cpu = float(found[0]) if found else None
        rows.append((log.parent.parent.name, log.parent.name,
                     log.stat().st_mtime - first, cpu))
    if not rows:
        raise FileNotFoundError(f"no bench runs under {spec}")
    return rows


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
    print(f"  {'bench':<12} {'run':<24} {'wall':>8} {'cpu':>8}")
    for bench, run, wall, cpu in rows:
        cpu_text = f"{cpu:8.1f}" if cpu is not None else "       -"
        print(f"  {bench:<12} {run:<24} {wall:8.1f} {cpu_text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

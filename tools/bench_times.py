# ----------------------------------------------------------------------------
# bench_times.py : run time of every bench of a sign-off run
# ----------------------------------------------------------------------------
"""Prints the time of each bench run under a sign-off output folder.

Each run is one single-thread ngspice process (the dc command runs three at
once), so its wall time from deck to last log line is close to its CPU time.
"""

import pathlib
import sys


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
        rows.append((log.parent.parent.name, log.parent.name, log.stat().st_mtime - first))
    if not rows:
        raise FileNotFoundError(f"no bench runs under {spec}")
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    try:
        rows = bench_times(argv[1])
    except OSError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    print("bench run times (s):")
    for bench, run, seconds in rows:
        print(f"  {bench:<12} {run:<24} {seconds:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

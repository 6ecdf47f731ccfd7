#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_search.py : loop point search on the real-number model
# ----------------------------------------------------------------------------
"""Pattern search of the loop coefficients on the real-number model.

    python3 sizing/loop_search.py --out doc/records/loop_search.csv [--rounds 3]

The ideal model of loop_model.py has no opamp bandwidth and no DAC edge
delay, and it does not show the bursts that the real-number model gives at
ss_cold, where the bcs passives give the most loop gain and the logic and
DAC edges are slowest. This search therefore runs the real-number model at
the three sign-off corners, from the parameters that the model bench
recorded at each (doc/records/model_params.csv), with each integrator weight
scaled from the design point of loop_model.Loop to the candidate's:

    w_in1 ~ k1      w_d1 ~ k1 G     w_g ~ k1 g
    w_x1  ~ k2      w_d20 ~ k2 a0   w_d21 ~ k2 a1   w_ff ~ k2 f

G is each point's own gain correction. Every candidate runs the model
bench's five tones at -6.1, -6.0 and -5.9 dBFS at each corner, so that a
figure that holds only at -6.0 dBFS does not pass for margin. The score is
the worst corner's mean of its three lowest of fifteen records; ties go to
the higher median. Each round tries each move from the best point so far and
halves the moves when none helps. Every candidate is written to --out.
"""

import argparse
import csv
import json
import pathlib
import sys
from dataclasses import asdict, replace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
import loop_model as lm  # noqa: E402
from tools import model_run as mr  # noqa: E402

CORNERS = ("ss_cold", "ff_hot", "tt")
LEVELS = (-6.1, -6.0, -5.9)
KNOBS = ("k1", "k2", "g", "f", "a0", "a1")
# moves that integrator 2 and the resistor bank can take without a new C1:
# k1 through R2 with s1, k2 through C2, a0, a1 and f through their resistors
MOVES = (("k1", 0.92), ("k1", 1.08), ("a0", 0.95), ("a0", 1.05), ("a1", 0.8), ("a1", 1.25),
         ("f", 0.92), ("f", 1.08), ("k2", 0.94), ("k2", 1.06))
WEIGHTS = {"w_in1": ("k1",), "w_d1": ("k1", "dac1_gain"), "w_g": ("k1", "g"),
           "w_x1": ("k2",), "w_d20": ("k2", "a0"), "w_d21": ("k2", "a1"), "w_ff": ("k2", "f")}
GENERATED = "# written by sizing/loop_search.py"


def corrected(loop):
    return replace(loop, dac1_gain=lm.gain_correction(loop))


def scaled(params, recorded, candidate):
    """Model parameters of the candidate from those recorded at `recorded`."""
    params = dict(params)
    for name, factors in WEIGHTS.items():
        for factor in factors:
            params[name] *= getattr(candidate, factor) / getattr(recorded, factor)
    return mr.check_parameters(params)


def run_point(candidate, recorded, corner_params, folder, minutes):
    """SNDR of every tone and level at each corner: {corner: array of 15}."""
    folder = pathlib.Path(folder).resolve()
    vvp = mr.build(folder).resolve()
    commands, runs = {}, []
    for corner in CORNERS:
        params = scaled(corner_params[corner], recorded, candidate)
        for level in LEVELS:
            for bin_in in mr.SNDR_TONES:
                item = mr.sine_run(level, f"{corner}_{bin_in}_{level:+.1f}", bin_in)
                item.corner = corner
                runs.append(item)
                commands[item.name] = item.command(vvp, folder, params)
    mr.run_processes(commands, folder, minutes)
    figures = {corner: [] for corner in CORNERS}
    for item in runs:
        bits, _ = mr.read_record(folder, item)
        figures[item.corner].append(mr.sine_sndr(bits, item.bin_in))
    return {corner: np.array(values) for corner, values in figures.items()}


def score(figures):
    """(worst corner's mean of its three lowest, median of all)."""
    low = min(float(np.mean(np.sort(values)[:3])) for values in figures.values())
    return low, float(np.median(np.concatenate(list(figures.values()))))


def search(start, recorded, corner_params, folder, rounds, minutes, write):
    seen = {}

    def evaluate(point):
        key = tuple(round(point[name], 6) for name in KNOBS)
        if key not in seen:
            candidate = corrected(replace(recorded, **point))
            figures = run_point(candidate, recorded, corner_params,
                                pathlib.Path(folder) / f"point_{len(seen)}", minutes)
            seen[key] = score(figures)
            write(point, candidate.dac1_gain, figures, seen[key])
        return seen[key]

    best = dict(start)
    best_score = evaluate(best)
    moves = list(MOVES)
    for _ in range(rounds):
        improved = False
        for name, factor in moves:
            point = dict(best)
            point[name] *= factor
            found = evaluate(point)
            if found > best_score:
                best, best_score, improved = point, found, True
        if not improved:
            moves = [(name, 1 + (factor - 1) / 2) for name, factor in moves]
    return best, best_score


HEADER = [*KNOBS, "dac1_gain", *[f"{corner}_worst_db" for corner in CORNERS],
          *[f"{corner}_worst_at_-6dbfs_db" for corner in CORNERS], "score_db", "median_db"]


def row_of(point, gain, figures, found):
    """One candidate: its knobs, its gain correction, the worst of its 15
    records and of the five at -6.0 dBFS at each corner, its score."""
    at_six = LEVELS.index(-6.0) * len(mr.SNDR_TONES)
    row = [f"{point[name]:.6g}" for name in KNOBS] + [f"{gain:.5f}"]
    row += [f"{figures[c].min():.2f}" for c in CORNERS]
    row += [f"{figures[c][at_six:at_six + len(mr.SNDR_TONES)].min():.2f}" for c in CORNERS]
    return row + [f"{found[0]:.2f}", f"{found[1]:.2f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", required=True, help="CSV of every candidate")
    parser.add_argument("--rounds", type=int, default=3)
    parser.add_argument("--folder", default="build/loop_search")
    parser.add_argument("--minutes", type=int, default=20)
    args = parser.parse_args(argv)
    recorded = corrected(lm.Loop())
    corner_params = mr.recorded_params(corners=CORNERS)
    start = {name: getattr(recorded, name) for name in KNOBS}
    with open(args.out, "w", newline="") as handle:
        handle.write(f"{GENERATED} from the real-number model with "
                     f"doc/records/model_params.csv, recorded at the point "
                     f"{json.dumps({k: v for k, v in asdict(recorded).items() if k in KNOBS})}\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)

        def write(point, gain, figures, found):
            writer.writerow(row_of(point, gain, figures, found))
            handle.flush()
            print(", ".join(row_of(point, gain, figures, found)), flush=True)

        try:
            best, found = search(start, recorded, corner_params, args.folder, args.rounds,
                                 args.minutes, write)
        except (mr.ModelError, OSError, ValueError) as error:
            print(f"loop search failed: {error}", file=sys.stderr)
            return 1
    print(f"best = {json.dumps(best)}")
    print(f"score_db = {found[0]:.2f}, median_db = {found[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

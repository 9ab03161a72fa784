#!/usr/bin/env python3
import os
import sys

# Simulated clock periods of one run of each whole-filter bench (the decks' transient lengths)
PERIODS = {
    "tones": 160,
    "tones_schematic": 160,
    "psrr": 84,                 # 20 from the initial state, a record of 64 (python/psrr.py)
    "trim": 68,                 # python/trim.py: mid-scale 18, then the code 18 and two steps of 16 in one transient; the comparator's passes come on top
    "model": 36,                # python/model_bench.py's 12 kHz record; the model's own runs come on top
    "powerup": 64,
}


def run_minutes(folder):
    """Wall time of one run from its folder: first file written to last file written."""
    times = [os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder)]
    if not times:
        raise ValueError(f"empty run folder {folder}")
    return (max(times) - min(times)) / 60


def table(spec):
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))]
        runs = [run for run in runs if os.path.isdir(run)]
        if not runs:
            continue
        minutes = [run_minutes(run) for run in runs]
        periods = PERIODS.get(bench)
        per_period = f"{60 * max(minutes) / periods:.1f}" if periods else ""
        rows.append((bench, len(runs), periods or "-", max(minutes), sum(minutes), per_period))
    return rows


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: python3 python/bench_times.py build/signoff/tusladder/spec", file=sys.stderr)
        return 2
    rows = table(argv[1])
    print("| bench | runs | periods a run | longest run, min | all runs, core-min | s a period (longest run) |")
    print("|---|---|---|---|---|---|")
    for bench, runs, periods, longest, total, per_period in rows:
        print(f"| {bench} | {runs} | {periods} | {longest:.1f} | {total:.1f} | {per_period} |")
    print(f"| all | {sum(r[1] for r in rows)} | | | {sum(r[4] for r in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

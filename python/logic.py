#!/usr/bin/env python3
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model  # noqa: E402

# BENCHES
# (test, figure it prints); each compiles with the RTL and the model, its own module the top
BENCHES = [("tb/tus_cal_tb.sv", "bench_failures"), ("tb/tus_cal_reset.sv", "reset_unknowns")]
LIBRARY = ["rtl/tus_cal.sv", "model/tus_model.sv"]


class LogicError(Exception):
    pass


def top_module(path):
    if not os.path.isfile(path):
        raise LogicError(f"{path}: no such file")
    names = re.findall(r"(?m)^\s*module\s+(\w+)", open(path).read())
    if len(names) != 1:
        raise LogicError(f"{path}: {len(names)} modules, one expected")
    return names[0]


def run(folder, test, name, params=()):
    """The figure `name` that one bench prints, and its other lines."""
    path = os.path.join(ROOT, test)
    top = top_module(path)
    vvp = os.path.join(folder, f"{top}.vvp")
    sources = [path] + [os.path.join(ROOT, s) for s in LIBRARY]
    params = [f"-P{top}.{p}" for p in params]
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp, *params, *sources],
                           capture_output=True, text=True, cwd=folder)
    if build.returncode != 0 or not os.path.isfile(vvp):
        raise LogicError(f"iverilog failed on {test}:\n{build.stdout}{build.stderr}")
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    log = sim.stdout + sim.stderr
    open(os.path.join(folder, f"{top}.log"), "w").write(log)
    if sim.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", log):
        raise LogicError(f"{test} did not run to its end (see {top}.log)")
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", sim.stdout)
    if len(found) != 1:
        raise LogicError(f"{test} printed {len(found)} values of {name}, one expected")
    return int(found[0]), [line for line in sim.stdout.splitlines() if line.startswith("FAIL")]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        units = model.counts()
        params = [f"{p}={float(units[name][b])!r}" for name, branches in model.BRANCHES.items()
                  for b, p in branches.items()]
        figures = {}
        for test, name in BENCHES:
            figures[name], failed = run(folder, test, name, params if name == "bench_failures" else ())
            for line in failed:
                print(f"{test}: {line}", file=sys.stderr)
    except (LogicError, model.ModelError, OSError) as err:
        print(f"logic.py: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

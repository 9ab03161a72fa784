#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model  # noqa: E402

# CASES
# The bounds that the 3-sigma offset rows hold: the filter at its output, the comparator at its input.
FILTER_BOUND_MV = 15.0
COMP_BOUND_MV = 8.0
SWEEP_STEP_MV = 0.1    # fine sweep of the filter offset inside its bound, both comparator signs
SEED = 1               # case k uses SEED + k

BLOCK_DECKS = {"trimdac": "benches/trimdac.sp", "comp_noise": "benches/comp_noise.sp"}


class SearchError(Exception):
    pass


# BLOCK RUNS

def block_deck(name, header, netlist):
    """A bench deck with the corner's models and the cells included after its title line."""
    path = os.path.join(ROOT, BLOCK_DECKS[name])
    lines = open(path).read().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    if run.returncode != 0 or "simulation(s) aborted" in log or "timestep too small" in log.lower():
        raise SearchError(f"ngspice failed on {path} (see {name}.log)")
    return log


def dac_table(log):
    """Output-referred offset of each of the 64 codes relative to code 32 (mV), from trimdac's lines."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("dac_code"):
            continue
        m = re.fullmatch(r"dac_code\s+(\d+)\s+([-+0-9.eE]+)\s*", line)
        if not m:
            raise SearchError(f"unparsed line {line!r}")
        code, value = int(m[1]), float(m[2])
        if code > 63 or code in values or not np.isfinite(value):
            raise SearchError(f"code {code} out of range, repeated or not finite")
        values[code] = value
    if len(values) != 64:
        raise SearchError(f"trimdac gave {len(values)} codes, 64 needed")
    table = np.array([values[k] for k in range(64)])
    return table - table[32]


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise SearchError(f"{len(found)} values of {name} in the block run")
    try:
        value = float(found[0])
    except ValueError:
        raise SearchError(f"{name} = {found[0]}: not a number") from None
    if not np.isfinite(value) or value < 0:
        raise SearchError(f"{name} = {value}")
    return value


# SEARCHES

def cases():
    """(filter offset mV, comparator offset mV): the four sign pairs of the bounds, then the sweep."""
    corners = [(f * FILTER_BOUND_MV, c * COMP_BOUND_MV) for f in (1, -1) for c in (1, -1)]
    steps = int(round(2 * FILTER_BOUND_MV / SWEEP_STEP_MV))
    sweep = [(-FILTER_BOUND_MV + k * SWEEP_STEP_MV, c * COMP_BOUND_MV) for c in (1, -1) for k in range(steps + 1)]
    return corners + sweep


def worst(results):
    """Largest absolute residual (mV) and most cycles over the searches."""
    if not results:
        raise SearchError("no searches")
    return max(abs(r["residual_mv"]) for r in results), max(r["cycles"] for r in results)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        print("search.py: needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        dac_mv = dac_table(simulate(folder, "trimdac", block_deck("trimdac", header, netlist)))
        noise_mv = figure(simulate(folder, "comp_noise", block_deck("comp_noise", header, netlist)), "comp_noise_mv")
        results = []
        for k, (filter_mv, comp_mv) in enumerate(cases()):
            r = model.search(folder, dac_mv, filter_mv, comp_mv, noise_mv, SEED + k)
            results.append(r)
            print(f"filter {filter_mv:+.2f} mV, comparator {comp_mv:+.2f} mV: c1 {r['c1']}, c2 {r['c2']}, "
                  f"code {r['code']}, cycles {r['cycles']}, residual {r['residual_mv']:+.3f} mV", file=sys.stderr)
        residual, cycles = worst(results)
    except (SearchError, model.ModelError) as err:
        print(f"search.py: {err}", file=sys.stderr)
        return 1
    print(f"dac_step_mv = {(dac_mv[63] - dac_mv[0]) / 63:.4f}")
    print(f"comp_noise_mv = {noise_mv:.4f}")
    print(f"residual_mv = {residual:.4f}")
    print(f"cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blockrun  # noqa: E402
import model  # noqa: E402

# CASES
# The bounds that the 3-sigma offset rows hold: the filter at its output, the comparator at its input
# in two parts, the one that cmp_swap reverses and the one that keeps its sign (the fixed part;
# architecture.md, Budgets: residual offset; review R15 and P9).
FILTER_BOUND_MV = 15.0
COMP_BOUND_MV = 8.0
FIXED_BOUND_MV = 1.2
SWEEP_STEP_MV = 0.1    # fine sweep of the filter offset inside its bound, both comparator signs,
                       # without and with the fixed part at both its bounds
SEED = 1               # case k uses SEED + k

BLOCK_DECKS = {"trimdac": "benches/trimdac.sp", "comp_noise": "benches/comp_noise.sp"}


class SearchError(blockrun.RunError):
    pass


# BLOCK RUNS

def block_log(folder, name, header, netlist):
    """The log of one of BLOCK_DECKS run on the corner's models and cells."""
    return blockrun.deck_log(folder, name, os.path.join(ROOT, BLOCK_DECKS[name]), header, netlist)


# SEARCHES

def cases():
    """(filter offset mV, comparator offset mV, comparator fixed part mV): the four sign pairs of the
    first two bounds with no fixed part, the sweep of the filter offset with both comparator signs
    and no fixed part, the eight sign triples of the three bounds, then the sweep again with the
    fixed part at both its bounds (the triples alone miss the worst: at tt they reach 1.80 mV and
    the sweep with the fixed part 1.90 mV). New cases come last, so that the cases before them keep
    their seeds."""
    pairs = [(f * FILTER_BOUND_MV, c * COMP_BOUND_MV, 0.0) for f in (1, -1) for c in (1, -1)]
    steps = int(round(2 * FILTER_BOUND_MV / SWEEP_STEP_MV))
    sweep = [(-FILTER_BOUND_MV + k * SWEEP_STEP_MV, c * COMP_BOUND_MV, 0.0)
             for c in (1, -1) for k in range(steps + 1)]
    triples = [(f * FILTER_BOUND_MV, c * COMP_BOUND_MV, x * FIXED_BOUND_MV)
               for f in (1, -1) for c in (1, -1) for x in (1, -1)]
    fixed_sweep = [(-FILTER_BOUND_MV + k * SWEEP_STEP_MV, c * COMP_BOUND_MV, x * FIXED_BOUND_MV)
                   for x in (1, -1) for c in (1, -1) for k in range(steps + 1)]
    return pairs + sweep + triples + fixed_sweep


def worst(results):
    """Largest absolute residual (mV) and most cycles over the searches."""
    if not results:
        raise SearchError("no searches")
    return max(abs(r["residual_mv"]) for r in results), max(r["cycles"] for r in results)


def main():
    try:
        header, netlist, folder = blockrun.signoff_files()
    except blockrun.RunError as err:
        print(f"search.py: {err}", file=sys.stderr)
        return 1
    try:
        dac_mv = blockrun.dac_table(block_log(folder, "trimdac", header, netlist))
        noise_mv = blockrun.figure(block_log(folder, "comp_noise", header, netlist), "comp_noise_mv", "comp_noise.log")
        results = []
        for k, (filter_mv, comp_mv, fixed_mv) in enumerate(cases()):
            r = model.search(folder, dac_mv, filter_mv, comp_mv, noise_mv, SEED + k, comp_fixed_mv=fixed_mv)
            results.append(r)
            print(f"filter {filter_mv:+.2f} mV, comparator {comp_mv:+.2f} mV, fixed part {fixed_mv:+.2f} mV: "
                  f"c1 {r['c1']}, c2 {r['c2']}, code {r['code']}, cycles {r['cycles']}, "
                  f"residual {r['residual_mv']:+.3f} mV", file=sys.stderr)
        residual, cycles = worst(results)
    except (blockrun.RunError, model.ModelError) as err:
        print(f"search.py: {err}", file=sys.stderr)
        return 1
    print(f"dac_step_mv = {(dac_mv[63] - dac_mv[0]) / 63:.4f}")
    print(f"comp_noise_mv = {noise_mv:.4f}")
    print(f"residual_mv = {residual:.4f}")
    print(f"cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

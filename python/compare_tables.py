#!/usr/bin/env python3
"""Print two results tables of the datasheet's form (quantity, limit, unit, tt, slow_cold,
fast_hot, from) side by side, corner by corner, with the difference where both cells are single
numbers, and the tolerance of review R17 where the quantity has one (gain 0.01 dB, attenuation
0.1 dB, THD 2 dB, PSRR 1 dB, output offsets 0.05 mV, trim step 1 %, common-mode figures 1 mV, the
model's agreement 0.05 dB). Made for doc/design-notes.md (Simulation cost, the final CI run against
that of 7690679):

    python3 python/compare_tables.py [--judged] OLD.md NEW.md

--judged prints only the quantities that have a tolerance.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_table  # noqa: E402

CORNERS = datasheet_table.CORNERS
# (words in the quantity, tolerance, relative?)
TOLERANCES = [("Gain at 1 kHz", 0.01, False), ("Attenuation at 12 kHz", 0.1, False), ("THD", 2.0, False),
              ("Rejection of 100 mV", 1.0, False), ("output offset", 0.05, False),
              ("trim step", 0.01, True), ("common mode", 1.0, False),
              ("Model against transistors", 0.05, False)]


def table(path):
    """The tt, slow_cold and fast_hot cells of each row of the results table."""
    return {quantity: cols[2:5] for quantity, cols in datasheet_table.results_table(path).items()}


def tolerance(quantity):
    for words, tol, relative in TOLERANCES:
        if words.lower() in quantity.lower():
            return tol, relative
    return None, False


def value(text):
    try:
        return float(text)
    except ValueError:
        return None


def main(argv):
    judged = "--judged" in argv
    argv = [a for a in argv if a != "--judged"]
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    old, new = table(argv[1]), table(argv[2])
    print("| quantity | corner | before | now | difference | allowed | within |")
    print("|---|---|---|---|---|---|---|")
    for quantity, cells in new.items():
        before = old.get(quantity) or old.get(quantity.replace(" (stretch)", ""))
        if before is None:
            continue
        tol, relative = tolerance(quantity)
        if judged and tol is None:
            continue
        for corner, b, n in zip(CORNERS, before, cells):
            if not b and not n:
                continue
            vb, vn = value(b), value(n)
            diff = "" if vb is None or vn is None else f"{vn - vb:+.4g}"
            allowed = "" if tol is None else (f"{tol * 100:g} %" if relative else f"{tol:g}")
            within = ""
            if tol is not None and diff:
                limit = tol * abs(vb) if relative else tol
                within = "yes" if abs(vn - vb) <= limit + 1e-12 else "no"
            print(f"| {quantity} | {corner} | {b} | {n} | {diff} | {allowed} | {within} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

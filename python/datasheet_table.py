#!/usr/bin/env python3
"""Print the datasheet's results table (doc/datasheet.md, Results) from a signoff run's values.csv:
one line a row of the configuration, in its order, with the figure at tt, slow_cold and fast_hot.
A row judged on samples gives the worst sample at each corner (the range where it has both
bounds), a 3-sigma row both ends. The last column, where the figure comes from, is kept from the
table in the datasheet given as the third argument, by the row's words.

    python3 python/datasheet_table.py build/signoff/tusladder/spec/values.csv \\
        signoff/tusladder.toml doc/datasheet.md

With --trim and the trim bench's run folder (build/signoff/tusladder/spec/trim) it prints the
table of offsets before and after trim, a line a sample, from what python/trim.py printed.
"""
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "slow_cold", "fast_hot"]


def rows_of(config):
    """The [[spec]] rows of a configuration and the files it includes, in their order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    included = data.get("include", [])
    # paths count from the project's root, where this runs
    for name in [included] if isinstance(included, str) else included:
        rows += rows_of(name)
    return rows + data.get("spec", [])


def number(v):
    return f"{v:.4g}"


def signed(v):
    return f"{v:+.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def cell(row, found):
    """The figure of one row at one corner from its (where, value) lines."""
    if not found:
        return ""
    values = [v for _, v in found]
    if row.get("statistic") == "3sigma":
        return f"{signed(min(values))} to {signed(max(values))}"
    if len(values) == 1:
        return number(values[0])
    if "min" in row and "max" in row:
        return f"{number(min(values))} to {number(max(values))}"
    return number(max(values) if "max" in row else min(values))


HEADER = "| quantity | limit | unit | tt | slow_cold | fast_hot | from |"


def results_table(path):
    """The rows of a results table of the datasheet's form (the table under HEADER), by the
    row's words: [limit, unit, tt, slow_cold, fast_hot, from]."""
    rows, inside = {}, False
    for line in open(path):
        line = line.strip()
        if line == HEADER:
            inside = True
        elif inside and not line.startswith("|"):
            break
        elif inside and not line.startswith("|---"):
            cols = [c.strip() for c in line.strip("|").split("|")]
            rows[cols[0]] = cols[1:]
    if not rows:
        raise SystemExit(f"{path}: no results table")
    return rows


def trim_table(folder):
    print("| sample | before trim, mV | comparator, changes sign, mV | comparator, same sign, mV | code | "
          "after trim, mV | step over code +-12, mV |")
    print("|---|---|---|---|---|---|---|")
    for run in sorted(os.listdir(folder)):
        log = open(os.path.join(folder, run, "command.log")).read()
        got = dict(re.findall(r"^(offset_mv|comp_offset_mv|comp_shift_mv|code|step_mv) = (\S+)$", log, re.M))
        after = re.search(r"mV at code \d+ before trim, ([+-]\S+) mV at code \d+ after", log)
        if len(got) != 5 or not after:
            raise SystemExit(f"datasheet_table.py: {run}: the trim bench's figures are not all in its log")
        mv = {key: f"{round(float(got[key]), 3) + 0.0:+.3f}" for key in ("offset_mv", "comp_offset_mv", "comp_shift_mv")}
        print(f"| {run.replace('_sample_', ' sample ')} | {mv['offset_mv']} | "
              f"{mv['comp_offset_mv']} | {mv['comp_shift_mv']} | {got['code']} | "
              f"{after[1]} | {float(got['step_mv']):.4f} |")
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "--trim":
        return trim_table(argv[2])
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    values_csv, config, datasheet = argv[1:]
    lines = {}
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            corner = re.split(r"[ ,]", entry["where"])[0]
            lines.setdefault((entry["row"], corner), []).append((entry["where"], float(entry["value"])))
    origin = {quantity: cols[5] for quantity, cols in results_table(datasheet).items()}
    print(HEADER)
    print("|---|---|---|---|---|---|---|")
    missing = []
    for row in rows_of(config):
        about = row.get("about", row["name"])
        cells = [cell(row, lines.get((row["name"], c), [])) for c in CORNERS]
        if not any(cells):
            missing.append(row["name"])
            continue
        if row.get("stretch"):
            about += " (stretch)" if "stretch" not in about else ""
        print(f"| {about} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {origin.get(about, origin.get(about.replace(' (stretch)', ''), ''))} |")
    if missing:
        print(f"datasheet_table.py: no figure in {values_csv} for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

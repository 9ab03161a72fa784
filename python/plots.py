#!/usr/bin/env python3
import csv
import math
import os
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import model  # noqa: E402

FS = model.FS
AMPLITUDE = 0.05                  # V differential peak a tone, far below the clamp
N_WIDE = 1024                     # 125 Hz bins up to 32 kHz
N_BAND = 2560                     # 50 Hz bins over the passband
CORNERS = ("tt", "slow_cold", "fast_hot")
SEARCH_CASE = {"filter_offset_mv": 9.6, "comp_offset_mv": 6.0}


# MODEL RESPONSE

def gains_db(folder, freqs, periods):
    gains = []
    for start in range(0, len(freqs), model.MAX_TONES):
        group = freqs[start:start + model.MAX_TONES]
        samples = model.record(folder, [(f, AMPLITUDE) for f in group], periods)
        for f in group:
            cycles = measure.coherent_cycles(f, FS, periods)
            a_out, _ = measure.tone(samples, cycles)
            gains.append(20 * math.log10(abs(a_out) / AMPLITUDE))
    return np.array(gains)


def transistor_points(values_csv):
    """(gain at 1 kHz, gain at 12 kHz) in dB at each corner, from the tones rows."""
    rows = {}
    with open(values_csv) as handle:
        for row in csv.DictReader(handle):
            rows[(row["row"], row["where"])] = float(row["value"])
    points = {}
    for corner in CORNERS:
        try:
            g1 = rows[("gain_1k", corner)]
            a12 = rows[("atten_12k", corner)]
        except KeyError as missing:
            raise SystemExit(f"plots.py: {values_csv} has no row {missing}")
        points[corner] = (g1, g1 - a12)
    return points


def response_plot(folder, values_csv, path):
    wide = np.arange(1, 257) * FS / N_WIDE                 # 125 Hz to 32 kHz
    band = np.arange(1, 69) * FS / N_BAND                  # 50 Hz to 3.4 kHz
    g_wide = gains_db(folder, wide, N_WIDE)
    g_band = gains_db(folder, band, N_BAND)
    points = transistor_points(values_csv)

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(wide / 1e3, g_wide, color="C0", label="model")
    right.plot(band / 1e3, g_band, color="C0", label="model")
    for n, (corner, (g1, g12)) in enumerate(points.items()):
        marker = "os^"[n]
        left.plot([1, 12], [g1, g12], marker, ms=5, mfc="none", color=f"C{n + 1}", label=f"transistors, {corner}")
        right.plot([1], [g1], marker, ms=5, mfc="none", color=f"C{n + 1}")
    left.axhline(-32.18, color="grey", lw=0.6, ls="--")
    left.set(xlabel="frequency (kHz)", ylabel="gain (dB)", title="Response", ylim=(-70, 5))
    right.set(xlabel="frequency (kHz)", ylabel="gain (dB)", title="Passband")
    left.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(path)


# SEARCH

def search_plot(folder, path):
    result = model.search(folder, None, SEARCH_CASE["filter_offset_mv"], SEARCH_CASE["comp_offset_mv"], 0.0, 1)
    # each trial code holds from the decision before it up to its own decision
    cycles = [0] + [d[0] for d in result["decisions"]] + [2048]
    codes = [32] + [d[1] for d in result["decisions"]] + [result["code"]]
    fig, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.step(cycles, codes, where="pre", color="C0")
    for cycle, trial, swap, _ in result["decisions"]:
        axis.plot(cycle, trial, "o", ms=3, color="C1" if swap else "C0")
    axis.axvline(1024, color="grey", lw=0.6, ls="--")
    axis.set(xlabel="clock cycle after reset", ylabel="trim code",
             title=f"Search: filter +{SEARCH_CASE['filter_offset_mv']} mV, comparator "
                   f"+{SEARCH_CASE['comp_offset_mv']} mV; c1 {result['c1']}, c2 {result['c2']}, "
                   f"code {result['code']}")
    axis.title.set_fontsize(9)
    axis.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    return result


def main():
    if len(sys.argv) != 3:
        # VALUES_CSV: spec/values.csv of a signoff run of signoff/tusladder.toml (gain_1k, atten_12k)
        print("usage: python3 python/plots.py VALUES_CSV OUT_FOLDER", file=sys.stderr)
        return 2
    values_csv, out = sys.argv[1:]
    with tempfile.TemporaryDirectory() as folder:
        response_plot(folder, values_csv, os.path.join(out, "response.png"))
        result = search_plot(folder, os.path.join(out, "search.png"))
    print(f"search: c1 {result['c1']}, c2 {result['c2']}, code {result['code']}, "
          f"residual {result['residual_mv']:.3f} mV at cycle 2048")
    return 0


if __name__ == "__main__":
    sys.exit(main())

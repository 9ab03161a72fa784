#!/usr/bin/env python3
import math
import os
import sys

import numpy as np


# SAMPLING
# INT3's output is valid only at the end of its charge-transfer phase, so output and source are
# sampled there, once a period.
T_RECORD = 0.25e-3   # record start in benches/tones.sp: after 32 periods of settling
T_SAMPLE = 3.77e-6   # sampling instant in each period: 20 ns before phi1 falls (benches/filter_bench.inc)


# RECORDS

class RecordError(Exception):
    """A record that can't give a figure: missing, empty, short, broken or not coherent."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such waveform file")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise RecordError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise RecordError(f"{path}: unparsed line ({err})") from None
    if data.size == 0:
        raise RecordError(f"{path}: waveform file holds no data")
    if data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[1]} columns against {len(header)} names")
    # ngspice names a node voltage v(node); the plain node name is used here.
    plain = [h.lower()[2:-1] if h.lower().startswith("v(") and h.endswith(")") else h.lower() for h in header]
    cols = {h: data[:, i] for i, h in enumerate(plain)}
    missing = [n for n in ["time", *names] if n.lower() not in cols]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: NaN or infinite values")
    return {n: cols[n.lower()] for n in ["time", *names]}


def sample(time, wave, instants):
    """The waveform at the given instants, linearly interpolated between time points."""
    if np.any(np.diff(time) < 0):
        raise RecordError("time is not monotonic")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise RecordError(f"record covers {time[0]:.6g}..{time[-1]:.6g} s, "
                          f"sampling needs {instants[0]:.6g}..{instants[-1]:.6g} s")
    return np.interp(instants, time, wave)


# SPECTRUM

def tone(samples, cycles):
    """Complex amplitude of the tone of `cycles` periods in the record, and the one-sided DFT."""
    n = len(samples)
    if cycles < 1 or 2 * cycles >= n:
        raise RecordError(f"{cycles} cycles in {n} samples: tone not below the Nyquist bin")
    # coherent record, no window
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / n
    return spectrum[cycles], spectrum


def coherent_cycles(f_tone, f_sample, n):
    """Whole number of tone periods in n samples; anything else is not a coherent record."""
    cycles = f_tone * n / f_sample
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RecordError(f"{f_tone} Hz in {n} samples at {f_sample} Hz is {cycles:.6g} cycles: "
                          "not coherent")
    return int(round(cycles))


def gain_db(out, inp, cycles):
    """Gain of the tone from input to output, dB."""
    a_out, _ = tone(out, cycles)
    a_in, _ = tone(inp, cycles)
    if abs(a_in) == 0:
        raise RecordError("no input tone")
    return 20 * math.log10(abs(a_out) / abs(a_in))


def thd_db(out, cycles, harmonics=range(2, 8)):
    """Total harmonic distortion, dB: harmonics 2..7 against the fundamental."""
    n = len(out)
    a1, spectrum = tone(out, cycles)
    power = 0.0
    # With the 12 kHz tone in the record, bins 2..7 still hold no intermodulation product up to
    # the fifth order (12 +- 1..4, 24 +- 1). Aliases fold back to their bins.
    for h in harmonics:
        k = (h * cycles) % n
        k = min(k, n - k)
        if k == 0 or k == cycles or 2 * k == n:
            continue
        power += abs(spectrum[k]) ** 2
    if abs(a1) == 0:
        raise RecordError("no fundamental at the output")
    if power == 0:
        raise RecordError("harmonic bins are exactly zero: record is not a simulation")
    return 10 * math.log10(power / abs(a1) ** 2)


# TONES BENCH

def sampled_record(path, f_clock, t_start, n, offset, out=("outp", "outn"), inp=("sinp", "sinn")):
    """Differential output and input sampled once a clock period from t_start + offset."""
    cols = read_wrdata(path, [*out, *inp])
    instants = t_start + offset + np.arange(n) / f_clock
    vo = sample(cols["time"], cols[out[0]] - cols[out[1]], instants)
    vi = sample(cols["time"], cols[inp[0]] - cols[inp[1]], instants)
    return vo, vi


def subcircuits(paths):
    """Bodies of every .subckt in the files, by name: lists of lowercase words a line."""
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            raise RecordError(f"no netlist {path}")
        name = None
        for line in open(path):
            words = line.lower().split()
            if not words or words[0][0] in "*+":
                continue
            if words[0] == ".subckt" and len(words) > 1:
                name = words[1]
                found.setdefault(name, [])
            elif words[0].startswith(".ends"):
                name = None
            elif name is not None:
                found[name].append(words)
    return found


def drawn(paths, parent="tus_filter", instance="xint1"):
    """1 if the subcircuit that PARENT's INSTANCE uses is flat (extracted), 0 if it is a level of
    subcircuits (a schematic)."""
    bodies = subcircuits(paths)
    used = [name for name, body in bodies.items() if name.startswith(parent)
            for words in body if words[0] == instance]
    if len(set(used)) != 1:
        raise RecordError(f"no single {parent} with an instance {instance}")
    (name,) = set(used)
    parents = [words for words in bodies[name] if words[0] == instance]
    cell = [t for t in parents[0][1:] if "=" not in t][-1]
    if cell not in bodies or not bodies[cell]:
        raise RecordError(f"no subcircuit {cell}")
    nested = [w for w in bodies[cell] if w[0][0] == "x" and any(t.startswith("tus_") for t in w[1:] if "=" not in t)]
    return 0 if nested else 1


def main(argv):
    env = os.environ
    folder = env.get("SIGNOFF_DIR", ".")
    try:
        f_clock = float(env.get("TUS_FCLK", "128e3"))
        n = int(env.get("TUS_NREC", "128"))
        t_start = float(env.get("TUS_TREC", T_RECORD))
        offset = float(env.get("TUS_TSAMPLE", T_SAMPLE))
        vo, vi = sampled_record(os.path.join(folder, "tones.txt"), f_clock, t_start, n, offset)
        c1 = coherent_cycles(1e3, f_clock, n)
        c12 = coherent_cycles(12e3, f_clock, n)
        g1 = gain_db(vo, vi, c1)
        g12 = gain_db(vo, vi, c12)
        thd = thd_db(vo, c1)
        print(f"gain_1k_db = {g1:.4f}")
        print(f"atten_12k_db = {g1 - g12:.4f}")
        print(f"thd_1k_db = {thd:.2f}")
        print(f"vout_1k_vpp = {2 * abs(tone(vo, c1)[0]):.4f}")
        print(f"int1_drawn = {drawn([os.path.join(folder, 'run.sp'), os.path.join(folder, 'cells.spice')])}")
    except RecordError as err:
        print(f"measure.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

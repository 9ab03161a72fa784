#!/usr/bin/env python3
import hashlib
import math
import os
import re
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

SOURCES = ["model/tus_model_run.sv", "model/tus_model.sv", "rtl/tus_cal.sv"]
TOP = "tus_model_run"
FS = 128e3
MAX_TONES = 16     # as in model/tus_model_run.sv

# capacitor of each integrator and branch, and the model's parameter for it
BRANCHES = {
    "int1": {"cint": "C1_INT", "in": "C1_IN", "damp": "C1_DAMP", "i2": "C1_I2"},
    "int2": {"cint": "C2_INT", "v1": "C2_V1", "v3": "C2_V3"},
    "int3": {"cint": "C3_INT", "i2": "C3_I2", "damp": "C3_DAMP"},
}


class ModelError(Exception):
    """The model can't give an answer: a bad input, a failed compile or run, or output it can't read."""


# CAPACITOR COUNTS

def counts(root=ROOT):
    """Unit counts of every capacitor, per integrator and branch, from spice/tus_int*.sp."""
    found = {}
    for name, branches in BRANCHES.items():
        path = os.path.join(root, "spice", f"tus_{name}.sp")
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such netlist")
        sides = {}
        for line in open(path):
            m = re.match(r"(?i)^XC(\d)_(\w+?)(p|n)\s+\S+\s+\S+\s+cap_cmim\b.*?\bm=(\d+)\b", line)
            if not m:
                continue
            if m[1] != name[-1]:
                raise ModelError(f"{path}: {line.split()[0]} belongs to another integrator")
            branch = "cint" if m[2].lower() == "int" else m[2].lower()
            if branch not in branches:
                raise ModelError(f"{path}: branch {m[2]} is not in the model")
            sides.setdefault(branch, {})[m[3].lower()] = int(m[4])
        got = {}
        for branch in branches:
            pair = sides.get(branch, {})
            if set(pair) != {"p", "n"}:
                raise ModelError(f"{path}: branch {branch} lacks a side")
            if pair["p"] != pair["n"]:
                raise ModelError(f"{path}: branch {branch} has {pair['p']} and {pair['n']} units a side")
            got[branch] = pair["p"]
        found[name] = got
    return found


def ratios(units):
    """Branch capacitor over integrating capacitor, as python/ladder.py takes them."""
    return {name: {b: units[name][b] / units[name]["cint"] for b in BRANCHES[name] if b != "cint"}
            for name in BRANCHES}


def _check_counts(units):
    for name, branches in BRANCHES.items():
        for branch in branches:
            value = units.get(name, {}).get(branch)
            try:
                good = math.isfinite(float(value)) and float(value) > 0
            except (TypeError, ValueError):
                good = False
            if not good:
                raise ModelError(f"capacitor count {name}.{branch} = {value!r}: not a positive number")


# BUILD AND RUN

def _build(folder, units):
    """The compiled model for these counts in folder, compiled once."""
    _check_counts(units)
    params = [f"-P{TOP}.{p}={float(units[name][b])!r}" for name, branches in BRANCHES.items()
              for b, p in branches.items()]
    digest = hashlib.sha1()
    for source in SOURCES:
        path = os.path.join(ROOT, source)
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such source")
        digest.update(open(path, "rb").read())
    digest.update(" ".join(params).encode())
    # iverilog and vvp run in folder, so every path handed to them is absolute
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, f"tus_model_{digest.hexdigest()[:12]}.vvp")
    if os.path.isfile(vvp):
        return vvp
    partial = vvp + f".{os.getpid()}"
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", partial, *params] + [os.path.join(ROOT, s) for s in SOURCES]
    try:
        run = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    except OSError as err:
        raise ModelError(f"can't run iverilog: {err}") from None
    open(vvp[:-4] + ".log", "w").write(" ".join(cmd) + "\n" + run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.isfile(partial) or re.search(r"(?im)error", run.stdout + run.stderr):
        raise ModelError(f"iverilog failed on the model:\n{run.stdout}{run.stderr}")
    os.replace(partial, vvp)
    return vvp


def _dac_file(folder, dac_mv):
    if dac_mv is None:
        return None
    try:
        values = np.asarray(dac_mv, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"dac_mv is not a table of numbers: {dac_mv!r}") from None
    if values.shape != (64,) or not np.all(np.isfinite(values)):
        raise ModelError("dac_mv needs 64 finite values, one a code")
    if abs(values[32]) > 1e-9:
        raise ModelError(f"dac_mv[32] = {values[32]}: the table is relative to code 32")
    text = "".join(f"{v:.12e}\n" for v in values)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"dac_{hashlib.sha1(text.encode()).hexdigest()[:12]}.txt")
    if not os.path.isfile(path):
        partial = path + f".{os.getpid()}"
        open(partial, "w").write(text)
        os.replace(partial, path)
    return path


def _number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value}: not a finite number")
    return f"+{name}={value:.12e}"


LINE = {
    "decision": re.compile(r"^decision (\d+) (\d+) ([01]) ([01])$"),
    "final": re.compile(r"^final (\d+) (\d+)$"),
    "residual": re.compile(r"^residual (\S+)$"),
    "decide": re.compile(r"^decide ([01]) (\S+)$"),
    "v3": re.compile(r"^v3 (\S+)$"),
}


def _run(folder, units, args):
    """Lines of one vvp run, sorted by kind: {kind: [match groups]}."""
    vvp = _build(folder, units)
    try:
        run = subprocess.run(["vvp", "-n", vvp, *args], capture_output=True, text=True, cwd=folder)
    except OSError as err:
        raise ModelError(f"can't run vvp: {err}") from None
    if run.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", run.stdout + run.stderr):
        raise ModelError(f"the model run failed ({' '.join(args)}):\n{run.stdout}{run.stderr}")
    out = {kind: [] for kind in LINE}
    finished = False
    for line in run.stdout.splitlines():
        if re.search(r"\$finish called at", line):
            finished = True
            continue
        for kind, pattern in LINE.items():
            m = pattern.match(line)
            if m:
                out[kind].append(m.groups())
                break
        else:
            raise ModelError(f"unparsed line from the model: {line!r}")
    if not finished:
        raise ModelError("the model run ended without $finish")
    return out


def _real(text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"unparsed number from the model: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"the model printed {text}")
    return value


# CONTRACT

def search(folder, dac_mv, filter_offset_mv, comp_offset_mv, comp_noise_mv, seed, comp_fixed_mv=0.0):
    """One calibration from reset: code, c1, c2, cycles, residual_mv at cycle 2048, decisions.
    The comparator's offset is input-referred in two parts: comp_offset_mv, which cmp_swap reverses
    against the output, and comp_fixed_mv, which keeps its sign (the search trims the output to
    about -comp_fixed_mv). residual_mv is the filter's output."""
    args = ["+mode=search", _number("filter_offset", filter_offset_mv * 1e-3),
            _number("comp_offset", comp_offset_mv * 1e-3), _number("comp_fixed", comp_fixed_mv * 1e-3),
            _number("comp_noise", comp_noise_mv * 1e-3), f"+seed={int(seed)}"]
    if comp_noise_mv < 0:
        raise ModelError(f"comp_noise_mv = {comp_noise_mv}: negative")
    dac = _dac_file(folder, dac_mv)
    if dac:
        args.append(f"+dac={dac}")
    out = _run(folder, counts(), args)
    if len(out["final"]) != 1 or len(out["residual"]) != 1:
        raise ModelError("the search printed no final code or no residual")
    decisions = [tuple(int(x) for x in d) for d in out["decision"]]
    found = []
    for swap in (0, 1):
        own = [d for d in decisions if d[2] == swap]
        if len(own) != 6:
            raise ModelError(f"{len(own)} decisions with cmp_swap = {swap}, 6 expected")
        cycle, trial, _, cmp_out = own[-1]
        # the last trial has bit 0 set; the output above zero clears it
        found.append(trial & ~1 if cmp_out ^ swap else trial)
    cycles, code = (int(x) for x in out["final"][0])
    return {"code": code, "c1": found[0], "c2": found[1], "cycles": cycles,
            "residual_mv": _real(out["residual"][0][0]) * 1e3, "decisions": decisions}


def decide(folder, dac_mv, filter_offset_mv, comp_offset_mv, code, swap, comp_fixed_mv=0.0):
    """cmp_out of the model's comparator at a fixed code and cmp_swap, after settling, no noise."""
    if not (0 <= int(code) <= 63 and int(code) == code) or swap not in (0, 1, False, True):
        raise ModelError(f"code {code}, swap {swap}: out of range")
    args = ["+mode=decide", _number("filter_offset", filter_offset_mv * 1e-3),
            _number("comp_offset", comp_offset_mv * 1e-3), _number("comp_fixed", comp_fixed_mv * 1e-3),
            f"+code={int(code)}", f"+swap={int(swap)}"]
    dac = _dac_file(folder, dac_mv)
    if dac:
        args.append(f"+dac={dac}")
    out = _run(folder, counts(), args)
    if len(out["decide"]) != 1:
        raise ModelError("the model printed no decision")
    return int(out["decide"][0][0])


def record(folder, tones, periods, counts=None):
    """The model's differential output, one value a period at the comparator's instant, cal_hold low,
    trim at 32: tones are (Hz, V differential peak)."""
    units = counts if counts is not None else globals()["counts"]()
    periods = int(periods)
    if periods < 1:
        raise ModelError(f"{periods} periods")
    if len(tones) > MAX_TONES:
        raise ModelError(f"{len(tones)} tones, at most {MAX_TONES}")
    args = ["+mode=record", f"+periods={periods}", f"+tones={len(tones)}"]
    for k, (hz, volts) in enumerate(tones):
        if not 0 <= float(hz) < FS / 2:
            raise ModelError(f"tone at {hz} Hz: not below f_s/2")
        args += [_number(f"tone{k}_hz", hz), _number(f"tone{k}_v", volts)]
    out = _run(folder, units, args)
    samples = np.array([_real(v[0]) for v in out["v3"]])
    if len(samples) != periods:
        raise ModelError(f"{len(samples)} samples from the model, {periods} asked")
    return samples


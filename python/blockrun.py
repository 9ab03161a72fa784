#!/usr/bin/env python3
import os
import re
import subprocess

import numpy as np

MID = 32


class RunError(Exception):
    """A simulation of a command bench failed or printed what can't be read."""


# SIGNOFF'S COMMAND BENCH

def signoff_files():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and the run folder (absolute) of a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it as a signoff command bench)")
    return header, netlist, os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))


# DECKS

def with_models(path, header, netlist):
    """A bench deck run on the corner's (or sample's) models and cells: its title, then the two includes."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such deck")
    lines = open(path).read().splitlines()
    if not lines:
        raise RunError(f"{path}: empty deck")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def shifter_nodeset(instance, output, high):
    """.nodeset terms for one tus_lsup in tus_filter (xdut) whose input is high (1) or low (0).
    From all-zero guesses the whole filter's operating point went NaN."""
    if high:
        values, out, outb = [("ab", "0"), ("n1", "0"), ("n2", "{vdd}")], "{vdd}", "0"
    else:
        values, out, outb = [("ab", "{vddl}"), ("n1", "{vdd}"), ("n2", "0")], "0", "{vdd}"
    terms = [f"v(xdut.{instance}.{node})={value}" for node, value in values]
    return " ".join(terms + [f"v(xdut.{output})={out}", f"v(xdut.{output}b)={outb}"])


# RUNS

def ngspice(folder, name, text):
    """One ngspice run of text as NAME.sp in folder; its log."""
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    proc = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = proc.stdout + proc.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    failed = re.search(r"^Error|interrupted due to error|simulation\(s\) aborted|timestep too small", log,
                       re.M | re.I)
    if proc.returncode != 0 or failed:
        raise RunError(f"ngspice failed on {path} (see {name}.log)")
    return log


def deck_log(folder, name, path, header, netlist):
    """The log of one bench deck (path) run as NAME.sp on the corner's models and cells."""
    return ngspice(folder, name, with_models(path, header, netlist))


# FIGURES

def figure(log, name, source):
    """The one value printed as 'name = value' in a log; finite."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise RunError(f"{source}: {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{source}: {name} = {found[0]} is no number") from None
    if not np.isfinite(value):
        raise RunError(f"{source}: {name} = {value}")
    return value


def dac_table(log):
    """The DAC's output-referred offset at each code relative to code 32 (mV), from the lines
    'dac_code CODE MV' of benches/trimdac.sp."""
    values = {}
    for line in log.splitlines():
        if not line.startswith("dac_code"):
            continue
        m = re.fullmatch(r"dac_code\s+(\d+)\s+([-+0-9.eE]+)\s*", line)
        if not m:
            raise RunError(f"trimdac: unparsed line {line!r}")
        code, value = int(m[1]), float(m[2])
        if code > 63 or code in values or not np.isfinite(value):
            raise RunError(f"trimdac: code {code} out of range, repeated or not finite")
        values[code] = value
    if len(values) != 64:
        raise RunError(f"trimdac gave {len(values)} codes, 64 needed")
    table = np.array([values[k] for k in range(64)])
    return table - table[MID]

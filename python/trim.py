#!/usr/bin/env python3
"""trim bench (command): the untrimmed output offset and the trim step of one mismatch sample on
transistors, and the comparator path read back through the filter (second review, case 1).

Run 1: input held at vcm by cal_hold, code 32 (mid-scale) for 1 ms, then 33 for 1 ms. The output
is sampled once a clock period at the end of phi1 and averaged over the last 16 periods of each
code: offset_mv (at code 32) and step_mv (33 less 32).

Run 2, the same sample (same netlist, same seed: the same mismatch draw, which run 2's first
segment confirms by repeating a known code): the code c that best cancels the offset, from run 1,
for 1 ms; then c + 12 and c - 12, each strobing the transistor comparator once with cmp_swap low
and once with it high, in the middle of phi2 (while INT3 holds, DR13). Each decision, read at
cmp_out after the down-shifter, must equal what the defined polarity gives for the output sampled
just before the strobe: cmp_out = (V(outp) > V(outn)) xor cmp_swap. cmp_mismatches counts those
that don't; a reversed comparator, a crossed output, a dead swap path or a dead down-shifter
shows as 2 or more.

residual_mv (the offset at the model's code) is not printed: the model's search is not built yet
(signoff/pending).
"""
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402

FCLK = 128e3
T = 1 / FCLK
T_SAMPLE = 3.77e-6        # end of phi1, where INT3's output is valid
T_MIDPHI1 = 1.9e-6
AVERAGE = 16


class TrimError(Exception):
    pass


def pwl_code(bit, segments):
    """PWL of trim pin `bit` over (start period, code) segments; each edge 15 ns long, 1 us into
    the period (in phi1, away from the sampling instant at its end)."""
    points, level = [], None
    for start, code in segments:
        new = "{vddl}" if (code >> bit) & 1 else "0"
        if level is None:
            points.append(f"0 {new}")
        else:
            t = start * T + 1e-6
            points += [f"{t:.9g} {level}", f"{t + 15e-9:.9g} {new}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck(folder, header, netlist, segments, strobes, t_stop):
    """A deck around tus_filter: segments = [(start period, code)], strobes = [(period, swap)]."""
    lines = [f"trim run in {folder}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/filter_bench.inc",
             "vdd avdd 0 {vdd}", "vsp sinp 0 1.5", "vsn sinn 0 1.5",
             "* input held at vcm through the hold mux, as during calibration",
             "vhold cal_hold 0 {vddl}"]
    for k in range(5, -1, -1):
        lines.append(f"vt{k} trim{k} 0 {pwl_code(k, segments)}")
    # cmp_clk: one strobe in period 2 sets the latch (DR7); then the listed strobes, mid-phi2.
    clk = ["0 0"]
    swap = ["0 0"]
    for period, sw in [(2, 0)] + strobes:
        t0 = period * T + 0.75 * T
        clk += [f"{t0:.9g} 0", f"{t0 + 15e-9:.9g} {{vddl}}", f"{t0 + 0.2 * T:.9g} {{vddl}}",
                f"{t0 + 0.2 * T + 15e-9:.9g} 0"]
        ts = period * T + 0.25 * T - 1e-6        # swap settles in phi1 before the strobe
        level = "{vddl}" if sw else "0"
        swap += [f"{ts:.9g} {swap[-1].split()[1]}", f"{ts + 15e-9:.9g} {level}"]
    lines.append("vclk cmp_clk 0 pwl(" + " ".join(clk) + ")")
    lines.append("vswap cmp_swap 0 pwl(" + " ".join(swap) + ")")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save v(outp) v(outn) v(cmp_out) v(dvdd)",
              f"tran 100n {t_stop:.9g} 0 100n",
              "wrdata trim.txt v(outp) v(outn) v(cmp_out) v(dvdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    out = os.path.join(folder, "trim.txt")
    if os.path.exists(out):
        os.remove(out)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    if run.returncode != 0 or "simulation interrupted" in log.lower() or "timestep too small" in log.lower():
        raise TrimError(f"ngspice failed on {path} (see {name}.log)")
    cols = measure.read_wrdata(out, ["outp", "outn", "cmp_out", "dvdd"])
    os.replace(out, os.path.join(folder, f"{name}.txt"))
    return cols


def mean_output(cols, end_period):
    """Mean differential output over the AVERAGE periods before end_period, at the end of phi1."""
    instants = (np.arange(end_period - AVERAGE, end_period)) * T + T_SAMPLE
    return float(np.mean(measure.sample(cols["time"], cols["outp"] - cols["outn"], instants)))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        print("trim.py: needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        cols = simulate(folder, "trim_run1", deck(folder, header, netlist, [(0, 32), (128, 33)], [], 256 * T))
        v32, v33 = mean_output(cols, 128), mean_output(cols, 256)
        step = v33 - v32
        if not 0.2e-3 < step < 5e-3:
            raise TrimError(f"trim step {step * 1e3:.3f} mV between codes 32 and 33: no working trim "
                            "(sign or size wrong)")
        code = int(np.clip(32 - round(v32 / step), 12, 51))
        strobes = [(184, 0), (188, 1), (248, 0), (252, 1)]
        cols2 = simulate(folder, "trim_run2",
                         deck(folder, header, netlist, [(0, code), (128, code + 12), (192, code - 12)],
                              strobes, 256 * T))
        at_code = mean_output(cols2, 128)
        predicted = v32 + (code - 32) * step
        if abs(at_code - predicted) > max(2e-3, 2 * step):
            raise TrimError(f"run 2 at code {code}: {at_code * 1e3:.3f} mV against {predicted * 1e3:.3f} "
                            "mV from run 1: not the same sample")
        mismatches = 0
        for period, sw in strobes:
            vout = float(measure.sample(cols2["time"], cols2["outp"] - cols2["outn"],
                                        np.array([period * T + 0.74 * T]))[0])
            read = float(measure.sample(cols2["time"], cols2["cmp_out"], np.array([(period + 1) * T + T_MIDPHI1]))[0])
            dvdd = float(np.mean(cols2["dvdd"]))
            if 0.2 * dvdd < read < 0.8 * dvdd:
                raise TrimError(f"cmp_out at {read:.3f} V after the strobe of period {period}: not a logic level")
            got = int(read > 0.5 * dvdd)
            want = int(vout > 0) ^ sw
            mismatches += int(got != want)
            print(f"strobe period {period}: swap {sw}, output {vout * 1e3:.2f} mV, cmp_out {got}, "
                  f"expected {want}", file=sys.stderr)
    except (TrimError, measure.RecordError) as err:
        print(f"trim.py: {err}", file=sys.stderr)
        return 1
    print(f"offset_mv = {v32 * 1e3:.3f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"code_est = {code}")
    print(f"offset_at_code_est_mv = {at_code * 1e3:.3f}")
    print(f"cmp_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

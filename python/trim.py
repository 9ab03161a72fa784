#!/usr/bin/env python3
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import ladder  # noqa: E402
import measure  # noqa: E402

# RUNS
T = 1 / 128e3
T_MIDPHI1 = 1.9e-6
CODES = (60, 4)                                   # 28 above and below mid-scale
# The ladder's modes fall by only 0.89 and 0.94 a period, so a window's mean would need some 120
# periods to settle to 0.1 %: the output over periods 4 to 19 is fitted with a constant and the
# three modes, and the constant is the settled output.
FIT = (4, 20)
# Strobes mid-phi2, while INT3 holds. 28 mV lies well beyond the filter's and the comparator's
# offsets and the tail left at period 20, so each decision is known.
STROBES = [(20, 0), (22, 1)]                      # (period, cmp_swap)
PERIODS = 24


class TrimError(Exception):
    pass


# DECK

def deck(header, netlist, code):
    # start on the offset the code sets, so only the sample's own offset settles
    v1, i2, v3 = ladder.offset_state((code - 32) * 1e-3)
    lines = [f"trim: whole filter, one mismatch sample, code {code}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/filter_bench.inc",
             f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f}",
             "vdd avdd 0 {vdd}", "vsp sinp 0 1.5", "vsn sinn 0 1.5",
             "* input held at vcm through the hold mux, as during calibration",
             "vhold cal_hold 0 {vddl}"]
    lines += [f"vt{k} trim{k} 0 {{vddl*{(code >> k) & 1}}}" for k in range(5, -1, -1)]
    # the level shifters' states at t = 0 as guesses: from all-zero guesses the operating point went NaN
    shifters = [(f"xls{k}", f"t{k}", (code >> k) & 1) for k in range(5, -1, -1)]
    shifters += [("xlsh", "hold", 1), ("xlsc", "cclk", 0), ("xlss", "swap", 0)]
    lines += [("+ " if n else ".nodeset ") + level_guess(*shifter) for n, shifter in enumerate(shifters)]
    # cmp_clk: a strobe in period 2 sets the latch (DR7), then the listed strobes, mid-phi2;
    # cmp_swap changes 1 us into phi1 of the strobe's period.
    clk, swap, last = ["0 0"], ["0 0"], "0"
    for period, swapped in [(2, 0)] + STROBES:
        t0 = (period + 0.75) * T
        clk += [f"{t0:.9g} 0", f"{t0 + 15e-9:.9g} {{vddl}}", f"{t0 + 0.2 * T:.9g} {{vddl}}",
                f"{t0 + 0.2 * T + 15e-9:.9g} 0"]
        level = "{vddl}" if swapped else "0"
        ts = period * T + 1e-6
        swap += [f"{ts:.9g} {last}", f"{ts + 15e-9:.9g} {level}"]
        last = level
    lines += ["vclk cmp_clk 0 pwl(" + " ".join(clk) + ")", "vswap cmp_swap 0 pwl(" + " ".join(swap) + ")",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn) v(cmp_out) v(dvdd)",
              f"tran 100n {PERIODS * T:.9g} 0 100n", f"wrdata trim{code}.txt v(outp) v(outn) v(cmp_out) v(dvdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_guess(instance, output, high):
    """.nodeset terms for one tus_lsup whose input is high (1) or low (0)."""
    if high:
        values = [("ab", "0"), ("n1", "0"), ("n2", "{vdd}")]
        out, outb = "{vdd}", "0"
    else:
        values = [("ab", "{vddl}"), ("n1", "{vdd}"), ("n2", "0")]
        out, outb = "0", "{vdd}"
    terms = [f"v(xdut.{instance}.{node})={value}" for node, value in values]
    terms += [f"v(xdut.{output})={out}", f"v(xdut.{output}b)={outb}"]
    return " ".join(terms)


# RECORDS

def simulate(folder, code, text):
    path = os.path.join(folder, f"trim{code}.sp")
    open(path, "w").write(text)
    out = os.path.join(folder, f"trim{code}.txt")
    if os.path.exists(out):
        os.remove(out)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    open(os.path.join(folder, f"trim{code}.log"), "w").write(log)
    if run.returncode != 0 or "simulation(s) aborted" in log or "timestep too small" in log.lower():
        raise TrimError(f"ngspice failed on {path} (see trim{code}.log)")
    return measure.read_wrdata(out, ["outp", "outn", "cmp_out", "dvdd"])


def diff_at(cols, instants):
    return measure.sample(cols["time"], cols["outp"] - cols["outn"], np.asarray(instants, float))


def decisions(cols, code):
    """Each strobe of one record as (period, cmp_swap, output V, cmp_out read, expected)."""
    dvdd = float(np.mean(cols["dvdd"]))
    if not 1.0 < dvdd < 1.5:
        raise TrimError(f"dvdd at {dvdd:.3f} V at code {code}: not the 1.2 V logic supply")
    rows = []
    for period, swapped in STROBES:
        vout = float(diff_at(cols, [period * T + measure.T_SAMPLE])[0])
        # output at the end of phi1 of the strobe's period, cmp_out mid-phi1 of the next
        read = float(measure.sample(cols["time"], cols["cmp_out"], np.array([(period + 1) * T + T_MIDPHI1]))[0])
        if 0.2 * dvdd < read < 0.8 * dvdd:
            raise TrimError(f"cmp_out at {read:.3f} V after the strobe of period {period} at "
                            f"code {code}: not a logic level")
        # cmp_out = (V(outp) > V(outn)) xor cmp_swap
        rows.append((period, swapped, vout, int(read > 0.5 * dvdd), int(vout > 0) ^ swapped))
    return rows


def settled(samples):
    """The value a record of one sample a period settles to: a constant fitted with the ladder's modes."""
    n = np.arange(len(samples))
    basis = np.column_stack([np.ones(len(samples))] + ladder.mode_columns(n, ladder.modes()))
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(coef[0])


def figures(records):
    """Offset (V), step (V) and the comparator's wrong decisions from the records of CODES."""
    means, mismatches = [], 0
    for code in CODES:
        cols = records[code]
        periods = np.arange(*FIT)
        means.append(settled(diff_at(cols, periods * T + measure.T_SAMPLE)))
        for period, swapped, vout, got, want in decisions(cols, code):
            mismatches += int(got != want)
            print(f"code {code}, strobe in period {period}: cmp_swap {swapped}, output {vout * 1e3:+.2f} mV, "
                  f"cmp_out {got}, expected {want}", file=sys.stderr)
    v_hi, v_lo = means
    return (v_hi + v_lo) / 2, (v_hi - v_lo) / (CODES[0] - CODES[1]), mismatches


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        print("trim.py: needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        records = {code: simulate(folder, code, deck(header, netlist, code)) for code in CODES}
        offset, step, mismatches = figures(records)
        drawn = measure.drawn([netlist, os.path.join(ROOT, "spice", "tus_filter.sp")])
    except (TrimError, measure.RecordError) as err:
        print(f"trim.py: {err}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"cmp_mismatches = {mismatches}")
    print(f"int1_drawn = {drawn}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

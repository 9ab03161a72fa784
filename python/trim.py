#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import blockrun  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

# RUNS
T = 1 / 128e3
T_MIDPHI1 = 1.9e-6
MID = 32
SPAN = 12                                         # step records at the code +- SPAN
# The ladder's modes fall by only 0.89 and 0.94 a period, so a window's mean would need some 120
# periods to settle to 0.1 %: the output from period 4 to the first strobe is fitted with a
# constant and the three modes, and the constant is the settled output. The record at mid-scale
# starts from zero, the others on the states it settled to plus the DAC's step. What the modes
# leave out is the common-mode loops' settling: with each CMFB's capacitors started on their
# settled charge (benches/filter_bench.inc), the fit over periods 4 to 14 of an 18-period record
# reads within 0.036 mV of a 48-period record's fit over periods 20 to 44 (four samples at
# fast_hot and slow_cold); 24-period records with the CMFB gates started at 0.85 V were off by up
# to 0.125 mV (doc/design-notes.md).
PERIODS = 18
FIRST_FIT = 4
# The records 12 codes either side of the trimmed code follow the trimmed code's record in its own
# transient: the code moves mid-phi1, as tus_cal moves it, from a settled state, so the filter
# answers with the ladder's modes alone and no common-mode loop starts over. Each such step runs
# STEP_PERIODS and is fitted from its period STEP_FIRST_FIT. On slow_cold sample 1 (codes 41, 53,
# 29) the steps' settled outputs read within 0.001 mV of 24-period records of their own (R17;
# doc/design-notes.md).
STEP_PERIODS = 16
STEP_FIRST_FIT = 2
STATES = [("xdut.v1p", "xdut.v1n"), ("xdut.i2p", "xdut.i2n"), ("outp", "outn")]       # v1, i2, v3
NODES = [node for pair in STATES for node in pair]
# The comparator is silent in a transient, so a decision is certain except where the output lies
# within the thresholds' measuring error (bisection step, kick-back into the forced outputs).
MARGIN = 0.25e-3

# COMPARATOR OFFSET
# Strobes on the filter's own comparator, its outputs forced through RF from vcm +- vd/2, the
# clocks running on (they reach the comparator only through RF). Each pass is one transient
# with the levels set in advance, swap low then swap high: the first the grid's points within
# +-FIRST, one more the grid's points beyond it where a swap state found no bracket there, then
# POINTS levels inside the bracket that the last pass found. Setting each level with
# 'alter' at a stop of one transient stopped the fast_hot run with 'timestep too small'. A
# strobe costs some 4 s of the whole filter, so the brackets end 0.25 mV wide.
# The passes keep filter_bench.inc's step control without filter_steps.inc: under trtol 50 three of
# five slow_cold samples moved a threshold by one bisection step (0.125 mV), and one code with it (R17).
SEARCH = 16e-3
GRID = 9                  # 4 mV apart
# The comparator's offset rows put its thresholds within -4.9 / +6.2 mV (3 sigma of 30 samples at
# each corner), so the grid's points beyond +-FIRST serve a rare sample and cost 8 of 30 strobes.
FIRST = 8e-3
POINTS = 3                # 1 mV, then 0.25 mV apart
PASSES = 3
RF = 1.0
T_FIRST = 0.3e-6          # first strobe
T_EVERY = 0.5e-6          # strobe spacing
T_HIGH = 0.2e-6           # cmp_clk high
T_READ = 0.35e-6          # after the rise, cmp_clk low again
T_MOVE = 0.37e-6          # next level, 20 ns ramp
# devices whose mismatch draws must be equal in every deck of one sample
PROBES = ["xm1", "xm2", "xm3", "xm4"]


class TrimError(blockrun.RunError):
    pass


# DECKS

def bench(title, header, netlist, code, start, moves=()):
    """The whole filter as the bench drives it during calibration, up to its comparator strobes,
    the trim code at `code` and moved to each (time, code) of `moves`, as tus_cal moves it (15 ns
    edges at the 1.2 V logic's levels). Every deck of one sample shares these lines, so the kit
    draws the same mismatch in each."""
    v1, i2, v3 = start
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/filter_bench.inc",
             f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f}",
             "vdd avdd 0 {vdd}", "vsp sinp 0 1.5", "vsn sinn 0 1.5",
             "* input held at vcm through the hold mux, as during calibration",
             "vhold cal_hold 0 {vddl}"]
    for k in range(5, -1, -1):
        if not moves:
            lines.append(f"vt{k} trim{k} 0 {{vddl*{(code >> k) & 1}}}")
            continue
        corners, last = ["0 {vddl*%d}" % ((code >> k) & 1)], code
        for t, new_code in moves:
            corners += [f"{t:.9g} {{vddl*{(last >> k) & 1}}}", f"{t + 15e-9:.9g} {{vddl*{(new_code >> k) & 1}}}"]
            last = new_code
        lines.append(f"vt{k} trim{k} 0 pwl(" + " ".join(corners) + ")")
    # the level shifters' states at t = 0 as guesses: from all-zero guesses the operating point went NaN
    shifters = [(f"xls{k}", f"t{k}", (code >> k) & 1) for k in range(5, -1, -1)]
    shifters += [("xlsh", "hold", 1), ("xlsc", "cclk", 0), ("xlss", "swap", 0)]
    lines += [("+ " if n else ".nodeset ") + blockrun.shifter_nodeset(*shifter)
              for n, shifter in enumerate(shifters)]
    return lines


# Breakpoints after each cmp_clk edge starts, ns: the first where the comparator's level shifter and
# latch switch, the others every 3 ns through the latch's regeneration and the down shifter.
STROBE_BREAKS_NS = (3, 6, 9, 12, 15, 18, 21)


def strobe_breakpoints(edges):
    """Not part of the circuit: a source into a resistor of its own, connected to nothing else,
    whose corners put breakpoints (1 ns triangles) STROBE_BREAKS_NS after each cmp_clk edge starts
    (the times in `edges`). Under trtol 50 (filter_steps.inc) the records stopped 4 to 5 ns into a
    cmp_clk edge without the first (tt, samples 2 and 4), and slow_cold sample 1 of the CI run of
    the merged INT1 fingers stopped 17.6 ns into one ('timestep too small') with it alone; the
    comparator passes keep filter_bench.inc's settings."""
    corners = ["0 0"]
    for t in sorted(edges):
        for a in STROBE_BREAKS_NS:
            corners += [f"{t + a * 1e-9:.9g} 0", f"{t + (a + 0.5) * 1e-9:.9g} 1", f"{t + (a + 1) * 1e-9:.9g} 0"]
    return ["vbk3 bk3 0 pwl(" + " ".join(corners) + ")", "rbk3 bk3 0 1k"]


def probe_lines():
    lines = []
    for name in PROBES:
        lines += [f"let d = @n.xdut.xcmp.{name}.nsg13_hv_nmos[delvto]", f'echo "delvto {name} $&d"']
    return lines


def schedule(periods, first=FIRST_FIT):
    """Fitted window and strobes, (period, cmp_swap) mid-phi2 while INT3 holds, of a record."""
    return (first, periods - 4), [(periods - 4, 0), (periods - 2, 1)]


def deck(header, netlist, code, start, periods, steps=()):
    """One record at `code`, started on the differential states `start` (v1, i2, v3 in V) that it
    is expected to settle to, then a record at each (code, periods) of `steps` in the same
    transient, the code moved mid-phi1 of the step's first period."""
    codes = [code] + [c for c, _ in steps]
    bounds = np.cumsum([0, periods] + [n for _, n in steps])
    moves = [(bounds[j] * T + T_MIDPHI1, codes[j]) for j in range(1, len(codes))]
    lines = bench(f"trim: whole filter, one mismatch sample, code{'s' if steps else ''} "
                  f"{', '.join(str(c) for c in codes)}", header, netlist, code, start, moves)
    lines.append(f".include {ROOT}/benches/filter_steps.inc")
    # cmp_clk: a strobe in period 2 sets the latch (DR7), then each record's strobes, mid-phi2;
    # cmp_swap changes 1 us into phi1 of the strobe's period.
    strobes = [(2, 0)] + [(bounds[j] + p, sw) for j in range(len(codes))
                          for p, sw in schedule(bounds[j + 1] - bounds[j])[1]]
    clk, swap, last, edges = ["0 0"], ["0 0"], "0", []
    # the level shifters of the trim bits flip where the code moves, as the comparator's do
    edges += [t for t, _ in moves]
    for period, swapped in strobes:
        t0 = (period + 0.75) * T
        edges += [t0, t0 + 0.2 * T]
        clk += [f"{t0:.9g} 0", f"{t0 + 15e-9:.9g} {{vddl}}", f"{t0 + 0.2 * T:.9g} {{vddl}}",
                f"{t0 + 0.2 * T + 15e-9:.9g} 0"]
        level = "{vddl}" if swapped else "0"
        ts = period * T + 1e-6
        swap += [f"{ts:.9g} {last}", f"{ts + 15e-9:.9g} {level}"]
        last = level
    nodes = " ".join(f"v({node})" for node in NODES)
    lines += ["vclk cmp_clk 0 pwl(" + " ".join(clk) + ")", "vswap cmp_swap 0 pwl(" + " ".join(swap) + ")",
              *strobe_breakpoints(edges),
              ".control", "set wr_singlescale", "set wr_vecnames", f"save {nodes} v(cmp_out) v(dvdd)",
              f"tran 100n {bounds[-1] * T:.9g} 0 400n", f"wrdata trim{code}.txt {nodes} v(cmp_out) v(dvdd)",
              *probe_lines(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comp_deck(header, netlist, levels, name):
    """The comparator of the sample's own tus_filter, the filter at mid-scale code with its
    outputs forced: one strobe at each (cmp_swap, vd) of levels."""
    lines = bench(f"{name}: comparator offset inside the whole filter, one mismatch sample",
                  header, netlist, MID, (0.0, 0.0, 0.0))
    clk, force, swap = ["0 0"], [f"0 {levels[0][1]:.6g}"], ["0 0"]
    for k, (swapped, vd) in enumerate(levels):
        t0 = T_FIRST + k * T_EVERY
        clk += [f"{t0:.9g} 0", f"{t0 + 15e-9:.9g} {{vddl}}", f"{t0 + T_HIGH:.9g} {{vddl}}",
                f"{t0 + T_HIGH + 15e-9:.9g} 0"]
        if k + 1 < len(levels):
            move = t0 + T_MOVE
            force += [f"{move:.9g} {vd:.6g}", f"{move + 20e-9:.9g} {levels[k + 1][1]:.6g}"]
            if levels[k + 1][0] != swapped:
                swap += [f"{move:.9g} {{vddl*{swapped}}}", f"{move + 20e-9:.9g} {{vddl*{levels[k + 1][0]}}}"]
    if levels[0][0]:
        raise TrimError("comparator levels must start with swap low")
    stop = T_FIRST + (len(levels) - 1) * T_EVERY + T_READ + 10e-9
    lines += ["* outputs forced from vcm +- vd/2",
              "vforce force 0 pwl(" + " ".join(force) + ")",
              "efp fp vcm force 0 0.5", "efn fn vcm force 0 -0.5", f"rfp fp outp {RF}", f"rfn fn outn {RF}",
              "vclk cmp_clk 0 pwl(" + " ".join(clk) + ")", "vswap cmp_swap 0 pwl(" + " ".join(swap) + ")",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn) v(cmp_out) v(dvdd)",
              f"tran 2n {stop:.9g} 0 50n", f"wrdata {name}.txt v(outp) v(outn) v(cmp_out) v(dvdd)",
              *probe_lines(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def grid_levels(inner):
    """The grid's points within +-FIRST (inner) or beyond it, swap low then swap high."""
    grid = [float(vd) for vd in np.linspace(-SEARCH, SEARCH, GRID)]
    return [(swap, vd) for swap in (0, 1) for vd in grid if (abs(vd) <= FIRST * (1 + 1e-9)) == inner]


def widened(strobes):
    """Whether the grid's points beyond +-FIRST have been strobed."""
    return any(abs(vd) > FIRST + 0.5e-3 for _, vd, _, _ in strobes)


def comp_levels(strobes):
    """The (cmp_swap, vd) levels of the next pass: the grid's points within +-FIRST for the first,
    the points beyond it if a swap state found no bracket, then POINTS levels evenly inside each
    swap state's bracket."""
    if not strobes:
        return grid_levels(True)
    if not widened(strobes) and not all(all(sides(strobes, swap)) for swap in (0, 1)):
        return grid_levels(False)
    levels = []
    for swap in (0, 1):
        below, above = bracket(strobes, swap)
        inside = np.linspace(below, above, POINTS + 2)[1:-1]
        levels += [(swap, float(vd)) for vd in inside]
    return levels


def comp_strobes(cols, levels):
    """Each strobe of a comparator pass as (cmp_swap, vd read back, cmp_out, dvdd)."""
    found = []
    for k, (swapped, _) in enumerate(levels):
        t = np.array([T_FIRST + k * T_EVERY + T_READ])
        vd = float(measure.sample(cols["time"], cols["outp"] - cols["outn"], t)[0])
        q = float(measure.sample(cols["time"], cols["cmp_out"], t)[0])
        found.append((swapped, vd, q, float(measure.sample(cols["time"], cols["dvdd"], t)[0])))
    return found


# SIMULATIONS

def simulate(folder, code, text):
    out = os.path.join(folder, f"trim{code}.txt")
    if os.path.exists(out):
        os.remove(out)
    log = blockrun.ngspice(folder, f"trim{code}", text)
    return measure.read_wrdata(out, [*NODES, "cmp_out", "dvdd"]), draws(log, f"trim{code}.log")


def draws(log, source):
    """The probed devices' delvto draws printed in a log, by device."""
    found = dict(re.findall(r"^delvto (\S+) (\S+)", log, re.M))
    if sorted(found) != sorted(PROBES):
        raise TrimError(f"{source}: delvto of {', '.join(sorted(found)) or 'no device'}, "
                        f"not of {', '.join(PROBES)}")
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError:
        raise TrimError(f"{source}: a delvto that is no number") from None


def same_draws(first, second, sources):
    """Two decks of one sample must hold one mismatch draw."""
    for name in PROBES:
        a, b = first[name], second[name]
        if abs(a - b) > 1e-5 * max(abs(a), abs(b)) + 1e-9:
            raise TrimError(f"{sources[0]} and {sources[1]} draw different mismatch: delvto of "
                            f"{name} {a:.6g} V against {b:.6g} V")


# COMPARATOR

def sides(strobes, swap):
    """The vd read above the threshold and those below it, in one swap state."""
    above, below = [], []
    mine = [st for st in strobes if st[0] == swap]
    for _, vd, q, vl in mine:
        if not 1.0 < vl < 1.5:
            raise TrimError(f"comparator offset: dvdd at {vl:.3f} V, not the 1.2 V logic supply")
        if 0.2 * vl < q < 0.8 * vl:
            raise TrimError(f"comparator offset: cmp_out at {q:.3f} V at {vd * 1e3:+.3f} mV: "
                            f"not a logic level")
        # above the threshold: cmp_out high with swap low, low with swap high
        (above if (q > 0.5 * vl) != swap else below).append(vd)
    return above, below


def bracket(strobes, swap):
    """The highest vd read below the threshold and the lowest above it, in one swap state."""
    above, below = sides(strobes, swap)
    if not above or not below:
        raise TrimError(f"comparator offset: no decision threshold within +-{SEARCH * 1e3:g} mV "
                        f"with swap {swap}")
    if max(below) >= min(above):
        raise TrimError(f"comparator offset: decisions with swap {swap} are not monotonic in the input")
    return max(below), min(above)


def comp_search(strobe):
    """The strobes of all passes; strobe(levels, n) runs pass n at the levels and returns its
    strobes. PASSES passes, and one more once the grid has been widened."""
    strobes, n = [], 0
    while n < PASSES + widened(strobes):
        strobes += strobe(comp_levels(strobes), n)
        n += 1
    return strobes


def comp_thresholds(strobes):
    """The output (V) at which the comparator's decision turns, with swap low and with swap high,
    from the strobes of all passes. An offset vos of its own gives -vos and +vos; what the swap
    does not reverse shifts both alike."""
    return tuple(sum(bracket(strobes, swap)) / 2 for swap in (0, 1))


# RECORDS

def diff_at(cols, instants):
    return measure.sample(cols["time"], cols["outp"] - cols["outn"], np.asarray(instants, float))


def split(cols, code, periods, steps):
    """The records of one transient (deck with `steps`) by code, each timed from its own start;
    a step's record carries the period its fit starts at."""
    found, start = {}, 0
    for c, n in [(code, periods)] + list(steps):
        if cols["time"][-1] < (start + n) * T * (1 - 1e-9):
            raise TrimError(f"the record at code {c} ends before its period {n}")
        t0 = start * T
        keep = (cols["time"] >= t0 - 1e-12) & (cols["time"] <= (start + n) * T + 1e-12)
        part = {name: wave[keep] for name, wave in cols.items()}
        part["time"] = part["time"] - t0
        if start:
            part["first_fit"] = STEP_FIRST_FIT
        found[c] = part
        start += n
    return found


def periods_of(cols):
    periods = int(round(cols["time"][-1] / T))
    if periods < 12:
        raise TrimError(f"a record of {periods} periods")
    return periods


def decisions(cols, code):
    """Each strobe of one record as (period, cmp_swap, output V, cmp_out read)."""
    dvdd = float(np.mean(cols["dvdd"]))
    if not 1.0 < dvdd < 1.5:
        raise TrimError(f"dvdd at {dvdd:.3f} V at code {code}: not the 1.2 V logic supply")
    rows = []
    for period, swapped in schedule(periods_of(cols), first_fit(cols))[1]:
        vout = float(diff_at(cols, [period * T + measure.T_SAMPLE])[0])
        # output at the end of phi1 of the strobe's period, cmp_out mid-phi1 of the next
        read = float(measure.sample(cols["time"], cols["cmp_out"], np.array([(period + 1) * T + T_MIDPHI1]))[0])
        if 0.2 * dvdd < read < 0.8 * dvdd:
            raise TrimError(f"cmp_out at {read:.3f} V after the strobe of period {period} at "
                            f"code {code}: not a logic level")
        rows.append((period, swapped, vout, int(read > 0.5 * dvdd)))
    return rows


def expected(vout, swap, thresholds):
    """cmp_out of the comparator with these thresholds; None within MARGIN of the threshold.
    cmp_out = (V(outp) > V(outn)) xor cmp_swap about the threshold of each swap state."""
    drive = thresholds[1] - vout if swap else vout - thresholds[0]
    if abs(drive) < MARGIN:
        return None
    return int(drive > 0)


def settled(samples):
    """The value a record of one sample a period settles to: a constant fitted with the ladder's modes."""
    n = np.arange(len(samples))
    basis = np.column_stack([np.ones(len(samples))] + ladder.mode_columns(n, ladder.modes()))
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(coef[0])


def first_fit(cols):
    """The period a record's fit starts at: FIRST_FIT, or what split() set on a step's record."""
    return int(cols.get("first_fit", FIRST_FIT))


def settled_record(cols, plus="outp", minus="outn"):
    periods = np.arange(*schedule(periods_of(cols), first_fit(cols))[0])
    instants = periods * T + measure.T_SAMPLE
    return settled(measure.sample(cols["time"], cols[plus] - cols[minus], instants))


def settled_states(cols):
    """The differential states (v1, i2, v3) a record settles to (V)."""
    return np.array([settled_record(cols, *pair) for pair in STATES])


def mismatches(cols, code, thresholds, decide, predict):
    """Decisions of one record that disagree with the defined polarity (about the measured
    thresholds) or with decide(code, swap), the model's comparator at that code. The model is
    held to the transistors only where its own output at the code, predict(code), lies clearly
    on the same side of the threshold as the output at the strobe."""
    count = 0
    for period, swapped, vout, got in decisions(cols, code):
        want = expected(vout, swapped, thresholds)
        same_side = want is not None and expected(predict(code), swapped, thresholds) == want
        wrong = want is not None and (got != want or (same_side and got != decide(code, swapped)))
        count += int(wrong)
        print(f"code {code}, strobe in period {period}: cmp_swap {swapped}, output {vout * 1e3:+.2f} mV, "
              f"cmp_out {got}, expected {'either' if want is None else want}, model {decide(code, swapped)} "
              f"at {predict(code) * 1e3:+.2f} mV{'' if same_side else ' (not compared)'}"
              f"{', WRONG' if wrong else ''}", file=sys.stderr)
    return count


def step_codes(code):
    return min(code + SPAN, 63), max(code - SPAN, 0)


def figures(records, code, thresholds, decide, predict):
    """Residual (V, signed), step (V) and wrong decisions from the records at the code and the step codes."""
    hi, lo = step_codes(code)
    for c in (code, hi, lo):
        if c not in records:
            raise TrimError(f"no record at code {c}")
    levels = {c: settled_record(records[c]) for c in {code, hi, lo}}
    wrong = sum(mismatches(records[c], c, thresholds, decide, predict) for c in sorted({code, hi, lo}))
    return levels[code], (levels[hi] - levels[lo]) / (hi - lo), wrong


# SAMPLE

def main():
    try:
        header, netlist, folder = blockrun.signoff_files()
    except blockrun.RunError as err:
        print(f"trim.py: {err}", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    try:
        # untrimmed
        mid, mid_draws = simulate(folder, MID, deck(header, netlist, MID, (0.0, 0.0, 0.0), PERIODS))
        offset = settled_record(mid)
        states = settled_states(mid)

        # the sample's own comparator
        def strobe(levels, n):
            name = f"trim_comp{n + 1}"
            log = blockrun.ngspice(folder, name, comp_deck(header, netlist, levels, name))
            same_draws(mid_draws, draws(log, f"{name}.log"), (f"trim{MID}.log", f"{name}.log"))
            return comp_strobes(measure.read_wrdata(os.path.join(folder, f"{name}.txt"),
                                                    ["outp", "outn", "cmp_out", "dvdd"]), levels)

        thresholds = comp_thresholds(comp_search(strobe))
        # The model's comparator has one offset that the swap reverses; what the swap does not
        # reverse acts as an output offset that only the comparator sees, and the search trims
        # it in.
        vos = (thresholds[1] - thresholds[0]) / 2
        shift = (thresholds[0] + thresholds[1]) / 2

        # DAC and comparator noise at this corner, and the model's code
        benches = os.path.join(ROOT, "benches")
        dac_mv = blockrun.dac_table(blockrun.deck_log(folder, "trim_dac", os.path.join(benches, "trimdac.sp"),
                                                      header, netlist))
        noise_log = blockrun.deck_log(folder, "trim_noise", os.path.join(benches, "comp_noise.sp"), header, netlist)
        noise_mv = blockrun.figure(noise_log, "comp_noise_mv", "trim_noise.log")
        found = model.search(folder, dac_mv, (offset - shift) * 1e3, vos * 1e3, noise_mv, seed)
        code = int(found["code"])
        if not 0 <= code <= 63:
            raise TrimError(f"model.search gave code {code}")

        # trimmed, and the step about it
        records = {MID: mid}
        todo = []
        for c in (code, *step_codes(code)):
            if c not in records and c not in todo:
                todo.append(c)
        if todo:
            # the first on the mid-scale states plus the DAC's step (it acts at INT1's virtual
            # ground), the others as steps of the same transient
            lead, steps = todo[0], [(c, STEP_PERIODS) for c in todo[1:]]
            start = states + np.array(ladder.offset_state(dac_mv[lead] * 1e-3))
            cols, got = simulate(folder, lead, deck(header, netlist, lead, start, PERIODS, steps))
            same_draws(mid_draws, got, (f"trim{MID}.log", f"trim{lead}.log"))
            records.update(split(cols, lead, PERIODS, steps))

        known = {}

        def decide(c, swap):
            if (c, swap) not in known:
                known[c, swap] = model.decide(folder, dac_mv, (offset - shift) * 1e3, vos * 1e3, c, swap)
            return known[c, swap]

        def predict(c):
            return offset + dac_mv[c] * 1e-3

        residual, step, wrong = figures(records, code, thresholds, decide, predict)
        if MID not in (code, *step_codes(code)):
            wrong += mismatches(mid, MID, thresholds, decide, predict)
        drawn = measure.drawn([netlist, os.path.join(ROOT, "spice", "tus_filter.sp")])
    except (blockrun.RunError, measure.RecordError, model.ModelError) as err:
        print(f"trim.py: {err}", file=sys.stderr)
        return 1
    print(f"comparator thresholds {thresholds[0] * 1e3:+.3f} mV (swap low), {thresholds[1] * 1e3:+.3f} mV "
          f"(swap high); noise {noise_mv:.3f} mV rms; model code {code} (c1 {found['c1']}, c2 {found['c2']}), "
          f"model residual {found['residual_mv']:+.3f} mV as the comparator sees it", file=sys.stderr)
    print(f"output offset {offset * 1e3:+.3f} mV at code {MID} before trim, "
          f"{residual * 1e3:+.3f} mV at code {code} after", file=sys.stderr)
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"code = {code}")
    print(f"residual_mv = {abs(residual) * 1e3:.3f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"cmp_mismatches = {wrong}")
    print(f"comp_offset_mv = {vos * 1e3:.3f}")
    print(f"comp_shift_mv = {shift * 1e3:.3f}")
    print(f"int1_drawn = {drawn}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

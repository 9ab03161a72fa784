import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import blockrun  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

T = trim.T
DVDD = 1.2
OFFSET = 3.1e-3       # output at mid-scale
STEP = 1.02e-3
CODE = 29             # settles to OFFSET - 3 STEP = +0.04 mV
VOS = 2.5e-3
THRESHOLDS = (-VOS, VOS)
# The output is right only from 0.3 us before the sampling instant to phi1's fall, wrong elsewhere;
# cmp_out changes 60 ns after each strobe and holds until the next.
VALID = (measure.T_SAMPLE - 0.3e-6, measure.T_SAMPLE + 0.015e-6)


def level(code):
    return OFFSET + (code - trim.MID) * STEP


def right(vout, sw):
    return int((-vout if sw else vout) + VOS > 0)


MODES = {
    "right": right,
    "stuck_0": lambda vout, sw: 0,
    "stuck_1": lambda vout, sw: 1,
    "reversed": lambda vout, sw: 1 - right(vout, sw),
    "follows_swap": lambda vout, sw: sw,
}


def model_decide(code, swap):
    return right(level(code), swap)


RATIOS = (0.87, -0.61, 1.0)        # v1, i2 and v3 over the output in a test record


def write_record(path, code, mode, dvdd=DVDD, read_level=None, tail=None, periods=trim.PERIODS):
    """One record of `periods` periods at `code`; cmp_out decides as MODES[mode]. tail(k) is
    added to the output in period k."""
    settled = level(code)
    strobes = [(2, 0)] + trim.schedule(periods)[1]
    # cmp_out's level after each strobe: the value set at (period + 0.75) T + 60 ns
    edges = [((p + 0.75) * T + 60e-9, MODES[mode](settled, sw)) for p, sw in strobes]
    rows = []
    for k in range(periods):
        t0 = k * T
        vout = settled + (tail(k) if tail else 0.0)
        instants = [t0, t0 + VALID[0] - 1e-12, t0 + VALID[0], t0 + VALID[1], t0 + VALID[1] + 1e-12,
                    t0 + 0.75 * T + 60e-9 - 1e-12, t0 + 0.75 * T + 60e-9, t0 + T - 1e-12]
        if k == periods - 1:
            instants.append(t0 + T)
        for n, t in enumerate(instants):
            diff = vout if n in (2, 3) else -vout - 0.05
            state = 0
            for te, d in edges:
                if t >= te:
                    state = d
            cmp = dvdd * state
            if read_level is not None and t > (strobes[1][0] + 0.75) * T:
                cmp = read_level
            row = [t]
            for ratio in RATIOS:
                row += [1.5 + ratio * diff / 2, 1.5 - ratio * diff / 2]
            rows.append(row + [cmp, dvdd])
    with open(path, "w") as f:
        f.write(" time " + " ".join(f"v({node})" for node in trim.NODES) + " v(cmp_out) v(dvdd)\n")
        for row in rows:
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return measure.read_wrdata(str(path), [*trim.NODES, "cmp_out", "dvdd"])


def records(tmp_path, mode, code=CODE, **kw):
    return {c: write_record(tmp_path / f"trim{c}.txt", c, mode, **kw) for c in {code, *trim.step_codes(code)}}


# RECORDS

def test_residual_step_and_right_decisions(tmp_path):
    residual, step, wrong = trim.figures(records(tmp_path, "right"), CODE, THRESHOLDS, model_decide, level)
    assert residual == pytest.approx(level(CODE), abs=1e-6)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0


def test_mid_record_states(tmp_path):
    cols = write_record(tmp_path / "trim32.txt", trim.MID, "right", periods=trim.PERIODS)
    assert trim.settled_record(cols) == pytest.approx(OFFSET, abs=1e-7)
    assert trim.settled_states(cols) == pytest.approx([r * OFFSET for r in RATIOS], abs=1e-7)
    assert trim.mismatches(cols, trim.MID, THRESHOLDS, model_decide, level) == 0
    assert trim.mismatches(cols, trim.MID, THRESHOLDS, lambda c, s: 1 - model_decide(c, s), level) == 2


def test_short_record_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="a record of 8 periods"):
        trim.figures(records(tmp_path, "right", periods=8), CODE, THRESHOLDS, model_decide, level)


def test_residual_keeps_its_sign(tmp_path):
    residual = trim.figures(records(tmp_path, "right", code=40), 40, THRESHOLDS, model_decide, level)[0]
    assert residual == pytest.approx(OFFSET + 8 * STEP, abs=1e-6)
    residual = trim.figures(records(tmp_path, "right", code=20), 20, THRESHOLDS, model_decide, level)[0]
    assert residual == pytest.approx(OFFSET - 12 * STEP, abs=1e-6)


def test_step_codes_clamped():
    assert trim.step_codes(32) == (44, 20)
    assert trim.step_codes(58) == (63, 46)
    assert trim.step_codes(3) == (15, 0)


def test_step_at_the_ends(tmp_path):
    # the step codes 63 and 46: a difference over 17 codes, not 24
    residual, step, wrong = trim.figures(records(tmp_path, "right", code=58), 58, THRESHOLDS, model_decide, level)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0


def test_settling_tail_fitted_out(tmp_path):
    # each code's own tail in the ladder's three modes, 4 mV at period 0: the window's mean keeps
    # about a third of it, the fit none
    poles = ladder.modes()

    def tail(sign):
        return lambda k: sign * 4e-3 * float(np.real(sum(p ** k for p in poles)) / 3)
    hi, lo = trim.step_codes(CODE)
    recs = {c: write_record(tmp_path / f"trim{c}.txt", c, "right", tail=tail(s))
            for c, s in ((CODE, 0.7), (hi, 1), (lo, -0.5))}
    residual, step, wrong = trim.figures(recs, CODE, THRESHOLDS, model_decide, level)
    assert residual == pytest.approx(level(CODE), abs=1e-6)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0
    window = np.arange(*trim.schedule(trim.PERIODS)[0])
    assert abs(np.mean([tail(1)(k) for k in window])) > 2e-4


# DECISIONS
# At CODE the output is +0.04 mV, so both swap states read the offset's sign (1); at the step codes
# the output wins: 1, 0 at +12 and 0, 1 at -12.

@pytest.mark.parametrize("mode, count", [("stuck_0", 4), ("stuck_1", 2), ("reversed", 6),
                                         ("follows_swap", 3)])
def test_wrong_comparator_paths_counted(tmp_path, mode, count):
    assert trim.figures(records(tmp_path, mode), CODE, THRESHOLDS, model_decide, level)[2] == count


def test_offset_of_other_sign(tmp_path):
    # with -VOS the comparator at CODE reads 0 in both states, and the right one is wrong by it
    def decide(code, swap):
        return int((-level(code) if swap else level(code)) - VOS > 0)
    assert trim.figures(records(tmp_path, "right"), CODE, (VOS, -VOS), decide, level)[2] == 2
    assert trim.figures(records(tmp_path, "stuck_0"), CODE, (VOS, -VOS), decide, level)[2] == 2


def test_disagreeing_model_counted(tmp_path):
    def reversed_model(code, swap):
        return 1 - model_decide(code, swap)
    assert trim.figures(records(tmp_path, "right"), CODE, THRESHOLDS, reversed_model, level)[2] == 6


def test_model_on_the_other_side_not_compared(tmp_path):
    # a model whose output at CODE sits 3.04 mV low reads 0 with swap low where the transistors
    # read 1: that is its DAC table, not its polarity, and it is not counted
    def predict(code):
        return level(code) - 3.04e-3

    def decide(code, swap):
        return right(predict(code), swap)
    recs = records(tmp_path, "right")
    assert trim.figures(recs, CODE, THRESHOLDS, decide, predict)[2] == 0
    assert trim.figures(recs, CODE, THRESHOLDS, decide, level)[2] == 1
    # reversed, it is wrong wherever both lie on one side: all but that one strobe
    assert trim.figures(recs, CODE, THRESHOLDS, lambda c, s: 1 - decide(c, s), predict)[2] == 5


def test_decision_within_margin_not_judged(tmp_path, monkeypatch):
    # at code 30 (+1.06 mV) an offset of -0.935 mV leaves the swap-low input within the margin:
    # a stuck comparator is wrong only at the step codes
    vos = -level(30) + 0.5 * trim.MARGIN

    def decide(code, swap):
        return int((-level(code) if swap else level(code)) + vos > 0)
    recs = records(tmp_path, "stuck_0", code=30)
    assert trim.figures(recs, 30, (-vos, vos), decide, level)[2] == 2
    monkeypatch.setattr(trim, "MARGIN", 0.0)
    assert trim.figures(recs, 30, (-vos, vos), decide, level)[2] == 3


def test_cmp_out_between_levels_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not a logic level"):
        trim.figures(records(tmp_path, "right", read_level=0.6), CODE, THRESHOLDS, model_decide, level)


def test_dead_logic_supply_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="logic supply"):
        trim.figures(records(tmp_path, "right", dvdd=0.0), CODE, THRESHOLDS, model_decide, level)


def test_missing_record_fails(tmp_path):
    recs = records(tmp_path, "right")
    del recs[trim.step_codes(CODE)[1]]
    with pytest.raises(trim.TrimError, match="no record at code 17"):
        trim.figures(recs, CODE, THRESHOLDS, model_decide, level)


def test_missing_cmp_out_fails(tmp_path):
    path = tmp_path / "trim60.txt"
    path.write_text(" time v(outp) v(outn) v(dvdd)\n0 1.5 1.5 1.2\n1e-3 1.5 1.5 1.2\n")
    with pytest.raises(measure.RecordError, match="no column cmp_out"):
        measure.read_wrdata(str(path), ["outp", "outn", "cmp_out", "dvdd"])


# COMPARATOR OFFSET

def comparator(vos, common=0.0, misread=0.0, q=None, dvdd=1.08, passes=None):
    """The strobes of all passes (trim.comp_search) for a comparator that decides on vd + vos
    (swap low) and -vd + vos (swap high), with a swap-independent shift `common` of both
    thresholds; the differential read back is off the forced one by `misread`. `passes` lists
    the number of levels in each pass, when given."""
    def strobe(levels, n):
        if passes is not None:
            passes.append(len(levels))
        found = []
        for s, vd in levels:
            up = int((-(vd - common) if s else vd - common) + vos > 0)
            found.append((s, vd + misread, dvdd * up if q is None else q, dvdd))
        return found
    return trim.comp_search(strobe)


RESOLUTION = 2 * trim.SEARCH / (trim.GRID - 1) / (trim.POINTS + 1) ** (trim.PASSES - 1)


@pytest.mark.parametrize("vos, common", [(2.5e-3, 0.3e-3), (-3.1e-3, -0.2e-3), (7.2e-3, 0.0),
                                         (0.02e-3, 0.85e-3), (-12.5e-3, 1.5e-3)])
def test_comp_thresholds_known(vos, common):
    low, high = trim.comp_thresholds(comparator(vos, common, misread=0.04e-3))
    assert RESOLUTION == pytest.approx(0.25e-3)
    assert low == pytest.approx(-vos + common + 0.04e-3, abs=RESOLUTION)
    assert high == pytest.approx(vos + common + 0.04e-3, abs=RESOLUTION)


def test_comp_search_passes():
    # thresholds within +-FIRST: the inner grid and two refinements, 22 strobes
    passes = []
    comparator(2.5e-3, 0.3e-3, passes=passes)
    assert passes == [10, 6, 6]
    # a threshold beyond +-FIRST (swap high at +10.5 mV): the outer grid as a pass of its own
    passes = []
    low, high = trim.comp_thresholds(comparator(9.5e-3, 1.0e-3, passes=passes))
    assert passes == [10, 8, 6, 6]
    assert high == pytest.approx(10.5e-3, abs=RESOLUTION)
    assert low == pytest.approx(-8.5e-3, abs=RESOLUTION)


def test_expected_about_each_threshold():
    # thresholds 0.9 mV (swap low) and 0.8 mV (swap high): an offset of -0.05 mV and a shift of 0.85 mV
    thresholds = (0.9e-3, 0.8e-3)
    assert [trim.expected(2.08e-3, sw, thresholds) for sw in (0, 1)] == [1, 0]
    assert [trim.expected(0.2e-3, sw, thresholds) for sw in (0, 1)] == [0, 1]
    assert trim.expected(0.85e-3, 0, thresholds) is None
    assert trim.expected(0.85e-3, 1, thresholds) is None


def test_comp_thresholds_stuck_fails():
    with pytest.raises(trim.TrimError, match="no decision threshold"):
        comparator(2e-3, q=0.0)


def test_comp_thresholds_beyond_search_fails():
    with pytest.raises(trim.TrimError, match="no decision threshold"):
        comparator(20e-3)


def test_comp_thresholds_between_levels_fails():
    with pytest.raises(trim.TrimError, match="not a logic level"):
        comparator(2e-3, q=0.55)


def test_comp_thresholds_missing_swap_state_fails():
    strobes = [st for st in comparator(2e-3) if st[0] == 0]
    with pytest.raises(trim.TrimError, match="with swap 1"):
        trim.comp_thresholds(strobes)


def test_comp_thresholds_not_monotonic_fails():
    strobes = comparator(2e-3)
    # a high decision with swap low far below the threshold
    strobes.append((0, -12e-3, 1.08, 1.08))
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.comp_thresholds(strobes)


def test_comp_deck_levels_and_read_back(tmp_path):
    levels = trim.comp_levels([])
    inner = len(levels) // 2
    assert inner == 5 and levels[0] == (0, -trim.FIRST) and levels[-1] == (1, trim.FIRST)
    text = trim.comp_deck("h.spice", "n.spice", levels, "trim_comp1")
    # swap rises once, between the last swap-low strobe and the first swap-high one
    move = trim.T_FIRST + (inner - 1) * trim.T_EVERY + trim.T_MOVE
    assert f"vswap cmp_swap 0 pwl(0 0 {move:.9g} {{vddl*0}} {move + 20e-9:.9g} {{vddl*1}})" in text
    assert f"{move + 20e-9:.9g} {-trim.FIRST:.6g}" in text
    # a record with cmp_out high only at strobe 3, the forced level read back
    times = np.arange(0, trim.T_FIRST + 2 * inner * trim.T_EVERY, 10e-9)
    strobe = np.clip(np.floor((times - trim.T_FIRST) / trim.T_EVERY), 0, None)
    diff = -trim.FIRST + strobe * 4e-3
    cmp = np.where(strobe == 3, 1.08, 0.0)
    path = tmp_path / "trim_comp1.txt"
    with open(path, "w") as f:
        f.write(" time v(outp) v(outn) v(cmp_out) v(dvdd)\n")
        for row in zip(times, 1.5 + diff / 2, 1.5 - diff / 2, cmp, np.full(len(times), 1.08)):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    cols = measure.read_wrdata(str(path), ["outp", "outn", "cmp_out", "dvdd"])
    got = trim.comp_strobes(cols, levels)
    assert [round(g[1] * 1e3, 6) for g in got[:4]] == [-8.0, -4.0, 0.0, 4.0]
    assert [g[2] for g in got[:5]] == [0.0, 0.0, 0.0, 1.08, 0.0]


# DRAWS AND BLOCK DECKS

def probes(values):
    return "\n".join(f"delvto {name} {v:.6e}" for name, v in zip(trim.PROBES, values)) + "\n"


def test_same_draws_pass_and_differ():
    a = trim.draws(probes([1.1e-3, -2.0e-3, 0.4e-3, 3.0e-4]), "a")
    b = trim.draws(probes([1.1e-3, -2.0e-3, 0.4e-3, 3.0e-4]), "b")
    trim.same_draws(a, b, ("a", "b"))
    c = trim.draws(probes([1.1e-3, -2.0e-3, 0.4e-3, -1.7e-3]), "c")
    with pytest.raises(trim.TrimError, match="different mismatch"):
        trim.same_draws(a, c, ("a", "c"))


def test_missing_or_garbled_draw_fails():
    with pytest.raises(trim.TrimError, match="delvto of"):
        trim.draws(probes([1e-3, 2e-3, 3e-3]), "log")
    with pytest.raises(trim.TrimError, match="no number"):
        trim.draws(probes([1e-3, 2e-3, 3e-3, 4e-3]).replace("4.000000e-03", "4.0e-0x3"), "log")


def test_trimdac_prints_each_code(tmp_path):
    text = blockrun.with_models(os.path.join(ROOT, "benches", "trimdac.sp"), "header.spice", "cells.spice")
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert 'echo "dac_code $&k' in text


def test_record_deck_starts_and_strobes():
    text = trim.deck("h.spice", "n.spice", 45, (4e-3, -2e-3, 5e-3), 16)
    assert ".param v1ic=0.004000 i2ic=-0.002000 v3ic=0.005000" in text
    assert f"tran 100n {16 * T:.9g} " in text
    # latch set in period 2, strobes in periods 12 (swap low) and 14 (swap high), mid-phi2
    for period in (2, 12, 14):
        assert f" {(period + 0.75) * T:.9g} 0 " in text
    assert f" {14 * T + 1e-6 + 15e-9:.9g} {{vddl}}" in text
    assert trim.schedule(24) == ((4, 20), [(20, 0), (22, 1)])


def test_decks_share_the_filter():
    # the kit draws mismatch as it expands subcircuits, so every deck of a sample must hold the
    # same includes and instances in the same order
    # (the records' step control, filter_steps.inc, holds sources and resistors of its own and no
    # subcircuit, and the comparator passes leave it out)
    def structure(text):
        return [line for line in text.splitlines() if line.startswith((".include", "x"))
                and not line.endswith("filter_steps.inc")]
    record = trim.deck("h.spice", "n.spice", 45, (4e-3, -2e-3, 5e-3), 16)
    comp = trim.comp_deck("h.spice", "n.spice", trim.comp_levels([]), "c")
    assert structure(record) == structure(trim.deck("h.spice", "n.spice", 32, (0, 0, 0), 24))
    assert structure(record) == structure(comp)
    assert len(structure(record)) == 3
    assert record.count("/benches/filter_steps.inc\n") == 1 and "filter_steps.inc" not in comp
    steps = open(os.path.join(ROOT, "benches", "filter_steps.inc")).read()
    assert not [line for line in steps.splitlines() if line.lower().startswith((".include", ".lib", "x"))]




def test_step_records_follow_in_one_transient():
    steps = [(57, trim.STEP_PERIODS), (33, trim.STEP_PERIODS)]
    text = trim.deck("h.spice", "n.spice", 45, (4e-3, -2e-3, 5e-3), 24, steps)
    end = 24 + 2 * trim.STEP_PERIODS
    assert f"tran 100n {end * T:.9g} " in text
    # 45 = 101101, 57 = 111001, 33 = 100001: trim2 falls at the first move, trim3 rises and falls
    first, second = 24 * T + trim.T_MIDPHI1, (24 + trim.STEP_PERIODS) * T + trim.T_MIDPHI1
    bit2 = next(line for line in text.splitlines() if line.startswith("vt2 "))
    assert bit2 == (f"vt2 trim2 0 pwl(0 {{vddl*1}} {first:.9g} {{vddl*1}} {first + 15e-9:.9g} {{vddl*0}} "
                    f"{second:.9g} {{vddl*0}} {second + 15e-9:.9g} {{vddl*0}})")
    bit3 = next(line for line in text.splitlines() if line.startswith("vt3 "))
    assert f"{first + 15e-9:.9g} {{vddl*1}} {second:.9g} {{vddl*1}} {second + 15e-9:.9g} {{vddl*0}})" in bit3
    # each record strobes 4 and 2 periods before its end
    for period in (2, 20, 22, 36, 38, 52, 54):
        assert f" {(period + 0.75) * T:.9g} 0 " in text
    # breakpoints 3 to 4 ns after each move, where the bits' level shifters flip
    assert f" {first + 3.5e-9:.9g} 1 " in text and f" {second + 3.5e-9:.9g} 1 " in text
    # a record alone keeps its bits as levels
    alone = trim.deck("h.spice", "n.spice", 45, (4e-3, -2e-3, 5e-3), 24)
    assert "vt2 trim2 0 {vddl*1}" in alone and "pwl" not in next(
        line for line in alone.splitlines() if line.startswith("vt2 "))


def test_split_records_of_one_transient(tmp_path):
    hi, lo = trim.step_codes(CODE)
    parts = [(CODE, trim.PERIODS), (hi, trim.STEP_PERIODS), (lo, trim.STEP_PERIODS)]
    whole, start = None, 0
    for c, n in parts:
        # a step's first periods still move, which its fit leaves out
        tail = (lambda k: 5e-3 if k < trim.STEP_FIRST_FIT else 0.0) if start else None
        cols = write_record(tmp_path / f"part{c}.txt", c, "right", periods=n, tail=tail)
        keep = cols["time"] > 0 if start else cols["time"] >= 0
        cols = {name: wave[keep] for name, wave in cols.items()}
        cols["time"] = cols["time"] + start * T
        whole = cols if whole is None else {name: np.concatenate([whole[name], cols[name]]) for name in whole}
        start += n
    recs = trim.split(whole, CODE, trim.PERIODS, parts[1:])
    assert sorted(recs) == sorted([CODE, hi, lo])
    assert trim.first_fit(recs[CODE]) == trim.FIRST_FIT and trim.first_fit(recs[hi]) == trim.STEP_FIRST_FIT
    residual, step, wrong = trim.figures(recs, CODE, THRESHOLDS, model_decide, level)
    assert residual == pytest.approx(level(CODE), abs=1e-6)
    assert step == pytest.approx(STEP, rel=1e-4)
    assert wrong == 0
    # fitted from period 0, the step's tail moves its figure
    bad = dict(recs[hi], first_fit=0)
    assert abs(trim.settled_record(bad) - level(hi)) > 1e-4
    short = {name: wave[whole["time"] < (trim.PERIODS + 10) * T] for name, wave in whole.items()}
    with pytest.raises(trim.TrimError, match="ends before"):
        trim.split(short, CODE, trim.PERIODS, parts[1:])

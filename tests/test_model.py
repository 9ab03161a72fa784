import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402
import logic  # noqa: E402
import model  # noqa: E402
import search  # noqa: E402

FS = 128e3
IDEAL = np.arange(64) - 32.0


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def settled_output(folder, ota1_offset, units=None):
    """v3 after settling with this input-referred offset on OTA1, code 32."""
    out = model._run(folder, units or model.counts(),
                     ["+mode=decide", f"+ota1_offset={ota1_offset:.12e}", "+code=32", "+swap=0"])
    return float(out["decide"][0][1])


def tone_gain_db(samples, f):
    n = len(samples)
    cycles = f * n / FS
    assert abs(cycles - round(cycles)) < 1e-9
    spectrum = np.fft.rfft(samples) * 2 / n
    return 20 * np.log10(abs(spectrum[int(round(cycles))]))


# COUNTS

def test_counts_are_the_netlists():
    units = ladder.derive()["units"]
    got = model.counts()
    assert got == {name: {b: v for b, v in u.items() if b != "max_ratio_error"} for name, u in units.items()}


def copy_netlists(tmp_path):
    os.makedirs(tmp_path / "spice")
    for k in (1, 2, 3):
        shutil.copy(os.path.join(ROOT, "spice", f"tus_int{k}.sp"), tmp_path / "spice")
    return tmp_path / "spice"


def test_counts_follow_an_edited_netlist(tmp_path):
    spice = copy_netlists(tmp_path)
    path = spice / "tus_int3.sp"
    text = path.read_text().replace("XC3_dampp rp a2p cap_cmim w=5.6u l=5.6u m=12",
                                    "XC3_dampp rp a2p cap_cmim w=5.6u l=5.6u m=13")
    path.write_text(text.replace("XC3_dampn rn a2n cap_cmim w=5.6u l=5.6u m=12",
                                 "XC3_dampn rn a2n cap_cmim w=5.6u l=5.6u m=13"))
    assert model.counts(str(tmp_path))["int3"]["damp"] == 13


@pytest.mark.parametrize("old, new", [
    ("XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=18", "XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=19"),  # sides differ
    ("XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=18", "* removed"),                                    # a side missing
    ("XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=18", "XC1_i2n rn a3n cap_cmim w=5.6u l=5.6u m=x"),   # garbled
    ("XC1_dampp rp a2p", "XC1_extrap rp a2p"),                                                      # unknown branch
])
def test_counts_refuse_a_broken_netlist(tmp_path, old, new):
    spice = copy_netlists(tmp_path)
    path = spice / "tus_int1.sp"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(model.ModelError):
        model.counts(str(tmp_path))


def test_counts_refuse_a_missing_netlist(tmp_path):
    spice = copy_netlists(tmp_path)
    os.remove(spice / "tus_int2.sp")
    with pytest.raises(model.ModelError):
        model.counts(str(tmp_path))


# EQUATIONS

def test_offset_gain_is_the_ladders(folder):
    for ota1 in (1e-3, -2.5e-3):
        gain = settled_output(folder, ota1) / ota1
        assert gain == pytest.approx(ladder.offset_gain(), rel=1e-3)


def test_offset_gain_follows_the_counts(folder):
    units = model.counts()
    units["int1"]["damp"] = 19.5
    units["int3"]["i2"] = 16.25
    gain = settled_output(folder, 1e-3, units) / 1e-3
    assert gain == pytest.approx(ladder.offset_gain(model.ratios(units)), rel=1e-3)
    assert abs(gain - ladder.offset_gain()) > 0.05


@pytest.mark.parametrize("f", [1e3, 12e3])
def test_record_gain_is_the_ladders(folder, f):
    want = 20 * np.log10(abs(ladder.response(f, model.ratios(model.counts()))[2]))
    samples = model.record(folder, [(f, 0.4)], 256)
    assert tone_gain_db(samples, f) - 20 * np.log10(0.4) == pytest.approx(want, abs=0.02)


def test_record_of_two_tones_and_other_counts(folder):
    units = model.counts()
    units["int2"]["v1"] = 17.3
    c = model.ratios(units)
    samples = model.record(folder, [(1e3, 0.3), (12e3, 0.6)], 256, counts=units)
    for f, amp in ((1e3, 0.3), (12e3, 0.6)):
        want = 20 * np.log10(abs(ladder.response(f, c)[2]) * amp)
        assert tone_gain_db(samples, f) == pytest.approx(want, abs=0.02)
    # the other counts move the 12 kHz gain well past the tolerance
    base = 20 * np.log10(abs(ladder.response(12e3, model.ratios(model.counts()))[2]) * 0.6)
    assert abs(tone_gain_db(samples, 12e3) - base) > 0.1


def test_record_holds_the_input_at_zero_offset(folder):
    samples = model.record(folder, [], 64)
    assert np.max(np.abs(samples)) < 1e-6


# SEARCH

def expected_codes(filter_mv, comp_mv, dac):
    c1 = max([0] + [c for c in range(1, 64) if filter_mv + dac[c] + comp_mv <= 0])
    c2 = max([0] + [c for c in range(1, 64) if filter_mv + dac[c] - comp_mv < 0])
    return c1, c2, (c1 + c2 + 1) >> 1


@pytest.mark.parametrize("filter_mv, comp_mv, step", [(12.3, 5.0, 1.0), (-12.3, -5.0, 1.0), (-7.37, 3.3, 1.1),
                                                      (20.55, -7.9, 0.9)])
def test_search_lands_on_the_expected_code(folder, filter_mv, comp_mv, step):
    dac = step * IDEAL
    c1, c2, code = expected_codes(filter_mv, comp_mv, dac)
    r = model.search(folder, None if step == 1.0 else dac, filter_mv, comp_mv, 0.0, 1)
    assert (r["c1"], r["c2"], r["code"]) == (c1, c2, code)
    assert r["cycles"] == 1792
    assert r["residual_mv"] == pytest.approx(filter_mv + dac[code], abs=0.005)
    assert [d[2] for d in r["decisions"]] == [0] * 6 + [1] * 6
    assert [d[0] for d in r["decisions"]] == [256 + 128 * k for k in range(1, 13)]


def test_search_known_case(folder):
    # filter +12.3 mV, comparator +5 mV, 1 mV a code: the direct search ends on 14, the swapped on 24
    r = model.search(folder, None, 12.3, 5.0, 0.0, 1)
    assert (r["c1"], r["c2"], r["code"]) == (14, 24, 19)
    assert r["residual_mv"] == pytest.approx(-0.7, abs=0.005)


@pytest.mark.parametrize("fixed_mv", [1.2, -1.2])
def test_search_reaches_a_sign_triple(folder, fixed_mv):
    # filter +15 mV, comparator -8 mV, fixed part +-1.2 mV, 1 mV a code: the fixed part moves both
    # thresholds the same way, so the code moves by it and the output settles near -fixed_mv
    c1, c2, code = expected_codes(15.0 + fixed_mv, -8.0, IDEAL)
    r = model.search(folder, None, 15.0, -8.0, 0.0, 1, comp_fixed_mv=fixed_mv)
    assert (r["c1"], r["c2"], r["code"]) == (c1, c2, code)
    assert r["residual_mv"] == pytest.approx(15.0 + IDEAL[code], abs=0.005)
    assert abs(r["residual_mv"] + fixed_mv) <= 1.0 + 1e-9


def test_search_known_case_with_a_fixed_part(folder):
    # filter +12.3 mV, comparator +5 mV, fixed part +1.0 mV, 1 mV a code: the direct search ends on
    # 13 (12.3 + 1 + 5 + 13 - 32 = -0.7), the swapped on 23 (12.3 + 1 - 5 + 23 - 32 = -0.7): code 18
    # at -1.7 mV. With the fixed part of the wrong sign the code is 20 at +0.3 mV, and with the fixed
    # part behind the swap (cancelled) 19 at -0.7 mV, as in test_search_known_case.
    r = model.search(folder, None, 12.3, 5.0, 0.0, 1, comp_fixed_mv=1.0)
    assert (r["c1"], r["c2"], r["code"]) == (13, 23, 18)
    assert r["residual_mv"] == pytest.approx(-1.7, abs=0.005)
    r = model.search(folder, None, 12.3, 5.0, 0.0, 1, comp_fixed_mv=-1.0)
    assert (r["c1"], r["c2"], r["code"]) == (15, 25, 20)
    assert r["residual_mv"] == pytest.approx(0.3, abs=0.005)


def test_search_clips_at_the_ends(folder):
    assert model.search(folder, None, 45.0, 2.0, 0.0, 1)["code"] == 0
    assert model.search(folder, None, -45.0, 2.0, 0.0, 1)["code"] == 63


def test_search_noise_is_seeded(folder):
    # 0.05 mV from a threshold, 0.3 mV of noise: seeds differ in their decisions, a seed repeats
    runs = [model.search(folder, None, 12.05, 5.0, 0.3, seed) for seed in (1, 1, 2, 3, 4, 5)]
    assert runs[0]["decisions"] == runs[1]["decisions"]
    assert len({tuple(r["decisions"]) for r in runs}) > 1


def test_decide_reads_the_output_sign(folder):
    # output at code 20 is +0.3 mV, at code 19 -0.7 mV
    assert model.decide(folder, None, 12.3, 0.0, 20, 0) == 1
    assert model.decide(folder, None, 12.3, 0.0, 20, 1) == 0
    assert model.decide(folder, None, 12.3, 0.0, 19, 0) == 0
    assert model.decide(folder, None, 12.3, 0.0, 19, 1) == 1
    # the comparator's own offset: +1 mV turns code 19's -0.7 mV high in both swap states
    assert model.decide(folder, None, 12.3, 1.0, 19, 0) == 1
    assert model.decide(folder, None, 12.3, 1.0, 19, 1) == 1


def test_decide_fixed_part_keeps_its_sign(folder):
    # the fixed part reads as the output does: code 19's -0.7 mV with +1 mV reads as +0.3 mV (high
    # with swap low, low with swap high), code 20's +0.3 mV with -1 mV as -0.7 mV
    assert model.decide(folder, None, 12.3, 0.0, 19, 0, comp_fixed_mv=1.0) == 1
    assert model.decide(folder, None, 12.3, 0.0, 19, 1, comp_fixed_mv=1.0) == 0
    assert model.decide(folder, None, 12.3, 0.0, 20, 0, comp_fixed_mv=-1.0) == 0
    assert model.decide(folder, None, 12.3, 0.0, 20, 1, comp_fixed_mv=-1.0) == 1


def test_decide_uses_the_dac_table(folder):
    dac = 2.0 * IDEAL
    # at code 26 the doubled table gives -12 mV against +11 mV of filter offset
    assert model.decide(folder, dac, 11.0, 0.0, 26, 0) == 0
    assert model.decide(folder, None, 11.0, 0.0, 26, 0) == 1


# BROKEN INPUTS

@pytest.mark.parametrize("dac", [IDEAL[:63], np.append(IDEAL, 1.0), IDEAL + 1.0,
                                 np.where(np.arange(64) == 5, np.nan, IDEAL), "garbage"])
def test_search_refuses_a_bad_dac_table(folder, dac):
    with pytest.raises(model.ModelError):
        model.search(folder, dac, 1.0, 1.0, 0.1, 1)


def test_refuses_bad_arguments(folder):
    with pytest.raises(model.ModelError):
        model.search(folder, None, float("nan"), 1.0, 0.1, 1)
    with pytest.raises(model.ModelError):
        model.decide(folder, None, 1.0, 1.0, 64, 0)
    with pytest.raises(model.ModelError):
        model.record(folder, [(70e3, 0.1)], 16)
    with pytest.raises(model.ModelError):
        model.record(folder, [(1e3, 0.1)], 0)
    for bad in (None, "abc", -3.0, float("inf")):
        units = model.counts()
        units["int2"]["v3"] = bad
        with pytest.raises(model.ModelError):
            model.record(folder, [(1e3, 0.1)], 16, counts=units)
    units = model.counts()
    del units["int2"]["v3"]
    with pytest.raises(model.ModelError):
        model.record(folder, [(1e3, 0.1)], 16, counts=units)


def test_unparsed_model_output_fails(folder, monkeypatch):
    monkeypatch.setitem(model.LINE, "decide", model.LINE["v3"])
    with pytest.raises(model.ModelError):
        model.decide(folder, None, 1.0, 0.0, 32, 0)


def test_broken_model_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tus_model_run; initial begin x = ; end endmodule\n")
    monkeypatch.setattr(model, "SOURCES", [str(broken)])
    with pytest.raises(model.ModelError):
        model.decide(str(tmp_path / "run"), None, 1.0, 0.0, 32, 0)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", ["model/no_such_model.sv"])
    with pytest.raises(model.ModelError):
        model.decide(str(tmp_path), None, 1.0, 0.0, 32, 0)


# SEARCH BENCH

def test_worst_in_both_orders():
    a = {"residual_mv": -1.7, "cycles": 1792}
    b = {"residual_mv": 0.9, "cycles": 1800}
    assert search.worst([a, b]) == (1.7, 1800)
    assert search.worst([b, a]) == (1.7, 1800)
    with pytest.raises(search.SearchError):
        search.worst([])


def test_cases_hold_the_bounds_and_both_signs():
    cases = search.cases()
    steps = int(round(2 * search.FILTER_BOUND_MV / search.SWEEP_STEP_MV)) + 1
    assert len(cases) == 4 + 2 * steps + 8 + 4 * steps
    pairs = {(f, c, 0.0) for f in (15.0, -15.0) for c in (8.0, -8.0)}
    assert set(cases[:4]) == pairs
    sweep = cases[4:4 + 2 * steps]
    assert {c for _, c, _ in sweep} == {8.0, -8.0}
    assert {x for _, _, x in sweep} == {0.0}
    assert min(f for f, _, _ in sweep) == pytest.approx(-15.0) and max(f for f, _, _ in sweep) == pytest.approx(15.0)
    triples = {(f, c, x) for f in (15.0, -15.0) for c in (8.0, -8.0) for x in (1.2, -1.2)}
    assert set(cases[4 + 2 * steps:12 + 2 * steps]) == triples
    fixed_sweep = cases[12 + 2 * steps:]
    assert {(c, x) for _, c, x in fixed_sweep} == {(c, x) for c in (8.0, -8.0) for x in (1.2, -1.2)}
    assert min(f for f, _, _ in fixed_sweep) == pytest.approx(-15.0)
    assert max(f for f, _, _ in fixed_sweep) == pytest.approx(15.0)


def test_cases_keep_the_seeds_of_the_pairs_and_the_sweep():
    # new cases come last, so a case that was there before keeps its seed (SEED + k)
    cases = search.cases()
    assert cases[4] == (pytest.approx(-15.0), 8.0, 0.0)
    steps = int(round(2 * search.FILTER_BOUND_MV / search.SWEEP_STEP_MV)) + 1
    assert cases[3 + 2 * steps] == (pytest.approx(15.0), -8.0, 0.0)


# LOGIC BENCH RUNNER

def test_logic_runner_reads_its_figure(tmp_path):
    bench = tmp_path / "bench.sv"
    bench.write_text('module bench; initial begin $display("FAIL one"); $display("bench_failures = 1"); end endmodule\n')
    assert logic.run(str(tmp_path), str(bench), "bench_failures") == (1, ["FAIL one"])


@pytest.mark.parametrize("body", [
    'initial $display("nothing");',                  # no figure
    'initial $display("bench_failures = x");',       # garbled
    'initial begin x = ; end',                       # does not compile
    'initial $fatal(1, "stop");',                    # stops early
])
def test_logic_runner_fails_without_a_figure(tmp_path, body):
    bench = tmp_path / "bench.sv"
    bench.write_text(f"module bench; {body} endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run(str(tmp_path), str(bench), "bench_failures")


def test_logic_runner_fails_on_a_missing_bench(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(str(tmp_path), str(tmp_path / "none.sv"), "bench_failures")


# PLANTED MODEL FAULTS

@pytest.mark.parametrize("patch, wrong", [("model_fixed_behind_swap.patch", (13, 25, 19)),
                                          ("model_fixed_sign.patch", (15, 25, 20))])
def test_known_case_with_a_fixed_part_catches_a_planted_fault(tmp_path, monkeypatch, patch, wrong):
    # the patch applied to a copy of the model: the known case of test_search_known_case_with_a_fixed_part
    # (13, 23, 18) lands elsewhere
    copy = tmp_path / "copy"
    for source in model.SOURCES:
        os.makedirs(copy / os.path.dirname(source), exist_ok=True)
        shutil.copy(os.path.join(ROOT, source), copy / source)
    run = subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "faults", patch)], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    monkeypatch.setattr(model, "SOURCES", [str(copy / s) for s in model.SOURCES])
    r = model.search(str(tmp_path / "run"), None, 12.3, 5.0, 0.0, 1, comp_fixed_mv=1.0)
    assert (r["c1"], r["c2"], r["code"]) == wrong
    assert (r["c1"], r["c2"], r["code"]) != (13, 23, 18)

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402

DERIVED = ladder.derive()


def spice_counts(k):
    counts = {}
    for line in open(os.path.join(ROOT, "spice", f"tus_int{k}.sp")):
        m = re.match(r"(?i)XC(\d)_(\w+?)(p|n)\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)", line)
        if m:
            assert int(m[1]) == k
            assert m[4] == m[5] == f"{ladder.CU_W_UM}u", line
            counts.setdefault("cint" if m[2] == "int" else m[2], set()).add(int(m[6]))
    return counts


@pytest.mark.parametrize("k", [1, 2, 3])
def test_spice_counts_match_derivation(k):
    want = {b: v for b, v in DERIVED["units"][f"int{k}"].items() if b != "max_ratio_error"}
    got = spice_counts(k)
    assert set(got) == set(want)
    for branch, n in want.items():
        assert got[branch] == {n}, f"INT{k} {branch}: SPICE {got[branch]} (both sides), derivation {n}"


def test_element_values():
    # 0.22 dB Chebyshev, n = 3
    assert DERIVED["g"] == pytest.approx([1.2591, 1.1504, 1.2591], abs=1e-4)
    assert DERIVED["k"] == pytest.approx([8.55, 7.81, 8.55], abs=0.01)


def test_built_counts_figures():
    assert DERIVED["units"]["int1"]["cint"] == 137
    assert DERIVED["total_units"] == 496
    got = DERIVED["figures_rounded"]
    assert got["gain_1k_db"] == pytest.approx(-0.157, abs=0.001)
    assert got["atten_12k_db"] == pytest.approx(34.28, abs=0.01)
    assert got["ripple_db"] == pytest.approx(0.2205, abs=0.0005)
    assert got["atten_12k_db"] >= 33


def test_ripple_margin_under_capacitor_mismatch():
    spread = DERIVED["ripple_mismatch"]
    assert spread["three_sigma_db"] <= 0.25 - 0.01
    assert spread["sigma_db"] > 0


def test_ripple_margin_catches_the_unrounded_limit():
    # The first cut's counts (176/30/20/23, 143/16/12, 133/23/15) sat at the limit with no margin.
    first_cut = {"int1": {"cint": 176, "in": 30, "damp": 20, "i2": 23},
                 "int2": {"cint": 143, "v1": 16, "v3": 12},
                 "int3": {"cint": 133, "i2": 23, "damp": 15}}
    assert ladder.figures(ladder.ratios(first_cut, DERIVED["ideal"]))["ripple_db"] == pytest.approx(0.2496, abs=1e-4)
    assert ladder.ripple_mismatch(first_cut)["three_sigma_db"] > 0.25


def test_dr1_branch_timing():
    fig = DERIVED["figures_ideal"]
    assert fig["gain_1k_db"] == pytest.approx(-0.159, abs=0.001)
    assert fig["atten_12k_db"] == pytest.approx(34.30, abs=0.01)
    assert fig["ripple_db"] == pytest.approx(0.218, abs=0.001)


def _figures_with_timing(delay1, delay3):
    """Gain, attenuation and ripple from a time-domain run with the terminations' timing chosen."""
    c = DERIVED["ideal"]

    def run(f, n=4096):
        v1 = i2 = v3 = 0.0
        out = np.zeros(n)
        i1, i2c, i3 = c["int1"], c["int2"], c["int3"]
        for t in range(n):
            u = math.sin(2 * math.pi * f * t / ladder.FS)
            i2_old, v1_old, v3_old = i2, v1, v3
            # INT1 in phi1 (damping delay-free: implicit in v1[n]; delayed: v1[n-1])
            if delay1:
                v1 = v1_old + i1["in"] * u - i1["damp"] * v1_old - i1["i2"] * i2_old
            else:
                v1 = (v1_old + i1["in"] * u - i1["i2"] * i2_old) / (1 + i1["damp"])
            # INT3 in phi1
            if delay3:
                v3 = v3_old + i3["i2"] * i2_old - i3["damp"] * v3_old
            else:
                v3 = (v3_old + i3["i2"] * i2_old) / (1 + i3["damp"])
            # INT2 in phi2, reading this period's v1 and v3
            i2 = i2_old + i2c["v1"] * v1 - i2c["v3"] * v3
            out[t] = v3
        rec = out[-2048:]
        cycles = f * 2048 / ladder.FS
        return 2 * abs(np.fft.rfft(rec)[int(round(cycles))]) / 2048

    g1, g12 = (20 * math.log10(run(f)) for f in (1e3, 12e3))
    return g1, g1 - g12


def test_time_domain_equals_z_domain():
    g1, att = _figures_with_timing(False, True)
    assert g1 == pytest.approx(DERIVED["figures_ideal"]["gain_1k_db"], abs=1e-3)
    assert att == pytest.approx(DERIVED["figures_ideal"]["atten_12k_db"], abs=1e-2)


def test_dr1_failing_timings():
    g1, _ = _figures_with_timing(False, False)
    assert g1 == pytest.approx(-0.193, abs=0.002)
    _, att = _figures_with_timing(True, True)
    assert att == pytest.approx(33.31, abs=0.05)


def test_step_is_the_z_domain_response():
    # a 1 kHz sine stepped through ladder.step settles on ladder.response's amplitude
    c = DERIVED["ideal"]
    n = 4096
    state, out = (0.0, 0.0, 0.0), []
    for t in range(n):
        state = ladder.step(state, math.sin(2 * math.pi * 1e3 * t / ladder.FS), c)
        out.append(state[2])
    rec = np.array(out[-2048:])
    amplitude = 2 * abs(np.fft.rfft(rec)[16]) / 2048
    assert amplitude == pytest.approx(abs(ladder.response(1e3, c)[2]), rel=1e-4)

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402


def deck(name):
    return open(os.path.join(ROOT, "benches", name)).read()


def test_tones_initial_state_is_the_sines_steady_state():
    text = deck("tones.sp")
    amps = dict(re.findall(r"(ain|a12)=([0-9.]+)", re.search(r"(?m)^\.param ain=.*$", text)[0]))
    ic = dict(re.findall(r"(v1ic|i2ic|v3ic)=(-?[0-9.]+)", re.search(r"(?m)^\.param v1ic=.*$", text)[0]))
    want = [sum(x) for x in zip(ladder.steady_state_ic(1e3, float(amps["ain"]), 3.78e-6),
                                ladder.steady_state_ic(12e3, float(amps["a12"]), 3.78e-6))]
    got = [float(ic[k]) for k in ("v1ic", "i2ic", "v3ic")]
    assert got == pytest.approx(want, abs=2e-6)


def test_trimdac_offset_gain():
    got = float(re.search(r"(?m)^let kout = ([0-9.]+)", deck("trimdac.sp"))[1])
    assert got == pytest.approx(ladder.offset_gain(), abs=1e-4)


def test_sampling_instant_inside_phi1():
    # sampled 20 ns before phi1 starts to fall
    import measure
    tper, tr, gap = 1 / 128e3, 15e-9, 100e-9
    fall = tper / 2 - gap - tr
    assert 0 < fall - measure.T_SAMPLE <= 25e-9

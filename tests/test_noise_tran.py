import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import measure  # noqa: E402
import noise_tran  # noqa: E402


def numeric_ratio(fc, ts, n=2000001):
    # the held source's PSD 2 sigma^2 ts sinc^2(f ts) through |H|^2 = 1/(1 + (f/fc)^2), integrated
    f = np.linspace(0.0, 400.0 / ts, n)
    var = np.trapezoid(np.sinc(f * ts) ** 2 / (1 + (f / fc) ** 2), f)
    return var / (fc * math.pi / 2)


@pytest.mark.parametrize("fc,ts", [(2.1e6, 50e-9), (2.7e6, 50e-9), (1e6, 200e-9)])
def test_held_source_ratio_against_the_spectrum(fc, ts):
    assert noise_tran.held_source_ratio(fc, ts) == pytest.approx(numeric_ratio(fc, ts), rel=3e-3)


def test_held_source_is_white_when_short():
    assert noise_tran.held_source_ratio(1e6, 1e-10) == pytest.approx(1.0, rel=2e-3)


def test_sigma_of_a_held_draw():
    # S_w = 1e-15 V^2/Hz held 50 ns: sqrt(1e-15 / 1e-7) = 1e-4 V, times the scale
    assert noise_tran.sigma(1e-15, 50e-9, 10.0) / 1e-3 == pytest.approx(1.0, rel=1e-9)


def test_measured_sine_in_and_out_of_band():
    n, fs = 160, 128e3
    t = np.arange(n) / fs
    inband = 1e-3 * np.sin(2 * math.pi * 2 * fs / n * t)         # 1.6 kHz, bin 2
    outband = 1e-3 * np.sin(2 * math.pi * 20 * fs / n * t)       # 16 kHz, bin 20
    got = noise_tran.measured(inband)
    assert got["full"] / 0.5e-6 == pytest.approx(1.0, rel=1e-9)
    assert got["band"] / 0.5e-6 == pytest.approx(1.0, rel=1e-9)
    assert got["bins"] == 4
    got = noise_tran.measured(inband + outband)
    assert got["full"] / 1e-6 == pytest.approx(1.0, rel=1e-9)
    assert got["band"] / 0.5e-6 == pytest.approx(1.0, rel=1e-9)


def test_measured_white_noise_of_known_variance():
    rng = np.random.default_rng(5)
    v = rng.standard_normal(2 ** 16) * 1e-4
    got = noise_tran.measured(v - v.mean())
    assert got["full"] / 1e-8 == pytest.approx(1.0, rel=0.02)
    # 0..3.4 kHz is 3.4/64 of the band
    assert got["band"] / (1e-8 * 3.4 / 64) == pytest.approx(1.0, rel=0.05)


def write_record(path, nper, fclk=128e3, value=lambda t: 0 * t):
    t = np.linspace(0, nper / fclk, nper * 64 + 1)
    d = value(t)
    with open(path, "w") as f:
        f.write(" time v(outp) v(outn)\n")
        for a, b in zip(t, d):
            f.write(f"{a:.12e} {1.5 + b / 2:.12e} {1.5 - b / 2:.12e}\n")


def test_record_samples_and_scale(tmp_path):
    # a ramp of 1 V a period: samples at k/fclk + T_SAMPLE, over the scale, mean removed
    path = tmp_path / "noise_tran.txt"
    write_record(path, 20, value=lambda t: t * 128e3)
    v = noise_tran.record(str(path), nper=20, nsettle=4, scale=10.0)
    assert len(v) == 16
    assert np.allclose(np.diff(v), 0.1, atol=1e-6)
    assert abs(v.mean()) < 1e-12


def test_record_fails_on_missing_or_short(tmp_path):
    with pytest.raises(measure.RecordError):
        noise_tran.record(str(tmp_path / "none.txt"), nper=20, nsettle=4)
    path = tmp_path / "noise_tran.txt"
    write_record(path, 10)
    with pytest.raises(measure.RecordError):
        noise_tran.record(str(path), nper=20, nsettle=4)

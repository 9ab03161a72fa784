import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import measure  # noqa: E402
import noise_tran  # noqa: E402


def closed_form_ratio(fc, ts):
    # held white noise (triangular autocorrelation sigma^2 (1 - |tau|/ts)) through h = wc exp(-wc t),
    # whose autocorrelation is wc/2 exp(-wc |tau|): var = sigma^2 (1 - (1 - exp(-a))/a), a = wc ts,
    # against sigma^2 a / 2 for a white source of the same low-frequency density 2 sigma^2 ts
    a = 2 * math.pi * fc * ts
    return 2 * (1 - (1 - math.exp(-a)) / a) / a


@pytest.mark.parametrize("fc", [1e6, 2.1e6, 8e6])
def test_held_sources_through_a_one_pole_phase(fc):
    f = np.logspace(0, 9.5, 40001)
    psd = 1e-15 / (1 + (f / fc) ** 2)
    var = noise_tran.phase_variances({1: {"transfer": (f, psd)}}, 50e-9)[1]["transfer"]
    assert var[0] / (1e-15 * fc * math.pi / 2) == pytest.approx(1.0, rel=0.01)
    assert var[1] / var[0] == pytest.approx(closed_form_ratio(fc, 50e-9), rel=0.01)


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


def test_virtual_grounds_at_the_end_of_each_phase(tmp_path):
    # INT1 and INT3 transfer in phi1 and hold in phi2, INT2 the other way round
    path = tmp_path / "noise_tran.txt"
    n, fclk = 20, 128e3
    t = np.linspace(0, n / fclk, n * 512 + 1)
    phase = (t * fclk) % 1.0
    late = phase > 0.5
    k = np.floor(t * fclk)
    names = ["outp", "outn"] + [f"xdut.xint{j}.{s}" for j in (1, 2, 3) for s in ("gp", "gn")]
    # v(gp) - v(gn): INT1 +-1 mV alternating by period in phi1, 0 in phi2; INT2 3 mV steps in phi2
    d1 = np.where(late, 0.0, 1e-3 * (-1) ** k)
    d2 = np.where(late, 3e-3 * (-1) ** k, 0.0)
    cols = [np.full_like(t, 1.5), np.full_like(t, 1.5), 1.5 + d1 / 2, 1.5 - d1 / 2, 1.5 + d2 / 2, 1.5 - d2 / 2,
            np.full_like(t, 1.5), np.full_like(t, 1.5)]
    with open(path, "w") as f:
        f.write(" time " + " ".join(f"v({c})" for c in names) + "\n")
        for row in zip(t, *cols):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    g = noise_tran.virtual_grounds(str(path), nper=n, nsettle=2, scale=1.0)
    assert np.sqrt(np.mean(g[1]["transfer"] ** 2)) == pytest.approx(1e-3, rel=1e-3)
    assert np.sqrt(np.mean(g[1]["hold"] ** 2)) < 1e-6
    assert np.sqrt(np.mean(g[2]["transfer"] ** 2)) == pytest.approx(3e-3, rel=1e-3)
    assert np.sqrt(np.mean(g[2]["hold"] ** 2)) < 1e-6


def test_seed_in_effect_is_the_headers_first(tmp_path):
    # ngspice keeps the first seed option it reads: the header's, above the deck
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib x.lib mos_tt\n.option seed=1 \n.temp 27\n.options seed=16\n")
    assert noise_tran.seed_in_effect(str(header)) == 1
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(ValueError):
        noise_tran.seed_in_effect(str(header))

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402

FS = ladder.FS
T = 1 / FS


def sine(f, amp, n, phase=0.3, t0=0.0):
    return amp * np.sin(2 * np.pi * f * (t0 + np.arange(n) / FS) + phase)


# MODEL RECORDS

def test_record_gain_known_answer():
    rec = sine(12e3, 0.1, mb.N_TONES)
    assert mb.record_gain_db(rec, 12e3, 0.1) == pytest.approx(0.0, abs=1e-9)
    assert mb.record_gain_db(rec, 12e3, 0.2) == pytest.approx(-6.0206, abs=1e-4)
    assert mb.record_gain_db(2 * rec, 12e3, 0.1) == pytest.approx(6.0206, abs=1e-4)


def test_tone_figures_sign_and_factor_two():
    a1, a12 = 0.8146, 0.20365
    # 1 kHz at -0.2 dB, 12 kHz at -34 dB
    g1, g12 = 10 ** (-0.2 / 20), 10 ** (-34 / 20)
    rec = sine(1e3, a1 * g1, mb.N_TONES) + sine(12e3, a12 * g12, mb.N_TONES, phase=1.1) + 3e-3
    gain, atten, gain12 = mb.tone_figures(rec, a1, a12)
    assert gain == pytest.approx(-0.2, abs=1e-6)
    assert atten == pytest.approx(33.8, abs=1e-6)      # positive: attenuation, not gain
    assert gain12 == pytest.approx(-34.0, abs=1e-6)
    # the 12 kHz tone at twice the amplitude: 6 dB less attenuation
    rec2 = sine(1e3, a1 * g1, mb.N_TONES) + sine(12e3, 2 * a12 * g12, mb.N_TONES, phase=1.1)
    assert mb.tone_figures(rec2, a1, a12)[1] == pytest.approx(33.8 - 6.0206, abs=1e-4)


def test_record_not_coherent_fails():
    with pytest.raises(measure.RecordError):
        mb.record_gain_db(sine(12e3, 0.1, 100), 12e3, 0.1)


def test_missing_tone_fails():
    with pytest.raises(mb.BenchError):
        mb.record_gain_db(np.zeros(mb.N_TONES), 12e3, 0.1)


# TRANSISTOR RECORD

def tail(n, size):
    """A settling tail in the ladder's three modes, `size` at period 0."""
    cols = ladder.mode_columns(np.arange(n), ladder.modes())
    return size * sum(cols) / abs(sum(c[0] for c in cols))


def test_transistor_gain_fits_out_the_tail():
    n, cycles = mb.RECORD, 3
    vi = sine(12e3, 0.20365, n)
    vo = sine(12e3, 0.20365 * 10 ** (-33.5 / 20), n, phase=2.0) + 0.012 + tail(n, 0.01)
    assert mb.transistor_gain_db(vo, vi, cycles, ladder.modes()) == pytest.approx(-33.5, abs=1e-6)
    # without the modes, a 10 mV tail moves the 12 kHz figure
    plain = 20 * math.log10(abs(mb.fitted_tone(vo, cycles)) / abs(mb.fitted_tone(vi, cycles)))
    assert abs(plain + 33.5) > 0.05
    # factor 2 at the output: 6 dB
    assert mb.transistor_gain_db(2 * vo, vi, cycles, ladder.modes()) == pytest.approx(-33.5 + 6.0206, abs=1e-4)


def test_transistor_no_input_fails():
    n = mb.RECORD
    vo = sine(12e3, 0.004, n)
    with pytest.raises(mb.BenchError):
        mb.transistor_gain_db(vo, np.full(n, 1e-9), 3, ladder.modes())


def write_record(path, g_db, lead_tail=0.0):
    """A waveform file like the deck's: 20 points a period, input at 0.20365 V, output at g_db."""
    t = np.arange(mb.PERIODS * 20 + 1) * T / 20
    vi = 0.20365 * np.sin(2 * np.pi * 12e3 * t)
    vo = 10 ** (g_db / 20) * 0.20365 * np.sin(2 * np.pi * 12e3 * t - 1.0) + 0.01
    with open(path, "w") as f:
        f.write(" time v(outp) v(outn) v(sinp) v(sinn)\n")
        for row in zip(t, 1.5 + vo / 2, 1.5 - vo / 2, 1.5 + vi / 2, 1.5 - vi / 2):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_transistor_record_known_answer(tmp_path):
    path = tmp_path / "model12k.txt"
    write_record(path, -33.2)
    assert mb.transistor_record_gain_db(str(path)) == pytest.approx(-33.2, abs=1e-3)


def test_transistor_record_missing_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        mb.transistor_record_gain_db(str(tmp_path / "model12k.txt"))


def test_transistor_record_short_fails(tmp_path):
    path = tmp_path / "model12k.txt"
    write_record(path, -33.2)
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.RecordError):
        mb.transistor_record_gain_db(str(path))


# ATTENUATION AGAINST THE TRANSISTORS

def test_atten_delta_both_orders():
    assert mb.atten_delta_db(-33.0, -34.0) == pytest.approx(1.0)
    assert mb.atten_delta_db(-34.0, -33.0) == pytest.approx(1.0)
    assert mb.atten_delta_db(-33.0, -33.0) == 0.0


# RIPPLE

def test_ripple_of_band_records(monkeypatch, tmp_path):
    # a fake model: each tone through a known gain, 0.2 dB from its highest to its lowest point,
    # the lowest in the second record and the highest in the first
    def gain_db(f):
        return -0.2 * (f / 3e3) ** 2

    calls = []

    def record(folder, tones, periods, counts=None):
        calls.append((len(tones), periods, counts))
        return sum(sine(f, v * 10 ** (gain_db(f) / 20), periods, phase=f / 1e3) for f, v in tones)

    monkeypatch.setattr(mb.model, "record", record)
    gains = mb.band_gains_db(str(tmp_path))
    assert len(gains) == len(mb.BAND_HZ) and [c[0] for c in calls] == [16, 15]
    assert mb.ripple_db(gains) == pytest.approx(0.2 - 0.2 * (50 / 3e3) ** 2, abs=1e-9)


def test_drawn_counts_sigma():
    rng = np.random.default_rng(3)
    nominal = {"int1": {"cint": 100, "in": 25}}
    draws = [mb.drawn_counts(nominal, rng) for _ in range(4000)]
    for b, n in nominal["int1"].items():
        rel = np.array([d["int1"][b] / n - 1 for d in draws])
        assert rel.std() == pytest.approx(ladder.CU_SIGMA / math.sqrt(n), rel=0.05)
        assert abs(rel.mean()) < 3 * ladder.CU_SIGMA / math.sqrt(n) / math.sqrt(4000) * 1.5


def test_ripple_spread_fixed_seed(monkeypatch, tmp_path):
    monkeypatch.setattr(mb.model, "counts", lambda: {"int1": {"cint": 100, "in": 25}})
    # the fake ripple is the drawn 'in' count's relative error, in dB
    monkeypatch.setattr(mb, "band_gains_db", lambda folder, counts: np.array([0.0, counts["int1"]["in"] / 25 - 1]))
    a = mb.ripple_spread(str(tmp_path), samples=50)
    b = mb.ripple_spread(str(tmp_path), samples=50)
    assert a == b
    mean, sigma, three = a
    assert three == pytest.approx(mean + 3 * sigma)


# DYNAMIC RANGE

def test_dynamic_range_known_answer():
    assert mb.dynamic_range_db(100.0) == pytest.approx(20 * math.log10(5657), abs=1e-6)
    assert mb.dynamic_range_db(200.0) == pytest.approx(20 * math.log10(5657) - 6.0206, abs=1e-4)
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(mb.BenchError):
            mb.dynamic_range_db(bad)


# DECK AND INPUTS

def test_tones_amplitudes():
    assert mb.tones_params() == (0.8146, 0.20365)


def test_deck_starts_on_steady_state_and_runs_the_record():
    text = mb.deck("/h.lib", "/n.spice", 0.20365)
    v1, i2, v3 = ladder.steady_state_ic(12e3, 0.20365, measure.T_SAMPLE)
    assert f".param v1ic={v1:.6f} i2ic={i2:.6f} v3ic={v3:.6f}" in text
    assert f"tran 100n {mb.PERIODS * T:.9g} 0 400n" in text
    assert "/benches/filter_steps.inc" in text
    assert "vt5 trim5 0 {vddl}" in text and "vt0 trim0 0 0" in text
    assert "vhold cal_hold 0 0" in text


def test_main_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert mb.main() == 1

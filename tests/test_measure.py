import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import measure  # noqa: E402

FS = 128e3
N = 128
T_REC = measure.T_RECORD
OFFSET = measure.T_SAMPLE
# KNOWN BIQUAD
# lowpass, poles at 0.85 exp(+-j 0.15), zeros at -1
B = np.array([1.0, 2.0, 1.0])
A = np.array([1.0, -2 * 0.85 * math.cos(0.15), 0.85 ** 2])
B = B * (A.sum() / B.sum())          # unity gain at DC
HARMONICS = {2: 10 ** (-70 / 20), 3: 10 ** (-64 / 20)}   # relative to the fundamental


def h_biquad(f):
    z = np.exp(-2j * np.pi * f / FS)
    return (B[0] + B[1] * z + B[2] * z * z) / (A[0] + A[1] * z + A[2] * z * z)


def run_biquad(x):
    y = np.zeros_like(x)
    for n in range(len(x)):
        y[n] = (B[0] * x[n] + B[1] * (x[n - 1] if n >= 1 else 0) + B[2] * (x[n - 2] if n >= 2 else 0)
                - A[1] * (y[n - 1] if n >= 1 else 0) - A[2] * (y[n - 2] if n >= 2 else 0))
    return y


def write_record(path, tones=((1e3, 0.8), (12e3, 0.2)), harmonics=None, periods=None, nan=False,
                 valid=None):
    """A wrdata file of the biquad's input and output, held over each clock period, beside the
    run's netlist with a drawn INT1."""
    folder = os.path.dirname(path)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(FILTER.format(cell="tus_int1"))
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write(FLAT)
    # Time points miss the sampling instants. With valid = (start, end) in a period, the output is
    # right only there and fixed-seed garbage elsewhere, so a wrong instant or edge fails.
    periods = periods or int(round((T_REC + OFFSET) * FS)) + N + 2
    warmup = 400                     # the biquad runs 400 periods before t = 0: 0.85^400 = 5e-29
    k = np.arange(-warmup, periods)
    x = sum(a * np.sin(2 * np.pi * f * k / FS + 0.3) for f, a in tones)
    y = run_biquad(x)[warmup:]
    x, k = x[warmup:], k[warmup:]
    if harmonics:
        # Known distortion, added to the settled response at the fundamental's own phase.
        f_tone, amp = tones[0]
        h1 = h_biquad(f_tone)
        for order, rel in harmonics.items():
            y = y + rel * amp * abs(h1) * np.sin(order * (2 * np.pi * f_tone * k / FS + 0.3 + np.angle(h1)))
    # A sample at index k is held from k/FS to (k+1)/FS; the measurement samples at k/FS + OFFSET.
    t = (k[:, None] + np.array([0.0, 0.013, 0.2, 0.41, 0.6, 0.83, 0.999])[None, :]) / FS
    t = t.ravel()
    yy = np.repeat(y, 7)
    xx = np.repeat(x, 7)
    if valid:
        t = (k[:, None] + np.array([0.0, valid[0] * FS - 1e-6, valid[0] * FS, valid[1] * FS,
                                    valid[1] * FS + 1e-6, 0.999])[None, :]) / FS
        t = t.ravel()
        garbage = np.random.default_rng(7).uniform(-1.0, 1.0, (len(k), 6))
        garbage[:, 2:4] = y[:, None]
        yy = garbage.ravel()
        xx = np.repeat(x, 6)
    if nan:
        yy[len(yy) // 2] = np.nan
    with open(path, "w") as f:
        f.write(" time            v(outp)         v(outn)         v(sinp)         v(sinn)\n")
        for row in zip(t, 1.5 + yy / 2, 1.5 - yy / 2, 1.5 + xx / 2, 1.5 - xx / 2):
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def run_post(folder, **env):
    full = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    out = subprocess.run([sys.executable, os.path.join(ROOT, "python", "measure.py")],
                         capture_output=True, text=True, env=full)
    figures = {}
    for line in out.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return out.returncode, figures, out.stderr


def test_biquad_gain_attenuation_thd(tmp_path):
    write_record(tmp_path / "tones.txt", harmonics=HARMONICS)
    code, fig, err = run_post(tmp_path)
    assert code == 0, err
    assert fig["int1_drawn"] == 1
    g1 = 20 * math.log10(abs(h_biquad(1e3)))
    g12 = 20 * math.log10(abs(h_biquad(12e3)))
    assert fig["gain_1k_db"] == pytest.approx(g1, abs=0.01)
    assert fig["atten_12k_db"] == pytest.approx(g1 - g12, abs=0.01)
    thd = 10 * math.log10(sum(r * r for r in HARMONICS.values()))
    assert fig["thd_1k_db"] == pytest.approx(thd, abs=0.5)


def test_missing_file_fails(tmp_path):
    code, fig, err = run_post(tmp_path)
    assert code != 0 and not fig and "no such waveform file" in err


def test_empty_file_fails(tmp_path):
    (tmp_path / "tones.txt").write_text("")
    code, fig, err = run_post(tmp_path)
    assert code != 0 and not fig and "empty" in err


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "tones.txt", periods=100)
    code, fig, err = run_post(tmp_path)
    assert code != 0 and not fig and "record covers" in err


def test_nan_fails(tmp_path):
    write_record(tmp_path / "tones.txt", nan=True)
    code, fig, err = run_post(tmp_path)
    assert code != 0 and not fig and "NaN" in err


def test_non_coherent_fails(tmp_path):
    write_record(tmp_path / "tones.txt")
    code, fig, err = run_post(tmp_path, TUS_NREC="100")
    assert code != 0 and not fig and "not coherent" in err


def test_broken_line_fails(tmp_path):
    write_record(tmp_path / "tones.txt")
    with open(tmp_path / "tones.txt", "a") as f:
        f.write("1.0e-3 oops\n")
    code, fig, err = run_post(tmp_path)
    assert code != 0 and not fig


def phi1_fall():
    """Start of phi1's falling edge in a period, from the filter bench's phase sources."""
    text = open(os.path.join(ROOT, "benches", "filter_bench.inc")).read()
    line = re.search(r"(?m)^\.param fclk=.*$", text)[0]
    tr = float(re.search(r"\btr=([0-9.]+)n", line)[1]) * 1e-9
    gap = float(re.search(r"\bgap=([0-9.]+)n", line)[1]) * 1e-9
    return 1 / FS / 2 - gap - tr


# The output is right only over the last 0.5 us of phi1 (INT3's charge transfer) up to phi1's fall.
VALID = (phi1_fall() - 0.5e-6, phi1_fall())


def test_output_valid_only_at_the_end_of_phi1(tmp_path):
    write_record(tmp_path / "tones.txt", valid=VALID)
    code, fig, err = run_post(tmp_path)
    assert code == 0, err
    assert fig["gain_1k_db"] == pytest.approx(20 * math.log10(abs(h_biquad(1e3))), abs=0.01)


@pytest.mark.parametrize("instant", [0.1e-6, VALID[0] - 0.05e-6, VALID[1] + 0.05e-6,
                                     1 / FS / 2 + VALID[1] - 0.02e-6])
def test_wrong_sampling_instant_fails(tmp_path, instant):
    # phi1's start, before the window, phi1's falling edge, and the end of phi2 (the wrong phase)
    write_record(tmp_path / "tones.txt", valid=VALID)
    code, fig, err = run_post(tmp_path, TUS_TSAMPLE=repr(instant))
    assert code != 0 or abs(fig["gain_1k_db"] - 20 * math.log10(abs(h_biquad(1e3)))) > 0.5


# DRAWN INT1 IN A RUN

FILTER = """.subckt tus_filter a b vss
xint1 a b vss {cell}
.ends
"""
LEVEL = """.subckt tus_int1 a b vss
xota a b vss tus_ota
c1 a b 1p
.ends
"""
FLAT = """.subckt tus_int1 a b vss
X0 a b vss vss sg13_hv_nmos w=1u l=1u
C0 a b 1f
.ends
"""


@pytest.mark.parametrize("cells, cell, want", [(FLAT, "tus_int1", 1), (LEVEL, "tus_int1", 0),
                                                (FLAT + LEVEL.replace("tus_int1 ", "tus_int1_schematic "),
                                                 "tus_int1_schematic", 0)])
def test_drawn_reads_the_instance_in_use(tmp_path, cells, cell, want):
    (tmp_path / "run.sp").write_text(FILTER.format(cell=cell))
    (tmp_path / "cells.spice").write_text(cells)
    assert measure.drawn([tmp_path / "run.sp", tmp_path / "cells.spice"]) == want


def test_drawn_fails_without_the_cell(tmp_path):
    (tmp_path / "run.sp").write_text(FILTER.format(cell="tus_int1"))
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(measure.RecordError):
        measure.drawn([tmp_path / "run.sp", tmp_path / "cells.spice"])

"""python/measure.py against a known digital biquad (specification, The IP: "It is tested against
a known digital biquad response").

The biquad below runs its difference equation on a coherent sine; known harmonics are added to its
output. The records are written as ngspice wrdata files whose output is held for a whole clock
period, as the filter's output is, with time points that do not fall on the sampling instants.
"""
import math
import os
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
# Biquad lowpass, b/a coefficients fixed here: poles at 0.85*exp(+-j*0.15), zeros at -1.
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


def write_record(path, tones=((1e3, 0.8), (12e3, 0.2)), harmonics=None, periods=None, nan=False):
    """A wrdata file: input and output held over each clock period, 7 time points a period. The
    input is the sum of the tones; harmonics are added to the first tone's output."""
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
    (tmp_path / "run.sp").write_text(FILTER.format(cell="tus_int1"))
    (tmp_path / "cells.spice").write_text(FLAT)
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

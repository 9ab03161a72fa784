import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import ladder  # noqa: E402
import psrr  # noqa: E402

FS = 128e3
PERIODS = 84                 # the bench's record: 20 periods, then 64 fitted (python/psrr.py)


def write_record(path, out_amp, ripple=0.1, tail=0.0, offset=15e-3, phase=0.7):
    """avdd with a 1 kHz ripple, and an output of a 1 kHz tone, an offset and a settling tail."""
    # the tail is the ladder's slowest mode; the output is wrong before measure.T_SAMPLE in a period
    poles = ladder.modes()
    slow = max(poles, key=abs)
    k = np.arange(PERIODS)
    t_valid = k / FS + psrr.measure.T_SAMPLE
    y = (out_amp * np.sin(2 * np.pi * 1e3 * t_valid + phase) + offset
         + tail * (slow ** k).real)
    rows = []
    for n in k:
        for frac in (0.0, 0.2, 0.45, 0.49, 0.6, 0.9):
            t = n / FS + frac / FS
            value = y[n] if frac >= 0.45 else y[n] + 0.05     # garbage before the valid instant
            value = y[n - 1] + 0.05 if frac < 0.45 and n else value
            vdd = 3.3 + ripple * math.sin(2 * np.pi * 1e3 * t)
            rows.append((t, 1.5 + value / 2, 1.5 - value / 2, vdd))
    with open(path, "w") as f:
        f.write(" time v(outp) v(outn) v(avdd)\n")
        for row in rows:
            f.write(" ".join(f"{v:.15e}" for v in row) + "\n")


def run(folder, **env):
    out = subprocess.run([sys.executable, os.path.join(ROOT, "python", "psrr.py")], capture_output=True,
                         text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), **env))
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    return out.returncode, {k: float(v) for k, v in figures.items()}, out.stderr


def test_poles_inside_unit_circle_and_slowest_near_0_945():
    poles = ladder.modes()
    assert len(poles) == 3 and np.all(np.abs(poles) < 1)
    assert max(abs(poles)) == pytest.approx(0.945, abs=0.01)


@pytest.mark.parametrize("amp,want", [(100e-6, 60.0), (200e-6, 53.98)])
def test_known_rejection(tmp_path, amp, want):
    write_record(tmp_path / "psrr.txt", amp)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["psrr_db"] == pytest.approx(want, abs=0.05)


def test_settling_tail_is_fitted_out(tmp_path):
    write_record(tmp_path / "psrr.txt", 100e-6, tail=5e-3)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["psrr_db"] == pytest.approx(60.0, abs=0.1)


def test_no_ripple_fails(tmp_path):
    write_record(tmp_path / "psrr.txt", 1e-6, ripple=0.0)
    code, fig, err = run(tmp_path)
    assert code != 0 and "no ripple" in err


def test_no_ripple_floor_against_nominal(tmp_path):
    write_record(tmp_path / "psrr.txt", 3e-6, ripple=0.0)
    code, fig, err = run(tmp_path, TUS_NOMINAL_RIPPLE="0.1")
    assert code == 0, err
    assert fig["psrr_db"] == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.1)


def test_missing_record_fails(tmp_path):
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig

import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
from test_psrr import write_record  # noqa: E402


def floor(ripple_run, quiet_run, nominal="0.1"):
    out = subprocess.run([sys.executable, os.path.join(ROOT, "python", "psrr.py"), "--floor",
                          str(ripple_run), str(quiet_run), nominal], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    return out.returncode, {k: float(v) for k, v in figures.items()}, out.stderr


@pytest.fixture
def runs(tmp_path):
    ripple, quiet = tmp_path / "ripple", tmp_path / "quiet"
    ripple.mkdir()
    quiet.mkdir()
    return ripple, quiet


def measured(runs, out_ripple, out_quiet, quiet_ripple=0.0, swap=False):
    """Floor figures of a ripple run and a quiet run with the given 1 kHz outputs."""
    ripple, quiet = runs
    write_record(ripple / "psrr.txt", out_ripple)
    write_record(quiet / "psrr.txt", out_quiet, ripple=quiet_ripple)
    return floor(quiet, ripple) if swap else floor(ripple, quiet)


def test_floor_30_db_under(runs):
    code, fig, err = measured(runs, 100e-6, 3e-6)
    assert code == 0, err
    assert fig["psrr_db"] == pytest.approx(60.0, abs=0.05)
    assert fig["floor_db"] == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.05)
    assert fig["floor_margin_db"] == pytest.approx(30.46, abs=0.05)


def test_floor_6_db_under_fails(runs):
    code, fig, err = measured(runs, 100e-6, 50e-6)
    assert code == 1 and "floor less than 10 dB" in err
    assert fig["floor_margin_db"] == pytest.approx(6.02, abs=0.05)


def test_twice_the_ripple_at_the_output(runs):
    code, fig, err = measured(runs, 200e-6, 3e-6)
    assert code == 0, err
    assert fig["psrr_db"] == pytest.approx(53.98, abs=0.05)
    assert fig["floor_margin_db"] == pytest.approx(36.48, abs=0.05)


def test_runs_swapped_fail(runs):
    code, fig, err = measured(runs, 100e-6, 3e-6, swap=True)
    assert code == 1 and "no ripple on avdd" in err and not fig


def test_ripple_in_the_quiet_run_fails(runs):
    code, fig, err = measured(runs, 100e-6, 3e-6, quiet_ripple=0.1)
    assert code == 1 and "no-ripple record" in err


def test_missing_run_fails(runs):
    ripple, quiet = runs
    write_record(ripple / "psrr.txt", 100e-6)
    code, fig, err = floor(ripple, quiet)
    assert code == 1 and "no such waveform file" in err


def test_garbled_record_fails(runs):
    ripple, quiet = runs
    write_record(ripple / "psrr.txt", 100e-6)
    (quiet / "psrr.txt").write_text(" time v(outp) v(outn) v(avdd)\n0 1.5 1.5 x\n")
    code, fig, err = floor(ripple, quiet)
    assert code == 1 and "psrr.py:" in err


def test_garbled_nominal_fails(runs):
    ripple, quiet = runs
    write_record(ripple / "psrr.txt", 100e-6)
    write_record(quiet / "psrr.txt", 3e-6, ripple=0.0)
    code, fig, err = floor(ripple, quiet, nominal="0.1V")
    assert code == 1 and "psrr.py:" in err

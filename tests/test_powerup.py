"""The power-up deck starts from 0 V on every node and reads its figures in the last period."""
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck_lines  # noqa: E402

TPER = 1 / 128e3
TR, GAP = 15e-9, 100e-9


def text():
    return deck_lines.deck_text("powerup.sp")


def seconds(value):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    m = re.fullmatch(r"([-+0-9.eE]+)([mun]?)", value)
    return float(m[1]) * scale.get(m[2], 1.0)


def test_no_initial_state():
    body = "\n".join(line for line in text().splitlines() if not line.lstrip().startswith("*"))
    assert not re.search(r"(?im)^\s*\.(ic|nodeset)\b", body)
    assert "filter_bench.inc" not in body


def test_supplies_start_at_zero():
    for name in ("vdd", "vddl", "vref"):
        line = re.search(rf"(?m)^{name} \S+ 0 (.*)$", text())[1]
        assert re.fullmatch(r"pwl\(0 0 \{tramp\} \S+\)", line), line


def test_run_is_64_periods_from_zero():
    tran = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+) uic$", text())
    assert seconds(tran[2]) == pytest.approx(64 * TPER, rel=1e-9)
    assert seconds(tran[3]) == 0
    assert 0 < seconds(tran[4]) <= 400e-9 * (1 + 1e-9)


def test_steps_paced_through_the_ramp():
    # the pacer's sine holds the step near 10 ns until 10 us after the supplies have ramped
    tramp = seconds(re.search(r"(?m)^\.param .*\btramp=(\S+)", text())[1])
    pace = re.search(r"(?m)^bpace pace 0 v=\{time < (\S+) \? sin\(2\*3\.14159265\*(\S+)meg\*time\) : 0\}$", text())
    assert pace, "no pacer"
    assert seconds(pace[1]) >= tramp + 10e-6
    assert float(pace[2]) >= 10
    assert re.search(r"(?m)^rpace pace pc 1k$", text()) and re.search(r"(?m)^cpace pc 0 1p$", text())


def test_common_mode_read_over_the_last_period():
    for name in ("cmv1_end", "cmi2_end", "cmv3_end"):
        m = re.search(rf"(?m)^meas tran {name} avg \S+ from=(\S+) to=(\S+)$", text())
        assert seconds(m[1]) == pytest.approx(63 * TPER, abs=1e-12)
        assert seconds(m[2]) == pytest.approx(64 * TPER, abs=1e-12)


def test_output_read_just_before_phi1_falls_in_the_last_period():
    at = seconds(re.search(r"(?m)^meas tran vout_end find vdiff at=(\S+)$", text())[1])
    fall = 63 * TPER + TPER / 2 - GAP - TR
    assert 0 < fall - at <= 25e-9

"""benches/comp_offset.sp on a stand-in comparator of known thresholds: both parts of the threshold,
their signs, the widened search and the failure outside +-32 mV."""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The stand-in decides at once on clk: with swap low q = 1 above t0, with swap high q = 1 below t1,
# as tus_comp's thresholds are defined in the deck. The level shifters pass their inputs on.
STAND_IN = """
.subckt tus_comp inp inn swap swapb clk q avdd vss
bq q vss v = v(clk) > 1.65 ? (v(swap) > 1.65 ? (v(inp) - v(inn) < {t1} ? 3.3 : 0) : (v(inp) - v(inn) > {t0} ? 3.3 : 0)) : 0
.ends
.subckt tus_lsdn a y dvdd avdd vss
by y vss v = v(a) > 1.65 ? v(dvdd) : 0
.ends
.subckt tus_lsup a y yb dvdd avdd vss
by y vss v = v(a) > 0.6 ? 3.3 : 0
byb yb vss v = v(a) > 0.6 ? 0 : 3.3
.ends
"""

STEP_MV = 64.0 / 1024   # the bisection's last interval


def run_deck(tmp_path, t0_mv, t1_mv):
    lines = open(os.path.join(ROOT, "benches", "comp_offset.sp")).read().splitlines()
    stand_in = STAND_IN.format(t0=f"{t0_mv * 1e-3:.9e}", t1=f"{t1_mv * 1e-3:.9e}")
    deck = "\n".join([lines[0], ".param vdd=3.3 vddl=1.2", *[ln for ln in lines[1:] if ln.strip() != ".end"],
                      stand_in, ".end", ""])
    path = tmp_path / "comp_offset.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    figures = dict((m[1], float(m[2])) for m in re.finditer(r"(?m)^(\w+_mv) = ([-+0-9.eE]+)\s*$", out.stdout))
    return out.returncode, figures, out.stdout + out.stderr


@pytest.mark.parametrize("offset_mv, fixed_mv", [(3.0, 0.7), (3.0, -0.7), (-5.3, 0.21), (-1.1, -1.9),
                                                 (2.0, 3.1), (19.7, -0.4)])
def test_both_parts_of_a_known_threshold(tmp_path, offset_mv, fixed_mv):
    # thresholds: offset + fixed with swap low, fixed - offset with swap high; (2.0, 3.1) puts the
    # swap-high threshold 6.2 mV from the opposite of the swap-low one, outside its +-4 mV, and
    # (19.7, -0.4) the swap-low threshold outside +-8 mV: both searches run again over +-32 mV
    t0, t1 = offset_mv + fixed_mv, fixed_mv - offset_mv
    rc, fig, log = run_deck(tmp_path, t0, t1)
    assert rc == 0, log
    assert fig["comp_threshold_mv"] == pytest.approx(t0, abs=STEP_MV / 2)
    assert fig["comp_threshold_swap_mv"] == pytest.approx(t1, abs=STEP_MV / 2)
    assert fig["comp_offset_mv"] == pytest.approx(offset_mv, abs=STEP_MV / 2)
    assert fig["comp_fixed_mv"] == pytest.approx(fixed_mv, abs=STEP_MV / 2)


def test_a_fixed_part_of_either_sign_is_told_apart(tmp_path):
    # the same swapped part with the fixed part's sign reversed: the fixed figure follows the sign,
    # the swapped part stays
    _, plus, _ = run_deck(tmp_path, 3.0 + 0.3, 0.3 - 3.0)
    _, minus, _ = run_deck(tmp_path, 3.0 - 0.3, -0.3 - 3.0)
    assert plus["comp_fixed_mv"] > 0.2 and minus["comp_fixed_mv"] < -0.2
    assert plus["comp_offset_mv"] == pytest.approx(minus["comp_offset_mv"], abs=STEP_MV)


@pytest.mark.parametrize("t0_mv, t1_mv", [(40.0, -40.0), (1.0, 45.0)])
def test_no_threshold_inside_the_range_fails(tmp_path, t0_mv, t1_mv):
    rc, fig, log = run_deck(tmp_path, t0_mv, t1_mv)
    assert rc != 0
    assert "no decision threshold inside +-32 mV" in log
    assert "comp_fixed_mv" not in fig

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import blockrun  # noqa: E402


# DAC TABLE

def trimdac_log(values):
    lines = ["step_mv = 0.94"] + [f"dac_code {k} {v:.6g}" for k, v in enumerate(values)]
    return "\n".join(lines) + "\n"


def test_dac_table_is_relative_to_code_32():
    values = 0.94 * (np.arange(64) - 31.5) + 0.02 * np.sin(np.arange(64))
    got = blockrun.dac_table(trimdac_log(values))
    assert got[32] == 0.0
    assert got == pytest.approx(values - values[32], abs=1e-4)
    # a factor of 2 or a reversed order shows
    assert got[63] == pytest.approx(values[63] - values[32], abs=1e-4)
    assert got[0] < 0 < got[63]


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                        # a code missing
    lambda lines: lines + [lines[5]],                                # a code twice
    lambda lines: lines[:10] + ["dac_code 10 nan"] + lines[11:],     # not a number
    lambda lines: lines[:10] + ["dac_code 10 1.2 mV"] + lines[11:],  # garbled
    lambda lines: lines[:10] + ["dac_code 10 -2x3"] + lines[11:],    # garbled number
    lambda lines: lines + ["dac_code 64 1.0"],                       # out of range
    lambda lines: [],                                                # empty log
])
def test_dac_table_refuses_a_broken_log(edit):
    lines = trimdac_log(np.arange(64) - 32.0).splitlines()
    with pytest.raises(blockrun.RunError):
        blockrun.dac_table("\n".join(edit(lines)))


# FIGURES

def test_figure_reads_one_value():
    assert blockrun.figure("x = 1\ncomp_noise_mv = 0.1303\n", "comp_noise_mv", "log") == pytest.approx(0.1303)
    for log in ("", "comp_tint_ns = 3\n", "comp_noise_mv = nan\n", "comp_noise_mv = 0.1\ncomp_noise_mv = 0.2\n",
                "comp_noise_mv = abc\n"):
        with pytest.raises(blockrun.RunError):
            blockrun.figure(log, "comp_noise_mv", "log")


# DECKS AND RUNS

def test_models_follow_the_title(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("b: a bench\nr1 a 0 1k\n.end\n")
    text = blockrun.with_models(str(deck), "header.spice", "cells.spice")
    assert text.splitlines() == ["b: a bench", ".include header.spice", ".include cells.spice", "r1 a 0 1k", ".end"]


def test_missing_or_empty_deck_fails(tmp_path):
    with pytest.raises(blockrun.RunError, match="no such deck"):
        blockrun.with_models(str(tmp_path / "none.sp"), "h", "n")
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(blockrun.RunError, match="empty deck"):
        blockrun.with_models(str(tmp_path / "empty.sp"), "h", "n")


def test_shifter_guess_follows_the_input():
    high = blockrun.shifter_nodeset("xls5", "t5", 1)
    low = blockrun.shifter_nodeset("xls5", "t5", 0)
    assert "v(xdut.t5)={vdd}" in high and "v(xdut.t5b)=0" in high
    assert "v(xdut.t5)=0" in low and "v(xdut.t5b)={vdd}" in low


def test_failed_run_raises(tmp_path):
    with pytest.raises(blockrun.RunError, match="ngspice failed"):
        blockrun.ngspice(str(tmp_path), "bad", "bad deck\nr1 a\n.tran 1n 10n\n.end\n")
    assert (tmp_path / "bad.log").exists()

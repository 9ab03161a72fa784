import os
import re
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
import deck_lines  # noqa: E402
import ladder  # noqa: E402


def offset_run(k, vos=1e-3, periods=3000):
    """Output v3 per unit offset vos at INT<k>'s virtual ground, stepped in the circuit's order."""
    c = ladder.built_coefficients()
    # every branch of that integrator carries -C_b vos into C_int a period
    c1, c2, c3 = c["int1"], c["int2"], c["int3"]
    e = [sum(c[f"int{j}"].values()) * vos * (j == k) for j in (1, 2, 3)]
    v1 = i2 = v3 = 0.0
    for _ in range(periods):
        v1 = (v1 + e[0] - c1["i2"] * i2) / (1 + c1["damp"])
        v3 = v3 + c3["i2"] * i2 - c3["damp"] * v3 + e[2]
        i2 = i2 + c2["v1"] * v1 - c2["v3"] * v3 + e[1]
    return v3 / vos


# OFFSET GAINS

def test_int1_offset_gain_is_2_4167():
    assert offset_run(1) == pytest.approx(2.4167, abs=1e-4)
    assert offset_run(1) == pytest.approx(ladder.offset_gain(), rel=1e-6)


def test_trimdac_deck_carries_the_gain():
    got = float(re.search(r"(?m)^let kout = ([0-9.]+)", deck_lines.deck_text("trimdac.sp"))[1])
    assert got == pytest.approx(offset_run(1), abs=1e-4)


def test_offset_gain_is_not_the_input_gain():
    # a constant input of 1 reaches the output with the ladder's DC gain (0 dB with the input
    # branch twice the termination), not with the offset gain
    c = ladder.built_coefficients()
    assert abs(ladder.response(0.0, c)[2]) == pytest.approx(1.0, abs=0.02)
    assert abs(offset_run(1) - 1.0) > 1.0


# TRIMDAC FIGURES

KOUT = 2.4333
LSB = 1e-3 / KOUT            # one output millivolt at OTA1's output


def trimdac(vo):
    lines = ["let kout = 2.4333", *deck_lines.control_lines("trimdac.sp", r"\* FIGURES")]
    return deck_lines.run(lines, vectors={"vo": vo})


def ramp(small_at=None, big_at=None, small=0.3, big=1.6, start=-31.5):
    steps = [1.0] * 63
    if small_at is not None:
        steps[small_at] = small
    if big_at is not None:
        steps[big_at] = big
    vo = [start * LSB]
    for s in steps:
        vo.append(vo[-1] + s * LSB)
    return vo


@pytest.mark.parametrize("small_at,big_at", [(5, 50), (50, 5)])
def test_trimdac_smallest_and_largest_step_either_order(small_at, big_at):
    fig = trimdac(ramp(small_at, big_at))
    assert fig["min_step_mv"] == pytest.approx(0.3, abs=1e-6)
    assert fig["max_step_mv"] == pytest.approx(1.6, abs=1e-6)
    assert fig["step_mv"] == pytest.approx((61 + 0.3 + 1.6) / 63, abs=1e-6)


def test_trimdac_reversed_dac_reads_negative():
    fig = trimdac(list(reversed(ramp())))
    assert fig["min_step_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert fig["step_mv"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("small_at", [5, 50])
def test_trimdac_range_is_the_nearer_end_either_side(small_at):
    # a short step below or above mid-scale (between codes 31 and 32) shortens that side alone
    fig = trimdac(ramp(small_at=small_at, start=-20.0))
    assert fig["range_mv"] == pytest.approx(31.5 - 0.7, abs=1e-6)
    mid = -20.0 + 31.5 - (0.7 if small_at < 31 else 0.0)
    assert fig["ota1_offset_mid_mv"] == pytest.approx(mid, abs=1e-6)


# CLKBUF WORST-OF LINES

def clkbuf(**values):
    lines = [line for line in deck_lines.control_lines("clkbuf.sp", r"let ea =")
             if not line.startswith("let dly_ns") and not line.startswith("let iclk_ua")
             and "dly_ns" not in line and "iclk_ua" not in line]
    base = dict(tr1=10e-9, tf1=10e-9, tr1b=10e-9, tf1b=10e-9, sk1=1e-9, sk2=1e-9, sk3=1e-9, sk4=1e-9,
                no12=90e-9, no21=90e-9)
    base.update(values)
    return deck_lines.run(lines, scalars=base)


@pytest.mark.parametrize("name", ["tr1", "tf1", "tr1b", "tf1b"])
def test_clkbuf_slowest_edge(name):
    assert clkbuf(**{name: 17e-9})["clk_edge_ns"] == pytest.approx(17.0, abs=1e-6)


@pytest.mark.parametrize("name,value", [("sk1", -4e-9), ("sk2", 4e-9), ("sk3", 4e-9), ("sk4", -4e-9)])
def test_clkbuf_largest_skew_of_either_sign(name, value):
    assert clkbuf(**{name: value})["clk_skew_ns"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("values", [dict(no12=60e-9, no21=95e-9), dict(no12=95e-9, no21=60e-9)])
def test_clkbuf_smallest_nonoverlap(values):
    assert clkbuf(**values)["clk_nonoverlap_ns"] == pytest.approx(60.0, abs=1e-6)


# COMPARATOR WORST-OF LINES

def comp(**values):
    lines = [line for line in deck_lines.deck_text("comp.sp").splitlines()
             if re.match(r"let (lsup_d|lsdn_d) =|echo \"(lsup|lsdn)_delay_ns", line)]
    return deck_lines.run(lines, scalars=values)


@pytest.mark.parametrize("rise,fall", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_comp_slowest_shifter_edge(rise, fall):
    fig = comp(tup_r=rise, tup_f=fall, tdn_r=fall / 10, tdn_f=rise / 10)
    assert fig["lsup_delay_ns"] == pytest.approx(5.0, abs=1e-6)
    assert fig["lsdn_delay_ns"] == pytest.approx(0.5, abs=1e-6)


# FILTER OFFSET

@pytest.mark.parametrize("k", [1, 2, 3])
def test_offset_deck_carries_each_gain(k):
    got = float(re.search(rf"(?m)^let g{k} = ([0-9.]+)", deck_lines.deck_text("offset.sp"))[1])
    assert got == pytest.approx(offset_run(k), abs=1e-4)


@pytest.mark.parametrize("vos", [(2e-3, -1e-3, 0.5e-3), (-1e-3, 0.5e-3, 2e-3)])
def test_offset_figure_sums_the_three(vos):
    lines = ["let g1 = 2.4333", "let g2 = 1.1667", "let g3 = 1.2667",
             *deck_lines.control_lines("offset.sp", r"\* FIGURES")]
    fig = deck_lines.run(lines, scalars=dict(vos1=vos[0], vos2=vos[1], vos3=vos[2]))
    want = 1e3 * (2.4333 * vos[0] + 1.1667 * vos[1] + 1.2667 * vos[2])
    assert fig["filter_offset_mv"] == pytest.approx(want, abs=1e-6)
    assert fig["filter_offset_abs_mv"] == pytest.approx(abs(want), abs=1e-6)

import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import merge_mos  # noqa: E402

NETLIST = """* a cell, extracted
.subckt cell d s g g2 vss vdd
X0 d g s vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
C0 d vss 1.5f
X1 s g d vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X2 d g2 s vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 d g s vdd sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=5u l=2u pre_layout=0
X5 d g s vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0 m=2
X6 d g s vss sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X7 d g s vss sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=10u l=2u pre_layout=0
X8 d g s vss cap_cmim l=5.6u w=5.6u
.ends
""".splitlines()


def test_swapped_fingers_merge_with_oriented_mean_areas():
    out = merge_mos.merge(NETLIST)
    # X1 has drain and source the other way round: its as, ps count as drain, its ad, pd as source
    assert out[2] == ("X0 d g s vss sg13_hv_nmos ad=2.65e-12 pd=1.553e-05 as=1.9e-12 ps=1.038e-05 "
                      "w=10u l=2u pre_layout=0 m=2")
    assert not any(line.startswith("X1 ") for line in out)


def test_other_gate_bulk_width_model_m_and_zero_as_kept():
    out = merge_mos.merge(NETLIST)
    for name in ("X2", "X3", "X4", "X5", "X6", "X7", "X8", "C0"):
        line = next(line for line in NETLIST if line.startswith(name + " "))
        assert line in out, name
    kept = [line for line in out if not line.startswith("X0 ")]
    assert kept == [line for line in NETLIST if not line.startswith(("X0 ", "X1 "))]


def test_parse_number():
    assert merge_mos.number("3.4p") == 3.4e-12
    assert merge_mos.number("20.68u") == 20.68e-6
    assert merge_mos.number("1meg") == 1e6
    assert merge_mos.number("0") == 0.0


def devices(path):
    """(model, gate, {d, s}, bulk, l) -> total w*m, total (ad+as)*m, instances of a netlist's MOS."""
    assert os.path.exists(path), f"{path} missing: run make all first"
    totals, areas, counts = defaultdict(float), defaultdict(float), defaultdict(int)
    for line in open(path):
        words = line.split()
        if len(words) < 6 or words[0][:1] not in "Xx" or words[5] not in merge_mos.MODELS:
            continue
        p = dict(w.split("=", 1) for w in words[6:])
        key = (words[5], words[2], frozenset(words[1:4:2]), words[4], p["l"])
        m = int(p.get("m", "1"))
        totals[key] += merge_mos.number(p["w"]) * m
        areas[key] += (merge_mos.number(p["ad"]) + merge_mos.number(p["as"])) * m
        counts[key] += 1
    return totals, areas, counts


def test_real_build_keeps_total_width():
    before, a_before, n_before = devices(os.path.join(ROOT, "build/extracted/tus_int1_mim.spice"))
    after, a_after, n_after = devices(os.path.join(ROOT, "build/extracted/tus_int1_merged.spice"))
    assert before.keys() == after.keys()
    for key in before:
        assert abs(after[key] - before[key]) <= 1e-9 * before[key], key
        assert abs(a_after[key] - a_before[key]) <= 1e-9 * a_before[key], key
    assert sum(n_after.values()) < sum(n_before.values())

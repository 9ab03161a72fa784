import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
import merge_mim  # noqa: E402

NETLIST = """* a cell, extracted
.subckt cell a b c vss
X0 a b cap_cmim l=5.6u w=5.6u
X1 vss vss cap_cmim l=5.6u w=5.6u
X2 a b cap_cmim l=5.6u w=5.6u
X3 a c cap_cmim l=5.6u w=5.6u
X4 b a cap_cmim l=5.6u w=5.6u
X5 a b cap_cmim l=7u w=7u
X6 c a b vss sg13_hv_nmos w=1u l=0.6u
X7 a b cap_cmim l=5.6u w=5.6u m=3
C0 a vss 1.5f
X8 vss vss cap_cmim l=5.6u w=5.6u
.ends
""".splitlines()


def test_parallel_units_become_one_instance():
    out = merge_mim.merge(NETLIST)
    assert "Xmim_a_b a b cap_cmim l=5.6u w=5.6u m=2" in out
    assert "Xmim_vss_vss vss vss cap_cmim l=5.6u w=5.6u m=2" in out
    # another net pair, the plates the other way round (top plate first) and another size stay apart
    assert "Xmim_a_c a c cap_cmim l=5.6u w=5.6u m=1" in out
    assert "Xmim_b_a b a cap_cmim l=5.6u w=5.6u m=1" in out
    assert "Xmim_a_b_2 a b cap_cmim l=7u w=7u m=1" in out
    names = [line.split()[0] for line in out if line.startswith("Xmim_")]
    assert len(names) == len(set(names))


def test_other_lines_kept_in_order():
    out = merge_mim.merge(NETLIST)
    kept = [line for line in out if not line.startswith("Xmim_")]
    assert kept == [line for line in NETLIST if "cap_cmim" not in line or "m=3" in line]
    assert out.index("Xmim_a_b a b cap_cmim l=5.6u w=5.6u m=2") == 2


def test_unit_count_kept():
    out = merge_mim.merge(NETLIST)
    units = sum(int(line.rsplit("m=", 1)[1]) for line in out if line.startswith("Xmim_"))
    assert units == 7           # X7, with its own m, is left as it is

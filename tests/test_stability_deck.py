import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def network(text, subckt):
    """The capacitor and switch lines of a subcircuit, comments dropped and vss written as 0."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b.*?$(.*?)^\.ends", text)[1]
    lines = set()
    for line in body.splitlines():
        line = line.split("$")[0].split()
        if line and re.match(r"(?i)xc\d_|xs\d", line[0]):
            lines.add(" ".join("0" if w == "vss" else w for w in line).lower())
    return lines


@pytest.mark.parametrize("k", [1, 2, 3])
def test_stability_network_is_the_levels(k):
    level = network(open(os.path.join(ROOT, "spice", f"tus_int{k}.sp")).read(), f"tus_int{k}")
    bench = network(open(os.path.join(ROOT, "benches", "stability.sp")).read(), f"stb_int{k}")
    assert len(level) > 10
    assert bench == level

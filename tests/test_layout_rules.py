import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "python"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import layout_cases  # noqa: E402
import layout_rules  # noqa: E402

BUILT = os.path.join(HERE, "..", "build", "gds", "tus_int1.gds")


# DRAWN INT1

def test_built_int1_is_clean():
    figures, places = layout_rules.measure(BUILT, "tus_int1")
    assert figures["lub_ties"] > 0
    assert 0 < figures["lub_worst_um"] <= 20
    assert {rule: found for rule, found in places.items() if found} == {}


def test_main_exit_codes(tmp_path, capsys):
    assert layout_rules.main(["layout_rules", BUILT, "tus_int1"]) == 0
    assert "LU.b.violations = 0" in capsys.readouterr().out
    assert layout_rules.main(["layout_rules", layout_cases.nplus_far(str(tmp_path), 25)]) == 1


# LU.B

def test_tie_distance_known_answer(tmp_path):
    figures, places = layout_rules.measure(layout_cases.nplus_far(str(tmp_path), 10))
    assert figures["lub_worst_um"] == pytest.approx(12, abs=0.1)
    assert places["LU.b"] == []


def test_far_nplus_is_caught(tmp_path):
    figures, places = layout_rules.measure(layout_cases.nplus_far(str(tmp_path), 19))
    assert figures["lub_worst_um"] == pytest.approx(21, abs=0.1)
    # only the strip farther than 20 um: x below 1
    assert len(places["LU.b"]) == 1
    assert places["LU.b"][0].right == pytest.approx(1, abs=0.05)
    assert places["LU.b"][0].left == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [(8, 26), (26, 8)])
def test_worst_side_either_order(tmp_path, first, second):
    figures, places = layout_rules.measure(layout_cases.nplus_two(str(tmp_path), first, second))
    assert figures["lub_worst_um"] == pytest.approx(28, abs=0.1)
    assert len(places["LU.b"]) == 1


def test_nplus_in_well_is_not_substrate(tmp_path):
    figures, places = layout_rules.measure(layout_cases.nplus_in_well(str(tmp_path)))
    assert figures["lub_worst_um"] == 0
    assert places["LU.b"] == []


# WIDE-LINE SPACING

@pytest.mark.parametrize("layer, width, length, gap, run, rule, caught", [
    ("Metal1", 0.5, 5, 0.20, 3, "Metal1.wide_0.3", True),
    ("Metal1", 0.5, 5, 0.23, 3, "Metal1.wide_0.3", False),
    ("Metal1", 0.25, 5, 0.20, 3, "Metal1.wide_0.3", False),     # not wide
    ("Metal1", 0.5, 5, 0.20, 0.8, "Metal1.wide_0.3", False),    # run too short
    ("Metal2", 1.0, 5, 0.22, 3, "Metal2.wide_0.39", True),
    ("Metal2", 1.0, 5, 0.25, 3, "Metal2.wide_0.39", False),
    ("Metal5", 1.0, 5, 0.22, 3, "Metal5.wide_0.39", True),
    ("Metal3", 12, 15, 0.5, 12, "Metal3.wide_10", True),
    ("Metal3", 12, 15, 0.65, 12, "Metal3.wide_10", False),
    ("Metal3", 12, 15, 0.5, 8, "Metal3.wide_10", False),        # run under 10 um
    ("TopMetal2", 6, 70, 4, 60, "TopMetal2.wide_5", True),
    ("TopMetal2", 6, 70, 4, 40, "TopMetal2.wide_5", False),
    ("TopMetal2", 4, 70, 4, 60, "TopMetal2.wide_5", False),     # not wide
])
def test_wide_spacing(tmp_path, layer, width, length, gap, run, rule, caught):
    _, places = layout_rules.measure(layout_cases.wide_pair(str(tmp_path), layer, width, length, gap, run))
    assert bool(places[rule]) == caught
    assert [name for name, found in places.items() if found and name != rule] == []


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(str(tmp_path / "none.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(str(path))
    assert layout_rules.main(["layout_rules", str(path)]) == 1


def test_wrong_cell_fails():
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.measure(BUILT, "nokit_cell")


# COMMON CENTROID

def test_capacitor_halves_share_the_centre():
    # the Magic script logs each capacitor's centroid; p and n halves mirror about the centre
    with open(os.path.join(HERE, "..", "build", "gds", "tus_int1.log")) as handle:
        lines = [line.split() for line in handle if line.startswith("centroid ")]
    centroids = {(top, bottom): (int(units), float(dx), float(dy))
                 for _, top, bottom, units, _, _, dx, _, dy in lines}
    assert len(centroids) >= 8
    for (top, bottom), (units, dx, dy) in centroids.items():
        assert abs(dx) <= 0.5 and abs(dy) <= 0.5, (top, bottom)
        if top.endswith("p"):
            mate = centroids[(top[:-1] + "n", bottom[:-1] + "n")]
            assert mate[0] == units
            assert mate[1] == pytest.approx(-dx) and mate[2] == pytest.approx(-dy)

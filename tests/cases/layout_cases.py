"""Small GDS files with known answers for python/layout_rules.py, written at test time."""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "python"))
import layout_rules  # noqa: E402


def _write(folder, name, shapes):
    """shapes: [(layer name, x1, y1, x2, y2)] in um."""
    layers = layout_rules.kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layers[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def tie(x, y):
    """A contacted P+ substrate tie, 1 um square, lower left at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus_far(folder, gap):
    """A 2 um N+ square and a tie whose near edge is gap um to its right: the farthest N+ point
    is gap + 2 um from the tie."""
    return _write(folder, "nplus_far", [("Activ", 0, 0, 2, 2), *tie(2 + gap, 0.5)])


def nplus_two(folder, first_gap, second_gap):
    """Two N+ squares on either side of one tie, first_gap left of it and second_gap right."""
    return _write(folder, "nplus_two", [("Activ", -first_gap - 2, 0, -first_gap, 2), *tie(0, 0.5),
                                        ("Activ", 1 + second_gap, 0, 3 + second_gap, 2)])


def nplus_in_well(folder):
    """N+ inside an n-well (a well tie) far from any substrate tie: outside the rule."""
    return _write(folder, "nplus_in_well", [("NWell", -1, -1, 3, 3), ("Activ", 0, 0, 2, 2), *tie(40, 0)])


def wide_pair(folder, layer, width, length, gap, run):
    """A line width x length and a 0.3 um line gap um above it, overlapping it by run um."""
    return _write(folder, f"wide_{layer}", [(layer, 0, 0, length, width),
                                            (layer, length - run, width + gap, length - run + max(run, 20), width + gap + 0.3)])

import math
import os
import re
import sys

import klayout.db as db

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b
TIE_DISTANCE_UM = 20.0

# (layer, wider than, space, parallel run above), um
WIDE_SPACING = [
    ("Metal1", 0.30, 0.22, 1.0),
    *((metal, 0.39, 0.24, 1.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 10.0, 0.60, 10.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 5.0, 50.0),
]

# disk for growing ties: the inscribed polygon keeps the measure conservative
DISK_POINTS = 64


class LayoutError(Exception):
    pass


# INPUT

def kit_layers(lyp_path=None):
    """Drawing layers of the kit's layer properties: {name: (layer, datatype)}."""
    if lyp_path is None:
        lyp_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LYP)
    with open(lyp_path) as handle:
        text = handle.read()
    layers = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text):
        layers[name] = (int(layer), int(datatype))
    for needed in ("Activ", "pSD", "nSD", "NWell", "Cont", "Metal1", "TopMetal2"):
        if needed not in layers:
            raise LayoutError(f"{lyp_path} names no {needed}.drawing layer")
    return layers


def read(gds, cell=None):
    """The layout and its top cell; a missing, unreadable or empty file raises LayoutError."""
    if not os.path.isfile(gds):
        raise LayoutError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LayoutError(f"{gds}: {error}") from error
    if cell is not None:
        if not layout.has_cell(cell):
            raise LayoutError(f"{gds} has no cell {cell}")
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{gds} has {len(tops)} top cells; name one")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{gds}: cell {top.name} is empty")
    return layout, top


def flat(layout, top, layers, name):
    """One drawing layer of the cell and everything under it, merged, in database units."""
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# SUBSTRATE TIE DISTANCE

def disk(radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / DISK_POINTS))) for k in range(DISK_POINTS)]
    return db.Polygon(points)


def nplus_and_ties(layout, top, layers):
    """N+ active outside the n-well, and contacted P+ substrate ties outside it."""
    activ = flat(layout, top, layers, "Activ")
    psd = flat(layout, top, layers, "pSD")
    nsd = flat(layout, top, layers, "nSD")
    nwell = flat(layout, top, layers, "NWell")
    cont = flat(layout, top, layers, "Cont")
    # N+ where nSD is drawn or pSD is not
    nplus = (activ & nsd) + (activ - psd)
    nplus.merge()
    nplus = nplus - nwell
    ties = ((activ & psd) - nsd - nwell).interacting(cont)
    return nplus, ties


def beyond(nplus, ties, distance_um, dbu):
    """The parts of nplus farther than distance_um from every tie."""
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(distance_um, dbu)) + ties
    reach.merge()
    return nplus - reach


def worst_tie_distance(nplus, ties, dbu, tolerance_um=0.05):
    """Distance from the tie set of the farthest N+ point, um (inf with no tie, 0 with no N+)."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low, high = 0.0, 1.0
    while not beyond(nplus, ties, high, dbu).is_empty():
        low, high = high, high * 2
        if high > 1e5:
            return math.inf
    while high - low > tolerance_um:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


# WIDE-LINE SPACING

def wide_spacing(metal, wider_um, space_um, run_um, dbu):
    """Edge pairs closer than space_um over a parallel run above run_um, one side on a line wider
    than wider_um."""
    half = round(wider_um / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(round(space_um / dbu), False, db.Region.Projection, None,
                              round(run_um / dbu) + 1, None)
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not db.Edges([edge]).interacting(wide).is_empty() or not wide_edges.interacting(db.Edges([edge])).is_empty():
                found.append(pair)
                break
    return found


# FIGURES

def measure(gds, cell=None, lyp_path=None):
    """{figure: value} and {rule: [places]} for a GDS."""
    layers = kit_layers(lyp_path)
    layout, top = read(gds, cell)
    dbu = layout.dbu
    figures, places = {}, {}

    nplus, ties = nplus_and_ties(layout, top, layers)
    far = beyond(nplus, ties, TIE_DISTANCE_UM, dbu)
    places["LU.b"] = [polygon.bbox().to_dtype(dbu) for polygon in far.each()]
    figures["lub_worst_um"] = worst_tie_distance(nplus, ties, dbu)
    figures["lub_ties"] = ties.count()

    for name, wider, space, run in WIDE_SPACING:
        metal = flat(layout, top, layers, name)
        rule = f"{name}.wide_{wider:g}"
        places[rule] = [pair.bbox().to_dtype(dbu) for pair in wide_spacing(metal, wider, space, run, dbu)]
    for rule, found in places.items():
        figures[f"{rule}.violations"] = len(found)
    return figures, places


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 python/layout_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        figures, places = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    bad = 0
    for rule, found in places.items():
        for box in found[:5]:
            print(f"{rule}: {box}")
        bad += len(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

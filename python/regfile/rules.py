import math
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)

# LU.b
TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 128  # inscribed, so a distance can read up to 0.03 % long but never short

# WIDE LINE SPACE
# rule, layer name, layer, wider than, parallel run above, space (um)
WIDE_SPACE = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
]
for level, number in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_SPACE += [
        (f"M{level}.e", f"Metal{level}", (number, 0), 0.39, 1.0, 0.24),
        (f"M{level}.f", f"Metal{level}", (number, 0), 10.0, 10.0, 0.6),
    ]
WIDE_SPACE.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load(path, cell_name=None):
    if not Path(path).is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if layout.cells() == 0:
        raise CheckError(f"cannot read {path}: no cells")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"no cell {cell_name} in {path}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(value, layout):
    return value * layout.dbu


def disk(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, radius):
    if radius == 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius))


# LU.B
# Derived layers as in the layout rules (Special Layer Configuration):
# PWell is NOT (NWell OR PWell:block) OR PWell:drawing, nSD is NOT (pSD OR nSD:block) OR nSD:drawing.

def lu_b(layout, cell):
    def layer(name):
        return shapes(layout, cell, name)

    chip = db.Region(cell.bbox())
    pwell = (chip - (layer(NWELL) + layer(PWELL_BLOCK))) + layer(PWELL)
    nsd = (chip - (layer(PSD) + layer(NSD_BLOCK))) + layer(NSD)
    nplus = layer(ACTIV) & nsd & pwell
    ties = layer(ACTIV) & layer(PSD) & pwell

    if nplus.is_empty():
        raise CheckError("no N+ Activ inside PWell")
    if ties.is_empty():
        raise CheckError("no substrate tie, so LU.b cannot be measured")

    # The worst distance is found by bisection on the radius that grows the ties over every N+ point.
    low, high = 0, math.ceil(math.hypot((nplus + ties).bbox().width(), (nplus + ties).bbox().height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst_place = uncovered(nplus, ties, low).bbox().center()

    limit = round(TIE_DISTANCE_UM / layout.dbu)
    far = uncovered(nplus, ties, limit).merged() if high > limit else db.Region()
    return um(high, layout), worst_place, far


# WIDE LINE SPACE

def wide_space(layout, cell, layer, wider, run, space):
    metal = shapes(layout, cell, layer)
    lines = metal - shapes(layout, cell, IND) if layer == TOPMETAL2 else metal

    # Shrinking and regrowing by half the width keeps only the parts wider than it.
    half = round(wider / 2 / layout.dbu)
    wide = lines.sized(-half).sized(half)

    # Shielding stays off because a wide line's own edge in the metal layer would shield it from a
    # neighbour that is wide as well, and the pair would go unreported.
    pairs = metal.separation_check(wide, round(space / layout.dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / layout.dbu) + 1, shielded=False)

    found = []
    for area in pairs.polygons().merged().each():
        box = area.bbox()
        gap = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
        found.append((box.center(), um(gap, layout)))
    return found


def place(point, layout):
    return f"({um(point.x, layout):.3f}, {um(point.y, layout):.3f}) um"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m regfile.rules GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    status = 0

    # WIDE LINE SPACE REPORT
    if shapes(layout, cell, METAL1).is_empty():
        print("error: no Metal1, so the wide line space cannot be measured", file=sys.stderr)
        status = 2
    else:
        violations = 0
        for name, layer_name, layer, wider, run, space in WIDE_SPACE:
            for point, gap in wide_space(layout, cell, layer, wider, run, space):
                violations += 1
                print(f"{name} {layer_name} space {gap:.3f} um under {space:g} um at {place(point, layout)}")
        print(f"wide_space_violations = {violations}")
        status = 1 if violations else 0

    # LU.B REPORT
    try:
        worst, worst_place, far = lu_b(layout, cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for area in far.each():
        print(f"LU.b N+ Activ beyond {TIE_DISTANCE_UM:g} um of a substrate tie at {place(area.bbox().center(), layout)}")
    print(f"LU.b worst N+ point at {place(worst_place, layout)}")
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"lu_b_violations = {far.count()}")
    return max(status, 1 if far.count() else 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

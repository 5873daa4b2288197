import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LUB_LIMIT_UM = 20.0

# layer, gds layer, wide above (um), run above (um), space (um)
WIDE_SPACING = [
    ("metal1", (8, 0), 0.3, 1.0, 0.22),
    ("metal1", (8, 0), 10.0, 10.0, 0.6),
    ("metal2", (10, 0), 0.39, 1.0, 0.24),
    ("metal2", (10, 0), 10.0, 10.0, 0.6),
    ("metal3", (30, 0), 0.39, 1.0, 0.24),
    ("metal3", (30, 0), 10.0, 10.0, 0.6),
    ("metal4", (50, 0), 0.39, 1.0, 0.24),
    ("metal4", (50, 0), 10.0, 10.0, 0.6),
    ("metal5", (67, 0), 0.39, 1.0, 0.24),
    ("metal5", (67, 0), 10.0, 10.0, 0.6),
    ("topmetal2", (134, 0), 5.0, 50.0, 5.0),
]

# the circle is inscribed to keep a grown tie within the true distance
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def read_top_cell(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path} needs a cell name, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# derived as the kit's deck does in its common derivations
def substrate_layers(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    chip = db.Region(cell.bbox())
    digisub_edge = digisub - digisub.sized(-1)
    pwell = chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_edge

    n_active = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    p_active = activ & psd
    return n_active & pwell, p_active & pwell


def grown(region, distance):
    points = [
        db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return region.minkowski_sum(db.Polygon(points))


# bisection to one database unit on the smallest growth of the ties that covers every N+ area
def lub_worst_distance(n_plus, ties):
    box = n_plus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing_violations(layout, cell):
    dbu = layout.dbu
    found = []
    for name, layer, width, run, space in WIDE_SPACING:
        metal = shapes(layout, cell, layer)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            centre = pair.bbox().center()
            found.append((name, space, pair.distance() * dbu, centre.x * dbu, centre.y * dbu))
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py FILE.gds [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = read_top_cell(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    print(f"cell = {cell.name}")

    # latch-up
    n_plus, ties = substrate_layers(layout, cell)
    if n_plus.is_empty():
        worst = 0.0
        print("LU.b is not judged because the cell has no N+ active outside an NWell")
    elif ties.is_empty():
        print("error: N+ active outside an NWell and no substrate tie anywhere", file=sys.stderr)
        return 2
    else:
        worst = lub_worst_distance(n_plus, ties) * dbu
    print(f"lub_worst_distance_um = {worst:.3f}")
    print(f"lub_limit_um = {LUB_LIMIT_UM:g}")

    # wide-line spacing
    violations = wide_spacing_violations(layout, cell)
    for name in dict.fromkeys(rule[0] for rule in WIDE_SPACING):
        count = sum(1 for violation in violations if violation[0] == name)
        print(f"wide_spacing_violations_{name} = {count}")
    print(f"wide_spacing_violations = {len(violations)}")
    for name, space, distance, x, y in violations:
        print(f"{name} space {distance:.3f} um beside a wide line at ({x:.3f}, {y:.3f}) um, needs {space:g} um")

    passed = worst <= LUB_LIMIT_UM and not violations
    print("kit rules pass" if passed else "kit rules fail")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

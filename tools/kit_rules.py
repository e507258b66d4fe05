"""Measure the kit's latch-up rule LU.b and its wide-line spacing rules on a GDS, apart from the kit's DRC.

python3 tools/kit_rules.py GDS [--cell TOP] [--rules lu_b,m1_e,m2_m5_e,m1_m5_f,tm2_br]
"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

import gdsfile

# layer, datatype from the kit's layer map (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

DISK_SIDES = 720


@dataclass(frozen=True)
class Spacing:
    layers: tuple
    space_um: float
    width_um: float
    run_um: float
    exclude: str = ""


SPACINGS = {
    "m1_e": Spacing(("Metal1",), 0.22, 0.3, 1.0),
    "m2_m5_e": Spacing(("Metal2", "Metal3", "Metal4", "Metal5"), 0.24, 0.39, 1.0),
    "m1_m5_f": Spacing(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 0.6, 10.0, 10.0),
    "tm2_br": Spacing(("TopMetal2",), 5.0, 5.0, 50.0, exclude="IND"),
}
RULES = ["lu_b", *SPACINGS]


class RuleError(RuntimeError):
    pass


def load(path, cell_name=None):
    return gdsfile.load(path, cell_name, RuleError)


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    angles = (2 * math.pi * step / DISK_SIDES for step in range(DISK_SIDES))
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))) for angle in angles])


def grown(edges, radius):
    shape = disk(radius)
    region = db.Region()
    for edge in edges.each():
        region.insert(shape.minkowski_sum(edge, False))
    return region


def farthest_distance(area, ties):
    """Largest Euclidean distance, in database units, from any point of area to the nearest tie.

    Each edge of the ties is grown by a 720-sided polygon inscribed in a circle, and the radius is
    bisected to the smallest whole unit at which the grown edges cover the whole area, interior
    included. The farthest point is often not a vertex (mid-way between two ties), and this finds it
    wherever it lies. For distances below 100 um the result is within 5 units (5 nm on the kit's
    grid) of the exact value, which covers the polygon's sides, the rounding of its corners to the
    grid and the last step.
    """
    # the area never overlaps a tie, so the tie edges alone set the distance. Growing the edges is
    # far faster than growing a tie ring with holes.
    edges = ties.edges()
    box = area.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(edges, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    activ = shapes(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError("lu_b: no Activ in the layout")
    outside = shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell.block")
    psd = shapes(layout, cell, "pSD")
    n_plus = activ - psd - shapes(layout, cell, "nSD.block") - outside
    ties = (activ & psd) - outside
    if n_plus.is_empty():
        raise RuleError("lu_b: no N+ area outside NWell")
    if ties.is_empty():
        raise RuleError("lu_b: N+ area but no substrate tie (Activ with pSD outside NWell)")
    return farthest_distance(n_plus, ties) * layout.dbu


def short_spaces(metal, lines, rule, dbu):
    half = round(rule.width_um / dbu / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # shielding is off because the wide lines are part of the metal too, and with it on a gap between
    # two wide lines is hidden by their own edges. A gap measured across a third line is cut back to
    # the empty space on each side of it, which are places of their own.
    pairs = metal.separation_check(wide, round(rule.space_um / dbu), False, db.Metrics.Projection, None,
                                   round(rule.run_um / dbu) + 1, None, False)
    return (pairs.polygons() - metal).count()


def spacing(layout, cell, name):
    rule = SPACINGS[name]
    excluded = shapes(layout, cell, rule.exclude) if rule.exclude else db.Region()
    count = 0
    drawn = False
    for layer in rule.layers:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue
        drawn = True
        count += short_spaces(metal, metal - excluded, rule, layout.dbu)
    if not drawn:
        raise RuleError(f"{name}: none of {', '.join(rule.layers)} in the layout")
    return count


def measure(path, cell_name=None, rules=RULES):
    layout, cell = load(path, cell_name)
    figures = {}
    for name in rules:
        if name == "lu_b":
            figures["lu_b_max_distance_um"] = f"{latchup(layout, cell):.3f}"
        else:
            figures[f"{name}_short_spaces"] = str(spacing(layout, cell, name))
    return figures


def rule_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in RULES]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"rules are chosen from {', '.join(RULES)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the GDS has more than one")
    parser.add_argument("--rules", type=rule_list, default=RULES, help=f"comma list from {','.join(RULES)}")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell, args.rules)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

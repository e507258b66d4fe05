"""Small ladders for the tap path measurement, drawn in um and written as GDS by the tests.

Taps sit 10 um apart along x with the foot at x = 0 and the zero stack's column at x = -10. Each path is
single contacts and single vias joined by 1 um straps, so that its resistance can be summed by hand.
"""

import gdstk

from tap_paths import LAYERS

PITCH = 10.0
GROUP = 8
STRAP_UM = 20.0
NODE_UM = 8.0
RAIL_Y = 40.0
LEFT = -20.0


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=number,
                             datatype=datatype))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def text(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=LAYERS[layer][0], texttype=25))


def library(*cells):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        lib.add(cell)
    return lib


def contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.6)


def via(cell, x, y):
    square(cell, "Via1", x, y, 0.19)


def tap_name(k):
    return f"tap{k}" if k else "foot"


def group_switch_x(group):
    return -15.0 if group is None else PITCH * GROUP * group - 5.0


def column(cell, x, sign, group_x, strap_width=1.0, jumper=False, broken=False, switch=True):
    """One tap's path on one side (sign +1 for rail a, -1 for rail b), from the string up to its group node."""
    def y(value):
        return sign * value

    via(cell, x, 0.0)

    # strap from the string to the tap switch, optionally cut and jumped on Metal1 through two more vias
    half = strap_width / 2
    if jumper:
        box(cell, "Metal2", x - half, y(0.0), x + half, y(9.0))
        box(cell, "Metal1", x - 0.5, y(8.5), x + 0.5, y(11.5))
        via(cell, x, y(8.7))
        via(cell, x, y(11.3))
        box(cell, "Metal2", x - half, y(11.0), x + half, y(STRAP_UM))
    elif broken:
        box(cell, "Metal2", x - half, y(0.0), x + half, y(9.0))
        box(cell, "Metal2", x - half, y(11.0), x + half, y(STRAP_UM))
    else:
        box(cell, "Metal2", x - half, y(0.0), x + half, y(STRAP_UM))
    via(cell, x, y(STRAP_UM))

    # tap switch: a diffusion with one contact on the tap and one on the group node
    if switch:
        box(cell, "Activ", x - 0.5, y(STRAP_UM - 0.5), x + 0.5, y(STRAP_UM + 2.5))
        contact(cell, x, y(STRAP_UM))
        contact(cell, x, y(STRAP_UM + 2))
    else:
        square(cell, "Metal1", x, y(STRAP_UM), 0.6)

    # group node: up to the bus, then along it to the group switch
    via(cell, x, y(STRAP_UM + 2))
    box(cell, "Metal2", x - 0.5, y(STRAP_UM + 2), x + 0.5, y(STRAP_UM + 2 + NODE_UM))
    top = STRAP_UM + 2 + NODE_UM
    box(cell, "Metal2", min(x, group_x) - 0.5, y(top - 0.5), max(x, group_x) + 0.5, y(top + 0.5))


def group_switch(cell, x, sign, node):
    def y(value):
        return sign * value

    top = STRAP_UM + 2 + NODE_UM
    box(cell, "Activ", x - 0.5, y(top - 0.5), x + 0.5, y(top + 2.5))
    contact(cell, x, y(top))
    via(cell, x, y(top))
    contact(cell, x, y(top + 2))
    via(cell, x, y(top + 2))
    box(cell, "Metal2", x - 0.5, y(top + 2), x + 0.5, y(RAIL_Y))
    text(cell, "Metal2", node, x, y(top))


def ladder(taps=6, changes=None, missing=(), labels=True):
    """A ladder with taps 0 .. taps - 1 and the zero stack, both rails. changes maps (side, tap) to the keyword
    arguments of column(), with tap "zero" for the zero stack's column; missing lists (side, tap) whose tap
    switch is left out."""
    changes = changes or {}
    top = gdstk.Cell("ladder")

    # string: a pad on every tap, and a poly resistor with a contact at each end between neighbouring taps
    for k in range(taps):
        box(top, "Metal1", PITCH * k - 1.5, -0.5, PITCH * k + 1.5, 0.5)
        if labels:
            text(top, "Metal1", tap_name(k), PITCH * k, 0.0)
    # the foot and the top tap take two contacts of their one resistor, so that every tap has two
    for k in range(1, taps):
        box(top, "GatPoly", PITCH * (k - 1) + 1.0, -0.3, PITCH * k - 1.0, 0.3)
        ends = [(PITCH * (k - 1) + 1.2, y) for y in ((-0.15, 0.15) if k == 1 else (0.0,))]
        ends += [(PITCH * k - 1.2, y) for y in ((-0.15, 0.15) if k == taps - 1 else (0.0,))]
        for x, y in ends:
            square(top, "Cont", x, y, 0.16)
    box(top, "Metal1", -PITCH - 1.5, -0.5, -1.5, 0.5)

    groups = (taps + GROUP - 1) // GROUP
    for side, sign, rail in (("a", 1, "skewa"), ("b", -1, "skewb")):
        for k in ["zero"] + list(range(taps)):
            x = -PITCH if k == "zero" else PITCH * k
            group = None if k == "zero" else k // GROUP
            options = dict(changes.get((side, k), {}))
            options["switch"] = (side, k) not in missing
            column(top, x, sign, group_switch_x(group), **options)
        for group in [None] + list(range(groups)):
            node = f"z{side}" if group is None else f"g{side}{group}"
            group_switch(top, group_switch_x(group), sign, node if labels else f"{node}_")
        last = group_switch_x(groups - 1)
        box(top, "Metal2", LEFT, sign * (RAIL_Y - 1), last + 0.5, sign * (RAIL_Y + 1))
        if labels:
            text(top, "Metal2", rail, LEFT + 0.3, sign * RAIL_Y)
    return library(top)

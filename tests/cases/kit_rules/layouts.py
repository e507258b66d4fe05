"""Small layouts for the kit rule measurement, drawn in um and written as GDS by the tests."""

import gdstk

from kit_rules import LAYERS


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def library(*cells):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        lib.add(cell)
    return lib


def tie(cell, x0, y0, x1, y1):
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


# latch-up

def strip_between_ties(length):
    top = gdstk.Cell("top")
    box(top, "Activ", -1, 0, length + 1, 1)
    box(top, "pSD", -1.2, -0.2, 0, 1.2)
    box(top, "pSD", length, -0.2, length + 1.2, 1.2)
    return library(top)


def corner_tie(dx, dy):
    top = gdstk.Cell("top")
    box(top, "Activ", 0, 0, 1, 1)
    tie(top, dx, dy, dx + 1, dy + 1)
    return library(top)


def square_with_corner_ties(side):
    top = gdstk.Cell("top")
    box(top, "Activ", 0, 0, side, side)
    for x, y in ((-1, -1), (side, -1), (-1, side), (side, side)):
        box(top, "Activ", x, y, x + 1, y + 1)
        box(top, "pSD", x, y, x + 1, y + 1)
    return library(top)


def two_areas(lengths):
    top = gdstk.Cell("top")
    for row, length in enumerate(lengths):
        y = 60 * row
        box(top, "Activ", -1, y, length, y + 1)
        box(top, "pSD", -1.2, y - 0.2, 0, y + 1.2)
    return library(top)


def placed_cells():
    tie_cell = gdstk.Cell("tie")
    box(tie_cell, "Activ", 0, 0, 1, 1)
    box(tie_cell, "pSD", 0, 0, 1, 1)
    strip = gdstk.Cell("strip")
    box(strip, "Activ", 0, 0, 12, 1)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(tie_cell, (0, 0), rotation=1.5707963267948966))
    top.add(gdstk.Reference(strip, (0, 0)))
    top.add(gdstk.Reference(strip, (0, 3)))
    return library(top, tie_cell, strip)


def wells_and_blocks():
    top = gdstk.Cell("top")
    box(top, "Activ", -1, 0, 10, 1)
    box(top, "pSD", -1.2, -0.2, 0, 1.2)

    # p+ in a well beside the far end, which must not act as a tie
    box(top, "NWell", 9, 2, 14, 7)
    box(top, "Activ", 10, 3, 11, 4)
    box(top, "pSD", 9.8, 2.8, 11.2, 4.2)

    # n+ areas far away that the rule leaves out
    box(top, "NWell", 49, -1, 52, 2)
    box(top, "Activ", 50, 0, 51, 1)
    box(top, "Activ", 80, 0, 81, 1)
    box(top, "nSD.block", 79.5, -0.5, 81.5, 1.5)
    box(top, "Activ", 110, 0, 111, 1)
    box(top, "PWell.block", 109.5, -0.5, 111.5, 1.5)
    return library(top)


def n_plus_without_tie():
    top = gdstk.Cell("top")
    box(top, "Activ", 0, 0, 5, 1)
    box(top, "Metal1", 0, 0, 5, 1)
    return library(top)


def n_plus_in_well_only():
    top = gdstk.Cell("top")
    box(top, "NWell", -1, -1, 6, 2)
    box(top, "Activ", 0, 0, 5, 1)
    tie(top, 10, 0, 11, 1)
    return library(top)


def two_tops():
    first = gdstk.Cell("first")
    second = gdstk.Cell("second")
    for cell, length in ((first, 5), (second, 8)):
        box(cell, "Activ", -1, 0, length, 1)
        box(cell, "pSD", -1.2, -0.2, 0, 1.2)
    return library(first, second)


# wide lines

def line_pair(layer, width, space, run, neighbor_width=0.16, long_neighbor=True):
    """A wide line of the given length beside a neighbor, one of the two longer than the run."""
    top = gdstk.Cell("top")
    y = width + space
    if long_neighbor:
        box(top, layer, 0, 0, run, width)
        box(top, layer, -2, y, run + 2, y + neighbor_width)
    else:
        box(top, layer, -2, 0, run + 2, width)
        box(top, layer, 0, y, run, y + neighbor_width)
    return library(top)


def lines_on_layers(counts):
    """Short spaces on several layers, each 0.40 um line 0.23 um from a 0.2 um neighbor."""
    top = gdstk.Cell("top")
    x = 0
    for layer, count in counts:
        for _ in range(count):
            box(top, layer, x, 0, x + 1.1, 0.4)
            box(top, layer, x - 1, 0.63, x + 2.1, 0.83)
            x += 10
    return library(top)


def wide_between_neighbors():
    top = gdstk.Cell("top")
    box(top, "Metal1", 0, 0, 2, 0.4)
    box(top, "Metal1", -1, 0.61, 3, 0.77)
    box(top, "Metal1", -1, -0.37, 3, -0.21)
    return library(top)


def line_between_wide_lines():
    top = gdstk.Cell("top")
    box(top, "Metal1", 0, 0, 12, 10.1)
    box(top, "Metal1", -1, 10.28, 13, 10.44)
    box(top, "Metal1", 0, 10.62, 12, 20.72)
    return library(top)


def wide_from_two_narrow():
    top = gdstk.Cell("top")
    box(top, "Metal1", 0, 0, 1.1, 0.2)
    box(top, "Metal1", 0, 0.11, 1.1, 0.31)
    box(top, "Metal1", -2, 0.52, 3.1, 0.68)
    return library(top)


def inductor_line(space):
    top = gdstk.Cell("top")
    box(top, "TopMetal2", 0, 0, 50.1, 5.1)
    box(top, "TopMetal2", -2, 5.1 + space, 52.1, 7.1 + space)
    box(top, "IND", -1, -1, 51.1, 6.1)
    return library(top)


def every_rule():
    top = gdstk.Cell("top")
    box(top, "Activ", -1, 0, 10, 1)
    box(top, "pSD", -1.2, -0.2, 0, 1.2)
    y = 10
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"):
        box(top, layer, 0, y, 60, y + 6)
        y += 20
    box(top, "Metal2", 0, 14, 1.1, 14.4)
    box(top, "Metal2", -1, 14.63, 2.1, 14.83)
    return library(top)


def metal_only():
    top = gdstk.Cell("top")
    box(top, "Metal1", 0, 0, 5, 0.2)
    return library(top)

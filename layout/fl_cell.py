"""Draw fl_cell, the pair tile, and fl_array, the 16 x 8 array of tiles inside a ring of dummy units.

python3 layout/fl_cell.py build/gds/fl_cell.gds build/gds/fl_array.gds

The left half of the tile is drawn once and mirrored about x = 0. Units are um, with the tile's axis at x = 0.
"""

import sys

import gdstk
import numpy

from fl_sa import Kit, gate_contact, hline, label, pad, ptap, ntap, place, rect, snap, strip_via, via, vline, write

ROWS, COLUMNS = 16, 8

# unit size, as in circuits/fl_cell.sp
UNIT_WIDTH = 1.1
UNIT_LENGTH = 22.0

# the rhigh pcell beyond its body: head past each end, contact bar's centre in from the end, blocks at the sides
HEAD = 0.61
BAR = 0.28
SIDE = 0.2

# units lie along x, so the tile is wide and short and the bitlines, 16 tiles tall, stay short
GAP = 1.2
SLOT = UNIT_LENGTH + 2 * HEAD + GAP
NEAR = GAP / 2 + HEAD - BAR
EDGE = 3.7
HALF_WIDTH = 2 * SLOT + EDGE
TILE_WIDTH = 2 * HALF_WIDTH

# floorplan, bottom to top
VSS_Y = 0.4
ROW_Y = 1.1
DEVICE_Y = ROW_Y + 0.365
FOOTER_TOP = DEVICE_Y + 0.81
LOW_ROW = FOOTER_TOP + 0.7
LOW_MID = LOW_ROW + UNIT_WIDTH / 2
TRACK_B = LOW_ROW + UNIT_WIDTH + 0.5
TRACK_A = TRACK_B + 0.55
COLB_Y = TRACK_A + 0.55
HIGH_ROW = COLB_Y + 0.25
HIGH_MID = HIGH_ROW + UNIT_WIDTH / 2
HEADER_Y = HIGH_ROW + UNIT_WIDTH + SIDE + 0.6
HEADER_TOP = HEADER_Y + 0.81
VDD_Y = HEADER_TOP + 0.45
TILE_HEIGHT = VDD_Y + 0.4

# left ends of the turned header and footer, the footer centred under the outer head
HEADER_X = -2 * SLOT + 0.3
FOOTER_X = -2 * SLOT + NEAR - 1.5

# vertical lines of the left half
SKEW_X = -HALF_WIDTH + 0.6
SKEW_WIDTH = 0.6
INNER = 0.4
HEADER_GATE = HEADER_X - 0.365


def boundary(k):
    """x of the k-th boundary between unit slots, 0 at the tile's left slot edge and 2 on the axis."""
    return (k - 2) * SLOT


def unit(cell, kit, x, y):
    """One unit lying along x, its body's lower left corner at (x, y)."""
    device = kit.device("rhigh", w=f"{UNIT_WIDTH:g}u", l=f"{UNIT_LENGTH:g}u")
    cell.add(gdstk.Reference(device, (snap(x + UNIT_LENGTH), snap(y)), rotation=numpy.pi / 2))


def slot_unit(cell, kit, x0, y0, k, row):
    unit(cell, kit, x0 + boundary(k) + GAP / 2 + HEAD, y0 + row)


def jumper(cell, x, y):
    """Metal1 between the facing heads of two units at boundary x."""
    rect(cell, "Metal1", x - NEAR - 0.13, y - 0.25, x + NEAR + 0.13, y + 0.25)


def turned(cell, device, x, y, width):
    """A transistor turned so that its width runs along x, its Activ's lower left corner at (x, y).
    Its strips then lie 0.15 and 0.66 above y, and its gate 0.405 above y."""
    cell.add(gdstk.Reference(device, (snap(x + width), snap(y)), rotation=numpy.pi / 2))


def end_gate(cell, end, side, gate_y, contact_y):
    """Poly from a turned gate's end at x = end out to a contact beside it (side -1 left, +1 right) at contact_y."""
    center = end + side * 0.365
    rect(cell, "GatPoly", end, gate_y - 0.065, center + side * 0.15, gate_y + 0.065)
    rect(cell, "GatPoly", center - 0.15, min(contact_y - 0.15, gate_y - 0.065),
         center + 0.15, max(contact_y + 0.15, gate_y + 0.065))
    pad(cell, "Cont", center, contact_y, 0.16, 0.16)
    pad(cell, "Metal1", center, contact_y, 0.3, 0.3)


def turned_strip_via(cell, x, y):
    """Via1 on a turned device's strip, which runs along x."""
    pad(cell, "Metal1", x, y, 0.29, 0.21)
    pad(cell, "Via1", x, y, 0.19, 0.19)
    pad(cell, "Metal2", x, y, 0.29, 0.29)


def left_half(kit):
    half = gdstk.Cell("fl_cell_half")
    edge = boundary(0)

    # a and b units, A A B B over B B A A
    for k in (0, 1):
        slot_unit(half, kit, 0, 0, k, HIGH_ROW)
        slot_unit(half, kit, 0, 0, k, LOW_ROW)
    jumper(half, boundary(1), HIGH_MID)
    jumper(half, boundary(1), LOW_MID)

    # a header turned along x over the upper row, its source strip on vdd and its drain strip down to the first a unit
    turned(half, kit.device("pmos", w="6u", l="0.13u", ng=1), HEADER_X, HEADER_Y, 6.0)
    end_gate(half, HEADER_X, -1, HEADER_Y + 0.405, HEADER_Y + 0.405)
    vline(half, "Metal1", HEADER_GATE, COLB_Y, HEADER_Y + 0.405)
    via(half, 1, 2, HEADER_GATE, COLB_Y)
    rect(half, "Metal1", HEADER_X + 0.3, HEADER_Y + 0.58, HEADER_X + 6.0, VDD_Y)
    rect(half, "Metal1", edge + NEAR - 0.13, HIGH_MID, edge + NEAR + 0.13, HEADER_Y + 0.2)

    # its well and the well's tie
    # the well stops short of the upper row, because a unit inside NWell would take vdd as its body
    rect(half, "NWell", edge - 2.94, HEADER_Y - 0.31, HEADER_X + 6.31, HEADER_TOP + 0.31)
    ntap(half, edge - 2.7, HEADER_Y, edge - 1.2, HEADER_TOP)
    rect(half, "Metal1", edge - 2.6, HEADER_TOP - 0.3, edge - 1.3, VDD_Y)

    # b footer turned along x under the last b unit, its drain strip up to that unit and its source strip out to skewb
    turned(half, kit.device("nmos", w="3u", l="0.13u", ng=1), FOOTER_X, DEVICE_Y, 3.0)
    end_gate(half, FOOTER_X + 3.0, 1, DEVICE_Y + 0.405, ROW_Y)
    via(half, 1, 2, FOOTER_X + 3.365, ROW_Y)
    rect(half, "Metal1", edge + NEAR - 0.13, DEVICE_Y + 0.58, edge + NEAR + 0.13, LOW_MID)
    source = DEVICE_Y + 0.15
    for x in (FOOTER_X + 0.25, FOOTER_X + 1.5, FOOTER_X + 2.75):
        turned_strip_via(half, x, source)
    hline(half, "Metal2", SKEW_X, FOOTER_X + 2.75, source)
    via(half, 2, 3, SKEW_X, source)
    vline(half, "Metal3", SKEW_X, 0.145, TILE_HEIGHT - 0.145, width=SKEW_WIDTH)

    # b access, source on blb and drain up to midb
    access = boundary(1) - 0.59
    bitline = access + 0.15
    place(half, kit.device("nmos", w="0.5u", l="0.5u", ng=1), access, DEVICE_Y)
    gate_contact(half, access + 0.34, access + 0.84, DEVICE_Y, -1, access + 0.59)
    via(half, 1, 2, access + 0.59, ROW_Y)
    rect(half, "Metal1", access + 0.95, DEVICE_Y + 0.5, access + 1.11, LOW_MID)
    strip_via(half, bitline, DEVICE_Y + 0.25)
    pad(half, "Metal2", bitline, DEVICE_Y + 0.25, 0.4, 0.4)
    via(half, 2, 3, bitline, DEVICE_Y + 0.25)
    vline(half, "Metal3", bitline, 0.145, TILE_HEIGHT - 0.145, width=0.3)

    # spines at the axis: the upper a head's reaches down past both tracks, the lower b head's up past both
    vline(half, "Metal1", -NEAR, TRACK_B, HIGH_MID)
    hline(half, "Metal1", -NEAR, -INNER, LOW_MID)
    vline(half, "Metal1", -INNER, LOW_MID, TRACK_A)
    return half


def tile(kit):
    """The pair without labels, which the array repeats."""
    half = left_half(kit)
    cell = gdstk.Cell("fl_cell_tile")
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=numpy.pi, x_reflection=True))
    left, right = -HALF_WIDTH, HALF_WIDTH

    # rails and the row line, which run on into the neighbouring tiles
    ptap(cell, left, VSS_Y - 0.25, right, VSS_Y + 0.25)
    rect(cell, "Metal1", left, VSS_Y - 0.3, right, VSS_Y + 0.3)
    rect(cell, "Metal1", left, VDD_Y - 0.25, right, VDD_Y + 0.25)
    rect(cell, "Metal2", left, ROW_Y - 0.15, right, ROW_Y + 0.15)

    # colb on the axis, and across to both headers
    hline(cell, "Metal2", HEADER_GATE, -HEADER_GATE, COLB_Y)
    vline(cell, "Metal3", 0.0, 0.145, TILE_HEIGHT - 0.145, width=0.3)
    pad(cell, "Via2", 0.0, COLB_Y, 0.19, 0.19)
    pad(cell, "Metal2", 0.0, COLB_Y, 0.29, 0.29)

    # the a and b chains cross the axis on two tracks of equal length
    hline(cell, "Metal2", -NEAR, INNER, TRACK_A)
    hline(cell, "Metal2", -INNER, NEAR, TRACK_B)
    for x, y in ((-NEAR, TRACK_A), (INNER, TRACK_A), (-INNER, TRACK_B), (NEAR, TRACK_B)):
        via(cell, 1, 2, x, y)
    return cell


def cell_top(core):
    top = gdstk.Cell("fl_cell")
    top.add(gdstk.Reference(core))
    bitline = boundary(1) - 0.44
    for text, layer, x, y in (("vdd", "Metal1", 0.0, VDD_Y), ("vss", "Metal1", 0.0, VSS_Y),
                              ("row", "Metal2", 0.0, ROW_Y), ("colb", "Metal3", 0.0, TILE_HEIGHT / 2),
                              ("skewa", "Metal3", -SKEW_X, TILE_HEIGHT / 2),
                              ("skewb", "Metal3", SKEW_X, TILE_HEIGHT / 2),
                              ("bla", "Metal3", -bitline, TILE_HEIGHT / 2), ("blb", "Metal3", bitline, TILE_HEIGHT / 2),
                              ("mida", "Metal1", -boundary(1), LOW_MID), ("midb", "Metal1", boundary(1), LOW_MID)):
        label(top, layer, text, x, y)
    return top


def dummy(cell, kit, x0, y0, k, row):
    """A ring unit in slot k of the tile at (x0, y0). Returns its two heads' x and their y."""
    slot_unit(cell, kit, x0, y0, k, row)
    return x0 + boundary(k) + NEAR, x0 + boundary(k + 1) - NEAR, y0 + row + UNIT_WIDTH / 2


def array(kit, core):
    top = gdstk.Cell("fl_array")
    top.add(gdstk.Reference(core, (0, 0), columns=COLUMNS, rows=ROWS, spacing=(TILE_WIDTH, TILE_HEIGHT)))
    left, right = -HALF_WIDTH, (COLUMNS - 1) * TILE_WIDTH + HALF_WIDTH
    height = ROWS * TILE_HEIGHT

    # vss of the ring: lines under and over the dummy rows, straps beside the tiles and beyond the side dummies
    inner = (left - 1.5, right + 1.5)
    outer = (-TILE_WIDTH + boundary(3), COLUMNS * TILE_WIDTH + boundary(1))
    low_line = -TILE_HEIGHT + HIGH_ROW - 0.8
    high_line = height + LOW_ROW + UNIT_WIDTH + 0.8
    bottom, top_edge = low_line - 0.8, high_line + 0.8
    edge_left, edge_right = outer[0] - 0.8, outer[1] + 0.8
    for y in (low_line, high_line):
        rect(top, "Metal1", outer[0] - 0.3, y - 0.3, outer[1] + 0.3, y + 0.3)
    for x in inner + outer:
        rect(top, "Metal1", x - 0.3, low_line, x + 0.3, high_line)

    # dummy units with both heads on vss: a row under and over the tiles, whose heads drop to the ring's lines,
    # and at each side a column where a neighbour's outer units would be, whose heads reach the straps
    for c in range(COLUMNS):
        for k in range(4):
            for y0, row, line in ((-TILE_HEIGHT, HIGH_ROW, low_line), (height, LOW_ROW, high_line)):
                x_left, x_right, y = dummy(top, kit, c * TILE_WIDTH, y0, k, row)
                for x in (x_left, x_right):
                    rect(top, "Metal1", x - 0.13, min(y, line), x + 0.13, max(y, line))
    for r in range(-1, ROWS + 1):
        rows = [HIGH_ROW] if r < 0 else [LOW_ROW] if r == ROWS else [LOW_ROW, HIGH_ROW]
        for row in rows:
            x_out, x_in, y = dummy(top, kit, -TILE_WIDTH, r * TILE_HEIGHT, 3, row)
            hline(top, "Metal1", outer[0], x_out, y, width=0.5)
            hline(top, "Metal1", x_in, inner[0], y, width=0.5)
            x_in, x_out, y = dummy(top, kit, COLUMNS * TILE_WIDTH, r * TILE_HEIGHT, 0, row)
            hline(top, "Metal1", inner[1], x_in, y, width=0.5)
            hline(top, "Metal1", x_out, outer[1], y, width=0.5)

    # tile rails out to the ring: vss to the inner straps, vdd to its own strap on Metal4 at the right
    vdd_x = right + 0.6
    for r in range(ROWS):
        y0 = r * TILE_HEIGHT
        rect(top, "Metal1", inner[0], y0 + VSS_Y - 0.3, left, y0 + VSS_Y + 0.3)
        rect(top, "Metal1", right, y0 + VSS_Y - 0.3, inner[1], y0 + VSS_Y + 0.3)
        rect(top, "Metal1", right, y0 + VDD_Y - 0.25, vdd_x + 0.2, y0 + VDD_Y + 0.25)
        via(top, 1, 4, vdd_x, y0 + VDD_Y, size=0.4)
        rect(top, "Metal2", edge_left, y0 + ROW_Y - 0.15, left, y0 + ROW_Y + 0.15)
        label(top, "Metal2", f"row{r}", edge_left + 0.2, y0 + ROW_Y)
    vline(top, "Metal4", vdd_x, bottom + 0.145, height - 0.145, width=0.8)
    label(top, "Metal4", "vdd", vdd_x, bottom + 0.2)
    label(top, "Metal1", "vss", outer[0], (low_line + high_line) / 2)

    # skew rails from every column to two straps over the tiles, which leave at the left edge
    skew_a, skew_b = height + 1.0, height + 2.2
    for c in range(COLUMNS):
        x0 = c * TILE_WIDTH
        for x, y in ((x0 - SKEW_X, skew_a), (x0 + SKEW_X, skew_b)):
            vline(top, "Metal3", x, height, y, width=SKEW_WIDTH)
            via(top, 2, 3, x, y, size=0.4)
    for y, name in ((skew_a, "skewa"), (skew_b, "skewb")):
        rect(top, "Metal2", edge_left, y - 0.4, (COLUMNS - 1) * TILE_WIDTH - SKEW_X + 0.4, y + 0.4)
        label(top, "Metal2", name, edge_left + 0.2, y)

    # bitlines and column lines down to the bottom edge
    bitline = boundary(1) - 0.44
    for c in range(COLUMNS):
        x0 = c * TILE_WIDTH
        for name, x in ((f"bla{c}", x0 - bitline), (f"blb{c}", x0 + bitline), (f"colb{c}", x0)):
            rect(top, "Metal3", x - 0.15, bottom, x + 0.15, 0.0)
            label(top, "Metal3", name, x, bottom + 0.2)
    return top, (edge_left, bottom, edge_right, top_edge)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fl_cell.py CELL.gds ARRAY.gds")
    kit = Kit()
    core = tile(kit)
    write(cell_top(core), argv[1])
    grid, (x0, y0, x1, y1) = array(kit, core)
    write(grid, argv[2])
    print(f"fl_cell {TILE_WIDTH:.2f} x {TILE_HEIGHT:.2f} um, fl_array {x1 - x0:.2f} x {y1 - y0:.2f} um "
          f"({(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2)")


if __name__ == "__main__":
    main(sys.argv)

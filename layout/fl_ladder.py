"""Draw fl_ladder, the trim ladder, from the kit's PCells and standard cells.

python3 layout/fl_ladder.py build/gds/fl_ladder.gds

The tap string runs along x with tap k at x = k * PITCH. Rail a's tap switches stand above it, each a single
finger along y beside its own tap, and its group switches lie above them as single fingers along x in three rows.
Rail b's side is the same cell mirrored about y = 0. The decoder sits at the right end of the string. Units are
um.
"""

import sys
from pathlib import Path

import gdstk
import numpy

from fl_sa import Kit, label, pad, place, rect, snap

TAPS = 32
PITCH = 4.5
BAND = 10.0
PLATE = 1.51
ACTIV = 0.81

# rail a side, bottom to top
LO_Y = [10.8 + 0.5 * i for i in range(6)]
PLATE_TOP = 13.4
TAP_Y = 14.4
TAP_WIDTH = 24.0
STRIP = (38.85, 39.25)
BUS = (38.65, 40.55)
GROUP_PITCH = 3.7
SELECT_Y = [BUS[1] + 0.45 + GROUP_PITCH * row for row in range(3)]
GROUP_Y = [y + 1.95 for y in SELECT_Y]
TOP = GROUP_Y[-1] + 1.4
RAIL_BOTTOM = 39.6
TRACK = 0.5
GAP = 0.55
CELL_HEIGHT = 3.78

# group switches, group -1 being the zero stack, whose one tap is column -1
GROUPS = range(-1, 8)
GROUP_WIDTH = 48.0
GROUP_START = 3.5
RISER = 6.0

# decoder rows in the rail a side, and the rail b side's one row mirrored
ROW1_Y = 13.6
CH1_Y = ROW1_Y + CELL_HEIGHT + GAP
ROW2_Y = CH1_Y + 9 * TRACK + GAP
CH2_Y = ROW2_Y + CELL_HEIGHT + GAP
ROW3_Y = CH2_Y + 6 * TRACK + GAP
JOG_Y = ROW3_Y + CELL_HEIGHT + GAP + TRACK
ZERO_Y = JOG_Y + 3 * TRACK

X_LEFT = -15.5
TRACK_END = 147.0
DECODER_X = 147.0
UPPER_X = 147.0
UPPER_Y = [6.0, 2.0, -2.0, -6.0]
VSS_X = DECODER_X + 30.5
VDD_X = DECODER_X + 31.3
JOG_X = DECODER_X + 26.5
X_RIGHT = 179.5
ENABLE_X = -8.85

# Metal4 lines left of the decoder that take gate lines across the string
RISERS = ["lo0", "lo1", "lo2", "lo3", "zeroa", "zerob", "en", "sideb"]
RISER_X = 142.6
RAIL_RIGHT = RISER_X - 0.8


def column(k):
    return k * PITCH


def group_center(g):
    return column(4 * g) + 1.5 * PITCH


def group_row(g):
    return (g + 1) % 3


def group_start(g):
    return column(4 * g) + GROUP_START


def select_track(g):
    """Group g's select line in the channel under its row."""
    return SELECT_Y[group_row(g)] + TRACK * ((g + 1) // 3)


def select_pin(g):
    """x of the decoder pin that drives group g's select."""
    if g < 0:
        return DECODER_X + PINS["sg13g2_inv_1"]["Y"][0]
    return DECODER_X + 4.32 + 2.4 * g + PINS["sg13g2_and2_1"]["X"][0]


def select_x(g):
    """Where group g's select comes up from the decoder: at its pin, unless a switch of a lower row lies over
    the pin, in which case the line jogs right along JOG_Y first."""
    x = select_pin(g)
    below = [h for h in GROUPS if group_row(h) < group_row(g)]
    if any(group_start(h) - 1.0 < x < group_start(h) + GROUP_WIDTH + 1.0 for h in below):
        return JOG_X
    return x


def select_landing(g):
    return JOG_Y if select_x(g) == JOG_X else select_track(g)


def via_row(cell, cut, x0, x1, y):
    count = int((x1 - x0 - 0.31) / 0.5) + 1
    left = (x0 + x1) / 2 - (count - 1) * 0.25
    for i in range(count):
        pad(cell, cut, left + 0.5 * i, y, 0.19, 0.19)


def contact_row(cell, x0, x1, y):
    count = int((x1 - x0 - 0.36) / 0.5) + 1
    left = (x0 + x1) / 2 - (count - 1) * 0.25
    for i in range(count):
        pad(cell, "Cont", left + 0.5 * i, y, 0.16, 0.16)


def via_column(cell, cut, x, y0, y1):
    count = int((y1 - y0 - 0.31) / 0.5) + 1
    bottom = (y0 + y1) / 2 - (count - 1) * 0.25
    for i in range(count):
        pad(cell, cut, x, bottom + 0.5 * i, 0.19, 0.19)


def contact_column(cell, x, y0, y1):
    count = int((y1 - y0 - 0.36) / 0.5) + 1
    bottom = (y0 + y1) / 2 - (count - 1) * 0.25
    for i in range(count):
        pad(cell, "Cont", x, bottom + 0.5 * i, 0.16, 0.16)


def vline(cell, layer, x, y0, y1, width=0.2):
    rect(cell, layer, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def hline(cell, layer, x0, x1, y, width=0.2):
    rect(cell, layer, min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)


def gate_stack(cell, x, y):
    """Metal1 to Metal3 over a gate contact, the Metal3 pad being the start of a jumper."""
    pad(cell, "Metal1", x, y, 0.32, 0.32)
    pad(cell, "Via1", x, y, 0.19, 0.19)
    pad(cell, "Metal2", x, y, 0.4, 0.4)
    pad(cell, "Via2", x, y, 0.19, 0.19)


def jumper(cell, x, y, track):
    """A gate's Metal3 jumper down or up to its Metal2 track."""
    vline(cell, "Metal3", x, y, track)
    pad(cell, "Via2", x, track, 0.19, 0.19)


def standing(cell, kit, x0, y0, width, gate_side):
    """A single-finger nmos along y with its Activ corner at (x0, y0), the source strip left of the gate and
    the drain strip right of it. The gate's contact lies right of the device below (gate_side -1) or above
    (+1) it. Returns the contact point."""
    place(cell, kit.device("nmos", w=f"{width:g}u", l="0.13u", ng=1), x0, y0)
    edge = y0 if gate_side < 0 else y0 + width
    near, far = edge + gate_side * 0.15, edge + gate_side * 0.55
    rect(cell, "GatPoly", x0 + 0.34, min(near, far), x0 + 1.46, max(near, far))
    gate = (x0 + 1.31, edge + gate_side * 0.4)
    pad(cell, "Cont", *gate, 0.16, 0.16)
    gate_stack(cell, *gate)
    return gate


def lying(cell, kit, x0, y0):
    """A group switch, a single finger along x with its Activ corner at (x0, y0): source strip below the gate,
    drain strip above, gate contact left of the device. Returns the contact point."""
    device = kit.device("nmos", w=f"{GROUP_WIDTH:g}u", l="0.13u", ng=1)
    cell.add(gdstk.Reference(device, (snap(x0), snap(y0 + ACTIV)), rotation=-numpy.pi / 2))
    middle = y0 + ACTIV / 2
    rect(cell, "GatPoly", x0 - 0.6, middle - 0.15, x0 - 0.15, middle + 0.15)
    gate = (x0 - 0.45, middle)
    pad(cell, "Cont", *gate, 0.16, 0.16)
    gate_stack(cell, *gate)
    return gate


def tap_switch(cell, kit, k):
    """Tap k's switch, drawn alike at every tap, with a substrate tie on its left. The source strip joins the
    tap's plate at the foot and the drain strip rises to the group node's bus."""
    x = column(k)
    top = TAP_Y + TAP_WIDTH
    gate = standing(cell, kit, x - ACTIV / 2, TAP_Y, TAP_WIDTH, -1)
    jumper(cell, *gate, LO_Y[4] if k < 0 else LO_Y[k % 4])

    # the selected cell's current runs along both 24 um strips, so each is widened on Metal1 and doubled on
    # Metal2 and Metal3, which holds the strips' share of the path near half an ohm at every tap
    rect(cell, "Metal1", x - 1.1, PLATE_TOP - 0.4, x - 0.175, top)
    rect(cell, "Metal1", x + 0.175, TAP_Y, x + 1.0, top)
    for layer in ("Metal2", "Metal3"):
        rect(cell, layer, x - 1.1, TAP_Y + 0.05, x - 0.125, top)
        rect(cell, layer, x + 0.125, TAP_Y + 0.05, x + 1.1, BUS[1])
    for cut in ("Via1", "Via2"):
        via_column(cell, cut, x - 0.64, TAP_Y, top)
        via_column(cell, cut, x + 0.6, TAP_Y, top)

    tie = x - PITCH / 2
    rect(cell, "Activ", tie - 0.18, TAP_Y, tie + 0.18, STRIP[1])
    rect(cell, "pSD", tie - 0.28, TAP_Y - 0.1, tie + 0.28, STRIP[1] + 0.1)
    rect(cell, "Metal1", tie - 0.18, TAP_Y, tie + 0.18, STRIP[1])
    contact_column(cell, tie, TAP_Y, STRIP[0])


def group_switch(cell, kit, g):
    """Group g's switch in its row, its node's bus over the tap switches, and the riser between them. The
    risers of the next two groups pass through the switch's Metal3 in two gaps, which every group switch has
    whether crossed or not."""
    x0, y0 = group_start(g), GROUP_Y[group_row(g)]
    x1 = x0 + GROUP_WIDTH
    gate = lying(cell, kit, x0, y0)
    jumper(cell, *gate, select_track(g))

    # the riser feeds the 48 um source strip at one end, so the strip is widened on Metal1 and doubled on
    # Metal2 and Metal3 to hold its share of the path near 0.6 Ohm, while the drain strip reaches the rail
    # through Via1 to Via3 all along
    rect(cell, "Metal1", x0, y0 - 0.6, x1, y0 + 0.23)
    rect(cell, "Metal2", x0, y0 - 0.6, x1, y0 + 0.2)
    via_row(cell, "Via1", x0, x1, y0 - 0.2)
    rect(cell, "Metal1", x0, y0 + 0.58, x1, y0 + 1.4)
    rect(cell, "Metal2", x0, y0 + 0.6, x1, y0 + 1.4)
    via_row(cell, "Via1", x0, x1, y0 + 1.0)
    gaps = [group_center(g + n) for n in (1, 2)]
    edges = [x0] + [edge for center in gaps for edge in (center - RISER / 2 - 0.3, center + RISER / 2 + 0.3)]
    for left, right in zip(edges[::2], edges[1::2] + [x1]):
        rect(cell, "Metal3", left, y0 - 0.6, right, y0 + 0.2)
        via_row(cell, "Via2", left, right, y0 - 0.2)
        rect(cell, "Metal3", left, y0 + 0.6, right, y0 + 1.35)
        via_row(cell, "Via2", left, right, y0 + 1.0)
        via_row(cell, "Via3", left, right, y0 + 1.0)

    # group node
    center = group_center(g)
    first = column(4 * g)
    last = column(-1) if g < 0 else first + 3 * PITCH
    left, right = (center - RISER / 2, last + 1.7) if g < 0 else (first - 1.7, last + 1.7)
    for layer in ("Metal2", "Metal3"):
        rect(cell, layer, left, BUS[0], right, BUS[1])
    for y in numpy.arange(BUS[0] + 0.3, BUS[1] - 0.2, 0.5):
        via_row(cell, "Via2", left, right, y)
    rect(cell, "Metal3", center - RISER / 2, BUS[0], center + RISER / 2, y0 + 0.2)


def rail(cell):
    """The rail on Metal4 and Metal5, joined by a grid of Via4. Each part stays under the kit's 30 um width
    that would need slits."""
    parts = [(X_LEFT, TOP - 29.5, RAIL_RIGHT), (RAIL_RIGHT, RAIL_BOTTOM, group_start(7) + GROUP_WIDTH)]
    for x0, y0, x1 in parts:
        for layer in ("Metal4", "Metal5"):
            rect(cell, layer, x0, y0, x1, TOP)
        for x in numpy.arange(x0 + 1.0, x1 - 0.5, 4.0):
            for y in numpy.arange(y0 + 1.0, TOP - 0.5, 4.0):
                pad(cell, "Via4", x, y, 0.19, 0.19)


def side(kit):
    """Rail a's half: tap switches, group switches with their nodes, the rail, the gate lines and a substrate
    strip."""
    cell = gdstk.Cell("fl_ladder_side")
    for k in range(-1, TAPS):
        tap_switch(cell, kit, k)
    for g in GROUPS:
        group_switch(cell, kit, g)

    # low-bit lines under the tap switches, track 4 being the zero stack's
    for i, y in enumerate(LO_Y[:5]):
        first = column(-1 if i == 4 else i) + ACTIV / 2 + 0.5
        hline(cell, "Metal2", first, TRACK_END, y)

    # group selects in the channel under each row, from the gate to where the line comes up from the decoder
    for g in GROUPS:
        x = select_x(g)
        hline(cell, "Metal2", group_start(g) - 0.45, x, select_track(g))
        if x == JOG_X:
            hline(cell, "Metal2", select_pin(g), x, JOG_Y)
            pad(cell, "Via2", x, JOG_Y, 0.19, 0.19)
            jumper(cell, x, JOG_Y, select_track(g))
    zero = select_x(-1)
    hline(cell, "Metal2", RISER_X + TRACK * RISERS.index("zeroa") - 0.2, zero, ZERO_Y)
    pad(cell, "Via2", zero, ZERO_Y, 0.19, 0.19)
    jumper(cell, zero, ZERO_Y, select_track(-1))

    # substrate strip over the tap switches, carried to the decoder's vss strap
    x0, x1 = ENABLE_X - 1.8, VSS_X - 0.5
    rect(cell, "Activ", x0, STRIP[0], x1, STRIP[1])
    rect(cell, "pSD", x0 - 0.1, STRIP[0] - 0.1, x1 + 0.1, STRIP[1] + 0.1)
    rect(cell, "Metal1", x0, STRIP[0], VSS_X + 0.3, STRIP[1])
    contact_row(cell, x0, x1, sum(STRIP) / 2)

    rail(cell)
    return cell


def string(top, kit):
    """Tap segments with a dummy at each end, a Metal1 plate at every tap, and the plate's strap to the tap
    switches on both sides. Each dummy lies under Metal1 that ties its ends to its neighbour's tap."""
    segment = kit.device("rppd", w="20u", l="1.22u")
    for k in range(0, TAPS + 1):
        top.add(gdstk.Reference(segment, (column(k - 1) + PITCH / 2 + 0.61, -BAND), rotation=numpy.pi / 2))
    # one rectangle across the tap's heads, reaching both rails' source straps
    for k in range(-1, TAPS + 1):
        reach = BAND - 0.02 if k == TAPS else PLATE_TOP
        rect(top, "Metal1", column(k) - PLATE, -reach, column(k) + PLATE, reach)
    for k in (-1, TAPS - 1):
        rect(top, "Metal1", column(k) + PLATE, -BAND + 0.02, column(k + 1) - PLATE, BAND - 0.02)


def enable(top, kit):
    """The string's enable beside the foot, its source on a tie that the vss spine joining both substrate
    strips runs through."""
    x0 = ENABLE_X
    gate = standing(top, kit, x0, -BAND, 2 * BAND, 1)
    rect(top, "Metal1", x0 + 0.58, -BAND, column(-1) - PLATE + 0.1, BAND)
    tie = (x0 - 1.8, x0 - 1.1)
    rect(top, "Metal1", tie[0], -BAND, x0 + 0.23, BAND)
    rect(top, "Activ", tie[0], -BAND, tie[1], BAND)
    rect(top, "pSD", tie[0] - 0.1, -BAND - 0.1, tie[1] + 0.1, BAND + 0.1)
    contact_column(top, sum(tie) / 2, -BAND, BAND)
    rect(top, "Metal1", tie[0], -STRIP[1], tie[1], STRIP[1])
    jumper(top, *gate, LO_Y[5])
    hline(top, "Metal2", gate[0], RISER_X + TRACK * RISERS.index("en"), LO_Y[5])


def upper(top, kit):
    """The upper string as four horizontal units, joined end to end from vtop down to tap 31."""
    unit = kit.device("rppd", w="1u", l="31.4u")
    for y in UPPER_Y:
        top.add(gdstk.Reference(unit, (UPPER_X, y + 0.5), rotation=-numpy.pi / 2))
    left, right = UPPER_X - 0.43, UPPER_X + 31.53
    rect(top, "Metal1", right, UPPER_Y[1] - 0.48, right + 0.3, UPPER_Y[0] + 0.48)
    rect(top, "Metal1", left, UPPER_Y[2] - 0.48, left + 0.3, UPPER_Y[1] + 0.48)
    rect(top, "Metal1", right, UPPER_Y[3] - 0.48, right + 0.3, UPPER_Y[2] + 0.48)
    rect(top, "Metal1", column(TAPS) + PLATE - 0.1, UPPER_Y[3] - 0.48, left + 0.3, UPPER_Y[3] + 0.48)
    pad(top, "Via1", left + 0.15, UPPER_Y[0], 0.19, 0.19)
    hline(top, "Metal2", left + 0.15, X_RIGHT - 0.2, UPPER_Y[0], width=0.4)


# decoder: cell kinds with pin points (x, y inside the cell)
PINS = {
    "sg13g2_inv_1": {"A": (0.468, 1.685), "Y": (0.97, 2.6), "Y_low": (0.97, 1.2)},
    "sg13g2_nor2_2": {"A": (0.94, 1.685), "B": (1.96, 1.685), "Y": (1.935, 2.47)},
    "sg13g2_nor3_1": {"A": (0.48, 1.68), "B": (1.44, 1.68), "C": (1.92, 1.68), "Y": (1.2, 2.52)},
    "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)},
}


def tracks(first, names, step=TRACK):
    return {name: first + step * i for i, name in enumerate(names)}


def decoder_rows():
    """Rows as (base y, orientation, cells), orientation 1 upright, -1 upside down, 0 mirrored into rail b's
    side. Each cell is (kind, x, {pin: net}); an inverter output pin named Y_low is taken low in the cell."""
    row1 = [("sg13g2_inv_1", 0.0, {"A": "trim0", "Y": "t0b"}), ("sg13g2_inv_1", 1.44, {"A": "trim1", "Y": "t1b"})]
    for j in range(4):
        pins = {"A": "t0b" if j & 1 else "trim0", "B": "t1b" if j & 2 else "trim1", "Y": f"lo{j}"}
        row1.append(("sg13g2_nor2_2", 2.88 + 2.88 * j, pins))
    row2 = [("sg13g2_inv_1", 1.44 * n, {"A": f"trim{n + 2}", "Y_low": f"t{n + 2}b"}) for n in range(3)]
    for g in range(8):
        pins = {"A": "t2b" if g & 1 else "trim2", "B": "t3b" if g & 2 else "trim3",
                "C": "t4b" if g & 4 else "trim4", "Y": f"hi{g}"}
        row2.append(("sg13g2_nor3_1", 4.32 + 2.4 * g, pins))
    row3 = [("sg13g2_inv_1", 0.0, {"A": "sidea", "Y": "zeroa"}),
            ("sg13g2_inv_1", 1.44, {"A": "sideb", "Y_low": "zerob"})]
    row3 += [("sg13g2_and2_1", 4.32 + 2.4 * g, {"A": f"hi{g}", "B": "sidea", "X": f"ha{g}"}) for g in range(8)]
    row3 += [("sg13g2_inv_1", 23.52, {"A": "trim5", "Y_low": "t5b"}),
             ("sg13g2_and2_1", 24.96, {"A": "en", "B": "t5b", "X": "sidea"}),
             ("sg13g2_and2_1", 27.36, {"A": "en", "B": "trim5", "X": "sideb"})]
    row4 = [("sg13g2_and2_1", 4.32 + 2.4 * g, {"A": f"hi{g}", "B": "sideb", "X": f"hb{g}"}) for g in range(8)]
    return [(ROW1_Y, -1, row1), (ROW2_Y, 1, row2), (ROW3_Y, 1, row3), (ROW3_Y, 0, row4)]


def channels():
    """Gate-line tracks around each decoder row, below and above it. Tracks reached from the row below come
    first, so that stubs from the two rows of a channel never overlap. The group selects land on their own
    lines in the switch rows' channels, or on the jog."""
    lo_a = tracks(LO_Y[0], ["lo0", "lo1", "lo2", "lo3"])
    ch1 = tracks(CH1_Y, ["t0b", "t1b", "trim0", "trim1", "t2b", "t3b", "t4b", "trim2", "trim3", "trim4"])
    ch2 = tracks(CH2_Y, ["hi", "sidea", "sideb", "en", "t5b", "trim5", "zerob"])
    ha = {f"ha{g}": select_landing(g) for g in range(8)}
    ha["zeroa"] = ZERO_Y
    hb = {f"hb{g}": -select_landing(g) for g in range(8)}
    ch2b = {"hi": -CH2_Y, "sideb": -CH2_Y - TRACK}
    return [(lo_a, ch1), (ch1, ch2), (ch2, ha), (hb, ch2b)]


def stub(cell, x, y_pin, y_track):
    """Via1 on a cell pin, and Metal3 from it to a Metal2 track. The Metal2 pad runs toward the track to meet
    the layer's minimum area."""
    pad(cell, "Via1", x, y_pin, 0.19, 0.19)
    pad(cell, "Via2", x, y_pin, 0.19, 0.19)
    if y_track > y_pin:
        rect(cell, "Metal2", x - 0.1, y_pin - 0.145, x + 0.1, y_pin + 0.575)
    else:
        rect(cell, "Metal2", x - 0.1, y_pin - 0.575, x + 0.1, y_pin + 0.145)
    vline(cell, "Metal3", x, y_pin, y_track)
    pad(cell, "Via2", x, y_track, 0.19, 0.19)


def riser(cell, x, ys):
    """Metal4 across several tracks, landing on each through Via2 and Via3."""
    vline(cell, "Metal4", x, min(ys), max(ys))
    for y in ys:
        pad(cell, "Via2", x, y, 0.19, 0.19)
        pad(cell, "Via3", x, y, 0.19, 0.19)
        rect(cell, "Metal3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def decoder(top, kit):
    rows = decoder_rows()
    around = channels()
    spans = {}

    def reach(key, x):
        low, high = spans.get(key, (x, x))
        spans[key] = (min(low, x), max(high, x))

    # cells, and a stub from every pin to its track in the channel beside the row
    for (base, orientation, cells), (below, above) in zip(rows, around):
        for kind, offset, pins in cells:
            x = DECODER_X + offset
            standard = kit.standard(kind)
            if orientation == 1:
                top.add(gdstk.Reference(standard, (snap(x), snap(base))))
            elif orientation == -1:
                top.add(gdstk.Reference(standard, (snap(x), snap(base + CELL_HEIGHT)), x_reflection=True))
            else:
                top.add(gdstk.Reference(standard, (snap(x), snap(-base)), x_reflection=True))
            for pin, net in pins.items():
                px, py = PINS[kind][pin]
                y = {1: base + py, -1: base + CELL_HEIGHT - py, 0: -base - py}[orientation]
                key = "hi" if net.startswith("hi") else net
                channel = below if key in below else above
                stub(top, x + px, y, channel[key])
                reach((id(channel), net), x + px)

        # rails, carried to the supply straps
        edges = (base, base + CELL_HEIGHT) if orientation else (-base, -base - CELL_HEIGHT)
        for y in edges:
            rect(top, "Metal1", TRACK_END - 1.0, y - 0.22, VDD_X + 0.3, y + 0.22)

    (lo_a, ch1), _, (ch2, ha), (hb, ch2b) = around

    # each group select from its nor3 to both rails' and2, beside the cells
    for g in range(8):
        x = DECODER_X + 4.32 + 2.4 * g + 1.7
        riser(top, x, [ch2["hi"], ch2b["hi"]])
        reach((id(ch2), f"hi{g}"), x)
        reach((id(ch2b), f"hi{g}"), x)

    # lines between the two rails' sides and the gate lines of the switches, left of the decoder
    lo_b = {f"lo{j}": -y for j, y in enumerate(LO_Y[:4])}
    links = [(f"lo{j}", [(lo_a, f"lo{j}"), (lo_b, f"lo{j}")]) for j in range(4)]
    links += [("zeroa", [({"zeroa": ZERO_Y}, "zeroa"), ({"zeroa": LO_Y[4]}, "zeroa")]),
              ("zerob", [(ch2, "zerob"), ({"zerob": -LO_Y[4]}, "zerob"), ({"zerob": -ZERO_Y}, "zerob")]),
              ("en", [(ch2, "en"), ({"en": LO_Y[5]}, "en")]),
              ("sideb", [(ch2, "sideb"), (ch2b, "sideb")])]
    for net, landings in links:
        x = RISER_X + TRACK * RISERS.index(net)
        riser(top, x, [channel[name] for channel, name in landings])
        for channel, name in landings:
            if channel in (ch2, ch2b):
                reach((id(channel), name), x)

    # low-bit lines from the tap switches' tracks into the decoder
    for net in lo_a:
        reach((id(lo_a), net), TRACK_END - 0.5)

    # inputs reach the right edge
    for channel in (ch1, ch2):
        for net in channel:
            if net.startswith("trim") or net == "en":
                reach((id(channel), net), X_RIGHT - 0.3)

    by_id = {id(channel): channel for channel in (lo_a, ch1, ch2, ha, hb, ch2b)}
    for (key, net), (x0, x1) in spans.items():
        channel = by_id[key]
        y = channel["hi" if net.startswith("hi") else net]
        hline(top, "Metal2", x0, x1, y)

    # supply straps, vss also taking both substrate strips
    middle = sum(STRIP) / 2
    for x, rails in ((VSS_X, [ROW1_Y + CELL_HEIGHT, ROW2_Y, ROW3_Y, -ROW3_Y, middle, -middle]),
                     (VDD_X, [ROW1_Y, ROW2_Y + CELL_HEIGHT, ROW3_Y + CELL_HEIGHT, -ROW3_Y - CELL_HEIGHT])):
        vline(top, "Metal3", x, min(rails), max(rails), width=0.4)
        for y in rails:
            pad(top, "Via1", x, y, 0.19, 0.19)
            pad(top, "Metal2", x, y, 0.4, 0.4)
            pad(top, "Via2", x, y, 0.19, 0.19)
    return ch1, ch2


def draw():
    kit = Kit()
    top = gdstk.Cell("fl_ladder")
    half = side(kit)
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, x_reflection=True))
    string(top, kit)
    enable(top, kit)
    upper(top, kit)
    ch1, ch2 = decoder(top, kit)

    # ports, and the inner nets that the path measurement finds by name
    for text, y in (("skewa", (RAIL_BOTTOM + TOP) / 2), ("skewb", -(RAIL_BOTTOM + TOP) / 2)):
        label(top, "Metal4", text, X_LEFT + 0.5, y)
    for net, y in list(ch1.items()) + list(ch2.items()):
        if net.startswith("trim") or net == "en":
            label(top, "Metal2", net, X_RIGHT - 0.4, y)
    label(top, "Metal2", "vtop", X_RIGHT - 0.4, UPPER_Y[0])
    label(top, "Metal3", "vdd", VDD_X, 0.0)
    label(top, "Metal3", "vss", VSS_X, 0.0)
    for k in range(TAPS):
        label(top, "Metal1", f"tap{k}" if k else "foot", column(k), 0.0)
    middle = sum(BUS) / 2
    for g in range(8):
        label(top, "Metal2", f"ga{g}", group_center(g), middle)
        label(top, "Metal2", f"gb{g}", group_center(g), -middle)
    label(top, "Metal2", "za", group_center(-1), middle)
    label(top, "Metal2", "zb", group_center(-1), -middle)
    return top


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: fl_ladder.py OUTPUT.gds")
    top = draw()
    library = gdstk.Library("fl_ladder", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(argv[1])


if __name__ == "__main__":
    main(sys.argv)

"""Draw fl_ladder, the trim ladder, from the kit's PCells and standard cells.

python3 layout/fl_ladder.py build/gds/fl_ladder.gds

The tap string runs along x with tap k at x = k * PITCH. Rail a's tap switches stand above it, each a single
finger along y beside its own tap, and its group switches lie above them as single fingers along x in two rows.
Rail b's side is the same cell mirrored about y = 0. Right of the string, the upper string stands across the band
and the decoder's rows sit above and below it. Units are um.
"""

import sys

import gdstk
import numpy

from fl_sa import Kit, hline, label, pad, place, rect, snap, vline, write

TAPS = 32
GROUP = 8
PITCH = 4.5
BAND = 10.0
PLATE = 1.51
ACTIV = 0.81
TRACK = 0.5
GAP = 0.55
CELL_HEIGHT = 3.78

# rail a side, bottom to top: the low-bit lines and the zero stack's line, the tap switches, the substrate strip
# under the group nodes' buses, and two rows of group switches each over its channel of select lines
LO_Y = [10.8 + TRACK * i for i in range(9)]
TAP_Y = LO_Y[-1] + 1.1
PLATE_TOP = TAP_Y - 1.0
TAP_WIDTH = 24.0
TAP_TOP = TAP_Y + TAP_WIDTH
STRIP = (TAP_TOP + 0.45, TAP_TOP + 0.85)
BUS = (TAP_TOP + 0.25, TAP_TOP + 2.15)
GROUP_PITCH = 3.7
SELECT_Y = [BUS[1] + 0.45 + GROUP_PITCH * row for row in range(2)]
GROUP_Y = [y + 1.95 for y in SELECT_Y]
TOP = GROUP_Y[-1] + 1.4
RAIL_BOTTOM = BUS[0] - 0.5

# group switches, group -1 being the zero stack, whose one tap is column -1
# groups 0 and 2 take the lower row, and groups 1 and 3 and the zero stack the upper one. Each riser stands at the
# middle of its node and meets its switch FEED from the switch's left end, so that the upper row's risers pass
# between the lower row's switches. The zero stack's riser stands left of group 0's node and meets its switch
# nearer the end, which keeps that switch clear of group 1's without widening the block.
GROUPS = range(-1, TAPS // GROUP)
GROUP_WIDTH = 48.0
RISER = 6.0
FEED = 16.0
ZERO_X = -5.0
ZERO_FEED = 8.4

X_LEFT = -14.6
ENABLE_X = -8.85
EN_Y = 0.0

# Metal4 lines right of the string that take gate lines between the decoder's halves and out to the switches
RISERS = ["zeroa", "zerob", "trim3", "t3b", "trim4", "t4b", "en"]
RISER_X = 142.6
RAIL_RIGHT = RISER_X - 0.8
ZERO_TOP = RAIL_BOTTOM - 1.0
DECODER_X = RISER_X + TRACK * len(RISERS) + 0.1
VSS_X = DECODER_X + 13.1
VDD_X = DECODER_X + 13.9
X_RIGHT = DECODER_X + 14.4

# upper string, four standing units from the tap 31 end to vtop
UPPER_X = [DECODER_X + 0.3 + 2.0 * i for i in range(4)]
UPPER_Y = -15.7

# decoder rows by the y of their cells' origin, and the channels between them
A1_Y = 17.4 + CELL_HEIGHT
C1_Y = A1_Y + GAP
A2_Y = C1_Y + 5 * TRACK + GAP
C2_Y = A2_Y + CELL_HEIGHT + GAP
A3_Y = C2_Y + 4 * TRACK + GAP
D1_Y = -16.9
B1_Y = D1_Y - 2 * TRACK - GAP
D2_Y = B1_Y - CELL_HEIGHT - GAP
B2_Y = D2_Y - 7 * TRACK - GAP


def column(k):
    return k * PITCH


def group_center(g):
    if g < 0:
        return ZERO_X
    return column(GROUP * g) + (GROUP - 1) / 2 * PITCH


def group_row(g):
    return 0 if g >= 0 and g % 2 == 0 else 1


def group_start(g):
    return group_center(g) - (ZERO_FEED if g < 0 else FEED)


def select_track(g):
    """Group g's select line in the channel under its row."""
    row = [h for h in GROUPS if group_row(h) == group_row(g)]
    return SELECT_Y[group_row(g)] + TRACK * row.index(g)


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


def gate_stack(cell, x, y, upper=True):
    """Metal1 to Metal2 over a gate contact, and on to a Via2 under the start of a Metal3 jumper when upper."""
    pad(cell, "Metal1", x, y, 0.32, 0.32)
    pad(cell, "Via1", x, y, 0.19, 0.19)
    pad(cell, "Metal2", x, y, 0.4, 0.4)
    if upper:
        pad(cell, "Via2", x, y, 0.19, 0.19)


def jumper(cell, x, y, track):
    """A gate's Metal3 jumper down or up to its Metal2 track."""
    vline(cell, "Metal3", x, y, track)
    pad(cell, "Via2", x, track, 0.19, 0.19)


def standing(cell, kit, x0, y0, width, gate_side, upper=True):
    """A single-finger nmos along y with its Activ corner at (x0, y0), the source strip left of the gate and
    the drain strip right of it. The gate's contact lies right of the device below (gate_side -1) or above
    (+1) it. Returns the contact point."""
    place(cell, kit.device("nmos", w=f"{width:g}u", l="0.13u", ng=1), x0, y0)
    edge = y0 if gate_side < 0 else y0 + width
    near, far = edge + gate_side * 0.15, edge + gate_side * 0.55
    rect(cell, "GatPoly", x0 + 0.34, min(near, far), x0 + 1.46, max(near, far))
    gate = (x0 + 1.31, edge + gate_side * 0.4)
    pad(cell, "Cont", *gate, 0.16, 0.16)
    gate_stack(cell, *gate, upper)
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
    gate = standing(cell, kit, x - ACTIV / 2, TAP_Y, TAP_WIDTH, -1)
    jumper(cell, *gate, LO_Y[-1] if k < 0 else LO_Y[k % GROUP])

    # the selected cell's current runs along both 24 um strips, so each is widened on Metal1 and doubled on
    # Metal2 and Metal3, which holds the strips' share of the path near half an ohm at every tap
    rect(cell, "Metal1", x - 1.1, PLATE_TOP - 0.4, x - 0.175, TAP_TOP)
    rect(cell, "Metal1", x + 0.175, TAP_Y, x + 1.0, TAP_TOP)
    for layer in ("Metal2", "Metal3"):
        rect(cell, layer, x - 1.1, TAP_Y + 0.05, x - 0.125, TAP_TOP)
        rect(cell, layer, x + 0.125, TAP_Y + 0.05, x + 1.1, BUS[1])
    for cut in ("Via1", "Via2"):
        via_column(cell, cut, x - 0.64, TAP_Y, TAP_TOP)
        via_column(cell, cut, x + 0.6, TAP_Y, TAP_TOP)

    tie = x - PITCH / 2
    rect(cell, "Activ", tie - 0.18, TAP_Y, tie + 0.18, STRIP[1])
    rect(cell, "pSD", tie - 0.28, TAP_Y - 0.1, tie + 0.28, STRIP[1] + 0.1)
    rect(cell, "Metal1", tie - 0.18, TAP_Y, tie + 0.18, STRIP[1])
    contact_column(cell, tie, TAP_Y, STRIP[0])


def group_switch(cell, kit, g):
    """Group g's switch in its row, its node's bus over the tap switches, and the riser between them."""
    x0, y0 = group_start(g), GROUP_Y[group_row(g)]
    x1 = x0 + GROUP_WIDTH
    gate = lying(cell, kit, x0, y0)
    jumper(cell, *gate, select_track(g))

    # the riser feeds the 48 um source strip a third of the way along, and the strip is widened on Metal1 and
    # doubled on Metal2 and Metal3, while the drain strip reaches the rail through Via1 to Via3 all along
    rect(cell, "Metal1", x0, y0 - 0.6, x1, y0 + 0.23)
    rect(cell, "Metal2", x0, y0 - 0.6, x1, y0 + 0.2)
    rect(cell, "Metal3", x0, y0 - 0.6, x1, y0 + 0.2)
    via_row(cell, "Via1", x0, x1, y0 - 0.2)
    via_row(cell, "Via2", x0, x1, y0 - 0.2)
    rect(cell, "Metal1", x0, y0 + 0.58, x1, y0 + 1.4)
    rect(cell, "Metal2", x0, y0 + 0.6, x1, y0 + 1.4)
    rect(cell, "Metal3", x0, y0 + 0.6, x1, y0 + 1.35)
    for cut in ("Via1", "Via2", "Via3"):
        via_row(cell, cut, x0, x1, y0 + 1.0)

    # group node, eight taps wide with its riser at the middle
    center = group_center(g)
    if g < 0:
        left, right = center - RISER / 2, column(-1) + 1.7
    else:
        left, right = column(GROUP * g) - 1.7, column(GROUP * g + GROUP - 1) + 1.7
    for layer in ("Metal2", "Metal3"):
        rect(cell, layer, left, BUS[0], right, BUS[1])
    for y in numpy.arange(BUS[0] + 0.3, BUS[1] - 0.2, 0.5):
        via_row(cell, "Via2", left, right, y)
    rect(cell, "Metal3", center - RISER / 2, BUS[0], center + RISER / 2, y0 + 0.2)


def rail_end():
    return max(group_start(g) + GROUP_WIDTH for g in GROUPS) + 0.5


def rail(cell):
    """The rail on Metal4 and Metal5, joined by a grid of Via4. Each part stays under the kit's 30 um width
    that would need slits."""
    parts = [(X_LEFT, TOP - 29.5, RAIL_RIGHT), (RAIL_RIGHT, RAIL_BOTTOM, rail_end())]
    for x0, y0, x1 in parts:
        for layer in ("Metal4", "Metal5"):
            rect(cell, layer, x0, y0, x1, TOP)
        for x in numpy.arange(x0 + 1.0, x1 - 0.5, 4.0):
            for y in numpy.arange(y0 + 1.0, TOP - 0.5, 4.0):
                pad(cell, "Via4", x, y, 0.19, 0.19)


def side(kit):
    """Rail a's half: tap switches, group switches with their nodes, the rail and a substrate strip."""
    cell = gdstk.Cell("fl_ladder_side")
    for k in range(-1, TAPS):
        tap_switch(cell, kit, k)
    for g in GROUPS:
        group_switch(cell, kit, g)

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
    strips runs through. Its gate line runs along the band to the decoder."""
    x0 = ENABLE_X
    gate = standing(top, kit, x0, -BAND, 2 * BAND, 1, upper=False)
    rect(top, "Metal1", x0 + 0.58, -BAND, column(-1) - PLATE + 0.1, BAND)
    tie = (x0 - 1.8, x0 - 1.1)
    rect(top, "Metal1", tie[0], -BAND, x0 + 0.23, BAND)
    rect(top, "Activ", tie[0], -BAND, tie[1], BAND)
    rect(top, "pSD", tie[0] - 0.1, -BAND - 0.1, tie[1] + 0.1, BAND + 0.1)
    contact_column(top, sum(tie) / 2, -BAND, BAND)
    rect(top, "Metal1", tie[0], -STRIP[1], tie[1], STRIP[1])
    vline(top, "Metal2", gate[0], gate[1], EN_Y)
    return gate[0]


def upper(top, kit):
    """The upper string as four standing units beside the dummy at tap 31, joined end to end from tap 31 up
    to vtop, which leaves on Metal2 for the right edge."""
    unit = kit.device("rppd", w="1u", l="31.4u")
    for x in UPPER_X:
        place(top, unit, x, UPPER_Y)
    low = (UPPER_Y - 0.43, UPPER_Y - 0.13)
    high = (UPPER_Y + 31.53, UPPER_Y + 31.83)
    rect(top, "Metal1", column(TAPS) + PLATE - 0.5, low[0], column(TAPS) + PLATE, -BAND + 0.02)
    rect(top, "Metal1", column(TAPS) + PLATE - 0.5, low[0], UPPER_X[0] + 0.98, low[1])
    rect(top, "Metal1", UPPER_X[0] + 0.02, high[0], UPPER_X[1] + 0.98, high[1])
    rect(top, "Metal1", UPPER_X[1] + 0.02, low[0], UPPER_X[2] + 0.98, low[1])
    rect(top, "Metal1", UPPER_X[2] + 0.02, high[0], UPPER_X[3] + 0.98, high[1])
    x = UPPER_X[3] + 0.5
    pad(top, "Via1", x, sum(low) / 2, 0.19, 0.19)
    hline(top, "Metal2", x, X_RIGHT - 0.3, sum(low) / 2, width=0.3)
    return sum(low) / 2


# decoder: cell kinds with pin points (x, y inside the cell)
PINS = {
    "sg13g2_inv_1": {"A": (0.468, 1.685), "Y": (0.97, 2.6), "Y_low": (0.97, 1.2)},
    "sg13g2_nor3_1": {"A": (0.48, 1.68), "B": (1.44, 1.68), "C": (1.92, 1.68), "Y": (1.2, 2.52)},
    "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.025, 2.65)},
}


def tracks(first, names, step=TRACK):
    return {name: first + step * i for i, name in enumerate(names)}


def channels():
    """Gate-line tracks by channel. Where two rows face one channel, the order keeps the stubs of the row below
    from overlapping those of the row above at any shared x."""
    lo_a = {f"lo{j}": LO_Y[j] for j in range(GROUP)}
    lo_a["zeroa"] = LO_Y[-1]
    lo_b = {f"lo{j}": -LO_Y[j] for j in range(GROUP)}
    lo_b["zerob"] = -LO_Y[-1]
    select_a = {f"ha{g}": select_track(g) for g in GROUPS if g >= 0}
    select_a["zeroa"] = select_track(-1)
    select_b = {f"hb{g}": -select_track(g) for g in GROUPS if g >= 0}
    select_b["zerob"] = -select_track(-1)
    return {
        "lo_a": lo_a,
        "lo_b": lo_b,
        "c1": tracks(C1_Y, ["trim2", "t1b", "trim1", "trim0", "t0b", "t2b"]),
        "c2": tracks(C2_Y, ["trim3", "t3b", "trim4", "t4b", "zeroa"]),
        "d1": tracks(D1_Y, ["en", "trim5", "t5b"], -TRACK),
        "d2": tracks(D2_Y, ["sidea", "sideb", "trim3", "t3b", "trim4", "t4b", "zeroa", "zerob"], -TRACK),
        "select_a": select_a,
        "select_b": select_b,
        "band": {"en": EN_Y},
    }


def decoder_rows():
    """Rows as (origin y, orientation, channels, cells): orientation 1 upright, -1 flipped about the origin.
    Each cell is (kind, x, {pin: net}), and each pin's stub goes to the first of the row's channels that holds
    its net. A pin whose net is in neither starts a riser; an inverter output named Y_low is taken low in the
    cell."""
    a1 = [("sg13g2_inv_1", 0.0, {"A": "trim0", "Y_low": "t0b"})]
    a2 = []
    for j in range(4):
        pins = {"A": "t0b" if j & 1 else "trim0", "B": "t1b" if j & 2 else "trim1"}
        a1.append(("sg13g2_nor3_1", 1.44 + 2.4 * j, {**pins, "C": "trim2", "Y": f"lo{j}"}))
        a2.append(("sg13g2_nor3_1", 2.4 * j, {**pins, "C": "t2b", "Y": f"lo{j + 4}"}))
    a2 += [("sg13g2_inv_1", 9.6, {"A": "trim1", "Y_low": "t1b"}),
           ("sg13g2_inv_1", 11.04, {"A": "trim2", "Y_low": "t2b"})]

    a3 = [("sg13g2_inv_1", 0.0, {"A": "trim3", "Y_low": "t3b"}),
          ("sg13g2_inv_1", 1.44, {"A": "trim4", "Y_low": "t4b"})]
    b2 = [("sg13g2_inv_1", 0.0, {"A": "sidea", "Y_low": "zeroa"}),
          ("sg13g2_inv_1", 1.44, {"A": "sideb", "Y_low": "zerob"})]
    for g in range(4):
        pins = {"A": "t3b" if g & 1 else "trim3", "B": "t4b" if g & 2 else "trim4"}
        a3.append(("sg13g2_nor3_1", 2.88 + 2.4 * g, {**pins, "C": "zeroa", "Y": f"ha{g}"}))
        b2.append(("sg13g2_nor3_1", 2.88 + 2.4 * g, {**pins, "C": "zerob", "Y": f"hb{g}"}))

    b1 = [("sg13g2_inv_1", 0.0, {"A": "trim5", "Y_low": "t5b"}),
          ("sg13g2_and2_1", 1.44, {"A": "en", "B": "t5b", "X": "sidea"}),
          ("sg13g2_and2_1", 3.84, {"A": "en", "B": "trim5", "X": "sideb"})]
    return [(A1_Y, -1, ["lo_a", "c1"], a1), (A2_Y, 1, ["c1", "c2"], a2), (A3_Y, 1, ["c2", "select_a"], a3),
            (B1_Y, -1, ["d1", "d2"], b1), (B2_Y, -1, ["d2", "select_b"], b2)]


def stub(cell, x, y_pin, y_track, cut=True):
    """Via1 on a cell pin, and Metal3 from it to a Metal2 track. The Metal2 pad runs toward the track to meet
    the layer's minimum area."""
    pad(cell, "Via1", x, y_pin, 0.19, 0.19)
    pad(cell, "Via2", x, y_pin, 0.19, 0.19)
    if y_track > y_pin:
        rect(cell, "Metal2", x - 0.1, y_pin - 0.145, x + 0.1, y_pin + 0.575)
    else:
        rect(cell, "Metal2", x - 0.1, y_pin - 0.575, x + 0.1, y_pin + 0.145)
    vline(cell, "Metal3", x, y_pin, y_track)
    if cut:
        pad(cell, "Via2", x, y_track, 0.19, 0.19)


def landing(cell, x, y, lower=True):
    """Via3 from a Metal4 riser to a Metal3 pad, and Via2 on to a Metal2 track when lower."""
    if lower:
        pad(cell, "Via2", x, y, 0.19, 0.19)
    pad(cell, "Via3", x, y, 0.19, 0.19)
    rect(cell, "Metal3", x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def decoder(top, kit, enable_x):
    lines = channels()
    spans = {}
    stubs = []

    def reach(channel, net, x):
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))

    # cells, and a stub from every pin to its track in the channel beside the row
    starts = {}
    rails = []
    for origin, orientation, names, cells in decoder_rows():
        for kind, offset, pins in cells:
            x = DECODER_X + offset
            top.add(gdstk.Reference(kit.standard(kind), (snap(x), snap(origin)), x_reflection=orientation < 0))
            for pin, net in pins.items():
                px, py = PINS[kind][pin]
                y = origin + orientation * py
                channel = next((name for name in names if net in lines[name]), None)
                if channel is None:
                    pad(top, "Via1", x + px, y, 0.19, 0.19)
                    rect(top, "Metal2", x + px - 0.1, y - 0.145, x + px + 0.1, y + 0.575)
                    starts[net] = (x + px, y)
                    continue
                # two pins of a net a few nm apart on both sides of a channel share one cut on the track
                track = lines[channel][net]
                shared = any(other == net and end == track and abs(x + px - at) < 0.41
                             for at, _, end, other in stubs)
                stub(top, x + px, y, track, cut=not shared)
                stubs.append((x + px, y, track, net))
                reach(channel, net, x + px)
        rails += [(origin, "vss"), (origin + orientation * CELL_HEIGHT, "vdd")]

    # low-bit lines from the rail a side's tracks or the second row's outputs down to the rail b side's tracks,
    # each over its own cell
    for j in range(GROUP):
        net = f"lo{j}"
        if net in starts:
            x, y = starts[net]
        else:
            x, y = next((x, y) for x, _, y, name in stubs if name == net)
        for end in {y, LO_Y[j], -LO_Y[j]}:
            landing(top, x, end)
            stubs.append((x, end - 0.215, end + 0.215, net))
        vline(top, "Metal4", x, y, -LO_Y[j])
        reach("lo_a", net, x)
        reach("lo_b", net, x)
    check(stubs)

    # lines between the two halves of the decoder and the gate lines of the switches, left of the decoder
    links = {"zeroa": [("d2", "zeroa"), ("lo_a", "zeroa"), ("c2", "zeroa")],
             "zerob": [("d2", "zerob"), ("lo_b", "zerob")],
             "en": [("band", "en"), ("d1", "en")]}
    for net in ("trim3", "t3b", "trim4", "t4b"):
        links[net] = [("c2", net), ("d2", net)]
    for net, landings in links.items():
        x = RISER_X + TRACK * RISERS.index(net)
        ys = [lines[channel][name] for channel, name in landings]
        for channel, name in landings:
            landing(top, x, lines[channel][name])
            reach(channel, name, x)

        # the zero stacks' selects leave the riser on Metal3 below the rail
        if net in ("zeroa", "zerob"):
            sign = 1 if net == "zeroa" else -1
            ys.append(sign * ZERO_TOP)
            landing(top, x, sign * ZERO_TOP, lower=False)
            select = "select_a" if sign > 0 else "select_b"
            jumper(top, x, sign * ZERO_TOP, lines[select][net])
            reach(select, net, x)
        vline(top, "Metal4", x, min(ys), max(ys))

    # tracks from the switches' gates, and inputs from the right edge
    for j in range(GROUP):
        reach("lo_a", f"lo{j}", column(j) + ACTIV / 2 + 0.5)
        reach("lo_b", f"lo{j}", column(j) + ACTIV / 2 + 0.5)
    reach("lo_a", "zeroa", column(-1) + ACTIV / 2 + 0.5)
    reach("lo_b", "zerob", column(-1) + ACTIV / 2 + 0.5)
    for g in GROUPS:
        a, b = ("zeroa", "zerob") if g < 0 else (f"ha{g}", f"hb{g}")
        reach("select_a", a, group_start(g) - 0.45)
        reach("select_b", b, group_start(g) - 0.45)
    reach("band", "en", enable_x)
    inputs = {"c1": ["trim0", "trim1", "trim2"], "c2": ["trim3", "trim4"], "d1": ["trim5", "en"]}
    for channel, nets in inputs.items():
        for net in nets:
            reach(channel, net, X_RIGHT - 0.3)

    for (channel, net), (x0, x1) in spans.items():
        hline(top, "Metal2", x0, x1, lines[channel][net])

    # rails, carried to the supply straps, vss also taking both substrate strips
    for y, _ in rails:
        rect(top, "Metal1", DECODER_X, y - 0.22, VDD_X + 0.3, y + 0.22)
    middle = sum(STRIP) / 2
    straps = {"vss": (VSS_X, [middle, -middle]), "vdd": (VDD_X, [])}
    for y, net in rails:
        straps[net][1].append(y)
    for x, ys in straps.values():
        vline(top, "Metal3", x, -middle, middle, width=0.4)
        for y in ys:
            pad(top, "Via1", x, y, 0.19, 0.19)
            pad(top, "Metal2", x, y, 0.4, 0.4)
            pad(top, "Via2", x, y, 0.19, 0.19)
    return {net: lines[channel][net] for channel, nets in inputs.items() for net in nets}


def check(stubs):
    """Stop on two Metal3 stubs of different nets that would touch."""
    for i, (x, y0, y1, net) in enumerate(stubs):
        for other_x, other_y0, other_y1, other in stubs[i + 1:]:
            if net == other or abs(x - other_x) >= 0.41:
                continue
            if min(max(y0, y1), max(other_y0, other_y1)) + 0.5 > max(min(y0, y1), min(other_y0, other_y1)):
                sys.exit(f"fl_ladder: stubs of {net} and {other} touch near x = {x:.2f}")


def draw():
    kit = Kit()
    top = gdstk.Cell("fl_ladder")
    half = side(kit)
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, x_reflection=True))
    string(top, kit)
    enable_x = enable(top, kit)
    vtop_y = upper(top, kit)
    inputs = decoder(top, kit, enable_x)

    # ports, and the inner nets that the path measurement finds by name
    for text, y in (("skewa", (RAIL_BOTTOM + TOP) / 2), ("skewb", -(RAIL_BOTTOM + TOP) / 2)):
        label(top, "Metal4", text, X_LEFT + 0.5, y)
    for net, y in inputs.items():
        label(top, "Metal2", net, X_RIGHT - 0.4, y)
    label(top, "Metal2", "vtop", X_RIGHT - 0.4, vtop_y)
    label(top, "Metal3", "vdd", VDD_X, 0.0)
    label(top, "Metal3", "vss", VSS_X, 0.0)
    for k in range(TAPS):
        label(top, "Metal1", f"tap{k}" if k else "foot", column(k), 0.0)
    middle = sum(BUS) / 2
    for g in GROUPS:
        a, b = ("za", "zb") if g < 0 else (f"ga{g}", f"gb{g}")
        label(top, "Metal2", a, group_center(g), middle)
        label(top, "Metal2", b, group_center(g), -middle)
    return top


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: fl_ladder.py OUTPUT.gds")
    write(draw(), argv[1])


if __name__ == "__main__":
    main(sys.argv)

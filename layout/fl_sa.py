"""Draw fl_sa, the sense amplifier, from the kit's PCells and standard cells.

python3 layout/fl_sa.py build/gds/fl_sa.gds

The la half is drawn once and mirrored about x = 0 to give the lb half. Units are um, with the axis at x = 0.
"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb
import numpy

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PYCELLS = KIT / "libs.tech/klayout/python"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# the kit's pcell library writes and deletes files of fixed names in the temporary folder while it loads, so two
# drawings started together (the planted faults' builds) break each other; each loads it in a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="ferlatch-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

# the kit's pcells import the application module pya, which the standalone module stands in for
sys.modules.setdefault("pya", kdb)
sys.path[:0] = [str(PYCELLS / "sg13g2_pycell_lib"), str(PYCELLS / "pycell4klayout-api/source/python"), str(PYCELLS)]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
TEXT = 25

# floorplan, bottom to top
HALF_WIDTH = 7.2
RING = 0.6
INPUTS_Y = 1.6
CAP_Y = 3.2
P1_Y = 11.0
P2_Y = 16.2
CHANNEL = (20.95, 22.65)
N1_Y = 23.4
N2_Y = 25.0
TAIL_Y = 26.95
VSS_RAIL_Y = 29.9
VDD_RAIL_Y = 33.5
CELL_HEIGHT = 3.78
TOP_Y = VDD_RAIL_Y + CELL_HEIGHT
PIN_Y = VDD_RAIL_Y + 2.095

# vertical wires of the la half
OUTER = -3.8
INNER = -2.9
SUPPLY = -5.2

# horizontal channel that takes la and lb across the axis
SHIELD_LOW, LA_TRACK, LB_TRACK, SHIELD_HIGH = 21.2, 21.65, 22.1, 22.55


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=TEXT))


def pad(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, low, high, x, y, size=0.29):
    """Cuts from metal low up to metal high (1 to 5) at one point, with a square pad on every metal.
    A metal passed through gets a 0.4 um pad, which alone meets its minimum area."""
    for level in range(low, high + 1):
        side = max(size, 0.4) if low < level < high else size
        pad(cell, METALS[level - 1], x, y, side, side)
    for level in range(low, high):
        pad(cell, CUTS[level - 1], x, y, 0.19, 0.19)


def strip_via(cell, x, y):
    """Via1 on a device's 0.16 um source or drain strip, with its Metal2 landing."""
    pad(cell, "Metal1", x, y, 0.21, 0.29)
    pad(cell, "Via1", x, y, 0.19, 0.19)
    pad(cell, "Metal2", x, y, 0.29, 0.29)


def gate_contact(cell, x0, x1, edge, side, center):
    """Poly from the gate ends (x0 to x1) at an Activ edge to a contact at center, below (side -1) or above (+1)."""
    near, far = edge + side * 0.18, edge + side * 0.57
    rect(cell, "GatPoly", min(x0, center - 0.15), min(near, far), max(x1, center + 0.15), max(near, far))
    y = edge + side * 0.365
    pad(cell, "Cont", center, y, 0.16, 0.16)
    pad(cell, "Metal1", center, y, 0.3, 0.3)
    return y


def hline(cell, layer, x0, x1, y, width=0.2):
    rect(cell, layer, min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.2):
    rect(cell, layer, x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def contacts(cell, x0, y0, x1, y1):
    """Contacts at a 0.5 um pitch inside a tap, at least 0.1 um in from its edges."""
    columns = max(1, int((x1 - x0 - 0.36) / 0.5) + 1)
    rows = max(1, int((y1 - y0 - 0.36) / 0.5) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * 0.25
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.25
    for i in range(columns):
        for j in range(rows):
            pad(cell, "Cont", left + 0.5 * i, bottom + 0.5 * j, 0.16, 0.16)


def ptap(cell, x0, y0, x1, y1):
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    rect(cell, "Metal1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "Metal1", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    contacts(cell, x0, y0, x1, y1)


class Kit:
    """The kit's PCells, made one at a time and copied into gdstk cells, and its standard cells."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.made = {}
        self.library = gdstk.read_gds(str(STDCELLS))

    def device(self, kind, **params):
        name = kind + "".join(f"_{key}{value}" for key, value in params.items()).replace(".", "p")
        if name not in self.made:
            pcell = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
            cell = gdstk.Cell(name)
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                shapes = pcell.begin_shapes_rec(index)
                while not shapes.at_end():
                    shape, trans = shapes.shape(), shapes.trans()
                    if shape.is_text():
                        text = shape.text.transformed(trans)
                        cell.add(gdstk.Label(text.string, (text.x / 1000, text.y / 1000), layer=info.layer,
                                             texttype=info.datatype))
                    else:
                        hull = shape.polygon.transformed(trans).each_point_hull()
                        points = [(point.x / 1000, point.y / 1000) for point in hull]
                        cell.add(gdstk.Polygon(points, info.layer, info.datatype))
                    shapes.next()
            self.made[name] = cell
        return self.made[name]

    def standard(self, name):
        return next(cell for cell in self.library.cells if cell.name == name)


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (snap(x), snap(y))))


def flipped(cell, standard, x, y):
    """A standard cell turned upside down, so that its VDD rail lies at y."""
    cell.add(gdstk.Reference(standard, (snap(x), snap(y + CELL_HEIGHT)), x_reflection=True))


def pmos_row(cell, kit, y, drain_to, gate_to, gate_side):
    """Half a latch PMOS row: an off dummy finger on se, then two fingers of one device with their drain
    between them. The fingers are 4 um, so that four of them make each 16 um device in two rows."""
    place(cell, kit.device("pmos", w="4u", l="0.35u", ng=1), -2.34, y)
    place(cell, kit.device("pmos", w="8u", l="0.35u", ng=2), -1.61, y)
    edge = y if gate_side < 0 else y + 4.0

    # dummy gate on its own source and drain
    contact = gate_contact(cell, -2.0, -1.65, edge, gate_side, -1.825)
    rect(cell, "Metal1", -2.27, contact - 0.15, -1.675, contact + 0.15)
    rect(cell, "Metal1", -2.27, min(edge, contact - 0.15), -2.11, max(edge, contact + 0.15))

    # both gates of the pair to one spine
    contact = gate_contact(cell, -1.27, -0.19, edge, gate_side, -0.73)
    pad(cell, "Via1", -0.73, contact, 0.19, 0.19)
    hline(cell, "Metal2", gate_to, -0.73, contact)
    via(cell, 2, 3, gate_to, contact)

    # drain to the other spine
    strip_via(cell, -0.73, y + 1.0)
    hline(cell, "Metal2", drain_to, -0.73, y + 1.0)
    via(cell, 2, 3, drain_to, y + 1.0)

    # sources and the strip on the axis to se
    for x in (-2.19, -1.46, 0.0):
        strip_via(cell, x, y + 3.0)
    hline(cell, "Metal2", -2.19, 0.0, y + 3.0)


def nmos_row(cell, kit, y, drain_to, gate_to, gate_side):
    """Half a latch NMOS row: an off dummy finger on the tail, then one finger of a 1 um by 0.5 um device with
    its drain toward the axis. No drain strip is shared, because Magic gives a shared strip's area to one of its
    devices and none to the other, and the kit's model then makes up its own area for that one."""
    place(cell, kit.device("nmos", w="1u", l="0.5u", ng=1), -2.21, y)
    place(cell, kit.device("nmos", w="1u", l="0.5u", ng=1), -1.33, y)
    edge = y if gate_side < 0 else y + 1.0

    contact = gate_contact(cell, -1.87, -1.37, edge, gate_side, -1.62)
    rect(cell, "Metal1", -2.14, contact - 0.15, -1.10, contact + 0.15)
    for x in (-2.06, -1.18):
        rect(cell, "Metal1", x - 0.08, min(edge, contact - 0.15), x + 0.08, max(edge, contact + 0.15))

    contact = gate_contact(cell, -0.99, -0.49, edge, gate_side, -0.74)
    pad(cell, "Via1", -0.74, contact, 0.19, 0.19)
    hline(cell, "Metal2", gate_to, -0.74, contact)
    via(cell, 2, 3, gate_to, contact)

    strip_via(cell, -0.30, y + 0.5)
    hline(cell, "Metal2", drain_to, -0.30, y + 0.5)
    via(cell, 2, 3, drain_to, y + 0.5)


def la_half(kit):
    half = gdstk.Cell("fl_sa_half")

    # input gates, a transmission gate from ina to la
    # the nmos passes the vdd/4 input; the small pmos only cancels the nmos's injected charge
    place(half, kit.device("nmos", w="1u", l="0.13u", ng=1), -2.83, INPUTS_Y)
    place(half, kit.device("pmos", w="0.3u", l="0.13u", ng=1), -1.40, INPUTS_Y + 0.35)
    rect(half, "Metal1", -2.25, INPUTS_Y + 0.42, -1.17, INPUTS_Y + 0.58)
    samp = gate_contact(half, -2.49, -2.36, INPUTS_Y + 1.0, 1, -2.425)
    via(half, 1, 2, -2.425, samp, size=0.3)
    sampb = gate_contact(half, -1.06, -0.93, INPUTS_Y + 0.35, -1, -0.995)
    via(half, 1, 2, -0.995, sampb, size=0.3)
    for x in (-2.68, -0.74):
        strip_via(half, x, INPUTS_Y + 0.5)
    pad(half, "Metal1", -0.74, INPUTS_Y + 0.5, 0.32, 0.32)
    hline(half, "Metal2", OUTER, -0.74, INPUTS_Y + 0.5)
    via(half, 2, 3, OUTER, INPUTS_Y + 0.5)

    # sampling capacitor, 41 fF against kT/C noise, its top plate on la and its Metal5 plate on vss
    # the top plate leaves the MIM upward and drops to the la spine beyond the Metal5 plate
    place(half, kit.device("cmim", w="5.2u", l="5.2u"), -5.94, CAP_Y + 0.6)
    rect(half, "TopMetal1", OUTER - 0.82, CAP_Y + 5.3, OUTER + 0.82, CAP_Y + 7.64)
    pad(half, "TopVia1", OUTER, CAP_Y + 7.01, 0.42, 0.42)
    pad(half, "Metal5", OUTER, CAP_Y + 7.01, 0.62, 0.62)
    pad(half, "Metal4", OUTER, CAP_Y + 7.01, 0.4, 0.4)
    for cut in ("Via3", "Via4"):
        pad(half, cut, OUTER, CAP_Y + 7.01, 0.19, 0.19)
    via(half, 1, 5, -HALF_WIDTH + 0.3, CAP_Y + 3.2, size=0.4)

    # latch pmos, A A B B over B B A A with the lower row's gates on lb, in one well
    pmos_row(half, kit, P1_Y, OUTER, INNER, -1)
    pmos_row(half, kit, P2_Y, INNER, OUTER, 1)
    rect(half, "NWell", -2.65, P1_Y - 0.31, 0.1, P2_Y + 4.31)
    rect(half, "Metal1", SUPPLY - 0.145, P1_Y + 4.45, -2.2, P2_Y - 0.45)
    via(half, 1, 3, SUPPLY, (P1_Y + P2_Y + 4.0) / 2)

    # latch nmos, A B over B A
    nmos_row(half, kit, N1_Y, OUTER, INNER, -1)
    nmos_row(half, kit, N2_Y, INNER, OUTER, 1)

    # one 2 um finger of the tail on each side of the axis, its drain in line with the latch sources
    place(half, kit.device("nmos", w="2u", l="0.13u", ng=1), -1.84, TAIL_Y)
    rect(half, "Metal1", -1.77, TAIL_Y + 2.0, -1.61, VSS_RAIL_Y)
    rect(half, "Metal1", -1.26, N1_Y + 1.0, -1.10, TAIL_Y)

    # discharge, with its gate contact beside the drain so that the source reaches the rail
    discharge_y = VDD_RAIL_Y - 2.45
    place(half, kit.device("nmos", w="0.5u", l="0.2u", ng=1), -2.83, discharge_y)
    rect(half, "Metal1", -2.76, VSS_RAIL_Y, -2.60, discharge_y)
    dis = gate_contact(half, -2.49, -2.29, discharge_y, -1, -2.10)
    via(half, 1, 2, -2.10, dis, size=0.3)

    # sense inverter, a weak long nmos under a short pmos on one poly line
    sense_n_y, sense_p_y, gate_x = VDD_RAIL_Y - 3.1, VDD_RAIL_Y - 1.5, -0.925
    place(half, kit.device("nmos", w="0.3u", l="0.5u", ng=1), gate_x - 0.59, sense_n_y)
    place(half, kit.device("pmos", w="1u", l="0.13u", ng=1), gate_x - 0.405, sense_p_y)
    rect(half, "GatPoly", gate_x - 0.15, sense_n_y + 0.43, gate_x + 0.15, sense_p_y - 0.12)
    sense_gate = (sense_n_y + 0.3 + sense_p_y) / 2
    pad(half, "Cont", gate_x, sense_gate, 0.16, 0.16)
    pad(half, "Metal1", gate_x, sense_gate, 0.3, 0.3)
    pad(half, "Via1", gate_x, sense_gate, 0.19, 0.19)
    rect(half, "Metal1", -1.445, VSS_RAIL_Y, -1.285, sense_n_y)
    rect(half, "Metal1", -1.26, sense_p_y + 1.0, -1.10, VDD_RAIL_Y)
    rect(half, "Metal1", -0.565, sense_n_y, -0.405, sense_p_y + 0.28)
    rect(half, "Metal1", -0.75, sense_p_y - 0.1, -0.405, sense_p_y + 0.28)
    rect(half, "NWell", -1.64, sense_p_y - 0.31, 0.1, VDD_RAIL_Y + 0.4)
    strip_via(half, -0.485, sense_gate + 0.48)
    vline(half, "Metal2", -0.485, sense_gate + 0.48, PIN_Y)

    # la from the spine to the discharge drain and the inverter gate
    strip_via(half, -2.10, sense_gate)
    hline(half, "Metal2", OUTER, gate_x, sense_gate)
    via(half, 2, 3, OUTER, sense_gate)

    # hold latch nand and output buffer
    flipped(half, kit.standard("sg13g2_nand2_1"), -1.92, VDD_RAIL_Y)
    flipped(half, kit.standard("sg13g2_inv_2"), -3.84, VDD_RAIL_Y)
    strip_via(half, -0.485, PIN_Y)

    # spines: la runs the height of the cell, lb only through the latch
    vline(half, "Metal3", OUTER, INPUTS_Y + 0.5, sense_gate)
    vline(half, "Metal3", INNER, P1_Y - 0.365, N2_Y + 0.5)
    vline(half, "Metal3", SUPPLY, INPUTS_Y - 0.55, VDD_RAIL_Y)
    via(half, 1, 3, SUPPLY, VDD_RAIL_Y)
    return half


def draw():
    kit = Kit()
    half = la_half(kit)
    top = gdstk.Cell("fl_sa")
    top.add(gdstk.Reference(half))
    top.add(gdstk.Reference(half, rotation=numpy.pi, x_reflection=True))

    # substrate ring, and the rails of the sense row
    left, right = -HALF_WIDTH, HALF_WIDTH
    ptap(top, left, 0.1, right, 0.1 + RING)
    ptap(top, left, TOP_Y + 0.15, right, TOP_Y + 0.15 + RING)
    rect(top, "Activ", left, TOP_Y - 0.15, right, TOP_Y + 0.15)
    rect(top, "pSD", left - 0.03, TOP_Y - 0.18, right + 0.03, TOP_Y + 0.18)
    rect(top, "Metal1", left, TOP_Y - 0.22, right, TOP_Y + 0.22)
    for x in (left, right - RING):
        ptap(top, x, 0.1 + RING, x + RING, TOP_Y - 0.15)
    ptap(top, left + RING, VSS_RAIL_Y - 0.15, right - RING, VSS_RAIL_Y + 0.15)
    rect(top, "Metal1", left, VSS_RAIL_Y - 0.22, right, VSS_RAIL_Y + 0.22)
    rect(top, "Metal1", SUPPLY - 0.145, VDD_RAIL_Y - 0.22, -SUPPLY + 0.145, VDD_RAIL_Y + 0.22)

    # tie of the latch pmos well, between its rows
    ntap(top, -2.34, P1_Y + 4.4, 2.34, P2_Y - 0.4)

    # input row: shared well and its tie on the axis, clocks and supply across
    rect(top, "NWell", -1.71, INPUTS_Y - 0.14, 1.71, INPUTS_Y + 1.14)
    ntap(top, -0.3, INPUTS_Y + 0.1, 0.3, INPUTS_Y + 0.9)
    rect(top, "Metal1", -0.13, INPUTS_Y - 0.695, 0.13, INPUTS_Y + 0.85)
    via(top, 1, 2, 0.0, INPUTS_Y - 0.55)
    hline(top, "Metal2", SUPPLY, -SUPPLY, INPUTS_Y - 0.55)
    for x in (SUPPLY, -SUPPLY):
        via(top, 2, 3, x, INPUTS_Y - 0.55)
    hline(top, "Metal2", -2.425, 2.425, INPUTS_Y + 1.365)
    hline(top, "Metal2", -0.995, 0.995, INPUTS_Y - 0.015)

    # capacitor plates joined across the axis
    rect(top, "Metal5", left + 0.1, CAP_Y, right - 0.1, CAP_Y + 6.4)

    # se from the pmos sources to the tail gate
    vline(top, "Metal3", 0.0, P1_Y + 3.0, TAIL_Y + 2.365)
    for y in (P1_Y + 3.0, P2_Y + 3.0):
        via(top, 2, 2, 0.0, y)
        pad(top, "Via2", 0.0, y, 0.19, 0.19)
        via(top, 3, 3, 0.0, y)

    # la and lb cross between the latch pairs on equal tracks, with vss beside both
    ptap(top, left + RING, CHANNEL[0], right - RING, CHANNEL[1])
    for y in (SHIELD_LOW, SHIELD_HIGH):
        hline(top, "Metal2", -4.2, 4.2, y)
        for x in (-4.2, 4.2):
            via(top, 1, 2, x, y)
    hline(top, "Metal2", OUTER, -INNER, LA_TRACK)
    hline(top, "Metal2", INNER, -OUTER, LB_TRACK)
    for x, y in ((OUTER, LA_TRACK), (-INNER, LA_TRACK), (INNER, LB_TRACK), (-OUTER, LB_TRACK)):
        pad(top, "Via2", x, y, 0.19, 0.19)
        pad(top, "Metal3", x, y, 0.2, 0.29)

    # the tails of both halves joined between the nmos rows, and the two tail gates over the tail devices
    rect(top, "Metal1", -1.26, N1_Y + 1.22, 1.26, N1_Y + 1.38)
    tail_gate = gate_contact(top, -1.50, 1.50, TAIL_Y + 2.0, 1, 0.0)
    via(top, 1, 3, 0.0, tail_gate)

    # discharge gates
    hline(top, "Metal2", -2.10, 2.10, VDD_RAIL_Y - 2.45 - 0.365)

    # hold latch cross-coupling: hq and hqb on their own Metal3 tracks
    hq_y, hqb_y = VDD_RAIL_Y + 1.0, VDD_RAIL_Y + 1.55
    for x, y in ((-0.96, hq_y), (0.96, hqb_y)):
        strip_via(top, x, y)
        pad(top, "Metal2", x, y, 0.29, 0.5)
        via(top, 2, 3, x, y)
    for x, y in ((-3.395, hq_y), (1.445, hq_y), (-1.445, hqb_y), (3.395, hqb_y)):
        strip_via(top, x, PIN_Y)
        vline(top, "Metal2", x, y, PIN_Y)
        via(top, 2, 3, x, y)
    hline(top, "Metal3", -3.395, 1.445, hq_y)
    hline(top, "Metal3", -1.445, 3.395, hqb_y)

    # ports and the inner nets that benches set and probe
    for text, layer, x, y in (("ina", "Metal1", -1.7, INPUTS_Y + 0.5), ("inb", "Metal1", 1.7, INPUTS_Y + 0.5),
                              ("samp", "Metal2", 0.0, INPUTS_Y + 1.365), ("sampb", "Metal2", 0.0, INPUTS_Y - 0.015),
                              ("se", "Metal3", 0.0, CHANNEL[0] - 0.3), ("dis", "Metal2", 0.0, VDD_RAIL_Y - 2.815),
                              ("q", "Metal1", 2.61, PIN_Y), ("qb", "Metal1", -2.61, PIN_Y),
                              ("vdd", "Metal2", 0.0, INPUTS_Y - 0.55), ("vss", "Metal1", 0.0, 0.4),
                              ("la", "Metal3", OUTER, P1_Y + 2.0), ("lb", "Metal3", -OUTER, P1_Y + 2.0),
                              ("hq", "Metal3", -2.0, hq_y), ("hqb", "Metal3", 2.0, hqb_y)):
        label(top, layer, text, x, y)
    for x in (-2.61, 2.61):
        pad(top, "Metal1", x, PIN_Y, 0.3, 0.3)
    return top


def write(cell, path):
    """The cell and everything under it as one GDS library named after it."""
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: fl_sa.py OUTPUT.gds")
    write(draw(), argv[1])


if __name__ == "__main__":
    main(sys.argv)

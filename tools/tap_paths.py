"""Measure the resistance of every tap path of the trim ladder on its GDS, from the kit's sheet and cut values.

python3 tools/tap_paths.py GDS [--cell TOP] [--taps 32]
"""

import argparse
import collections
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy

import gdsfile

# layer, datatype from the kit's layer map (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# the extraction deck's names for the same layers and cuts
DECK_NAMES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
              "Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4",
              "diffusion": "alldiffcont", "poly": "pc"}

# cut sizes in the kit's DRC rules, to which the deck's per-cut resistances refer
CUT_RULES = {"Cont": "Cnt_a", "Via1": "V1_a", "Via2": "Vn_a", "Via3": "Vn_a", "Via4": "Vn_a"}

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
RULES = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

EDGE_UM = 0.01
TAPS = 32
GROUP = 8


class PathError(RuntimeError):
    pass


def kit_values(deck=DECK, rules=RULES):
    """Sheet resistances (Ohm/sq), cut resistances (Ohm) and cut sizes (um) of the typical corner."""
    try:
        text = Path(deck).read_text()
        limits = Path(rules).read_text()
    except OSError as error:
        raise PathError(f"cannot read the kit's values: {error}") from None

    # the typical corner is the variant block that holds the plain and lvs styles
    block = re.search(r"^\s*variants \(\),\(lvs\)\s*$(.*?)^\s*variants ", text, re.M | re.S)
    if not block:
        raise PathError(f"no typical section in {deck}")
    sheet = dict(re.findall(r"^\s*resist \(all\w+\)/(\w+)\s+(\d+)", block.group(1), re.M))
    cut = dict(re.findall(r"^\s*contact (\w+)\s+(\d+)", block.group(1), re.M))
    sizes = dict(re.findall(r'"(\w+)":\s*([\d.]+)', limits))
    values = {}
    try:
        for name in METALS:
            values[name] = int(sheet[DECK_NAMES[name]]) / 1000
        for name in CUTS + ["diffusion", "poly"]:
            values[name] = int(cut[DECK_NAMES[name]]) / 1000
        for name, rule in CUT_RULES.items():
            values[f"{name}_um"] = float(sizes[rule])
    except KeyError as missing:
        raise PathError(f"the kit's files give no value for {missing}") from None
    return values


def load(path, cell_name=None):
    return gdsfile.load(path, cell_name, PathError)


class Ladder:
    """The ladder's conductors with their nets, found from the labels on metal."""

    def __init__(self, layout, cell, values):
        self.dbu = layout.dbu
        self.values = values
        self.frame = cell.bbox()
        self.region = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            self.region[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
            self.region[name].merge()

        self.l2n = db.LayoutToNetlist(cell.name, self.dbu)
        self.layer = {name: self.l2n.register(self.region[name], name) for name in METALS + CUTS}
        for name in METALS + CUTS:
            self.l2n.connect(self.region[name])
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            self.l2n.connect(self.region[lower], self.region[cut])
            self.l2n.connect(self.region[cut], self.region[upper])
        self.l2n.extract_netlist()

        # net names from the top cell's labels on any metal
        self.nets, self.labels = {}, {}
        for name in METALS:
            for index in layout.layer_indexes():
                if layout.get_info(index).layer != LAYERS[name][0]:
                    continue
                for shape in cell.shapes(index).each():
                    if not shape.is_text():
                        continue
                    point = shape.text.trans.disp
                    net = self.l2n.probe_net(self.region[name], point)
                    if net is not None:
                        self.nets.setdefault(shape.text.string, net)
                        self.labels.setdefault(shape.text.string, point)
        self.activ = self.region["Activ"]
        self.resistors = (self.region["GatPoly"] + self.region["PolyRes"]).merged().not_interacting(self.activ)

        # two names on one net are a short
        named = {}
        for name, net in sorted(self.nets.items()):
            other = named.setdefault(net.cluster_id, name)
            if other != name:
                raise PathError(f"{other} and {name} are one net")

    def net(self, name):
        if name not in self.nets:
            raise PathError(f"no net labelled {name} on metal")
        return self.nets[name]

    def shapes(self, name, layer):
        return self.l2n.shapes_of_net(self.net(name), self.region[layer], True)

    def contacts(self, name):
        return self.region["Cont"].interacting(self.shapes(name, "Metal1"))

    def device(self, first, second):
        """The contacts on each of two nets of the one diffusion that both nets contact."""
        one, other = self.contacts(first), self.contacts(second)
        islands = self.activ.interacting(one).interacting(other)
        if islands.count() != 1:
            if islands.is_empty():
                raise PathError(f"no device between {first} and {second}, so the path is missing or open")
            raise PathError(f"{islands.count()} devices between {first} and {second}")
        return one.interacting(islands), other.interacting(islands)

    def string_end(self, name):
        """Contacts of a tap on the string's resistors, leaving out a resistor whose ends are both on the tap."""
        own = self.contacts(name)
        ends = db.Region()
        for island in self.resistors.interacting(own).each():
            shape = db.Region(island)
            if not (self.region["Cont"].interacting(shape) - own).is_empty():
                ends += own.interacting(shape)
        if ends.is_empty():
            raise PathError(f"{name} reaches no resistor of the string")
        return ends

    def port(self, name):
        """Where the net's metal meets the block's edge on the side nearest its label."""
        box, point, edge = self.frame, self.labels.get(name), round(EDGE_UM / self.dbu)
        if point is None:
            raise PathError(f"no net labelled {name} on metal")
        sides = {point.x - box.left: db.Box(box.left, box.bottom, box.left + edge, box.top),
                 box.right - point.x: db.Box(box.right - edge, box.bottom, box.right, box.top),
                 point.y - box.bottom: db.Box(box.left, box.bottom, box.right, box.bottom + edge),
                 box.top - point.y: db.Box(box.left, box.top - edge, box.right, box.top)}
        frame = db.Region(sides[min(sides)])
        ports = {}
        for layer in METALS:
            edge = self.shapes(name, layer) & frame
            if not edge.is_empty():
                ports[layer] = list(edge.each())
        if not ports:
            raise PathError(f"{name} does not reach the block's edge")
        return ports

    def resistance(self, name, first, second):
        """Resistance on one net between two ends, each a contact set on Metal1 ("diffusion" or "poly") or the
        net's port at the block's edge."""
        network = self.network(name, (first, second))
        return network(0, 1)

    def network(self, name, ends):
        geometry = {self.layer[layer]: self.shapes(name, layer) for layer in METALS + CUTS}
        tech = pex.RExtractorTech()
        for layer in METALS:
            conductor = pex.RExtractorTechConductor()
            conductor.layer = self.layer[layer]
            conductor.resistance = self.values[layer]
            conductor.algorithm = pex.Algorithm.SquareCounting
            tech.add_conductor(conductor)
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            via = pex.RExtractorTechVia()
            via.cut_layer = self.layer[cut]
            via.bottom_conductor, via.top_conductor = self.layer[lower], self.layer[upper]
            via.resistance = self.values[cut] * self.values[f"{cut}_um"] ** 2
            tech.add_via(via)

        # every contact and every piece of port is a port of the extraction, joined below to its end through
        # the contact's own resistance
        ports, joins = {}, {}
        for number, end in enumerate(ends):
            if end == "port":
                for layer, polygons in self.port(name).items():
                    for polygon in polygons:
                        ports.setdefault(self.layer[layer], []).append(polygon)
                        joins.setdefault(self.layer[layer], []).append((number, 0.0))
                continue
            kind, contacts = end
            for polygon in contacts.each():
                area = polygon.area() * self.dbu ** 2
                ports.setdefault(self.layer["Metal1"], []).append(polygon)
                joins.setdefault(self.layer["Metal1"], []).append(
                    (number, self.values[kind] * self.values["Cont_um"] ** 2 / area))
        network = pex.RNetExtractor(self.dbu).extract(tech, geometry, {}, ports)
        return solver(network, joins, len(ends), name)


def solver(network, joins, count, name):
    """Nodal analysis of the extracted network with one extra node for each end, joins giving for every port
    node (by layer and index) its end and its resistance to it. Returns a function giving the resistance
    between two ends."""
    index = {}
    for node in network.each_node():
        index.setdefault(node.object_id(), len(index))
    size = len(index) + count
    conductance = numpy.zeros((size, size))

    def join(a, b, resistance):
        g = 1.0 / max(resistance, 1e-6)
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    for element in network.each_element():
        join(index[element.a().object_id()], index[element.b().object_id()], element.resistance())

    found = [False] * count
    for node in network.each_node():
        if node.type() == pex.RNodeType.PolygonPort:
            end, resistance = joins[node.layer()][node.port_index()]
            join(index[node.object_id()], len(index) + end, resistance)
            found[end] = True
    if not all(found):
        raise PathError(f"{name}: an end of the path has no metal")

    ends = list(range(len(index), size))
    reduced = eliminate(conductance, list(range(len(index))), ends)

    def resistance(first, second):
        if len(index) + first not in connected(conductance, len(index) + second):
            raise PathError(f"{name} is open between the ends of its path")
        keep = [i for i in range(count) if i != second]
        matrix = eliminate(reduced[numpy.ix_(keep, keep)], [i for i in range(len(keep)) if keep[i] != first],
                           [keep.index(first)])
        return float(1.0 / matrix[0, 0])

    return resistance


def eliminate(matrix, inner, outer):
    """The conductance matrix seen from the outer nodes once the inner ones are eliminated. The elimination runs
    row by row on numpy arrays instead of a library solve, because a threaded solve takes many times longer on a
    loaded machine. The inner nodes go in reverse Cuthill-McKee order and each step changes only the pivot's
    neighbours, which holds a net of a few thousand nodes to about a second."""
    order = bandwidth_order(matrix, inner) + outer
    g = matrix[numpy.ix_(order, order)].astype(float)
    for i in range(len(inner)):
        pivot = g[i, i]
        if pivot <= 0:
            continue
        near = i + 1 + numpy.flatnonzero(g[i + 1:, i])
        g[numpy.ix_(near, near)] -= numpy.multiply.outer(g[near, i], g[i, near] / pivot)
    return g[len(inner):, len(inner):]


def bandwidth_order(matrix, nodes):
    """The nodes in reverse Cuthill-McKee order: breadth first from the least connected node, and reversed."""
    degree = numpy.count_nonzero(matrix, axis=1)
    seen = numpy.ones(len(matrix), dtype=bool)
    seen[nodes] = False
    order = []
    for start in sorted(nodes, key=lambda node: degree[node]):
        if seen[start]:
            continue
        seen[start] = True
        queue = collections.deque([start])
        while queue:
            node = queue.popleft()
            order.append(node)
            near = numpy.flatnonzero(matrix[node])
            near = near[~seen[near]]
            near = near[numpy.argsort(degree[near], kind="stable")]
            seen[near] = True
            queue.extend(near.tolist())
    return order[::-1]


def connected(conductance, start):
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in numpy.nonzero(conductance[node])[0]:
            if other not in reached:
                reached.add(int(other))
                frontier.append(int(other))
    return reached


def tap_net(k):
    return f"tap{k}" if k else "foot"


def paths(ladder, taps):
    """Ra(k), Rb(k) and the zero stacks' paths: rail port, group switch, group node, tap switch, string tap."""
    found = {}
    for rail, side in (("skewa", "a"), ("skewb", "b")):
        switches = {}
        for group in range((taps + GROUP - 1) // GROUP):
            switches[f"g{side}{group}"] = ladder.device(rail, f"g{side}{group}")
        switches[f"z{side}"] = ladder.device(rail, f"z{side}")
        ends = ["port"] + [("diffusion", contacts[0]) for contacts in switches.values()]
        network = ladder.network(rail, ends)
        along = {node: network(0, i + 1) for i, node in enumerate(switches)}

        for group in range((taps + GROUP - 1) // GROUP):
            node = f"g{side}{group}"
            members = list(range(group * GROUP, min(taps, (group + 1) * GROUP)))
            terminals = [ladder.device(node, tap_net(k)) for k in members]
            ends = [("diffusion", switches[node][1])] + [("diffusion", pair[0]) for pair in terminals]
            network = ladder.network(node, ends)
            for i, (k, pair) in enumerate(zip(members, terminals)):
                tap = tap_net(k)
                strap = ladder.resistance(tap, ("diffusion", pair[1]), ("poly", ladder.string_end(tap)))
                found[f"r{side}{k}"] = along[node] + network(0, i + 1) + strap

        node = f"z{side}"
        inner, outer = ladder.device(node, "foot")
        middle = ladder.resistance(node, ("diffusion", switches[node][1]), ("diffusion", inner))
        strap = ladder.resistance("foot", ("diffusion", outer), ("poly", ladder.string_end("foot")))
        found[f"r{side}_zero"] = along[node] + middle + strap
    return found


def steps(found, taps):
    """Ra - Rb at every code from -(taps - 1) to taps - 1, and the largest change between adjacent codes."""
    def difference(code):
        if code >= 0:
            return found[f"ra{code}"] - found["rb_zero"]
        return found["ra_zero"] - found[f"rb{-code}"]

    codes = range(-(taps - 1), taps)
    changes = {(code, code + 1): abs(difference(code + 1) - difference(code)) for code in codes[:-1]}
    worst = max(changes, key=changes.get)
    return {
        "path_step_a_ohm": max(value for (low, _), value in changes.items() if low >= 0),
        "path_step_b_ohm": max(value for (_, high), value in changes.items() if high < 0),
        "path_step_zero_ohm": changes[(-1, 0)],
        "path_step_ohm": changes[worst],
        "path_step_from": worst[0],
        "path_step_to": worst[1],
    }


def measure(path, cell_name=None, taps=TAPS):
    layout, cell = load(path, cell_name)
    ladder = Ladder(layout, cell, kit_values())
    found = paths(ladder, taps)
    for name, value in found.items():
        if not numpy.isfinite(value) or value <= 0:
            raise PathError(f"{name} came out as {value}, which is no resistance")
    figures = {f"{name}_ohm": f"{value:.3f}" for name, value in found.items()}
    for name, value in steps(found, taps).items():
        figures[name] = f"{value:.3f}" if name.endswith("_ohm") else str(value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the trim ladder's tap paths on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, needed when the GDS has more than one")
    parser.add_argument("--taps", type=int, default=TAPS, help="taps on the string, tap 0 being the foot")
    args = parser.parse_args(argv)
    if args.taps < 2:
        parser.error("a ladder has at least two taps")
    try:
        figures = measure(args.gds, args.cell, args.taps)
    except PathError as error:
        print(f"tap_paths: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wiring capacitance of fl_sa's latch nodes la and lb, side by side, from its extracted netlist.

python3 benches/sabalance.py [NETLIST]   (as a command bench, the netlist is $SIGNOFF_NETLIST)
"""

import os
import re
import sys
from pathlib import Path

CELL = "fl_sa"
NODES = ("la", "lb")
CLOCKS = ("se", "samp", "sampb", "dis")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def capacitors(text, cell=CELL):
    """[(net, net, farads)] of the capacitors in one subcircuit, and its ports."""
    lines, ports, found, inside = [], None, [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line '{line}' is incomplete")
            farads = value(words[3].split("=")[-1])
            if farads < 0:
                raise NetlistError(f"capacitor line '{line}' is negative")
            if farads > 1e-9:
                raise NetlistError(f"capacitor line '{line}' is not a wiring capacitance")
            found.append((words[1].lower(), words[2].lower(), farads))
    if ports is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return ports, found


def balance(ports, found):
    """Totals and couplings of la and lb in fF, and their differences la - lb."""
    for net in CLOCKS:
        if net not in ports:
            raise NetlistError(f"{net} is not a port of {CELL}")
    totals = {net: 0.0 for net in NODES}
    coupling = {(net, clock): 0.0 for net in NODES for clock in CLOCKS}
    for first, second, farads in found:
        for net, other in ((first, second), (second, first)):
            if net in NODES and other != net:
                totals[net] += farads * 1e15
                if other in CLOCKS:
                    coupling[net, other] += farads * 1e15
    for net in NODES:
        if totals[net] <= 0:
            raise NetlistError(f"no wiring capacitance on {net}: the net is missing or was renamed")
    figures = {"la_total_ff": totals["la"], "lb_total_ff": totals["lb"],
               "balance_total_ff": totals["la"] - totals["lb"]}
    for clock in CLOCKS:
        figures[f"la_{clock}_ff"] = coupling["la", clock]
        figures[f"lb_{clock}_ff"] = coupling["lb", clock]
        figures[f"balance_{clock}_ff"] = coupling["la", clock] - coupling["lb", clock]
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("give the extracted netlist, or run as a command bench")
    figures = balance(*capacitors(Path(path).read_text()))
    print("\n".join(f"{name} = {number:.5f}" for name, number in figures.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        sys.exit(f"sabalance: {error}")

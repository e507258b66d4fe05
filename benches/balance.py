"""Wiring capacitance of two nets that must match, side by side, from a block's extracted netlist.

python3 benches/balance.py [--cell fl_sa --nodes la,lb --against se,samp,sampb,dis] [NETLIST]
(as a command bench, the netlist is $SIGNOFF_NETLIST)
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from capacitance import NetlistError, capacitors  # noqa: E402

CELL = "fl_sa"
NODES = ("la", "lb")
AGAINST = ("se", "samp", "sampb", "dis")


def balance(ports, found, cell=CELL, nodes=NODES, against=AGAINST):
    """Totals of the two nodes and their couplings to each net of against, in fF, and their differences."""
    first_node, second_node = nodes
    for net in against:
        if net not in ports:
            raise NetlistError(f"{net} is not a port of {cell}")
    totals = {net: 0.0 for net in nodes}
    coupling = {(net, other): 0.0 for net in nodes for other in against}
    for first, second, farads in found:
        for net, other in ((first, second), (second, first)):
            if net in nodes and other != net:
                totals[net] += farads * 1e15
                if other in against:
                    coupling[net, other] += farads * 1e15
    for net in nodes:
        if totals[net] <= 0:
            raise NetlistError(f"no wiring capacitance on {net}: the net is missing or was renamed")
    figures = {f"{first_node}_total_ff": totals[first_node], f"{second_node}_total_ff": totals[second_node],
               "balance_total_ff": totals[first_node] - totals[second_node]}
    for other in against:
        figures[f"{first_node}_{other}_ff"] = coupling[first_node, other]
        figures[f"{second_node}_{other}_ff"] = coupling[second_node, other]
        figures[f"balance_{other}_ff"] = coupling[first_node, other] - coupling[second_node, other]
    return figures


def names(text):
    found = [name.strip().lower() for name in text.split(",") if name.strip()]
    if not found:
        raise argparse.ArgumentTypeError("give at least one net")
    return tuple(found)


def pair(text):
    found = names(text)
    if len(found) != 2 or found[0] == found[1]:
        raise argparse.ArgumentTypeError("give two different nets")
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="Capacitance balance of two nets in an extracted netlist.")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--nodes", type=pair, default=NODES)
    parser.add_argument("--against", type=names, default=AGAINST)
    args = parser.parse_args(argv[1:])
    if not args.netlist:
        raise NetlistError("give the extracted netlist, or run as a command bench")
    ports, found = capacitors(Path(args.netlist).read_text(), args.cell.lower())
    figures = balance(ports, found, args.cell, args.nodes, args.against)
    print("\n".join(f"{name} = {number:.5f}" for name, number in figures.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        sys.exit(f"balance: {error}")

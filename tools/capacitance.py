"""Capacitors of one subcircuit of an extracted netlist."""

import re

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


def capacitors(text, cell):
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

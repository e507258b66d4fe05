"""Initial conditions of fl_sa's latch nodes and hold latch, as if the read before had decided a bit."""

LATCH = ("la", "lb")
HOLD = ("hq", "hqb")


def levels(previous, supply="vdd"):
    """(high, low) node levels for previous, a 0/1 bit or the name of a 0/1 parameter; supply is a parameter
    name or a number."""
    if isinstance(previous, str):
        return f"{{{previous}*{supply}}}", f"{{(1-{previous})*{supply}}}"
    if previous not in (0, 1):
        raise ValueError(f"previous decision {previous!r} is not 0 or 1")
    full = f"{{{supply}}}" if isinstance(supply, str) else f"{supply:g}"
    return (full, "0") if previous else ("0", full)


def initial(instance, previous, supply="vdd", latch=True):
    """The .ic line for fl_sa instance; latch=False leaves la and lb to the operating point."""
    high, low = levels(previous, supply)
    nodes = (LATCH if latch else ()) + HOLD
    values = (high, low) * (len(nodes) // 2)
    return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in zip(nodes, values))

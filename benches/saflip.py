"""Flip point of fl_sa alone, driven at its own pins, bisected after a previous decision of 1 and of 0."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import decision  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from session import Session  # noqa: E402

BRACKET_MV = 3.0
WIDE_MV = 24.0
EDGE_NS = 0.1
SE_FALL_NS = 1.0
DIS_NS = (1.3, 5.3)
SAMPLE_NS = (5.8, 25.8)
SE_RISE_NS = 26.8
DECIDE_NS = 46.8
MAX_STEP_NS = 0.5


def pulse(name, node, start_ns, stop_ns, high_first=False):
    """A bench source with 100 ps edges, high from start to stop (or low then, if high_first)."""
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    points = [(0, low), (start_ns, low), (start_ns + EDGE_NS, high), (stop_ns, high), (stop_ns + EDGE_NS, low)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def deck(header, netlist):
    lines = ["* saflip", f".include {header}", f".include {netlist}", ".param d=0 prev=1", "vdd vdd 0 {vdd}", ""]

    lines.append("* the selected pair's midpoints through a cell-like source impedance, about 20 kOhm")
    lines += ["va va_s 0 {vdd/4 + d/2}", "vb vb_s 0 {vdd/4 - d/2}",
              "xra va_s ina 0 rhigh w=1u l=15u", "xrb vb_s inb 0 rhigh w=1u l=15u", ""]

    lines.append("* phases as fl_phase makes them: se falls, dis clears both nodes, the gates sample, se decides")
    lines += [pulse("vse", "se_s", SE_FALL_NS, SE_RISE_NS, high_first=True), "rse se_s se 300",
              pulse("vdis", "dis_s", *DIS_NS), "rdis dis_s dis 500",
              pulse("vsamp", "samp_s", *SAMPLE_NS), "rsamp samp_s samp 500",
              pulse("vsampb", "sampb_s", *SAMPLE_NS, high_first=True), "rsampb sampb_s sampb 500", ""]

    lines += ["xsa ina inb samp sampb se dis q qb vdd 0 fl_sa", "cq q 0 10f", "cqb qb 0 10f", ""]
    lines.append("* the decision before, held by the latch and the hold nands")
    lines.append(latch.initial("xsa", "prev"))
    return "\n".join(lines + [".end"]) + "\n"


def flip_point(decide, center=0.0):
    """Input difference in mV where decide() changes, looked for within BRACKET_MV of center, then WIDE_MV."""
    try:
        return search.bisect(decide, center - BRACKET_MV, center + BRACKET_MV, search.TOLERANCE_MV)
    except search.SearchError:
        return search.bisect(decide, -WIDE_MV, WIDE_MV, search.TOLERANCE_MV)


class Reader:
    def __init__(self, session):
        self.session = session
        self.count = 0

    def __call__(self, previous, mv):
        self.count += 1
        self.session.command("\n".join([f"alterparam d={mv:.6g}m", f"alterparam prev={previous}", "reset"]))
        return decision.read(self.session, self.count, DECIDE_NS, MAX_STEP_NS).high


def report(after1, after0, count):
    return [f"flip_after1_mv = {after1:.4f}", f"flip_after0_mv = {after0:.4f}",
            f"flip_mv = {search.worse(after1, after0):.4f}", f"decisions = {count}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with Session(text, folder, name="saflip") as session:
        session.command("save v(q) v(qb) v(vdd)")
        reader = Reader(session)
        after1 = flip_point(lambda mv: reader(1, mv))
        after0 = flip_point(lambda mv: reader(0, mv), after1)
    print("\n".join(report(after1, after0, reader.count)))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError) as error:
        sys.exit(f"saflip: {error}")

"""Input offset of fl_sa behind fl_colmux, bisected after a previous decision of 1 and of 0."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import gen_sa  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from session import Session  # noqa: E402

BRACKET_MV = 12.0
WIDE_MV = 48.0
NEAR_MV = 1.6
TOLERANCE_MV = 0.1
DECIDE_NS = gen_sa.START_NS + gen_sa.HIGH_NS + 20
MAX_STEP_NS = 1.0


def deck(header, netlist):
    lines = ["* saoffset", f".include {header}", f".include {netlist}", ".param d=0 prev=1"]
    lines += gen_sa.fixture(gen_sa.inputs_constant())
    lines += gen_sa.previous("prev")
    return "\n".join(lines + [".end"]) + "\n"


def decision(figures, q, qb, vdd):
    """True when q is high and qb low, from the figures printed under those names."""
    try:
        q_level, qb_level, supply = figures[q], figures[qb], figures[vdd]
    except KeyError as missing:
        raise ngspice.SimulationError(f"no figure {missing} in the output") from None
    if supply <= 0:
        raise ngspice.SimulationError(f"supply reads {supply:g} V")
    if abs(q_level - qb_level) < supply / 2:
        raise ngspice.SimulationError(f"undecided: q {q_level:g} V, qb {qb_level:g} V")
    return q_level > qb_level


def flip_point(decide, center, half_width):
    """Input difference in mV where decide() changes, looked for near center, then over +-WIDE_MV."""
    try:
        return search.bisect(decide, center - half_width, center + half_width, TOLERANCE_MV)
    except search.SearchError:
        return search.bisect(decide, -WIDE_MV, WIDE_MV, TOLERANCE_MV)


def worse(first, second):
    return first if abs(first) >= abs(second) else second


def offsets(decide):
    """(after 1, after 0, worse), where decide(previous, mv) reads one decision."""
    after1 = flip_point(lambda mv: decide(1, mv), 0.0, BRACKET_MV)

    # hysteresis is small, so the second search starts close to the first
    after0 = flip_point(lambda mv: decide(0, mv), after1, NEAR_MV)
    return after1, after0, worse(after1, after0)


class Reader:
    def __init__(self, session):
        self.session = session
        self.count = 0

    def __call__(self, previous, mv):
        self.count += 1
        n = self.count
        at = f"at={DECIDE_NS}n"
        out = self.session.command("\n".join([
            f"alterparam d={mv:.6g}m", f"alterparam prev={previous}", "reset",
            f"tran 0.1n {DECIDE_NS}n 0 {MAX_STEP_NS}n",
            f"meas tran q_{n} find v(q) {at}", f"meas tran qb_{n} find v(qb) {at}",
            f"meas tran vdd_{n} find v(vdd) {at}"]))
        return decision(self.session.figures(out), f"q_{n}", f"qb_{n}", f"vdd_{n}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with Session(text, folder, name="saoffset") as session:
        reader = Reader(session)
        found = offsets(reader)
    print("\n".join(report(*found, reader.count)))


def report(after1, after0, offset, count):
    return [f"offset_after1_mv = {after1:.4f}", f"offset_after0_mv = {after0:.4f}", f"offset_mv = {offset:.4f}",
            f"previous_shift_mv = {after1 - after0:.4f}", f"decisions = {count}"]


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError) as error:
        sys.exit(f"saoffset: {error}")

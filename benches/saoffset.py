"""Input offset of fl_sa behind fl_colmux, searched after a previous decision of 1 and of 0."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import decision  # noqa: E402
import gen_sa  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from session import Session  # noqa: E402

STEP_MV = 4.0
WIDEST_MV = 48.0
MAX_STEP_NS = 1.0


def deck(header, netlist):
    # without KLU the operating point needed source stepping in every sample at ss_cold, and failed in 3 of 300
    lines = ["* saoffset", f".include {header}", f".include {netlist}", decision.OPTIONS, ".option klu", ".param prev=1"]
    lines += gen_sa.fixture(["va va_s 0 {vdd/4}", "vb vb_s 0 {vdd/4}"], sample_first=True)
    lines.append(latch.initial("xsa", "prev", latch=False))
    return "\n".join(lines + [".end"]) + "\n"


def offsets(place):
    """(after 1, after 0, worse), where place(previous, mv) reads one decision as a search.Point."""
    after1 = search.find_flip(lambda mv: place(1, mv), 0.0, STEP_MV, widest=WIDEST_MV)

    # the previous decision moves the flip by a fraction of the tolerance, so the second search starts at
    # the first one's result
    after0 = search.find_flip(lambda mv: place(0, mv), after1, search.TOLERANCE_MV, widest=WIDEST_MV)
    return after1, after0, search.worse(after1, after0)


class Amplifier:
    """fl_sa in its fixture, one session: inputs set by alter, the previous decision by a parameter."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.retries = 0
        self.previous = 1
        out = session.command("op\nlet supply = v(vdd)\nprint supply")
        self.supply = decision.figure(session.figures(out), "supply")

    def place(self, previous, mv):
        lines = decision.holding(previous, self.previous)
        self.previous = previous
        lines += [f"alter @va[dc] = {self.supply / 4 + mv / 2000:.9g}",
                  f"alter @vb[dc] = {self.supply / 4 - mv / 2000:.9g}"]
        self.session.command("\n".join(lines))
        self.count += 1
        reading = decision.read(self.session, self.count, gen_sa.DECIDE_NS, MAX_STEP_NS, fallback=decision.FALLBACK)
        self.retries += reading.retried
        return search.Point(mv, reading.high, reading.soft_mv)


def report(after1, after0, offset, count, retries=0):
    return [f"offset_after1_mv = {after1:.4f}", f"offset_after0_mv = {after0:.4f}", f"offset_mv = {offset:.4f}",
            f"previous_shift_mv = {after1 - after0:.4f}", f"decisions = {count}", f"retried = {retries}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with Session(text, folder, name="saoffset") as session:
        amplifier = Amplifier(session)
        found = offsets(amplifier.place)
    print("\n".join(report(*found, amplifier.count, amplifier.retries)))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError) as error:
        sys.exit(f"saoffset: {error}")

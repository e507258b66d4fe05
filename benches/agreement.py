"""Flip point of one pair on the reduced path against the model's -(D + O), from the same pair and amplifier."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import decision  # noqa: E402
import gen_path  # noqa: E402
import gen_sa  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
import trim  # noqa: E402
from model import equations  # noqa: E402
from session import Session  # noqa: E402

OFFSET_STEP_MV = 4.0
WIDEST_MV = 48.0

# the offset is read through one leg like a mux leg from a source like a cell's, so that the amplifier sees
# the same kind of source as through the path
LEGS = ["* offset legs, off except while the offset is searched",
        "vleg leg_s 0 0", "rlega leg_s lega 1k", "rlegb leg_s legb 1k",
        "va va_s 0 {vdd/4}", "vb vb_s 0 {vdd/4}",
        "xsra va_s na 0 rhigh w=1u l=15u", "xsrb vb_s nb 0 rhigh w=1u l=15u",
        "xlega na lega ina 0 sg13_lv_nmos w=1u l=0.35u", "xlegb nb legb inb 0 sg13_lv_nmos w=1u l=0.35u"]


def deck(header, netlist):
    lines = ["* model agreement", f".include {header}", f".include {netlist}", "",
             "* KLU finds the operating point of the idle cells' floating dividers, where SPARSE can fail",
             ".option klu", decision.OPTIONS,
             ".param prev=1 vt={vdd} " + " ".join(f"b{bit}=0" for bit in range(6)),
             "vdd vdd 0 {vdd}", "vsa vdda 0 {vdd}", "vtop vtop 0 {vt}", ""]
    lines.append("* trim pins through their source resistance")
    for bit in range(6):
        lines += [f"vt{bit} t{bit}_s 0 {{b{bit}*vdd}}", f"rt{bit} t{bit}_s t{bit} 1k"]
    lines += ["ven en_s 0 {vdd}", "ren en_s en 1k", "vcol col_s 0 {vdd}", ""]
    lines += gen_path.selects(column_source="col_s") + [""] + gen_path.cells() + [""]
    lines += gen_path.mux_and_ladder(vtop="vtop") + [""] + LEGS + [""]
    lines += gen_sa.clock(sample_first=True)
    lines += gen_sa.amplifier()
    lines.append(latch.initial("xsa", "prev", latch=False))
    return "\n".join(lines + [".end"]) + "\n"


class Agreement(trim.ReducedPath):
    """The reduced path with the pair selected, or the amplifier alone through the legs, in one session."""

    def __init__(self, session):
        super().__init__(session)
        self.legs = []
        out = session.command("let common = (v(ina) + v(inb)) / 2\nprint common")
        self.common = decision.figure(session.figures(out), "common")

    def set(self, code, vtop, previous):
        super().set(code, vtop, previous)
        self.session.command("\n".join([f"alter @vcol[dc] = {self.supply:.6g}", "alter @vleg[dc] = 0",
                                        f"alter @va[dc] = {self.common:.9g}", f"alter @vb[dc] = {self.common:.9g}"]))

    def command(self, mv):
        """The bench difference that should reach mv at the inputs, along the line through the last two
        readings, because the legs pass a little less than all of it."""
        readings = list(dict(self.legs).items())
        if len(readings) < 2:
            return mv
        (command1, reached1), (command2, reached2) = readings[-2:]
        gain = (reached2 - reached1) / (command2 - command1)
        if not 0.2 <= gain <= 2:
            return mv
        return command2 + (mv - reached2) / gain

    def offset_place(self, mv):
        """One decision with every column off and the legs driving mv, as a point at the input it reached."""
        command = self.command(mv)
        lines = decision.holding(1, self.previous)
        self.previous = 1
        lines += [f"alter @vt{bit}[dc] = 0" for bit in range(6)]
        lines += [f"alter @vtop[dc] = {self.supply:.6g}", "alter @vcol[dc] = 0",
                  f"alter @vleg[dc] = {self.supply:.6g}",
                  f"alter @va[dc] = {self.common + command / 2000:.9g}",
                  f"alter @vb[dc] = {self.common - command / 2000:.9g}"]
        self.session.command("\n".join(lines))
        self.count += 1
        reading = decision.read(self.session, self.count, gen_sa.DECIDE_NS, trim.MAX_STEP_NS, fallback=decision.FALLBACK)
        self.retries += reading.retried
        self.legs.append((command, reading.input_mv))
        return search.Point(reading.input_mv, reading.high, reading.soft_mv)


    def survey(self, mv):
        """Two operating points at the code that reaches mv, one at the full string top, so that the first
        reading there lands on its aim."""
        code, vtop = self.setting(mv)
        for top in dict.fromkeys((self.supply, vtop)):
            self.points.setdefault(code, []).append((top, self.difference(code, top)))


def flip(place, start, step):
    """find_flip to the tolerance, then the latch split's zero inside the last bracket, because both searches
    would otherwise report the middles of brackets that often coincide."""
    points = []

    def recorded(mv):
        points.append(place(mv))
        return points[-1]

    search.find_flip(recorded, start, step, widest=WIDEST_MV)
    return search.within(points)


def compare(path):
    """D, O, the model's flip point and the transistors', all in mV at the bitlines."""
    difference = path.own
    offset = -flip(path.offset_place, 0.0, OFFSET_STEP_MV)
    model = equations.flip_point(difference, offset)

    # the transistors flip where the input difference, the pair's own plus the ladder's skew, meets -O, so
    # the search starts there
    path.survey(-offset)
    reached = flip(lambda mv: path.place(1, mv), -offset, 0.9 * search.TOLERANCE_MV)
    return difference, offset, model, reached - difference


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with Session(text, folder, name="agreement") as session:
        path = Agreement(session)
        difference, offset, model, transistors = compare(path)
    print(f"difference_mv = {difference:.4f}")
    print(f"offset_mv = {offset:.4f}")
    print(f"flip_model_mv = {model:.4f}")
    print(f"flip_transistors_mv = {transistors:.4f}")
    print(f"flip_error_mv = {model - transistors:.4f}")
    (command1, reached1), (command2, reached2) = path.legs[:2]
    print(f"legs_gain = {(reached2 - reached1) / (command2 - command1):.4f}")
    print(f"simulations = {path.count}")
    print(f"retried = {path.retries}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"agreement: {error}")

"""Offset left after trim on the reduced read path, for a previous decision of 1 and of 0."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import decision  # noqa: E402
import gen_path  # noqa: E402
import gen_sa  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from session import Session  # noqa: E402

CODES = 31
VTOP_MAX = 1.25
STEP_MV = 2.0
LIMIT_MV = 1.0
MAX_STEP_NS = 1.0

# every device of fl_cell at 9 times its width and length, so 81 times the area and the same resistance
STANDIN = """.subckt standin vdd colb row skewa skewb bla blb vss
xha topa colb vdd vdd sg13_lv_pmos w=54u l=1.17u ng=1
xrta1 topa n1a vss rhigh w=9.9u l=198u
xrta2 n1a n2a vss rhigh w=9.9u l=198u
xrta3 n2a mida vss rhigh w=9.9u l=198u
xrba mida bota vss rhigh w=9.9u l=198u
xfa bota row skewa vss sg13_lv_nmos w=27u l=1.17u ng=1
xaa mida row bla vss sg13_lv_nmos w=4.5u l=4.5u
xhb topb colb vdd vdd sg13_lv_pmos w=54u l=1.17u ng=1
xrtb1 topb n1b vss rhigh w=9.9u l=198u
xrtb2 n1b n2b vss rhigh w=9.9u l=198u
xrtb3 n2b midb vss rhigh w=9.9u l=198u
xrbb midb botb vss rhigh w=9.9u l=198u
xfb botb row skewb vss sg13_lv_nmos w=27u l=1.17u ng=1
xab midb row blb vss sg13_lv_nmos w=4.5u l=4.5u
.ends standin"""


def code_bits(code):
    """Trim pin levels (trim0 .. trim5) for a signed code, the sign on trim5."""
    if not -CODES <= code <= CODES or code != int(code):
        raise ValueError(f"code {code} is outside +-{CODES}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(5)] + [1 if code < 0 else 0]


def deck(header, netlist):
    lines = ["* trim", f".include {header}", f".include {netlist}", STANDIN, "",
             "* KLU finds the operating point of the idle cells' floating dividers, where SPARSE can fail",
             ".option klu", decision.OPTIONS,
             ".param prev=1 vt={vdd} " + " ".join(f"b{bit}=0" for bit in range(6)),
             "vdd vdd 0 {vdd}", "vsa vdda 0 {vdd}", "vtop vtop 0 {vt}", ""]

    lines.append("* trim pins through their source resistance")
    for bit in range(6):
        lines += [f"vt{bit} t{bit}_s 0 {{b{bit}*vdd}}", f"rt{bit} t{bit}_s t{bit} 1k"]
    lines += ["ven en_s 0 {vdd}", "ren en_s en 1k", ""]
    lines += gen_path.selects() + [""] + gen_path.cells(selected="standin") + [""]
    lines += gen_path.mux_and_ladder(vtop="vtop") + [""]

    # each read starts late in the sample phase, from the operating point with the gates on, and runs
    # through the clock's fall to the decision
    lines += gen_sa.clock(sample_first=True)
    lines += gen_sa.amplifier()
    lines.append(latch.initial("xsa", "prev", latch=False))
    return "\n".join(lines + [".end"]) + "\n"


class ReducedPath:
    """The reduced path in one session: decisions by transient, input differences by .op, placed on codes."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.retries = 0
        self.previous = 1
        self.differences = {}
        self.points = {}
        out = session.command("op\nlet supply = v(vdd)\nlet own = 1000 * (v(ina) - v(inb))\nprint supply own")
        figures = session.figures(out)
        self.supply = decision.figure(figures, "supply")
        self.own = decision.figure(figures, "own")
        self.differences[(0, round(self.supply, 9))] = self.own
        self.nominal = 1000 * self.supply / 1800
        self.per_code = self.nominal

    def set(self, code, vtop, previous):
        lines = decision.holding(previous, self.previous)
        self.previous = previous
        lines += [f"alter @vt{bit}[dc] = {level * self.supply:.6g}" for bit, level in enumerate(code_bits(code))]
        lines.append(f"alter @vtop[dc] = {vtop:.6g}")
        self.session.command("\n".join(lines))

    def difference(self, code, vtop):
        """v(ina) - v(inb) in mV by .op, or from the operating point that started a read at the same setting."""
        key = (code, round(vtop, 9))
        if key not in self.differences:
            self.set(code, vtop, self.previous)
            self.count += 1
            out = self.session.command(f"op\nlet diff_{self.count} = 1000 * (v(ina) - v(inb))\nprint diff_{self.count}")
            self.differences[key] = decision.figure(self.session.figures(out), f"diff_{self.count}")
        return self.differences[key]

    def read(self, previous, code, vtop):
        self.set(code, vtop, previous)
        self.count += 1
        reading = decision.read(self.session, self.count, gen_sa.DECIDE_NS, MAX_STEP_NS, fallback=decision.FALLBACK)
        self.retries += reading.retried
        self.differences[(code, round(vtop, 9))] = reading.input_mv
        self.points.setdefault(code, []).append((vtop, reading.input_mv))
        if code and abs(vtop - self.supply) < 1e-9:
            self.per_code = (reading.input_mv - self.own) / code
        return reading

    def setting(self, mv):
        """(code, string top) that puts the input difference near mv: the code at or just beyond it at the full
        top, with the top moved to land on it, or raised past the last code."""
        skew = mv - self.own
        if abs(skew) < 1e-9:
            return 0, self.supply
        sign = 1 if skew * self.per_code > 0 else -1
        magnitude = min(max(math.ceil(abs(skew / self.per_code)), 1), CODES)
        for _ in range(4):
            vtop = self.top(sign * magnitude, mv)
            if vtop > self.supply and magnitude < CODES:
                magnitude += 1
            elif vtop < 0 and magnitude > 1:
                magnitude -= 1
            else:
                break
        if not -self.supply <= vtop <= VTOP_MAX * self.supply:
            raise search.SearchError(f"{mv:.3f} mV needs a string top of {vtop:.3f} V at code {sign * magnitude}")
        return sign * magnitude, vtop

    def top(self, code, mv):
        """The string top that puts the input difference at mv on this code.

        The selected cell's current through the taps does not scale with the top, so the top is aimed along the
        line through the readings already taken at this code, or from one of them along the nominal slope. A
        line whose slope is off the nominal by more than a factor of two stands on readings too close together.
        """
        nominal = code * self.per_code / self.supply
        measured = list({round(top, 9): (top, value) for top, value in self.points.get(code, [])}.values())
        slope = nominal
        if len(measured) >= 2:
            (top1, mv1), (top2, mv2) = measured[-2:]
            fitted = (mv2 - mv1) / (top2 - top1)
            if 0.5 <= fitted / nominal <= 2:
                slope = fitted
        if measured:
            top, value = measured[-1]
            return top + (mv - value) / slope
        return self.supply * (mv - self.own) / (code * self.per_code)

    def place(self, previous, mv):
        code, vtop = self.setting(mv)
        reading = self.read(previous, code, vtop)
        return search.Point(reading.input_mv, reading.high, reading.soft_mv)


def trim(path):
    """Residuals in mV after trim, from previous decisions of 1 and 0, the chosen code and the stand-in's own
    difference."""
    own = path.own
    after1 = search.find_flip(lambda mv: path.place(1, mv), own, STEP_MV)

    # the previous decision moves the flip by a fraction of the tolerance, so the second search starts at
    # the first one's result
    after0 = search.find_flip(lambda mv: path.place(0, mv), after1, search.TOLERANCE_MV)
    flips = {1: after1 - own, 0: after0 - own}

    # the code nearest the mean flip point, from the codes on either side of it
    middle = 0.5 * (flips[1] + flips[0])
    skew = lambda code: path.difference(code, path.supply) - own
    code = max(-CODES, min(CODES, round(middle / path.nominal)))
    skews = {code: skew(code)}
    step = 1 if skews[code] < middle else -1
    while -CODES <= code + step <= CODES:
        code += step
        skews[code] = skew(code)
        if (skews[code] - middle) * step >= 0:
            break
    code = search.nearest(skews, middle)
    return residuals(skews[code], flips, own), code, own


def residuals(skew, flips, own):
    """Offset left at a code whose skew is given, for each previous decision, and the worse of the two.

    The flip points include the stand-in's own difference, which stands for the die's median pair and
    must stay in the residual, so it is taken out of the flip point and not left to cancel.
    """
    after1 = skew - flips[1] - own
    after0 = skew - flips[0] - own
    return after1, after0, search.worse(after1, after0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with Session(text, folder, name="trim") as session:
        path = ReducedPath(session)
        (after1, after0, residual), code, own = trim(path)
    print(f"residual_after1_mv = {after1:.4f}")
    print(f"residual_after0_mv = {after0:.4f}")
    print(f"residual_mv = {residual:.4f}")
    print(f"standin_mv = {own:.4f}")
    print(f"trim_code = {code}")
    print(f"within_1mv = {int(abs(residual) <= LIMIT_MV)}")
    print(f"simulations = {path.count}")
    print(f"retried = {path.retries}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"trim: {error}")

"""Offset left after trim on the reduced read path, for a previous decision of 1 and of 0."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import gen_sa  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from saoffset import decision, worse  # noqa: E402
from session import Session  # noqa: E402

ROWS = 16
COLUMNS = 8
ROW = 5
COLUMN = 3
CODES = 31
TOLERANCE_MV = 0.1
VTOP_MAX = 1.25
WIDEN = 4
LIMIT_MV = 1.0
FALL_NS = 1
DECIDE_NS = FALL_NS + 14
MAX_STEP_NS = 1.0

# every device of fl_cell at 9 times its width and length, so 81 times the area and the same resistance
STANDIN = """.subckt standin vdd colb row skew bl vss
xh top colb vdd vdd sg13_lv_pmos w=54u l=1.17u ng=2
xrt1 top n1 vss rhigh w=8.1u l=162u
xrt2 n1 n2 vss rhigh w=8.1u l=162u
xrt3 n2 mid vss rhigh w=8.1u l=162u
xrb mid bot vss rhigh w=8.1u l=162u
xf bot row skew vss sg13_lv_nmos w=27u l=1.17u ng=2
xa mid row bl vss sg13_lv_nmos w=4.5u l=4.5u
cmid mid vss 1f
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
             ".option klu",
             ".param prev=1 vt={vdd} " + " ".join(f"b{bit}=0" for bit in range(6)),
             "vdd vdd 0 {vdd}", "vsa vdda 0 {vdd}", "vtop vtop 0 {vt}", ""]

    lines.append("* trim pins, row, column and enable through the pins' source resistance")
    for bit in range(6):
        lines += [f"vt{bit} t{bit}_s 0 {{b{bit}*vdd}}", f"rt{bit} t{bit}_s t{bit} 1k"]
    lines += ["ven en_s 0 {vdd}", "ren en_s en 1k", "vsel sel_s 0 {vdd}"]
    for row in range(ROWS):
        lines.append(f"rrow{row} {'sel_s' if row == ROW else '0'} wl{row} 1k")
    for column in range(COLUMNS):
        lines.append(f"rcs{column} {'sel_s' if column == COLUMN else '0'} cs{column} 1k")
        lines.append(f"rcsb{column} {'0' if column == COLUMN else 'sel_s'} csb{column} 1k")
    lines.append("")

    lines.append("* stand-in for the die's median pair, with the selected column's other rows and the selected row")
    for side in "ab":
        rail = f"skew{side}"
        for row in range(ROWS):
            cell = "standin" if row == ROW else "fl_cell"
            lines.append(f"x{side}{row}_{COLUMN} vdd csb{COLUMN} wl{row} {rail} bl{side}{COLUMN} 0 {cell}")
        for column in range(COLUMNS):
            if column != COLUMN:
                lines.append(f"x{side}{ROW}_{column} vdd csb{column} wl{ROW} {rail} bl{side}{column} 0 fl_cell")
    lines.append("")

    bitlines = " ".join(f"bla{c}" for c in range(COLUMNS)) + " " + " ".join(f"blb{c}" for c in range(COLUMNS))
    selects = " ".join(f"cs{c}" for c in range(COLUMNS))
    lines += [f"xmux {bitlines} {selects} ina inb 0 fl_colmux",
              "xladder vdd vtop 0 en t0 t1 t2 t3 t4 t5 skewa skewb fl_ladder", ""]

    # each read starts late in the sample phase, from the operating point with the gates on, and runs
    # through the clock's fall to the decision
    width = gen_sa.PERIOD_NS - gen_sa.HIGH_NS - gen_sa.EDGE_PS / 1000
    lines += [f"vclk clk_s 0 pulse({{vdd}} 0 {FALL_NS}n {gen_sa.EDGE_PS}p {gen_sa.EDGE_PS}p {width:g}n "
              f"{gen_sa.PERIOD_NS}n)", "rclk clk_s clk 200",
              "xphase clk en dis samp sampb se vdda 0 fl_phase",
              "xsa ina inb samp sampb se dis q qb vdda 0 fl_sa",
              f"cq q 0 {gen_sa.LOAD_FF}f", f"cqb qb 0 {gen_sa.LOAD_FF}f"]
    lines.append(".ic v(xsa.hq)={prev*vdd} v(xsa.hqb)={(1-prev)*vdd}")
    return "\n".join(lines + [".end"]) + "\n"


class ReducedPath:
    """The reduced path in one session: a read by transient, and the input difference by .op."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.previous = 1
        self.supply_v = None
        self.reads = {}
        self.differences = {}

    def set(self, code, vtop, previous):
        lines = []
        if previous != self.previous:
            # alter is undone by reset, so the sources are set after it
            lines += [f"alterparam prev={previous}", "reset"]
            self.previous = previous
        lines += [f"alter @vt{bit}[dc] = {level * self.supply_v:.6g}" for bit, level in enumerate(code_bits(code))]
        lines.append(f"alter @vtop[dc] = {vtop:.6g}")
        self.session.command("\n".join(lines))

    def op(self, *expressions):
        self.count += 1
        names = [f"{name}_{self.count}" for name, _ in expressions]
        lines = ["op"] + [f"let {name} = {value}" for name, (_, value) in zip(names, expressions)]
        out = self.session.command("\n".join(lines + ["print " + " ".join(names)]))
        figures = self.session.figures(out)
        return [read(figures, name) for name in names]

    def supply(self):
        """The supply in V, read at the deck's own string top and code 0."""
        self.supply_v = self.op(("vdd", "v(vdd)"))[0]
        return self.supply_v

    def difference(self, code, vtop):
        """v(ina) - v(inb) in mV by .op, or from the operating point that started a read at the same setting."""
        key = (code, round(vtop, 9))
        if key not in self.differences:
            self.set(code, vtop, self.previous)
            self.differences[key] = self.op(("diff", "1000 * (v(ina) - v(inb))"))[0]
        return self.differences[key]

    def decide(self, previous, code, vtop):
        """True when q is high after a read at this code and string top."""
        key = (previous, code, round(vtop, 9))
        if key not in self.reads:
            self.count += 1
            n = self.count
            self.set(code, vtop, previous)
            at = f"at={DECIDE_NS}n"
            out = self.session.command("\n".join([
                f"tran 0.1n {DECIDE_NS}n 0 {MAX_STEP_NS}n",
                f"meas tran q_{n} find v(q) {at}", f"meas tran qb_{n} find v(qb) {at}",
                f"meas tran vdd_{n} find v(vdd) {at}",
                f"let diff_{n} = 1000 * (v(ina)[0] - v(inb)[0])", f"print diff_{n}"]))
            figures = self.session.figures(out)
            self.reads[key] = decision(figures, f"q_{n}", f"qb_{n}", f"vdd_{n}")
            self.differences[key[1:]] = read(figures, f"diff_{n}")
        return self.reads[key]


def read(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise ngspice.SimulationError(f"no figure {name} in the output") from None


def flip(decide, difference, code_before, code_after, supply):
    """Input difference in mV where the decision changes between two neighbouring codes.

    decide(code, vtop) and difference(code, vtop) read the path. The string top is bisected at the code of the
    two further from zero, from the top that gives the other code's difference up to vdd, and from vdd up to
    VTOP_MAX * vdd when both are the last code.
    """
    outer, inner = (code_after, code_before) if abs(code_after) > abs(code_before) else (code_before, code_after)
    if outer == inner:
        low, high = supply, VTOP_MAX * supply
    else:
        low, high = supply * abs(inner) / abs(outer), supply
    at_high = decide(outer, high)

    # the selected cell's current through the taps does not scale with the top, so the bottom of the range
    # may have to move down, below zero for a flip between code 0 and the first tap
    for _ in range(WIDEN):
        if decide(outer, low) != at_high:
            break
        if outer == inner:
            raise search.SearchError(f"no flip at code {outer} up to a string top of {high:g} V")
        low -= high - low
    else:
        raise search.SearchError(f"no flip at code {outer} between string tops of {low:g} and {high:g} V")

    low_mv, high_mv = difference(outer, low), difference(outer, high)
    while abs(high_mv - low_mv) > TOLERANCE_MV:
        middle = 0.5 * (low + high)
        if decide(outer, middle) == at_high:
            high, high_mv = middle, difference(outer, middle)
        else:
            low, low_mv = middle, difference(outer, middle)
    return 0.5 * (low_mv + high_mv)


def codes_around(decide, start=0):
    """(before, after) around the decision's change, stepping from start toward its side, past 31 at the end."""
    found = search.bracket_codes(decide, start, CODES)
    if found is not None:
        return found
    end = -CODES if decide(start) else CODES
    return end, end


def trim(path):
    """Residuals in mV after trim, from previous decisions of 1 and 0, and the chosen code."""
    supply = path.supply()
    own = path.difference(0, supply)
    flips = {}
    start = 0
    for previous in (1, 0):
        # the second search starts where the first changed, because the two differ by a fraction of a step
        before, after = codes_around(lambda code: path.decide(previous, code, supply), start)
        flips[previous] = flip(lambda code, vtop: path.decide(previous, code, vtop), path.difference,
                               before, after, supply) - own
        start = before

    # the code nearest the mean flip point, from the codes around the change
    middle = 0.5 * (flips[1] + flips[0])
    skews = {}
    for code in range(max(-CODES, after - 2), min(CODES, after + 2) + 1):
        skews[code] = path.difference(code, supply) - own
    code = search.nearest(skews, middle)
    return residuals(skews[code], flips, own), code, own


def residuals(skew, flips, own):
    """Offset left at a code whose skew is given, for each previous decision, and the worse of the two.

    The flip points include the stand-in's own difference, which stands for the die's median pair and
    must stay in the residual, so it is taken out of the flip point and not left to cancel.
    """
    after1 = skew - flips[1] - own
    after0 = skew - flips[0] - own
    return after1, after0, worse(after1, after0)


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


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"trim: {error}")

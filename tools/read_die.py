"""Read the identity bits of one sample die through fl_top at the typical corner, trimmed to its own median
flip code, and give its helper data.

python3 tools/read_die.py [--seed N] [--rows all|0,1] [--jobs 3] [--folder build/work/die]
"""

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import decision  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
import stability  # noqa: E402
from model import equations, helper, noise  # noqa: E402
from session import Session  # noqa: E402

ROWS = 16
COLUMNS = 8
BITS = ROWS * COLUMNS
PERIOD_NS = 100
EDGE_NS = 0.1
FALL_NS = 1
DECIDE_NS = FALL_NS + 14
READ_FALL_NS = 50
DECIDED_NS = 95
MAX_STEP_NS = 1.0
BLOCKS = ["fl_cell", "fl_array", "fl_colmux", "fl_rowdec", "fl_coldec", "fl_ladder", "fl_phase", "fl_sa", "fl_top"]
SA = "xtop.xsa"
INPUTS = ("xtop.ina", "xtop.inb")
SE = "xtop.se"

# trapezoidal steps at reltol=1e-4; a decision whose step collapses is read again with gear. The operating
# points skip the plain Newton attempt and take large gmin steps, because with the plain attempt the
# operating point of pair (8, 4) of seed 7 failed after the SE driver changed.
OPTIONS = ".options klu reltol=1e-4 method=trap noopiter gminfactor=100"

STEP_CODE = 8
OFFSET_STEP_MV = 4.0
WIDEST_MV = 48.0
CALIBRATION_MV = 10.0

# two sessions of one netlist and seed give the same operating point to the printed digits
DRAW_MV = 1e-4

TEMP_C = 27


def pin_levels(row, col, code):
    """0/1 level of every address and trim pin, the trim sign on trim5."""
    if not 0 <= row < ROWS or not 0 <= col < COLUMNS:
        raise ValueError(f"no pair at row {row}, column {col}")
    if not -equations.CODES <= code <= equations.CODES or code != int(code):
        raise ValueError(f"code {code} is outside +-{equations.CODES}")
    levels = {f"row{bit}": (row >> bit) & 1 for bit in range(4)}
    levels.update({f"col{bit}": (col >> bit) & 1 for bit in range(3)})
    levels.update({f"trim{bit}": (abs(int(code)) >> bit) & 1 for bit in range(5)})
    levels["trim5"] = int(code < 0)
    return levels


def pin_wave(levels):
    """PWL points (ns, level) of a pin that takes levels[i] from 1 ns after the i-th CLK rise."""
    points = [(0.0, levels[0])]
    for read in range(1, len(levels)):
        if levels[read] != levels[read - 1]:
            start = read * PERIOD_NS + 1
            points += [(start, levels[read - 1]), (start + EDGE_NS, levels[read])]
    return points


def header(seed):
    """Typical models with mismatch, drawn from seed.

    The seed goes in the deck, as signoff's headers put it, because ngspice.run and Session rewrite the
    .spiceinit of their folder and a seed set there never reaches ngspice.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed!r} is not a positive integer")
    return [*ngspice.corner_lines("tt", mismatch=True), f".option seed={seed}"]


def deck(seed, vdd):
    """The die's one netlist. Every run of a seed, operating points, offset search and reads, uses exactly
    this text, because a different netlist draws different mismatch."""
    low = PERIOD_NS / 2 - EDGE_NS
    lines = ["* die", *header(seed), f".include {ngspice.STDCELLS}"]
    lines += [f".include {ngspice.ROOT / 'circuits' / (block + '.sp')}" for block in BLOCKS]
    lines += ["", f".temp {TEMP_C}", OPTIONS, ".param prev=1", f"vdd vdd 0 {vdd:g}", "",
              "* clock from the sample phase, so that a decision starts from the operating point",
              f"vclk clk_s 0 pulse({vdd:g} 0 {FALL_NS}n {EDGE_NS}n {EDGE_NS}n {low:g}n {PERIOD_NS}n)",
              "rclk clk_s clk 200", f"ven en_s 0 {vdd:g}", "ren en_s en 1k", ""]
    lines.append("* address and trim pins through their source resistance")
    for pin in pin_levels(0, 0, 0):
        lines += [f"v{pin} {pin}_s 0 0", f"r{pin} {pin}_s {pin} 1k"]
    pins = " ".join(pin_levels(0, 0, 0))
    lines += ["", f"xtop vdd 0 clk en {pins} q qb fl_top", "cq q 0 10f", "cqb qb 0 10f", ""]
    lines += ["* offset legs sized like a mux leg, gates low except while the offset is searched",
              "vleg leg_s 0 0", "rlega leg_s lega 1k", "rlegb leg_s legb 1k",
              f"vlega lega_s 0 {vdd / 4:g}", f"vlegb legb_s 0 {vdd / 4:g}",
              f"xlega lega_s lega {INPUTS[0]} 0 sg13_lv_nmos w=1u l=0.35u",
              f"xlegb legb_s legb {INPUTS[1]} 0 sg13_lv_nmos w=1u l=0.35u", ""]
    lines.append(latch.initial(SA, "prev", supply=vdd, latch=False))
    return "\n".join(lines + [".end"]) + "\n"


class Die:
    """fl_top of one seed in one session: operating points and decisions on pins set by alter."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.retries = 0
        self.supply = self.operate(supply="v(vdd)")["supply"]

    def operate(self, **expressions):
        self.count += 1
        names = {name: f"{name}_{self.count}" for name in expressions}
        lines = ["op"] + [f"let {names[name]} = {text}" for name, text in expressions.items()]
        lines.append("print " + " ".join(names.values()))
        figures = self.session.figures(self.session.command("\n".join(lines)))
        return {name: decision.figure(figures, names[name]) for name in expressions}

    def address(self, row, col, code=0):
        lines = [f"alter @v{pin}[dc] = {level * self.supply:.6g}" for pin, level in pin_levels(row, col, code).items()]
        self.session.command("\n".join(lines))

    def difference(self, row, col, code=0):
        """v(ina) - v(inb) in mV by .op in the sample phase."""
        self.address(row, col, code)
        return self.operate(diff=f"1000 * (v({INPUTS[0]}) - v({INPUTS[1]}))")["diff"]

    def decide(self):
        self.count += 1
        reading = decision.read(self.session, self.count, DECIDE_NS, MAX_STEP_NS, instance=SA,
                                fallback=decision.FALLBACK, se=SE, inputs=INPUTS)
        self.retries += reading.retried
        return reading

    def offset(self):
        """O in mV, the negative of the input difference at which a decision after a 1 flips, with the legs
        driving the inputs from the cells' common mode and pair 0 selected."""
        self.address(0, 0)
        common = self.operate(common=f"(v({INPUTS[0]}) + v({INPUTS[1]})) / 2")["common"]
        self.session.command(f"alter @vleg[dc] = {self.supply:.6g}")
        try:
            self.drive(common, 0.0)
            origin = self.difference(0, 0)
            self.drive(common, CALIBRATION_MV)
            gain = (self.difference(0, 0) - origin) / CALIBRATION_MV
            if not 0.2 < gain < 1.5:
                raise ngspice.SimulationError(f"the offset legs pass {gain:.3f} of their difference")

            # the selected pair adds its own difference, so each reading is aimed through the legs' gain and
            # placed at the input difference that it reached
            def place(mv):
                self.drive(common, (mv - origin) / gain)
                reading = self.decide()
                return search.Point(reading.input_mv, reading.high, reading.soft_mv)

            flip = search.find_flip(place, 0.0, OFFSET_STEP_MV, widest=WIDEST_MV)
        finally:
            self.session.command("\n".join(["alter @vleg[dc] = 0", *self.legs(self.supply / 4, 0.0)]))
        return -flip, common, gain

    def legs(self, common, mv):
        return [f"alter @vlega[dc] = {common + mv / 2000:.9g}", f"alter @vlegb[dc] = {common - mv / 2000:.9g}"]

    def drive(self, common, mv):
        self.session.command("\n".join(self.legs(common, mv)))

    def step(self, row=0, col=0):
        """s in mV per code, from the skews at +8 and -8 on one pair."""
        low, high = (self.difference(row, col, code) for code in (-STEP_CODE, STEP_CODE))
        return (high - low) / (2 * STEP_CODE)

    def read_row(self, row, code):
        """The row's eight bits, one read per column, from one transient with the clock in its read timing."""
        self.count += 1
        label = f"r{self.count}"
        self.address(row, 0, code)
        lines = [f"alter @vclk[pulse] = [ {self.supply:g} 0 {READ_FALL_NS}n {EDGE_NS}n {EDGE_NS}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS}n ]"]
        for bit in range(3):
            points = pin_wave([(col >> bit) & 1 for col in range(COLUMNS)])
            wave = " ".join(f"{at:g}n {level * self.supply:g}" for at, level in points)
            lines.append(f"alter @vcol{bit}[pwl] = [ {wave} ]")
        lines.append(f"tran 0.1n {COLUMNS * PERIOD_NS}n 0 {MAX_STEP_NS}n")
        for col in range(COLUMNS):
            at = f"at={col * PERIOD_NS + DECIDED_NS}n"
            lines += [f"meas tran q_{label}_{col} find v(q) {at}", f"meas tran qb_{label}_{col} find v(qb) {at}"]
        figures = ngspice.figures(self.session.command("\n".join(lines)))
        return bits(figures, label, self.supply)


def bits(figures, label, vdd):
    """0/1 per column from the printed q and qb levels; a read whose outputs agree is an error."""
    result = []
    for col in range(COLUMNS):
        try:
            q, qb = figures[f"q_{label}_{col}"][-1], figures[f"qb_{label}_{col}"][-1]
        except KeyError:
            raise ngspice.SimulationError(f"read {label} column {col} printed no output") from None
        if (q > vdd / 2) == (qb > vdd / 2):
            raise ngspice.SimulationError(f"read {label} column {col}: q {q:.3f} V and qb {qb:.3f} V agree")
        result.append(int(q > vdd / 2))
    return result


def identity_hex(values):
    """The 128 bits as 32 hex digits, bit i (row * 8 + col) of weight 2**i, so row 15 leads and row 0 ends."""
    if len(values) != BITS or any(value not in (0, 1) for value in values):
        raise ValueError(f"an identity is {BITS} bits of 0 or 1, not {values!r}")
    return f"{sum(value << index for index, value in enumerate(values)):032x}"


def ones_share(values):
    if not values:
        raise ValueError("no bits")
    return sum(values) / len(values)


def parse_rows(text):
    if text == "all":
        return list(range(ROWS))
    try:
        rows = sorted({int(row) for row in text.split(",")})
    except ValueError:
        raise ValueError(f"rows {text!r} are not 'all' or numbers such as 0,1") from None
    if not rows or rows[0] < 0 or rows[-1] >= ROWS:
        raise ValueError(f"rows {text!r} lie outside 0 to {ROWS - 1}")
    return rows


def measure(text, folder, timeout):
    """D of every pair, s and O from one session of the die's netlist."""
    with Session(text, folder, name="die", timeout=timeout) as session:
        die = Die(session)
        differences = [die.difference(row, col) for row in range(ROWS) for col in range(COLUMNS)]
        step = die.step()
        offset, common, gain = die.offset()
        return {"differences": differences, "step": step, "offset": offset, "common": common, "gain": gain,
                "supply": die.supply, "runs": die.count, "retried": die.retries}


def sampled_noise(seed, vdd, folder):
    """sigma_n in mV, the model's: .noise of the sampling network with the die's seed, as the stability bench
    runs it, and the latch's estimate."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    head, netlist = folder / "header.spice", folder / "cells.spice"
    head.write_text("\n".join([*header(seed), f".temp {TEMP_C}", f".param vdd={vdd:g}", ""]))
    netlist.write_text("\n".join([f".include {ngspice.STDCELLS}"] +
                                 [f".include {ngspice.ROOT / 'circuits' / (block + '.sp')}" for block in BLOCKS]) + "\n")
    figures = ngspice.figures(ngspice.run(stability.noise_deck(head, netlist), folder, "noise"))
    network = decision.figure({name: values[-1] for name, values in figures.items()}, "network_mv")
    return noise.total(network, noise.latch(TEMP_C, stability.NODE_FF))


def helper_data(measured, noise_mv, margin, votes, seed):
    """The die's enrollment on the model: a balance with the read noise, then the mask at T +- M, drawn
    from the die's seed."""
    flips = [equations.flip_point(difference, measured["offset"]) for difference in measured["differences"]]
    return helper.enroll(flips, measured["step"], noise_mv, margin, votes, helper.draw(seed, "enroll"))


def trim(measured, code):
    """The bits that the model reads at code, sign(D + O + T s)."""
    return equations.values(measured["differences"], measured["offset"], code * measured["step"])


def kept_identity(values, enrollment):
    """The read bits with every dark bit cleared, and the mask, both as identities."""
    if len(values) != len(enrollment.dark):
        raise ValueError(f"{len(values)} bits read against a mask of {len(enrollment.dark)}")
    dark = [int(flag) for flag in enrollment.dark]
    return [value * (1 - flag) for value, flag in zip(values, dark)], dark


def read_rows(text, folder, rows, code, references, timeout):
    """{row: bits} at the trim code, after checking that this session drew the same die: pair (row, 0) must
    give the difference that the measuring session found."""
    found = {}
    with Session(text, folder, name="die", timeout=timeout) as session:
        die = Die(session)
        for row in rows:
            again = die.difference(row, 0)
            if abs(again - references[row]) > DRAW_MV:
                raise ngspice.SimulationError(f"row {row} reads {again:.4f} mV at column 0 where the measuring "
                                              f"session read {references[row]:.4f} mV, a different draw")
            found[row] = die.read_row(row, code)
    return found


def report(seed, rows, values, model, measured, code, noise_mv):
    step, offset, differences = measured["step"], measured["offset"], measured["differences"]
    supply = measured["supply"]
    lines = [f"die seed {seed}, tt, {supply:g} V, 27 C",
             f"offset O {offset:+.3f} mV, step s {step:.4f} mV per code (vdd/1800 is {1000 * supply / 1800:.4f}), "
             f"trim code T {code:+d} (the balance on the model, the median flip code rounded), T s {code * step:+.3f} mV",
             f"noise {noise_mv:.3f} mV rms, the model's estimate (.noise of the sampling network with the "
             f"latch's share)", ""]
    lines.append(" row  col  bit     D mV     F mV  F-Ts mV   read error  read  model")
    for row in rows:
        for col in range(COLUMNS):
            index = row * COLUMNS + col
            flip = equations.flip_point(differences[index], offset)
            error = equations.read_error(flip, code, step, noise_mv)
            mark = "" if values[index] == model[index] else "  differs"
            lines.append(f"{row:4d} {col:4d} {index:4d} {differences[index]:+8.3f} {flip:+8.3f} "
                         f"{flip - code * step:+8.3f} {error:12.3g} {values[index]:5d} {model[index]:6d}{mark}")
    read = [values[row * COLUMNS + col] for row in rows for col in range(COLUMNS)]
    disagreements = sum(values[row * COLUMNS + col] != model[row * COLUMNS + col]
                        for row in rows for col in range(COLUMNS))
    lines.append("")
    for row in rows:
        lines.append(f"row {row:2d}: " + " ".join(str(values[row * COLUMNS + col]) for col in range(COLUMNS)))
    if len(rows) == ROWS:
        lines.append(f"identity {identity_hex(values)} (bit row * 8 + col has weight 2**bit, row 15 first)")
    else:
        lines.append(f"identity not given, {len(rows)} of {ROWS} rows read")
    lines.append(f"ones {ones_share(read):.3f} of {len(read)} bits read, "
                 f"{disagreements} read against the model's sign(D + O + T s)")
    return lines


def helper_report(values, enrollment, measured, noise_mv, margin, votes):
    """The helper data, the kept identity and the worst majority error of a kept bit at T."""
    lines = [""]
    if None in values:
        return lines + ["helper data not given, not every row was read"]
    kept, dark = kept_identity(values, enrollment)
    flips = [equations.flip_point(difference, measured["offset"]) for difference in measured["differences"]]
    errors = helper.read_errors(flips, measured["step"], noise_mv, enrollment.trim, enrollment)
    against = sum(values[bit] != enrollment.values[bit] for bit in enrollment.kept())
    lines += [f"helper data at M {margin} and N {votes}: T {enrollment.trim:+d}"
              f"{', range' if enrollment.range else ''}, dark mask {identity_hex(dark)}",
              f"kept identity {identity_hex(kept)}, {len(enrollment.kept())} of {BITS} bits kept, dark bits 0",
              f"worst majority error of a kept bit at T {helper.worst_error(errors, votes):.2g}, "
              f"{against} kept bits read against their enrolled value"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--rows", default="all")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "3")))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--folder", default="build/work/die")
    parser.add_argument("--timeout", type=float, default=3600)
    parser.add_argument("--margin", type=int, default=helper.MARGIN)
    parser.add_argument("--votes", type=int, default=helper.VOTES)
    options = parser.parse_args()
    try:
        rows = parse_rows(options.rows)
    except ValueError as error:
        parser.error(str(error))
    if not 1 <= options.jobs <= ROWS:
        parser.error(f"jobs is 1 to {ROWS}")
    try:
        helper.check_margin(options.margin), helper.check_votes(options.votes)
    except ValueError as error:
        parser.error(str(error))
    started, cpu = time.monotonic(), ngspice.cpu_seconds()

    folder = Path(options.folder)
    text = deck(options.seed, options.vdd)
    measured = measure(text, folder / "measure", options.timeout)
    noise_mv = sampled_noise(options.seed, options.vdd, folder / "noise")
    enrollment = helper_data(measured, noise_mv, options.margin, options.votes, options.seed)
    code = enrollment.trim
    model = trim(measured, code)

    # rows go round the workers, each in its own folder and session of the same netlist
    jobs = min(options.jobs, len(rows))
    references = {row: measured["differences"][row * COLUMNS] for row in rows}
    values = [None] * BITS
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(read_rows, text, folder / f"read{worker}", rows[worker::jobs], code, references,
                               options.timeout) for worker in range(jobs)]
        for future in futures:
            for row, word in future.result().items():
                values[row * COLUMNS:(row + 1) * COLUMNS] = word

    print("\n".join(report(options.seed, rows, values, model, measured, code, noise_mv)))
    print("\n".join(helper_report(values, enrollment, measured, noise_mv, options.margin, options.votes)))
    print(f"read in {time.monotonic() - started:.0f} s of wall time and {ngspice.cpu_seconds() - cpu:.0f} s of CPU "
          f"time, {jobs} workers, {measured['runs']} runs in the measuring session, "
          f"{measured['retried']} decisions retried")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, ValueError, OSError) as error:
        sys.exit(f"read_die: {error}")

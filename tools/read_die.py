"""Read the identity bits of one sample die through fl_top at the typical corner.

python3 tools/read_die.py [--seed N] [--rows 0,1] [--trim CODE] [--folder build/die]
"""

import argparse
import sys
from pathlib import Path

import latch
import ngspice

PERIOD_NS = 100
EDGE_NS = 0.1
DECIDED_NS = 95
BLOCKS = ["fl_cell", "fl_array", "fl_colmux", "fl_rowdec", "fl_coldec", "fl_ladder", "fl_phase", "fl_sa", "fl_top"]


def pin_wave(levels, vdd):
    """PWL text for a pin that takes levels[i] (0 or 1) from 1 ns after the i-th CLK rise."""
    points = [(0.0, levels[0])]
    for read in range(1, len(levels)):
        if levels[read] != levels[read - 1]:
            start = read * PERIOD_NS + 1
            points += [(start, levels[read - 1]), (start + EDGE_NS, levels[read])]
    return "pwl(" + " ".join(f"{t:g}n {level * vdd:g}" for t, level in points) + ")"


def deck(reads, vdd):
    rows = [row for row, _, _ in reads]
    cols = [col for _, col, _ in reads]
    codes = [code for _, _, code in reads]
    pins = {f"row{bit}": [(row >> bit) & 1 for row in rows] for bit in range(4)}
    pins.update({f"col{bit}": [(col >> bit) & 1 for col in cols] for bit in range(3)})
    pins.update({f"trim{bit}": [(abs(code) >> bit) & 1 for code in codes] for bit in range(5)})
    pins["trim5"] = [int(code < 0) for code in codes]

    lines = ["* one die", *ngspice.corner_lines("tt", mismatch=True)]
    lines += [f".include {ngspice.STDCELLS}"]
    lines += [f".include {ngspice.ROOT / 'circuits' / (block + '.sp')}" for block in BLOCKS]
    lines += [".temp 27", f"vdd vdd 0 {vdd}",
              f"vclk clk_s 0 pulse(0 {vdd} 0 {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS}n)",
              "rclk clk_s clk 200", f"ven en_s 0 {vdd}", "ren en_s en 1k"]
    for pin, levels in pins.items():
        lines += [f"v{pin} {pin}_s 0 {pin_wave(levels, vdd)}", f"r{pin} {pin}_s {pin} 1k"]
    lines += ["xtop vdd 0 clk en row0 row1 row2 row3 col0 col1 col2 trim0 trim1 trim2 trim3 trim4 trim5 q qb fl_top",
              "cq q 0 10f", "cqb qb 0 10f",
              latch.initial("xtop.xsa", 0, vdd),
              ".options klu", ".control", "save v(q) v(qb)",
              f"tran 0.1n {len(reads) * PERIOD_NS}n 0 1n"]
    for read in range(len(reads)):
        at = read * PERIOD_NS + DECIDED_NS
        lines += [f"meas tran q{read} find v(q) at={at}n", f"meas tran qb{read} find v(qb) at={at}n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bits(figures, count, vdd):
    """0/1 per read from the printed q and qb levels; a read whose outputs agree is an error."""
    result = []
    for read in range(count):
        try:
            q, qb = figures[f"q{read}"][-1], figures[f"qb{read}"][-1]
        except KeyError:
            raise ngspice.SimulationError(f"read {read} printed no output") from None
        if (q > vdd / 2) == (qb > vdd / 2):
            raise ngspice.SimulationError(f"read {read}: q {q:.3f} V and qb {qb:.3f} V agree")
        result.append(int(q > vdd / 2))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--rows", default="0")
    parser.add_argument("--trim", type=int, default=0)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--folder", default="build/die")
    options = parser.parse_args()
    if not -31 <= options.trim <= 31:
        parser.error("trim is -31 to +31")
    rows = [int(row) for row in options.rows.split(",")]
    reads = [(row, col, options.trim) for row in rows for col in range(8)]

    folder = Path(options.folder)
    ngspice.write_spiceinit(folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"set rndseed={options.seed}\n")
    log = ngspice.run(deck(reads, options.vdd), folder, "die", timeout=3600)
    values = bits(ngspice.figures(log), len(reads), options.vdd)

    print(f"die seed {options.seed}, tt, {options.vdd} V, 27 C, trim {options.trim:+d}")
    for row in rows:
        word = [values[index] for index, (r, _, _) in enumerate(reads) if r == row]
        print(f"row {row:2d}: " + " ".join(str(bit) for bit in word))


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        sys.exit(f"read_die: {error}")

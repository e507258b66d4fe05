"""Judge the whole-path read: bits, addressing, output hold and settling.

Reads read.txt, written by benches/read.sp in $SIGNOFF_DIR (or the folder given), and prints
bit_errors, clk_to_q_change_ns and settle_error_mv.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROWS, COLUMNS, READS = 16, 8, 16
PERIOD = 100e-9
PROBE = 49e-9          # end of the sample phase, before CLK falls
DECIDED = 95e-9        # Q is read just before the next CLK rise
HELD = 5e-9            # and again after it, where the decision must still stand
ADDRESSED = 0.03       # addressed midpoint within this share of vdd of vdd/4
COLUMN_FLOOR = 0.9     # idle cells of the addressed column float up to vdd
ROW_CEILING = 0.1      # idle cells of the addressed row sit on their skew rail
FOLLOW = 2e-3          # ina and inb within this of the addressed midpoints, V


class ReadError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ReadError(f"{path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise ReadError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    if not np.all(np.isfinite(data)):
        raise ReadError(f"{path}: a value is not a number")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise ReadError(f"no vector {name}") from None


def at(waves, name, time):
    times = column(waves, "time")
    if not times[0] <= time <= times[-1]:
        raise ReadError(f"{time:g} s is outside the run")
    return float(np.interp(time, times, column(waves, name)))


def mid(side, row, col):
    return f"v(xtop.xarray.x{row}_{col}.mid{side})"


def first_crossing(waves, name, level, start, stop):
    """Time of the first crossing of level by name between start and stop, or None."""
    times, values = column(waves, "time"), column(waves, name)
    inside = (times >= start) & (times <= stop)
    t, v = times[inside], values[inside] - level
    change = np.nonzero(np.sign(v[1:]) != np.sign(v[:-1]))[0]
    if not len(change):
        return None
    k = change[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def decode(waves, time, vdd):
    bit = lambda name: at(waves, name, time) > vdd / 2
    row = sum(bit(f"v(row{b})") << b for b in range(4))
    col = sum(bit(f"v(col{b})") << b for b in range(3))
    magnitude = sum(bit(f"v(trim{b})") << b for b in range(5))
    negative = bit("v(trim5)")
    return row, col, magnitude, negative


def judge(waves):
    vdd = at(waves, "v(vdd)", column(waves, "time")[0])
    errors, reads, delays, settles = 0, [], [], []
    for read in range(READS):
        start = read * PERIOD
        row, col, magnitude, negative = decode(waves, start + PROBE, vdd)
        if magnitude == 0:
            raise ReadError(f"read {read} has trim code 0, which has no expected bit")
        expected = 0 if negative else 1
        faults = []

        a, b = at(waves, mid("a", row, col), start + PROBE), at(waves, mid("b", row, col), start + PROBE)
        if abs(a / vdd - 0.25) > ADDRESSED or abs(b / vdd - 0.25) > ADDRESSED:
            faults.append("addressed pair not near vdd/4")
        if abs(at(waves, "v(xtop.ina)", start + PROBE) - a) > FOLLOW or abs(at(waves, "v(xtop.inb)", start + PROBE) - b) > FOLLOW:
            faults.append("sense inputs do not follow the addressed pair")
        for other in range(ROWS):
            if other != row and min(at(waves, mid(s, other, col), start + PROBE) for s in "ab") < COLUMN_FLOOR * vdd:
                faults.append(f"row {other} of the column is selected")
        for other in range(COLUMNS):
            if other != col and max(at(waves, mid(s, row, other), start + PROBE) for s in "ab") > ROW_CEILING * vdd:
                faults.append(f"column {other} of the row is not on its rail")

        q = at(waves, "v(q)", start + DECIDED) > vdd / 2
        qb = at(waves, "v(qb)", start + DECIDED) > vdd / 2
        if q != bool(expected) or qb == q:
            faults.append("wrong output")
        if read + 1 < READS and (at(waves, "v(q)", start + PERIOD + HELD) > vdd / 2) != bool(expected):
            faults.append("output lost after the next clock")

        change = first_crossing(waves, "v(q)", vdd / 2, start, start + PERIOD)
        if read and change is not None:
            delays.append(change - start)
        opening = first_crossing(waves, "v(xtop.samp)", vdd / 2, start + PERIOD / 4, start + PERIOD)
        if opening is None:
            raise ReadError(f"the gates never open in read {read}")
        latch = at(waves, "v(xtop.xsa.la)", opening) - at(waves, "v(xtop.xsa.lb)", opening)
        pair = at(waves, mid("a", row, col), opening) - at(waves, mid("b", row, col), opening)
        settles.append(latch - pair)

        errors += bool(faults)
        reads.append((read, row, col, -magnitude if negative else magnitude, int(q), faults))
    if not delays:
        raise ReadError("the output never changed, so its hold time is unknown")
    return {"bit_errors": errors, "clk_to_q_change_ns": min(delays) * 1e9,
            "settle_error_mv": max(settles, key=abs) * 1e3, "reads": reads}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    result = judge(load(folder / "read.txt"))
    for read, row, col, code, q, faults in result["reads"]:
        print(f"read {read}: row {row} col {col} trim {code:+d} q {q} {'; '.join(faults) or 'ok'}")
    for name in ("bit_errors", "clk_to_q_change_ns", "settle_error_mv"):
        print(f"{name} = {result[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ReadError as error:
        sys.exit(f"read_post: {error}")

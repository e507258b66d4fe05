"""Flip points, codes, trim, noise margin and stability of the identity bits.

Voltages are in mV at the bitlines. Q reads high where D + O + skew > 0, with D the pair's difference
v(ina) - v(inb), O the amplifier's offset in the same sense and skew the ladder's shift of the A side.
"""

import math
import statistics

CODES = 31
UNSTABLE_ERROR = 1e-3


def check(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def check_step(step_mv):
    step_mv = check(step_mv, "step")
    if step_mv <= 0:
        raise ValueError(f"step is {step_mv} mV, not positive")
    return step_mv


def flip_point(difference_mv, offset_mv):
    """F = -(D + O), the skew at which the bit changes value."""
    return -(check(difference_mv, "difference") + check(offset_mv, "offset"))


def reads_high(difference_mv, offset_mv, skew_mv):
    return check(difference_mv, "difference") + check(offset_mv, "offset") + check(skew_mv, "skew") > 0


def step(supply_v, gain=1.0):
    """s = g vdd / 1800 in mV, the ladder's step at the bitline with g its measured share of nominal."""
    return check(gain, "gain") * 1000 * check(supply_v, "supply") / 1800


def flip_code(flip_mv, step_mv):
    """k = F / s, the flip point in codes."""
    return check(flip_mv, "flip point") / check_step(step_mv)


def trim_code(flips_mv, step_mv):
    """T = median of round(F / s) over the die, held within the ladder's range."""
    if not flips_mv:
        raise ValueError("no flip points")
    codes = [round(flip_code(flip, step_mv)) for flip in flips_mv]
    return max(-CODES, min(CODES, int(statistics.median_low(codes))))


def residual(trim, step_mv, offset_mv):
    """r = T s + O, the amplifier's offset left after trim."""
    return check(trim, "trim") * check_step(step_mv) + check(offset_mv, "offset")


def first_changed_code(flip_mv, step_mv, sign):
    """The first code of one polarity (sign +1 or -1) whose read differs from code 0, or None within range.

    A bit low at code 0 rises at the first positive code with k s > F. A bit high at code 0 falls at the
    first negative code with k s <= F.
    """
    if sign not in (1, -1):
        raise ValueError(f"sign is {sign!r}, not +1 or -1")
    flip_mv, step_mv = check(flip_mv, "flip point"), check_step(step_mv)
    high = 0 > flip_mv
    for magnitude in range(1, CODES + 1):
        code = sign * magnitude
        if (code * step_mv > flip_mv) != high:
            return code
    return None


def read_error(flip_mv, trim, step_mv, noise_mv):
    """P = Q(abs(F - T s) / sigma_n), the chance that sampled noise reads the bit wrong in use."""
    noise_mv = check(noise_mv, "noise")
    if noise_mv <= 0:
        raise ValueError(f"noise is {noise_mv} mV, not positive")
    margin = abs(check(flip_mv, "flip point") - check(trim, "trim") * check_step(step_mv))
    return 0.5 * math.erfc(margin / noise_mv / math.sqrt(2))


def unstable_share(flips_mv, trim, step_mv, noise_mv):
    """Share of bits whose read error passes 1e-3."""
    if not flips_mv:
        raise ValueError("no flip points")
    errors = [read_error(flip, trim, step_mv, noise_mv) for flip in flips_mv]
    return sum(error > UNSTABLE_ERROR for error in errors) / len(errors)


def in_range_share(flips_mv, step_mv):
    """Share of flip points within the ladder's 31 codes on either side."""
    if not flips_mv:
        raise ValueError("no flip points")
    return sum(abs(flip_code(flip, step_mv)) <= CODES for flip in flips_mv) / len(flips_mv)


def values(differences_mv, offset_mv, skew_mv):
    """sign(D + O + skew) of every bit, with skew = T s the ladder's shift at the trim code."""
    return [int(reads_high(difference, offset_mv, skew_mv)) for difference in differences_mv]


def kept_share(corners):
    """Share of bits whose value is the same at every corner, with T set once.

    corners maps a corner name to (differences_mv, offset_mv, skew_mv) of the same die, the skew being T s at
    that corner.
    """
    if not corners:
        raise ValueError("no corners")
    reads = [values(d, o, skew) for d, o, skew in corners.values()]
    count = {len(bits) for bits in reads}
    if len(count) != 1 or not reads[0]:
        raise ValueError(f"corners hold different or no bits: {sorted(count)}")
    return sum(len(set(column)) == 1 for column in zip(*reads)) / len(reads[0])

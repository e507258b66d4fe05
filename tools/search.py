"""Searches for the input at which a comparator's decision changes."""

import math
from typing import NamedTuple

TOLERANCE_MV = 0.1

# a soft figure past this has saturated and no longer follows the input
SATURATED_MV = 100.0


class SearchError(ValueError):
    pass


class Point(NamedTuple):
    """A reading at input x; soft holds figures taken one after another that rise through zero near the flip,
    the later ones closer to it."""
    x: float
    high: bool
    soft: tuple


def bisect(decide, low, high, tolerance):
    """The input where decide() changes, between low and high, to within tolerance.

    decide(x) returns a bool and must differ at the two ends. Returns the midpoint of the last bracket.
    """
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low or tolerance <= 0:
        raise SearchError(f"bad bracket {low}, {high} or tolerance {tolerance}")
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high:
        raise SearchError(f"the decision is {at_low} at both {low} and {high}")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def soft_zero(first, second):
    """Where the latest soft figure that has saturated in neither point crosses zero on the line through
    them, or None unless one rises with x."""
    low, high = sorted((first, second))
    if high.x <= low.x:
        return None
    for at_low, at_high in reversed(list(zip(low.soft, high.soft))):
        if max(abs(at_low), abs(at_high)) < SATURATED_MV:
            if at_high <= at_low:
                return None
            return low.x - at_low * (high.x - low.x) / (at_high - at_low)
    return None


def bracket(points, tolerance):
    """(highest low point, lowest high point); either may be None. Fails where they cross by more than
    tolerance, because the decision then does not rise with the input."""
    lows = [point for point in points if not point.high]
    highs = [point for point in points if point.high]
    low = max(lows, default=None)
    high = min(highs, default=None)
    if low is not None and high is not None and low.x > high.x + tolerance:
        raise SearchError(f"high at {high.x:.4g} but low at {low.x:.4g}")
    return low, high


def find_flip(place, start, step, tolerance=TOLERANCE_MV, widest=48.0, limit=30):
    """Input where a decision that is high above it changes, as the middle of two readings at most tolerance
    apart that decide differently.

    place(x) reads near input x and returns the Point that it reached. The first two readings lie step apart
    around start. Each soft figure rises with the input through zero near the flip, and steers the next
    reading. The decisions alone bound the result.
    """
    points = [place(start - step / 2), place(start + step / 2)]
    low, high = bracket(points, tolerance)

    # walk out until both decisions are seen: to just past the soft figure's zero where it lies ahead, by
    # at most half the first step and then twice the last because the zero of two far readings can lie
    # millivolts off, in short doubling paces where it lies behind, in doubling steps where it does not rise
    pace = max(tolerance, step / 8)
    reach = step / 2
    while low is None or high is None:
        ends = sorted(points)
        direction, nearest, inner = (-1, ends[0], ends[1]) if low is None else (1, ends[-1], ends[-2])
        guess = soft_zero(nearest, inner)
        if guess is None:
            move = step
            step *= 2
        else:
            aim = (guess - nearest.x) * direction + tolerance / 2
            if aim > 0:
                move = min(max(aim, tolerance), reach)
                reach *= 2
            else:
                move = pace
                pace *= 2
        x = nearest.x + direction * move
        if abs(x - start) > widest or len(points) >= limit:
            raise SearchError(f"no change of decision within {widest:g} of {start:g}")
        points.append(place(x))
        low, high = bracket(points, tolerance)

    # read at the soft figure's zero while it lies well inside, else step in from the end nearest it and
    # double the pace while the readings stay on that side. The first pace is short of the tolerance because
    # a reading can land a little past its aim.
    # A reading at the zero that leaves more than half the bracket, as where the zero lies just short of the
    # flip and the readings creep up on it, is followed by a step.
    pace = 0.9 * tolerance
    trusted = True
    while high.x - low.x > tolerance:
        if len(points) >= limit:
            raise SearchError(f"no closing bracket after {limit} readings")
        width = high.x - low.x
        guess = soft_zero(low, high)
        from_low = guess is None or guess - low.x <= high.x - guess
        if trusted and guess is not None and low.x + pace < guess < high.x - pace:
            x = guess
        elif high.x - low.x <= 2 * pace:
            x = 0.5 * (low.x + high.x)
        else:
            x = low.x + pace if from_low else high.x - pace
        point = place(x)
        points.append(point)
        if x != guess and point.high != from_low:
            pace *= 2
        low, high = bracket(points, tolerance)
        trusted = x != guess or high.x - low.x <= width / 2
    return 0.5 * (low.x + high.x)


def worse(first, second):
    """The one of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def nearest(points, value):
    """The key of points ({key: position}) nearest value; ties go to the smaller magnitude key."""
    if not points:
        raise SearchError("no points")
    return min(points, key=lambda key: (abs(points[key] - value), abs(key)))


def within(points, tolerance=TOLERANCE_MV):
    """The flip inside the closing bracket of points, where the soft figure of its two ends crosses zero, or
    the bracket's middle where it does not cross there."""
    low, high = bracket(points, tolerance)
    if low is None or high is None:
        raise SearchError("the points hold no bracket")
    zero = soft_zero(low, high)
    if zero is None or not low.x <= zero <= high.x:
        return 0.5 * (low.x + high.x)
    return zero

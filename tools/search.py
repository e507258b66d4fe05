"""Searches for the point where a comparator's decision changes."""

import math


class SearchError(ValueError):
    pass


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


def bracket_codes(decide, start, limit):
    """Step codes outward from start toward the side whose decision differs, up to +-limit.

    Returns (code_before, code_after) around the change, or None when nothing changes in range.
    The direction is set by the decision at start: True steps down, False steps up.
    """
    first = decide(start)
    step = -1 if first else 1
    code = start
    while -limit <= code + step <= limit:
        if decide(code + step) != first:
            return code, code + step
        code += step
    return None


def nearest(points, value):
    """The key of points ({key: position}) nearest value; ties go to the smaller magnitude key."""
    if not points:
        raise SearchError("no points")
    return min(points, key=lambda key: (abs(points[key] - value), abs(key)))

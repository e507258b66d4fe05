"""A die drawn from the model's distributions, for logic benches that need flip points but no circuit."""

import random

from model import equations

BITS = 128


def synthetic(seed, sigma_difference_mv=3.0, sigma_offset_mv=2.0, supply_v=0.9):
    """(differences, offset, step) in mV of one die, fixed by seed."""
    draw = random.Random(seed)
    differences = [draw.gauss(0.0, sigma_difference_mv) for _ in range(BITS)]
    offset = draw.gauss(0.0, sigma_offset_mv)
    return differences, offset, equations.step(supply_v)


def flips(differences_mv, offset_mv):
    return [equations.flip_point(difference, offset_mv) for difference in differences_mv]

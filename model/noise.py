"""Noise of a read at the latch inputs, in mV rms.

The sampling network's share comes from .noise in the sample phase. The latch's own share is an estimate:
the thermal noise of the cross-coupled pair, integrated while regeneration starts, refers to each latch node
as gamma k T / C, the sampled-capacitor noise of the node's capacitance scaled by the channel's excess noise
factor. Both nodes count, and gamma is taken as 1 (2/3 in long channels), so the estimate errs high.
"""

import math

BOLTZMANN = 1.380649e-23
GAMMA = 1.0


def latch(temp_c, node_ff, gamma=GAMMA):
    """sqrt(2 gamma k T / C), the latch's input-referred estimate."""
    kelvin = temp_c + 273.15
    if kelvin <= 0 or node_ff <= 0 or gamma <= 0:
        raise ValueError(f"temperature {temp_c} C, node {node_ff} fF or gamma {gamma} is not physical")
    return 1000 * math.sqrt(2 * gamma * BOLTZMANN * kelvin / (node_ff * 1e-15))


def sampled(temp_c, capacitance_ff):
    """sqrt(k T / C), what any resistor leaves on a capacitor."""
    kelvin = temp_c + 273.15
    if kelvin <= 0 or capacitance_ff <= 0:
        raise ValueError(f"temperature {temp_c} C or capacitance {capacitance_ff} fF is not physical")
    return 1000 * math.sqrt(BOLTZMANN * kelvin / (capacitance_ff * 1e-15))


def total(*parts_mv):
    """Root sum of squares of independent parts."""
    if not parts_mv or any(not math.isfinite(part) or part < 0 for part in parts_mv):
        raise ValueError(f"noise parts {parts_mv}")
    return math.sqrt(sum(part * part for part in parts_mv))

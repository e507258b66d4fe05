"""One decision of fl_sa, read by a transient that starts from the operating point with the gates on."""

from typing import NamedTuple

import ngspice

# trapezoidal steps at the tight tolerance moved flip points by under 0.02 mV from gear at the same
# tolerance in the fixture, and run faster on the reduced path. trtol 15 and fewer, larger gmin steps at the
# operating points (the first Newton attempt there never converges) cut the trim bench's time by a fifth,
# with the same trim figures on the same seeds.
OPTIONS = ".options reltol=1e-4 method=trap trtol=15 noopiter gminfactor=100"

# a decision whose time step collapses with trapezoidal steps, as in 3 of 300 trim samples at ss_cold just as
# the latch resolved, is read again with gear
FALLBACK = ("method=gear", "method=trap")

# the latch split is read at these times after se crosses half the supply. A later split crosses zero
# closer to the flip, because at 0.5 ns the nmos pair has not yet acted and the zero can lie 3 mV away, but
# at fast corners it saturates within a millivolt, so a search uses the latest one that has not.
SOFT_NS = (0.25, 0.5, 1.0, 2.0, 3.0)


class Reading(NamedTuple):
    high: bool
    soft_mv: tuple
    input_mv: float
    retried: bool = False


def decision(figures, q, qb, vdd):
    """True when q is high and qb low, from the figures printed under those names."""
    try:
        q_level, qb_level, supply = figures[q], figures[qb], figures[vdd]
    except KeyError as missing:
        raise ngspice.SimulationError(f"no figure {missing} in the output") from None
    if supply <= 0:
        raise ngspice.SimulationError(f"supply reads {supply:g} V")
    if abs(q_level - qb_level) < supply / 2:
        raise ngspice.SimulationError(f"undecided: q {q_level:g} V, qb {qb_level:g} V")
    return q_level > qb_level


def figure(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise ngspice.SimulationError(f"no figure {name} in the output") from None


def holding(previous, held):
    """Lines that make the latch hold previous where it held held. They must come before any alter of a
    source, because reset undoes alters."""
    return [] if previous == held else [f"alterparam prev={previous}", "reset"]


def with_fallback(session, fallback, attempt):
    """attempt(suffix) once and, where its time step collapsed, once more with the option fallback[0], restoring
    fallback[1] after it. The second reading is marked retried."""
    try:
        return attempt("")
    except ngspice.SimulationError as error:
        if fallback is None or "Timestep too small" not in str(error):
            raise
    session.command(f"option {fallback[0]}")
    try:
        reading = attempt("_again")
    finally:
        session.command(f"option {fallback[1]}")
    return None if reading is None else reading._replace(retried=True)


def read(session, label, stop_ns, max_step_ns, instance="xsa", fallback=None, se="se", inputs=("ina", "inb")):
    """Decide once; the reading also gives the latch split soon after se and the input difference.

    fallback, a pair of option settings, retries a transient whose time step collapsed with the first
    setting and then restores the second.
    """
    return with_fallback(session, fallback, lambda suffix: transient(session, f"{label}{suffix}", stop_ns,
                                                                     max_step_ns, instance, se, inputs))


def split_lines(label, instance="xsa", se="se", delays=SOFT_NS):
    """Measures of se's rise (se_LABEL) and of the latch split in mV at each delay after it (soft_LABEL_I)."""
    lines = [f"let half_{label} = v(vdd)[0] / 2",
             f"meas tran se_{label} when v({se})=$&half_{label} rise=1",
             f"let split_{label} = 1000 * (v({instance}.la) - v({instance}.lb))"]
    for index, delay in enumerate(delays):
        lines += [f"let soft_at_{label}_{index} = se_{label} + {delay:g}e-9",
                  f"meas tran soft_{label}_{index} find split_{label} at=$&soft_at_{label}_{index}"]
    return lines


def soft_figures(figures, label, delays=SOFT_NS):
    return tuple(figure(figures, f"soft_{label}_{index}") for index in range(len(delays)))


def transient(session, label, stop_ns, max_step_ns, instance="xsa", se="se", inputs=("ina", "inb")):
    at = f"at={stop_ns}n"
    lines = [f"tran 0.1n {stop_ns}n 0 {max_step_ns}n",
             f"meas tran q_{label} find v(q) {at}", f"meas tran qb_{label} find v(qb) {at}",
             f"meas tran vdd_{label} find v(vdd) {at}"]
    lines += split_lines(label, instance, se)
    lines += [f"let input_{label} = 1000 * (v({inputs[0]})[0] - v({inputs[1]})[0])", f"print input_{label}"]
    figures = session.figures(session.command("\n".join(lines)))
    high = decision(figures, f"q_{label}", f"qb_{label}", f"vdd_{label}")
    return Reading(high, soft_figures(figures, label), figure(figures, f"input_{label}"))

"""Latch noise of fl_sa from a transient S-curve, beside the model's estimate.

SCURVE_DECISIONS sets the number of noisy decisions (default 100) and SCURVE_LEVELS their inputs about the
noise-free flip point, in units of the estimate (default -1,1).
"""

import math
import os
import sys
from pathlib import Path
from statistics import NormalDist
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import decision  # noqa: E402
import gen_sa  # noqa: E402
import latch  # noqa: E402
import ngspice  # noqa: E402
import search  # noqa: E402
from model import noise  # noqa: E402
from session import Session  # noqa: E402

SCHEMATIC = ROOT / "circuits" / "fl_sa.sp"
NODE_FF = 41.0
DECISIONS = 100
LEVELS = (-1.0, 1.0)
HALVINGS = 3
SEED = 1
CONFIDENCE = 0.95

# regeneration grows the split by e every 135 ps at ff_hot (170 ps at tt, 600 ps at ss_cold). A Gaussian held
# for 25 ps then gives within 0.3 % of the variance that white noise leaves over such a time.
STEP_PS = 25.0
GRID = 10

# above the flicker corner and below the rise that the gate capacitance gives
NOISE_HZ = 1e9

# a decision is read when the split has parted by half the supply. Regeneration takes 1 ns at tt and several
# at ss_cold, so the windows after se are multiples of the time that a 1 mV input takes to part the split.
REFERENCE_MV = 1.0
WINDOWS = (2.0, 5.0)
FIRST_STOP_NS = 30.0
SOFT_NS = (0.25, 0.5, 1.0)
MAX_STEP_NS = 1.0
STEP_MV = 4.0
WIDEST_MV = 48.0

LATCH_DEVICES = ("xla", "xlb", "xma", "xmb")

# signoff supplies the extracted fl_sa, whose layout labels la and lb beside the ports. The tail is not
# labelled, so the nmos pair's noise returns to vss. With se high the tail device is in triode and the
# difference is common to both sides.
NODES = {"la": "xsa.la", "lb": "xsa.lb", "se": "se", "tail": "0", "vss": "0", "vdd": "vdda"}


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    model: str
    size: str

    @property
    def pmos(self):
        return self.model.endswith("pmos")


class Reading(NamedTuple):
    high: bool
    split_mv: float
    soft_mv: tuple
    se_ns: float
    retried: bool = False


class Separated(ValueError):
    pass


class Fit(NamedTuple):
    mu: float
    sigma: float
    low: float
    high: float


def devices(schematic):
    """The latch pair's devices, from the schematic's instance lines."""
    found = {}
    for line in schematic.splitlines():
        fields = line.split()
        if fields and fields[0] in LATCH_DEVICES:
            if len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
                raise ValueError(f"not a transistor line: {line!r}")
            found[fields[0]] = Device(fields[0], fields[1], fields[2], fields[3], fields[5], " ".join(fields[6:]))
    missing = [name for name in LATCH_DEVICES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the schematic")
    return [found[name] for name in LATCH_DEVICES]


def density_deck(header, parts):
    """Drain current noise density of a copy of each device, its drain at its gate, at GRID + 1 gate drives
    from 0 to vdd."""
    lines = ["* latch device noise", f".include {header}", "vdd vdd 0 {vdd}", "vin in 0 dc 0 ac 1", "rin in 0 1k", ""]
    names = []
    for device in parts:
        rail = "vdd" if device.pmos else "0"
        for step in range(GRID + 1):
            name = f"{device.name}_{step}"
            share = 1 - step / GRID if device.pmos else step / GRID
            lines += [f"vg{name} g{name} 0 {{vdd*{share:g}}}", f"va{name} g{name} d{name} 0",
                      f"h{name} o{name} 0 va{name} 1",
                      f"x{name} d{name} g{name} {rail} {rail} {device.model} {device.size}"]
            names.append(name)
    lines += ["", ".control", "op", "let supply = v(vdd)", "print supply"]
    for name in names:
        lines += [f"noise v(o{name}) vin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f"let density_{name} = onoise_spectrum", f"print density_{name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sigma_for(one_sided, step_ps=STEP_PS):
    """Sigma of a Gaussian trrandom source held for step_ps with the one-sided density one_sided."""
    if not math.isfinite(one_sided) or one_sided < 0 or not step_ps > 0:
        raise ValueError(f"density {one_sided} or step {step_ps} ps")
    return math.sqrt(one_sided / (2 * step_ps * 1e-12))


def tables(figures, parts):
    """{device: [(gate drive in V, source sigma in A)]} from the density deck's figures (A/sqrt(Hz))."""
    supply = decision.figure(figures, "supply")
    if not supply > 0:
        raise ngspice.SimulationError(f"supply reads {supply} V")
    out = {}
    for device in parts:
        rows = []
        for step in range(GRID + 1):
            density = decision.figure(figures, f"density_{device.name}_{step}")
            if not math.isfinite(density) or density < 0:
                raise ngspice.SimulationError(f"{device.name} at step {step} has a density of {density}")
            rows.append((supply * step / GRID, sigma_for(density ** 2)))
        if rows[-1][1] <= rows[0][1]:
            raise ngspice.SimulationError(f"{device.name}'s noise does not grow with its gate drive")
        out[device.name] = rows
    return out


def sources(parts, table, supply):
    # the input gates get no source, because their kT/C is the sampling network's share
    lines = ["* latch device noise, on while vnoise is 1",
             "* each drain current density S is read from .noise at the device's gate drive with its drain at",
             "* the gate, as at the start of regeneration. A Gaussian held for TS has a one-sided density of",
             "* 2 sigma^2 TS, so sigma = sqrt(S / (2 TS)).",
             "* a trrandom source keeps its last value into the next operating point, so time gates it too",
             "vnoise noise_on 0 dc 0"]
    for device in parts:
        drain, gate, source = (NODES[device.drain], NODES[device.gate], NODES[device.source])
        drive = f"v({source}) - v({gate})" if device.pmos else f"min(v({gate}), v(se))"
        points = ", ".join(f"{volts:.4g}, {sigma:.5g}" for volts, sigma in table[device.name])
        lines += [f"vu{device.name} u{device.name} 0 dc 0 trrandom(2 {STEP_PS:g}p {{noise_start}} 1 0)",
                  f"b{device.name} {drain} {source} i = v(u{device.name}) * v(noise_on) * u(time - {{noise_start}})"
                  f" * pwl(max(0, min({supply:.6g}, {drive})), {points})"]
    return lines


def deck(header, netlist, parts, table, supply):
    lines = ["* scurve", f".include {header}", f".include {netlist}", decision.OPTIONS, ".option klu",
             ".param prev=1", f".param noise_start={gen_sa.FALL_NS}n"]
    lines += gen_sa.fixture(["va va_s 0 {vdd/4}", "vb vb_s 0 {vdd/4}"], sample_first=True)
    lines.append(latch.initial("xsa", "prev", latch=False))
    lines += [""] + sources(parts, table, supply)
    return "\n".join(lines + [".end"]) + "\n"


def transient(session, label, stop_ns, seed):
    """One decision, the sign of the latch split at stop_ns, or None where it has not parted by half the
    supply."""
    lines = [f"setseed {seed}", f"tran 0.1n {stop_ns + 0.1:g}n 0 {MAX_STEP_NS:g}n"]
    lines += decision.split_lines(label, delays=SOFT_NS)
    lines += [f"meas tran end_{label} find split_{label} at={stop_ns:g}n",
              f"let supply_{label} = v(vdd)[0]", f"print supply_{label}"]
    figures = session.figures(session.command("\n".join(lines)))
    split = decision.figure(figures, f"end_{label}")
    supply = decision.figure(figures, f"supply_{label}")
    if not supply > 0:
        raise ngspice.SimulationError(f"supply reads {supply:g} V")
    if abs(split) < 500 * supply:
        return None
    soft = decision.soft_figures(figures, label, SOFT_NS)
    return Reading(split > 0, split, soft, 1e9 * decision.figure(figures, f"se_{label}"))


class Latch:
    """fl_sa in the saoffset fixture, one session, its inputs and noise set by alter."""

    def __init__(self, session):
        self.session = session
        self.count = 0
        self.retries = 0
        self.se_ns = None
        self.windows_ns = ()
        out = session.command("op\nlet supply = v(vdd)\nprint supply")
        self.supply = decision.figure(session.figures(out), "supply")

    def start(self):
        """Time the se edge and the regeneration without noise, and start the noise just before se leaves the
        low rail. Returns (se at a tenth, se at half, parted) in ns."""
        self.set_inputs(REFERENCE_MV, False)
        self.count += 1
        lines = [f"tran 0.1n {FIRST_STOP_NS:g}n 0 {MAX_STEP_NS:g}n", "let tenth = v(vdd)[0] / 10",
                 "let half = v(vdd)[0] / 2", "meas tran se_low when v(se)=$&tenth rise=1",
                 "meas tran se_half when v(se)=$&half rise=1",
                 "let parting = abs(1000 * (v(xsa.la) - v(xsa.lb)))", "let parted_mv = 500 * v(vdd)[0]",
                 "meas tran parted when parting=$&parted_mv rise=1"]
        figures = self.session.figures(self.session.command("\n".join(lines)))
        low, half, parted = (1e9 * decision.figure(figures, name) for name in ("se_low", "se_half", "parted"))
        if not 0 < low < half < parted:
            raise ngspice.SimulationError(f"se crosses a tenth at {low:g} ns and half at {half:g} ns, "
                                          f"the split parts at {parted:g} ns")
        self.se_ns = half
        self.windows_ns = tuple(factor * (parted - half) for factor in WINDOWS)
        self.session.command(f"alterparam noise_start={math.floor(low * 100) / 100:g}n\nreset")
        return low, half, parted

    def set_inputs(self, mv, noisy):
        self.session.command(f"alter @va[dc] = {self.supply / 4 + mv / 2000:.9g}\n"
                             f"alter @vb[dc] = {self.supply / 4 - mv / 2000:.9g}\n"
                             f"alter @vnoise[dc] = {1 if noisy else 0}")

    def read(self, mv, seed, noisy):
        if not self.windows_ns:
            raise ngspice.SimulationError("the se edge has not been timed")
        self.set_inputs(mv, noisy)
        self.count += 1
        for attempt, window in enumerate(self.windows_ns):
            label = f"{self.count}_{attempt}"
            reading = decision.with_fallback(
                self.session, decision.FALLBACK,
                lambda suffix: transient(self.session, label + suffix, self.se_ns + window, seed))
            if reading is not None:
                retried = attempt > 0 or reading.retried
                self.retries += retried
                return reading._replace(retried=retried)
        raise ngspice.SimulationError(f"undecided {self.windows_ns[-1]:g} ns after se at {mv:g} mV, seed {seed}")

    def place(self, mv):
        reading = self.read(mv, SEED, noisy=False)
        return search.Point(mv, reading.high, reading.soft_mv)


def count_highs(latch_bench, flip_mv, levels_mv, decisions, seed=SEED):
    """[(input mV, decisions, highs)], the decisions shared alike between the levels, each with its own seed."""
    if not levels_mv or decisions < len(levels_mv):
        raise ValueError(f"{decisions} decisions over {len(levels_mv)} levels")
    each = decisions // len(levels_mv)
    counts = []
    for index, level in enumerate(levels_mv):
        highs = 0
        for draw in range(each):
            highs += latch_bench.read(flip_mv + level, seed + index * each + draw, noisy=True).high
        counts.append((flip_mv + level, each, highs))
    return counts


def measure(latch_bench, flip_mv, levels_mv, decisions):
    """Counts and their fit. Where the counts part cleanly, the levels are halved and read again, with new
    seeds, at most HALVINGS times."""
    counts = []
    halving = 0
    while True:
        scaled = [level / 2 ** halving for level in levels_mv]
        counts += count_highs(latch_bench, flip_mv, scaled, decisions, SEED + sum(n for _, n, _ in counts))
        try:
            return counts, probit(counts)
        except Separated:
            if halving == HALVINGS:
                raise
            halving += 1


# probit fit

def _log_cdf(z):
    if z < -30:
        return -0.5 * z * z - math.log(-z) - 0.5 * math.log(2 * math.pi)
    return math.log(0.5 * math.erfc(-z / math.sqrt(2)))


def _ratio(z):
    """pdf(z) / cdf(z), computed without underflow."""
    if z < -30:
        return -z
    return math.exp(-0.5 * z * z - _log_cdf(z)) / math.sqrt(2 * math.pi)


def _likelihood(counts, a, b):
    return sum(k * _log_cdf(a + b * x) + (n - k) * _log_cdf(-(a + b * x)) for x, n, k in counts)


def _terms(counts, a, b):
    """Gradient in a and b and the Hessian of the log-likelihood."""
    ga = gb = haa = hab = hbb = 0.0
    for x, n, k in counts:
        eta = a + b * x
        up, down = _ratio(eta), _ratio(-eta)
        slope = k * up - (n - k) * down
        curve = -k * up * (eta + up) - (n - k) * down * (down - eta)
        ga += slope
        gb += slope * x
        haa += curve
        hab += curve * x
        hbb += curve * x * x
    return ga, gb, haa, hab, hbb


def _best_a(counts, b, a=0.0):
    """The a that maximises the likelihood at fixed b, by Newton steps on a concave function."""
    for _ in range(200):
        ga, _, haa, _, _ = _terms(counts, a, b)
        if haa >= 0:
            break
        step = -ga / haa
        base = _likelihood(counts, a, b)
        while _likelihood(counts, a + step, b) < base - 1e-12 and abs(step) > 1e-12:
            step /= 2
        a += step
        if abs(step) < 1e-10:
            break
    return a


def _best(counts):
    a, b = 0.0, 1.0
    for _ in range(200):
        ga, gb, haa, hab, hbb = _terms(counts, a, b)
        det = haa * hbb - hab * hab
        if det <= 0:
            raise ValueError("the probit fit lost its curvature")
        step_a = -(hbb * ga - hab * gb) / det
        step_b = -(haa * gb - hab * ga) / det
        base = _likelihood(counts, a, b)
        while _likelihood(counts, a + step_a, b + step_b) < base - 1e-12 and abs(step_a) + abs(step_b) > 1e-12:
            step_a, step_b = step_a / 2, step_b / 2
        a, b = a + step_a, b + step_b
        if abs(step_a) + abs(step_b) < 1e-10:
            return a, b
    raise ValueError("the probit fit did not converge")


def checked(counts):
    out = []
    for row in counts:
        if len(row) != 3:
            raise ValueError(f"count {row!r} is not (input, decisions, highs)")
        x, n, k = row
        if not (isinstance(n, int) and isinstance(k, int)) or not math.isfinite(x) or n <= 0 or not 0 <= k <= n:
            raise ValueError(f"count {row!r} is not (input, decisions, highs)")
        out.append((float(x), n, k))
    if len({x for x, _, _ in out}) < 2:
        raise ValueError("a fit needs decisions at two inputs at least")
    highs = [x for x, n, k in out if k > 0]
    lows = [x for x, n, k in out if k < n]
    if not highs or not lows:
        raise ValueError(f"every decision was {'high' if highs else 'low'}")
    if max(highs) <= min(lows):
        raise ValueError("the decisions fall as the input rises")
    if max(lows) <= min(highs):
        raise Separated("the counts part cleanly at one input, so they set no sigma")
    return out


def probit(counts, confidence=CONFIDENCE):
    """Maximum likelihood mu and sigma of a Gaussian from [(input, decisions, highs)], with the interval of
    sigma where twice the log-likelihood lies within the chi-square quantile of one degree of freedom."""
    counts = checked(counts)
    centre = sum(x * n for x, n, _ in counts) / sum(n for _, n, _ in counts)
    scale = max(abs(x - centre) for x, _, _ in counts)
    scaled = [((x - centre) / scale, n, k) for x, n, k in counts]
    a, b = _best(scaled)
    if b <= 0:
        raise ValueError("the decisions fall as the input rises")
    best = _likelihood(scaled, a, b)
    drop = NormalDist().inv_cdf(0.5 + confidence / 2) ** 2 / 2

    def short(slope):
        return best - _likelihood(scaled, _best_a(scaled, slope, a * slope / b), slope) - drop

    if short(1e-9 * b) < 0:
        raise ValueError(f"the decisions do not bound sigma from above at {confidence:.0%}")
    low_b = search.bisect(lambda slope: short(slope) > 0, 1e-9 * b, b, 1e-9 * b)
    top = 2 * b
    while short(top) < 0:
        top *= 2
        if top > 1e9 * b:
            raise ValueError("the decisions do not bound sigma from below")
    high_b = search.bisect(lambda slope: short(slope) > 0, b, top, 1e-9 * b)
    return Fit(centre - a / b * scale, scale / b, scale / high_b, scale / low_b)


def levels_from(text):
    try:
        levels = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise ValueError(f"levels {text!r} are not numbers") from None
    if len(levels) < 2 or not all(math.isfinite(level) for level in levels):
        raise ValueError(f"levels {text!r}")
    return levels


def report(fit, estimate_mv, flip_mv, counts, retries):
    lines = [f"latch_noise_mv = {fit.sigma:.4f}", f"latch_noise_low_mv = {fit.low:.4f}",
             f"latch_noise_high_mv = {fit.high:.4f}", f"estimate_mv = {estimate_mv:.4f}",
             f"ratio = {fit.sigma / estimate_mv:.4f}", f"ratio_high = {fit.high / estimate_mv:.4f}",
             f"flip_mv = {flip_mv:.4f}", f"centre_shift_mv = {fit.mu - flip_mv:.4f}",
             f"decisions = {sum(n for _, n, _ in counts)}", f"retried = {retries}"]
    for index, (x, n, k) in enumerate(counts):
        lines += [f"level{index}_mv = {x - flip_mv:.4f}", f"level{index}_high_share = {k / n:.4f}"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    decisions = int(os.environ.get("SCURVE_DECISIONS", DECISIONS))
    levels = levels_from(os.environ.get("SCURVE_LEVELS", ",".join(f"{level:g}" for level in LEVELS)))
    estimate = noise.latch(temp, NODE_FF)

    parts = devices(SCHEMATIC.read_text())
    densities = ngspice.figures(ngspice.run(density_deck(header, parts), folder, "density"))
    densities = {name: values[-1] for name, values in densities.items()}
    table = tables(densities, parts)
    with Session(deck(header, netlist, parts, table, densities["supply"]), folder, name="scurve") as session:
        bench = Latch(session)
        bench.start()
        flip = search.find_flip(bench.place, 0.0, STEP_MV, widest=WIDEST_MV)
        counts, fit = measure(bench, flip, [level * estimate for level in levels], decisions)
    print("\n".join(report(fit, estimate, flip, counts, bench.retries) + [f"cpu_s = {ngspice.cpu_seconds():.1f}"]))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, search.SearchError, KeyError, OSError, ValueError) as error:
        sys.exit(f"scurve: {error}")

"""Self-checking bench of fl_seq in Icarus, with flip points from the model, seeded read noise and hand-made
edge cases.

Every read's noise comes from a seeded stream that the testbench indexes by read number, so each pass is
replayed here read for read and its reads and results must match exactly. Passes on a die without inverted
codes are also held to the noise-free model: T and its range flag exactly (under noise within one code, unless
the case is marked settled), and every bit whose flip point lies more than BAND noise sigmas from each code it
was read at.
"""

import os
import random
import statistics
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import die, equations, helper  # noqa: E402

import icarus  # noqa: E402

CODES = equations.CODES
BITS = die.BITS
MINUS_ZERO = 0b100000
MODES = {"sweep": 0, "balance": 1, "mask": 2, "identify": 3}
SOURCES = [ROOT / "benches/seqbench_tb.sv", ROOT / "logic/fl_seq.sv"]
RUN_SECONDS = 120
SHOWN = 100
NOISE_READS = 65536
NOISE_MV = 0.5
BAND = 5.0
PERIOD_US = 0.1


@dataclass(frozen=True)
class Result:
    value: int
    unstable: int
    flip: int
    dark: int = 0
    range: int = 0


@dataclass(frozen=True)
class Pass:
    mode: str = "sweep"
    margin: int = 4
    votes: int = 9
    static: bool = False
    trim_in: int = 0
    reset_at: int = 0
    poke: int = 0


@dataclass
class Case:
    name: str
    step_mv: float
    flips_mv: list
    inverted: dict = field(default_factory=dict)
    passes: list = field(default_factory=lambda: [Pass()])
    noise_mv: float = 0.0
    seed: int = 0
    nearest: int = None
    settled: bool = False


def encode(code):
    """Sign and magnitude on 6 bits, minus zero for None."""
    if code is None:
        return MINUS_ZERO
    if not -CODES <= code <= CODES:
        raise ValueError(f"code {code} is out of range")
    return code if code >= 0 else 0b100000 | -code


def decode(trim):
    if not 0 <= trim < 64:
        raise ValueError(f"trim word {trim} is not 6 bits")
    return -(trim & 31) if trim & 32 else trim


def reads_high(flip_mv, step_mv, code, inverted=frozenset()):
    return (code * step_mv > flip_mv) != (code in inverted)


def changed_code(flip_mv, step_mv, sign, inverted=frozenset()):
    """First code of one polarity whose read differs from code 0, with the reads at the inverted codes flipped."""
    boundary = equations.first_changed_code(flip_mv, step_mv, sign)
    zero_inverted = 0 in inverted
    for magnitude in range(1, CODES + 1):
        code = sign * magnitude
        beyond = boundary is not None and magnitude >= abs(boundary)
        if beyond != ((code in inverted) != zero_inverted):
            return code
    return None


def expected(flip_mv, step_mv, inverted=frozenset()):
    value = int(reads_high(flip_mv, step_mv, 0, inverted))
    raised = changed_code(flip_mv, step_mv, 1, inverted)
    lowered = changed_code(flip_mv, step_mv, -1, inverted)
    if raised is not None and lowered is not None:
        flip = lowered if value else raised
    else:
        flip = raised if raised is not None else lowered
    return Result(value, int(raised is not None and lowered is not None), encode(flip))


def expected_reads(flip_mv, step_mv, inverted=frozenset()):
    """(code, q) of every read of one bit, in sweep order."""
    codes = [0]
    for sign in (1, -1):
        last = changed_code(flip_mv, step_mv, sign, inverted)
        codes += [sign * magnitude for magnitude in range(1, (abs(last) if last else CODES) + 1)]
    return [(code, int(reads_high(flip_mv, step_mv, code, inverted))) for code in codes]


def sweep_of(case):
    """Expected reads (bit, code, q) and results (bit, Result) of one whole sweep."""
    if case.noise_mv:
        raise ValueError(f"{case.name}: the sweep is only checked without noise")
    reads, results = [], []
    for bit, flip_mv in enumerate(case.flips_mv):
        inverted = frozenset(case.inverted.get(bit, ()))
        reads += [(bit, code, q) for code, q in expected_reads(flip_mv, case.step_mv, inverted)]
        results.append((bit, expected(flip_mv, case.step_mv, inverted)))
    return reads, results


def noise_of(case):
    """The read noise in mV that the testbench adds to read n, repeating after its length."""
    if not case.noise_mv:
        return [0.0]
    draw = random.Random(case.seed)
    return [draw.gauss(0.0, case.noise_mv) for _ in range(NOISE_READS)]


class PathModel:
    """fl_top's read as the testbench models it, logging every read."""

    def __init__(self, case, noise, start):
        self.case, self.noise, self.index, self.reads = case, noise, start, []

    def read(self, bit, code):
        skew = code * self.case.step_mv + self.noise[self.index % len(self.noise)]
        high = int((skew > self.case.flips_mv[bit]) != (code in self.case.inverted.get(bit, ())))
        self.index += 1
        self.reads.append((bit, code, high))
        return high

    def majority(self, bit, code, votes):
        return int(sum(self.read(bit, code) for _ in range(votes)) > votes // 2)

    def count(self, code, votes):
        return sum(self.majority(bit, code, votes) for bit in range(BITS))


def pass_of(case, setting, noise=None, start=0):
    """Expected reads and results of one whole pass whose first read is read number start."""
    if setting.mode == "sweep":
        return sweep_of(case)
    if setting.mode not in MODES:
        raise ValueError(f"mode {setting.mode!r} is unknown")
    path = PathModel(case, noise_of(case) if noise is None else noise, start)
    results = []
    if setting.mode == "identify" and setting.static:
        threshold, flag, word = decode(setting.trim_in), False, setting.trim_in
    else:
        threshold, flag, _ = helper.balance(path.count, setting.votes)
        word = encode(threshold)
        results.append((0, Result(0, 0, word, 0, int(flag))))
    if setting.mode == "mask":
        upper, lower, held = helper.mask_codes(threshold, setting.margin)
        for bit in range(BITS):
            upper_high = path.majority(bit, upper, setting.votes)
            lower_high = path.majority(bit, lower, setting.votes)
            value, dark = helper.mask_bit(upper_high, lower_high, held)
            results.append((bit, Result(value, 0, word, int(dark), int(flag or held))))
    elif setting.mode == "identify":
        for bit in range(BITS):
            results.append((bit, Result(path.majority(bit, threshold, setting.votes), 0, word, 0, int(flag))))
    return path.reads, results


def model_misses(case, setting, results):
    """Results of a whole pass that disagree with the noise-free model, leaving out the bits within the band."""
    if setting.mode == "sweep" or case.inverted:
        return []
    misses = []
    band = BAND * case.noise_mv
    results = list(results)
    if setting.mode == "identify" and setting.static:
        threshold = decode(setting.trim_in)
    else:
        code, flag, _ = helper.balance(helper.noiseless_count(case.flips_mv, case.step_mv), setting.votes)
        want = Result(0, 0, encode(code), 0, int(flag))
        if results and case.noise_mv and not case.settled:
            found = results[0][1]
            if found.range == want.range and abs(decode(found.flip) - code) <= 1:
                want = found
        if not results or results[0] != (0, want):
            misses.append(f"T strobe is {describe(results[0] if results else None)}, the model gives "
                          f"{describe((0, want))}")
        if not results:
            return misses
        threshold = decode(results.pop(0)[1].flip)
    if setting.mode == "balance":
        return misses

    if setting.mode == "mask":
        upper, lower, held = helper.mask_codes(threshold, setting.margin)
        codes = (upper, lower)
    else:
        codes = (threshold,)
    for bit, found in results:
        flip_mv = case.flips_mv[bit]
        if any(abs(flip_mv - code * case.step_mv) <= band for code in codes):
            continue
        highs = [int(reads_high(flip_mv, case.step_mv, code)) for code in codes]
        if setting.mode == "mask":
            value, dark = helper.mask_bit(highs[0], highs[1], held)
        else:
            value, dark = highs[0], False
        if (found.value, found.dark) != (value, int(dark)):
            misses.append(f"bit {bit} reads value {found.value} dark {found.dark}, the model gives "
                          f"value {value} dark {int(dark)}")
    return misses


def nearest_misses(cases):
    """Dies placed with their median between two codes whose T is not the code nearer the median."""
    misses = []
    for case in cases:
        if case.nearest is None:
            continue
        code, _, counts = helper.balance(helper.noiseless_count(case.flips_mv, case.step_mv), 1)
        if code != case.nearest:
            median = statistics.median(case.flips_mv) / case.step_mv
            misses.append(f"{case.name}: T is {code} with {counts.get(code)} ones, the median lies at {median:.2f} "
                          f"codes and the nearest code is {case.nearest}")
    return misses


def parse(lines):
    """Passes as (ending, reads, results, cycles), the end marker's presence, and the lines that are errors or
    unread."""
    passes, problems = [], []
    reads, results, cycles, ended = [], [], None, False
    for line in lines:
        words = line.split()
        try:
            if not words:
                continue
            if words[0] == "read" and len(words) == 4:
                read = (int(words[1]), int(words[2]), int(words[3], 2))
                if not (0 <= read[0] < BITS and -CODES <= read[1] <= CODES and read[2] in (0, 1)):
                    raise ValueError
                reads.append(read)
            elif words[0] == "result" and len(words) == 7 and all(len(word) == 1 for word in words[2:4] + words[5:]) \
                    and len(words[4]) == 6:
                bit = int(words[1])
                if not 0 <= bit < BITS:
                    raise ValueError
                results.append((bit, Result(*(int(word, 2) for word in words[2:]))))
            elif words[0] == "cycles" and len(words) == 2 and cycles is None:
                cycles = int(words[1])
                if cycles < 1:
                    raise ValueError
            elif words == ["done"] or words == ["reset"]:
                passes.append((words[0], reads, results, cycles))
                reads, results, cycles = [], [], None
            elif words == ["end"]:
                ended = True
            elif words[0] == "error":
                problems.append(line)
            else:
                raise ValueError
        except ValueError:
            problems.append(f"unread line: {line}")
    if reads or results or cycles is not None:
        passes.append(("cut", reads, results, cycles))
    return passes, ended, problems


def describe(result):
    if result is None:
        return "missing"
    bit, found = result
    return (f"bit {bit} value {found.value} unstable {found.unstable} flip {found.flip:06b} dark {found.dark} "
            f"range {found.range}")


def compare(name, got, want, partial=False):
    """Failures of one pass against the expected one, a prefix of it when the pass was cut by reset."""
    failures = []
    got_reads, got_results = got
    want_reads, want_results = want
    if partial:
        want_reads = want_reads[:len(got_reads)]
        want_results = want_results[:len(got_results)]
    for index in range(max(len(got_results), len(want_results))):
        have = got_results[index] if index < len(got_results) else None
        need = want_results[index] if index < len(want_results) else None
        if have != need:
            failures.append(f"{name}: result {index} is {describe(have)}, expected {describe(need)}")
    if got_reads != want_reads:
        bits = sorted({bit for bit, _, _ in got_reads + want_reads})
        wrong = [bit for bit in bits
                 if [read for read in got_reads if read[0] == bit] != [read for read in want_reads if read[0] == bit]]
        failures += [f"{name}: reads of bit {bit} differ from the pass" for bit in wrong]
        if not wrong:
            failures.append(f"{name}: reads are out of order")
    return failures


def check(case, lines):
    """Failures of one case's log, and (mode, reads, cycles) of each whole pass."""
    passes, ended, problems = parse(lines)
    failures = [f"{case.name}: {problem}" for problem in problems]
    if not ended:
        failures.append(f"{case.name}: no end line")
    noise = noise_of(case)
    start = 0
    timing = []
    for index in range(max(len(passes), len(case.passes))):
        if index >= len(case.passes):
            ending, got_reads, got_results, _ = passes[index]
            failures.append(f"{case.name} pass {index}: extra pass ending in {ending}")
            failures += [f"{case.name} pass {index}: extra result {bit}" for bit, _ in got_results]
            continue
        setting = case.passes[index]
        label = f"{case.name} pass {index} ({setting.mode})"
        if index >= len(passes):
            failures.append(f"{label}: missing")
            continue
        ending, got_reads, got_results, cycles = passes[index]
        cut = bool(setting.reset_at)
        if ending != ("reset" if cut else "done"):
            failures.append(f"{label}: ends in {ending}, expected {'reset' if cut else 'done'}")
        want = pass_of(case, setting, noise, start)
        failures += compare(label, (got_reads, got_results), want, partial=cut)
        if not cut:
            failures += [f"{label}: {miss}" for miss in model_misses(case, setting, got_results)]
            if cycles != len(got_reads) + 1:
                failures.append(f"{label}: {cycles} cycles for {len(got_reads)} reads")
            timing.append((setting, len(got_reads), cycles))
        start += len(got_reads)
    return failures, timing


def to_hex(number):
    return f"{struct.unpack('>Q', struct.pack('>d', number))[0]:016x}"


def write(case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flips.hex").write_text("".join(to_hex(flip) + "\n" for flip in case.flips_mv))
    masks = []
    for bit in range(BITS):
        mask = 0
        for code in case.inverted.get(bit, ()):
            mask |= 1 << (code + CODES)
        masks.append(f"{mask:016x}\n")
    (folder / "inverts.hex").write_text("".join(masks))
    noise = noise_of(case)
    (folder / "noise.hex").write_text("".join(to_hex(sample) + "\n" for sample in noise))
    (folder / "program.txt").write_text("".join(
        f"{MODES[setting.mode]} {setting.margin} {setting.votes} {int(setting.static)} {setting.trim_in} "
        f"{setting.reset_at} {setting.poke}\n" for setting in case.passes))
    return len(noise)


def model_case(name, die_seed, supply_v, **options):
    differences, offset, step_mv = die.synthetic(die_seed, supply_v=supply_v)
    return Case(name, step_mv, die.flips(differences, offset), **options)


def placed_case(name, die_seed, median_codes, **options):
    """A model die at 1.2 V moved so that its median flip point sits at median_codes."""
    case = model_case(name, die_seed, 1.2, **options)
    shift = median_codes * case.step_mv - statistics.median(case.flips_mv)
    case.flips_mv = [flip + shift for flip in case.flips_mv]
    return case


def edge_case():
    """A model die with hand-made bits: codes at the ends of the range, boundaries, no flip and noisy reads."""
    case = model_case("edges", 4, 1.2, passes=[Pass(poke=700), Pass()])
    step = case.step_mv

    # flip points in steps, and the codes whose reads come out inverted
    steps = {0: 0.5, 1: -0.5, 2: 0.0, 3: -1.0, 7: 30.5, 8: -30.5, 9: 30.0, 10: -31.0, 11: 31.0, 12: -31.5,
             15: 40.0, 16: -45.0, 17: 5.0, 18: -5.0, 19: 1000.0, 20: 3.5, 21: -7.5, 22: 40.0, 23: 5.5, 24: 3.5,
             25: -2.5, 26: 12.5, 27: 0.5, 31: 30.5, 32: 100.0, 33: -100.0, 63: -30.5, 64: 30.5, 120: 0.5,
             126: -40.0, 127: 3.5}
    for bit, count in steps.items():
        case.flips_mv[bit] = count * step
    case.inverted = {20: {-6}, 21: {2}, 22: {-31}, 23: {0}, 24: {10}, 25: {-1}, 26: {12}, 27: {1}, 31: {-31},
                     32: {5, -7}, 33: {5, -7}, 127: {-6}}
    return case


def tie_case(name, low_code):
    """A die whose last bracket is (low_code, low_code + 1) with 60 and 68 ones, a tie."""
    step_mv = equations.step(1.2)
    below = [low_code - 1 - (bit % 20) * 0.5 for bit in range(60)]
    between = [low_code + 0.5] * 8
    above = [low_code + 1.5 + (bit % 20) * 0.5 for bit in range(60)]
    flips = [code * step_mv for code in below + between + above]
    random.Random(low_code).shuffle(flips)
    return Case(name, step_mv, flips, passes=[Pass("balance"), Pass("mask", margin=1, votes=1)])


def reset_case():
    """A reset inside each pass: the balance's single and voted reads, the mask and the identify reads."""
    case = placed_case("resets", 8, 2.1, noise_mv=NOISE_MV, seed=108)
    balance = len(pass_of(case, Pass("balance"), noise_of(case))[0])
    case.passes = [Pass("balance", reset_at=400), Pass("balance", reset_at=balance - 100), Pass("balance"),
                   Pass("mask", reset_at=balance + 1000), Pass("mask"),
                   Pass("identify", reset_at=balance + 500), Pass("identify"),
                   Pass("identify", static=True, trim_in=encode(-2), reset_at=300)]
    return case


def cases():
    clean = [Pass("balance"), Pass("mask"), Pass("identify"), Pass("identify", static=True, trim_in=encode(3)),
             Pass("identify", static=True, trim_in=MINUS_ZERO)]
    votes = [Pass("mask", margin=1, votes=1), Pass("mask", margin=15, votes=31), Pass("identify", votes=1),
             Pass("identify", votes=31)]
    return [
        model_case("seed1", 1, 0.9), model_case("seed2", 2, 1.2, passes=[Pass(poke=300)]),
        model_case("seed3", 3, 1.32, passes=[Pass(reset_at=2500), Pass()]), edge_case(),
        model_case("clean", 5, 1.2, passes=clean),
        model_case("modes", 6, 0.9, passes=[Pass("mask", margin=3, votes=7, poke=900), Pass("sweep"),
                                            Pass("identify", votes=3), Pass("balance", votes=5),
                                            Pass("mask", margin=2, votes=3, static=True)]),
        placed_case("boundary", 9, 1.8, noise_mv=NOISE_MV, seed=109, settled=True,
                    passes=[Pass("balance"), Pass("identify"), Pass("mask")]),
        placed_case("median_04", 10, -2.6, nearest=-3, passes=[Pass("balance"), Pass("mask", margin=1)]),
        placed_case("median_06", 11, 4.6, nearest=5, passes=[Pass("balance"), Pass("mask", margin=1)]),
        placed_case("above_range", 12, 35.0, passes=[Pass("balance"), Pass("identify"), Pass("mask", margin=1)]),
        placed_case("below_range", 13, -35.0, passes=[Pass("balance"), Pass("mask", margin=2, votes=3)]),
        placed_case("ladder_end", 14, 27.8, passes=[Pass("mask", margin=5), Pass("mask", margin=3),
                                                     Pass("mask", margin=15, votes=1)]),
        placed_case("votes", 15, -0.7, noise_mv=NOISE_MV, seed=115, passes=votes),
        tie_case("tie_plus", 2), tie_case("tie_minus", -3), reset_case(),
    ]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    icarus.compile(SOURCES, "seqbench.vvp", folder, RUN_SECONDS)

    failures, timings = [], []
    every = cases()
    for case in every:
        noise_size = write(case, folder / case.name)
        output = icarus.run(["vvp", "-n", "seqbench.vvp", f"+flips={case.name}/flips.hex",
                             f"+inverts={case.name}/inverts.hex", f"+noise={case.name}/noise.hex",
                             f"+noise_size={noise_size}", f"+program={case.name}/program.txt",
                             f"+step={to_hex(case.step_mv)}"], folder, RUN_SECONDS)
        (folder / case.name / "vvp.log").write_text(output)
        found, timing = check(case, output.splitlines())
        failures += found
        timings += [(case.name, *entry) for entry in timing]

    with (folder / "passes.txt").open("w") as table:
        table.write("case mode margin votes reads cycles time_us\n")
        for name, setting, reads, cycles in timings:
            time_us = "-" if cycles is None else f"{cycles * PERIOD_US:.1f}"
            table.write(f"{name} {setting.mode} {setting.margin} {setting.votes} {reads} {cycles} {time_us}\n")

    for failure in failures[:SHOWN]:
        print(failure)
    if len(failures) > SHOWN:
        print(f"and {len(failures) - SHOWN} more")
    print(f"failures = {len(failures)}")

    # the balance's rule against the trim bench's rounding, which the sequencer does not decide
    misses = nearest_misses(every)
    for miss in misses:
        print(miss)
    print(f"nearest_misses = {len(misses)}")


if __name__ == "__main__":
    main()

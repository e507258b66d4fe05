"""Self-checking bench of fl_seq in Icarus, with flip points from the model and hand-made edge cases."""

import os
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import die, equations  # noqa: E402

import icarus  # noqa: E402

CODES = equations.CODES
BITS = die.BITS
MINUS_ZERO = 0b100000
SOURCES = [ROOT / "benches/seqbench_tb.sv", ROOT / "logic/fl_seq.sv"]
RUN_SECONDS = 120
SHOWN = 100


@dataclass(frozen=True)
class Result:
    value: int
    unstable: int
    flip: int


@dataclass
class Case:
    name: str
    step_mv: float
    flips_mv: list
    inverted: dict = field(default_factory=dict)
    reset_at: int = 0
    poke: int = 0
    sweeps: int = 1


def encode(code):
    """Sign and magnitude on 6 bits, minus zero for None."""
    if code is None:
        return MINUS_ZERO
    if not -CODES <= code <= CODES:
        raise ValueError(f"code {code} is out of range")
    return code if code >= 0 else 0b100000 | -code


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
    reads, results = [], []
    for bit, flip_mv in enumerate(case.flips_mv):
        inverted = frozenset(case.inverted.get(bit, ()))
        reads += [(bit, code, q) for code, q in expected_reads(flip_mv, case.step_mv, inverted)]
        results.append((bit, expected(flip_mv, case.step_mv, inverted)))
    return reads, results


def parse(lines):
    """Sweeps as (ending, reads, results), the end marker's presence, and the lines that are errors or unread."""
    sweeps, problems = [], []
    reads, results, ended = [], [], False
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
            elif words[0] == "result" and len(words) == 5 and all(len(word) == 1 for word in words[2:4]) \
                    and len(words[4]) == 6:
                bit = int(words[1])
                if not 0 <= bit < BITS:
                    raise ValueError
                results.append((bit, Result(int(words[2], 2), int(words[3], 2), int(words[4], 2))))
            elif words == ["done"] or words == ["reset"]:
                sweeps.append((words[0], reads, results))
                reads, results = [], []
            elif words == ["end"]:
                ended = True
            elif words[0] == "error":
                problems.append(line)
            else:
                raise ValueError
        except ValueError:
            problems.append(f"unread line: {line}")
    if reads or results:
        sweeps.append(("cut", reads, results))
    return sweeps, ended, problems


def describe(result):
    if result is None:
        return "missing"
    bit, found = result
    return f"bit {bit} value {found.value} unstable {found.unstable} flip {found.flip:06b}"


def compare(name, got, want, partial=False):
    """Failures of one sweep against the expected one, a prefix of it when the sweep was cut by reset."""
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
        failures += [f"{name}: reads of bit {bit} differ from the sweep" for bit in wrong]
        if not wrong:
            failures.append(f"{name}: reads are out of order")
    return failures


def check(case, lines):
    sweeps, ended, problems = parse(lines)
    failures = [f"{case.name}: {problem}" for problem in problems]
    if not ended:
        failures.append(f"{case.name}: no end line")
    reads, results = sweep_of(case)
    endings = (["reset"] if case.reset_at else []) + ["done"] * case.sweeps
    for index in range(max(len(sweeps), len(endings))):
        label = f"{case.name} sweep {index}"
        if index >= len(sweeps):
            failures += [f"{label}: missing, so result {bit} is missing" for bit in range(BITS)]
            continue
        ending, got_reads, got_results = sweeps[index]
        if index >= len(endings):
            failures.append(f"{label}: extra sweep ending in {ending}")
            failures += [f"{label}: extra result {bit}" for bit, _ in got_results]
            continue
        if ending != endings[index]:
            failures.append(f"{label}: ends in {ending}, expected {endings[index]}")
        failures += compare(label, (got_reads, got_results), (reads, results), partial=endings[index] == "reset")
    return failures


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


def model_case(name, seed, supply_v, **options):
    differences, offset, step_mv = die.synthetic(seed, supply_v=supply_v)
    return Case(name, step_mv, die.flips(differences, offset), **options)


def edge_case():
    """A model die with hand-made bits: codes at the ends of the range, boundaries, no flip and noisy reads."""
    case = model_case("edges", 4, 1.2, sweeps=2, poke=700)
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


def cases():
    return [model_case("seed1", 1, 0.9), model_case("seed2", 2, 1.2, poke=300),
            model_case("seed3", 3, 1.32, reset_at=2500), edge_case()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    icarus.compile(SOURCES, "seqbench.vvp", folder, RUN_SECONDS)

    failures = []
    for case in cases():
        write(case, folder / case.name)
        output = icarus.run(["vvp", "-n", "seqbench.vvp", f"+flips={case.name}/flips.hex",
                             f"+inverts={case.name}/inverts.hex", f"+step={to_hex(case.step_mv)}",
                             f"+reset_at={case.reset_at}", f"+poke={case.poke}", f"+sweeps={case.sweeps}"],
                            folder, RUN_SECONDS)
        (folder / case.name / "vvp.log").write_text(output)
        failures += check(case, output.splitlines())

    for failure in failures[:SHOWN]:
        print(failure)
    if len(failures) > SHOWN:
        print(f"and {len(failures) - SHOWN} more")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()

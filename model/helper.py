"""Helper data of the identity: the balance that finds the die's median code, the enrollment mask and the voted
identify, as fl_seq runs them, on the model's flip points.

A bit reads high where D + O + skew + n > 0, with n the read's sampled noise, so at code c it reads high with
chance Phi((c s - F) / sigma_n).
"""

import math
import random

from model import equations

BITS = 128
HALF = BITS // 2
WINDOW = 8
CODES = equations.CODES
MOST_VOTES = 31


def check_votes(votes):
    if isinstance(votes, bool) or not isinstance(votes, int) or votes < 1 or votes > MOST_VOTES or votes % 2 == 0:
        raise ValueError(f"votes is {votes!r}, not odd from 1 to {MOST_VOTES}")
    return votes


def check_margin(margin):
    if isinstance(margin, bool) or not isinstance(margin, int) or not 1 <= margin <= 15:
        raise ValueError(f"margin is {margin!r}, not a code count from 1 to 15")
    return margin


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not -CODES <= code <= CODES:
        raise ValueError(f"code is {code!r}, not within +-{CODES}")
    return code


def high_chance(flip_mv, skew_mv, noise_mv):
    """Phi((skew - F) / sigma_n), the chance that one read is high."""
    noise_mv = equations.check(noise_mv, "noise")
    if noise_mv < 0:
        raise ValueError(f"noise is {noise_mv} mV, negative")
    distance = equations.check(skew_mv, "skew") - equations.check(flip_mv, "flip point")
    if noise_mv == 0:
        return 1.0 if distance > 0 else 0.0
    return 0.5 * math.erfc(-distance / noise_mv / math.sqrt(2))


def majority_error(error, votes):
    """Chance that the majority of N reads is wrong, each read wrong with chance error on its own."""
    error = equations.check(error, "error")
    if not 0 <= error <= 1:
        raise ValueError(f"error is {error}, not a probability")
    votes = check_votes(votes)
    return sum(math.comb(votes, wrong) * error ** wrong * (1 - error) ** (votes - wrong)
               for wrong in range(votes // 2 + 1, votes + 1))


def nearer_half(low, high, counts):
    """The one of two adjacent codes whose count of ones is nearer 64; a tie goes to the smaller magnitude."""
    below, above = HALF - counts[low], counts[high] - HALF
    if below != above:
        return low if below < above else high
    return low if abs(low) < abs(high) else high


def balance(count, votes):
    """(T, range flag, counts by probed code) of the binary search for the two adjacent codes that bracket 64
    ones.

    count(code, votes) returns the ones among the 128 bits read once each at code (votes 1), or the ones among
    their majorities of N reads. A probe whose single count lies within 8 of 64 is read again with N votes and
    that count decides. The bracket starts one past each end of the range, so six probes settle it, and a
    bracket that never leaves an end raises the range flag with T held at that end.
    """
    votes = check_votes(votes)
    low, high = -CODES - 1, CODES + 1
    counts = {}
    while high - low > 1:
        code = (low + high) // 2
        ones = count(code, 1)
        if abs(ones - HALF) <= WINDOW:
            ones = count(code, votes)
        counts[code] = ones
        if ones < HALF:
            low = code
        else:
            high = code
    if low < -CODES:
        return -CODES, True, counts
    if high > CODES:
        return CODES, True, counts
    return nearer_half(low, high, counts), False, counts


def mask_codes(trim, margin):
    """(upper, lower, held) codes of the mask's two reads, held at the ladder's ends where T +- M passes them."""
    trim, margin = check_code(trim), check_margin(margin)
    upper, lower = trim + margin, trim - margin
    return min(upper, CODES), max(lower, -CODES), upper > CODES or lower < -CODES


def mask_bit(upper_high, lower_high, held):
    """(value, dark) of one bit from its majorities at T+M and T-M; a dark bit carries value 0."""
    dark = held or bool(upper_high) != bool(lower_high)
    return (0 if dark else int(bool(upper_high))), dark


def noiseless_count(flips_mv, step_mv):
    """count(code, votes) of a die read without noise, for the balance."""
    step_mv = equations.check_step(step_mv)

    def count(code, votes):
        check_votes(votes)
        return sum(code * step_mv > flip for flip in flips_mv)
    return count


MARGIN = 3
VOTES = 31
BALANCES = 16
ENROLLED = "tt"


class Enrollment:
    """The mask of one die: T of its balance, the range flag, and each bit's value and dark flag."""

    def __init__(self, trim, flag, values, dark):
        if len(values) != len(dark) or not values:
            raise ValueError(f"{len(values)} values against {len(dark)} dark flags")
        self.trim, self.range = trim, flag
        self.values, self.dark = tuple(values), tuple(dark)

    def kept(self):
        return [bit for bit, dark in enumerate(self.dark) if not dark]


def check_flips(flips_mv):
    if isinstance(flips_mv, (str, bytes, dict)) or not flips_mv:
        raise ValueError(f"flip points {flips_mv!r}")
    return [equations.check(flip, "flip point") for flip in flips_mv]


def check_noise(noise_mv):
    noise_mv = equations.check(noise_mv, "noise")
    if noise_mv < 0:
        raise ValueError(f"noise is {noise_mv} mV, negative")
    return noise_mv


def majority_high(chance, votes):
    """Chance that more than N/2 of N reads are high, each high with chance p: sum over k > N/2 of
    C(N, k) p^k (1 - p)^(N - k), the same sum as the majority's error with p in place of the error."""
    return majority_error(chance, votes)


def noisy_count(flips_mv, step_mv, noise_mv, draw):
    """count(code, votes) of a die read with sampled noise, for the balance.

    At code c a bit reads high with chance p = Phi((c s - F) / sigma_n), and its majority of N reads with
    the binomial chance of more than N/2 highs. draw is a seeded random.Random, one draw a bit and count.
    """
    flips, step_mv, noise_mv = check_flips(flips_mv), equations.check_step(step_mv), check_noise(noise_mv)

    def count(code, votes):
        skew = check_code(code) * step_mv
        chances = [majority_high(high_chance(flip, skew, noise_mv), votes) for flip in flips]
        return sum(draw.random() < chance for chance in chances)
    return count


def noisy_balance(flips_mv, step_mv, noise_mv, votes, draw):
    """(T, range flag, counts by probed code) of one balance pass on noisy counts."""
    return balance(noisy_count(flips_mv, step_mv, noise_mv, draw), votes)


def enroll(flips_mv, step_mv, noise_mv, margin, votes, draw):
    """A balance, then each bit's majority of N reads at T+M and at T-M.

    A bit whose two majorities agree is kept with that value. It is dark where they differ, so its flip
    point lies within about M codes of T, and wherever a code is held at the ladder's end.
    """
    margin = check_margin(margin)
    trim, flag, _ = noisy_balance(flips_mv, step_mv, noise_mv, votes, draw)
    upper, lower, held = mask_codes(trim, margin)
    step_mv, noise_mv = equations.check_step(step_mv), check_noise(noise_mv)
    bits = []
    for flip in check_flips(flips_mv):
        upper_high = draw.random() < majority_high(high_chance(flip, upper * step_mv, noise_mv), votes)
        lower_high = draw.random() < majority_high(high_chance(flip, lower * step_mv, noise_mv), votes)
        bits.append(mask_bit(upper_high, lower_high, held))
    values, dark = zip(*bits)
    return Enrollment(trim, flag or held, values, dark)


def identify(flips_mv, step_mv, noise_mv, votes, draw):
    """(T, range flag, bits) of one identify pass: a balance, then every bit's majority of N reads at T."""
    trim, flag, _ = noisy_balance(flips_mv, step_mv, noise_mv, votes, draw)
    skew = trim * equations.check_step(step_mv)
    noise_mv = check_noise(noise_mv)
    bits = [int(draw.random() < majority_high(high_chance(flip, skew, noise_mv), votes))
            for flip in check_flips(flips_mv)]
    return trim, flag, bits


def read_errors(flips_mv, step_mv, noise_mv, trim, enrollment):
    """{bit: e} over the kept bits, e = Q(m / sigma_n) the chance that one read at T differs from the enrolled
    value, with m = T s - F for an enrolled 1 and F - T s for an enrolled 0."""
    flips = check_flips(flips_mv)
    if len(flips) != len(enrollment.values):
        raise ValueError(f"{len(flips)} flip points against an enrollment of {len(enrollment.values)} bits")
    skew = check_code(trim) * equations.check_step(step_mv)
    noise_mv = check_noise(noise_mv)
    errors = {}
    for bit in enrollment.kept():
        high = high_chance(flips[bit], skew, noise_mv)
        errors[bit] = 1 - high if enrollment.values[bit] else high
    return errors


def changed_bits(errors):
    """Kept bits whose expected read lies on the other side of the enrolled value, e above 0.5."""
    return sorted(bit for bit, error in errors.items() if error > 0.5)


def worst_error(errors, votes):
    """The largest majority error of N reads over the kept bits; no kept bit fails."""
    if not errors:
        raise ValueError("no kept bits")
    return majority_error(max(errors.values()), votes)


def voted_distance(errors, votes):
    """Expected share of kept bits whose majority of N reads differs from the enrolled value."""
    if not errors:
        raise ValueError("no kept bits")
    return sum(majority_error(error, votes) for error in errors.values()) / len(errors)


def single_distance(first, second, trim):
    """Expected share of bits whose single reads at one static T differ between two conditions.

    first and second are (flips, step, noise) of the same die. With p and q a bit's chances of reading high,
    the reads differ with chance p (1 - q) + q (1 - p).
    """
    reads = []
    for flips_mv, step_mv, noise_mv in (first, second):
        skew = check_code(trim) * equations.check_step(step_mv)
        reads.append([high_chance(flip, skew, check_noise(noise_mv)) for flip in check_flips(flips_mv)])
    if len(reads[0]) != len(reads[1]):
        raise ValueError("the conditions hold different numbers of bits")
    return sum(p * (1 - q) + q * (1 - p) for p, q in zip(*reads)) / len(reads[0])


def kept_share(enrollment):
    return len(enrollment.kept()) / len(enrollment.values)


def ones_share(enrollment):
    """Share of ones among the kept bits' enrolled values."""
    kept = enrollment.kept()
    if not kept:
        raise ValueError("no kept bits")
    return sum(enrollment.values[bit] for bit in kept) / len(kept)


def kept_distance(first, second):
    """Share of the bits kept on both dies whose enrolled values differ."""
    both = [bit for bit in first.kept() if not second.dark[bit]]
    if not both:
        raise ValueError("no bit is kept on both dies")
    return sum(first.values[bit] != second.values[bit] for bit in both) / len(both)


def draw(seed, *names):
    """The seeded random.Random of one pass, fixed by the die's seed and the pass's names."""
    return random.Random(" ".join(str(part) for part in (seed, *names)))


def enrolled(conditions, margin, votes, seed, index=0):
    """One seeded enrollment of the die at tt; conditions maps a name to (flips, step, noise)."""
    names = ("enroll", index) if index else ("enroll",)
    return enroll(*conditions[ENROLLED], margin, votes, draw(seed, *names))


def balances_in_use(conditions, votes, seed, count=BALANCES):
    """{condition: [T of each seeded balance]}, the balances that open identify passes."""
    return {name: [noisy_balance(*figures, votes, draw(seed, name, index))[0] for index in range(count)]
            for name, figures in conditions.items()}


def condition_errors(figures, enrollment, trims, votes):
    """(changed kept bits over the balances, worst majority error of a kept bit) at one condition."""
    changed, worst = set(), 0.0
    for trim in sorted(set(trims)):
        errors = read_errors(*figures, trim, enrollment)
        changed.update(changed_bits(errors))
        worst = max(worst, worst_error(errors, votes))
    return sorted(changed), worst

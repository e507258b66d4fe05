"""Helper data over many dies: the stability bench once through signoff for its netlist, then once per seed, then
a sweep of the mask's margin and votes on the stored figures of every die.

A setting holds on a die only where it holds for 16 seeded enrollments, because a bit near T+M or T-M is kept
or darkened by the noise of the mask's own reads. The kept share and the identities are the first enrollment's,
which is the one the stability bench makes.

python3 tools/identity_seeds.py [--seeds 20] [--jobs 3] [--stored]
"""

import argparse
import json
import math
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from itertools import combinations, repeat
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tools"), str(ROOT / "benches")]

import stability  # noqa: E402
import stability_seeds  # noqa: E402
from model import equations, helper  # noqa: E402

FOLDER = ROOT / "build" / "identity"
MARGINS = range(1, 16)
VOTES = range(1, helper.MOST_VOTES + 1, 2)
PLOTTED = (1, 5, 9, 15, 31)
TARGET = 1e-6
ENROLLMENTS = helper.BALANCES
READ_US = 0.1
PRINTED = ("identity_kept_share", "identity_changed_bits", "identity_worst_error", "identity_margin",
           "identity_votes")


RunError = stability_seeds.RunError


def names():
    return list(stability.conditions(stability.corners()))


def parse(text, seed):
    """The bench's printed helper-data figures of one seed; a missing or garbled one fails."""
    return stability_seeds.parse(text, seed, PRINTED)


def number(entry, key, where, positive=False):
    value = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"{where}: {key} is {value!r}")
    if positive and value <= 0:
        raise RunError(f"{where}: {key} is {value}, not positive")
    return float(value)


def check_die(data, seed, expected):
    """{condition: (flips, step, noise)} of one die's stored figures; a missing or garbled figure fails."""
    if not isinstance(data, dict) or data.get("seed") != seed:
        raise RunError(f"seed {seed}: the figures belong to seed {data.get('seed') if isinstance(data, dict) else data!r}")
    conditions = data.get("conditions")
    if not isinstance(conditions, dict) or sorted(conditions) != sorted(expected):
        found = sorted(conditions) if isinstance(conditions, dict) else conditions
        raise RunError(f"seed {seed}: conditions {found}, expected {sorted(expected)}")
    model = {}
    for name in expected:
        entry, where = conditions[name], f"seed {seed} {name}"
        differences = entry.get("differences_mv") if isinstance(entry, dict) else None
        if not isinstance(differences, list) or len(differences) != helper.BITS:
            raise RunError(f"{where}: expected {helper.BITS} differences")
        offset = number(entry, "offset_mv", where)
        try:
            flips = [equations.flip_point(difference, offset) for difference in differences]
        except ValueError as error:
            raise RunError(f"{where}: {error}") from None
        model[name] = (flips, number(entry, "step_mv", where, True), number(entry, "noise_mv", where, True))
    return model


def parse_die(text, seed, expected):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RunError(f"seed {seed}: figures unreadable, {error}") from None
    return check_die(data, seed, expected)


def run(seed, netlist, init, expected):
    parse(stability_seeds.bench(seed, netlist, init, FOLDER), seed)
    text = (FOLDER / f"seed_{seed}" / "identity.json").read_text()
    parse_die(text, seed, expected)
    return json.loads(text)


def die_figures(model, margin, votes, seed, uses):
    """Seeded enrollments of one die at one setting and, per condition, the most changed bits and the worst error
    over them. The first enrollment is the stability bench's own."""
    enrollments = [helper.enrolled(model, margin, votes, seed, index) for index in range(ENROLLMENTS)]
    figures = {"enrollment": enrollments[0], "kept": len(enrollments[0].kept()),
               "least": min(len(enrollment.kept()) for enrollment in enrollments), "conditions": {}}
    if not figures["least"]:
        return figures
    for name, condition in model.items():
        results = [helper.condition_errors(condition, enrollment, uses[name], votes) for enrollment in enrollments]
        figures["conditions"][name] = (max(len(changed) for changed, _ in results),
                                       max(worst for _, worst in results))
    return figures


def passes(figures):
    """A setting holds on a die where every enrollment keeps a bit, and no condition has a changed bit or a worst
    error above 1e-6."""
    return figures["least"] > 0 and all(changed == 0 and worst <= TARGET
                                        for changed, worst in figures["conditions"].values())


def worst_of(figures):
    if not figures["least"]:
        return math.inf
    return max(worst for _, worst in figures["conditions"].values())


def sweep_votes(dies, votes):
    """(votes, balances in use, {margin: {seed: die figures}}) at one N, the balances shared by every M."""
    uses = {seed: helper.balances_in_use(model, votes, seed) for seed, model in dies.items()}
    rows = {margin: {seed: die_figures(model, margin, votes, seed, uses[seed]) for seed, model in dies.items()}
            for margin in MARGINS}
    return votes, uses, rows


def sweep(dies, jobs=1):
    """{(margin, votes): {seed: die figures}} over every M and N, and {(seed, votes): balances in use}."""
    results, uses = {}, {}
    with ProcessPoolExecutor(jobs) as pool:
        for votes, used, rows in pool.map(sweep_votes, repeat(dies), sorted(VOTES, reverse=True)):
            uses.update({(seed, votes): trims for seed, trims in used.items()})
            results.update({(margin, votes): row for margin, row in rows.items()})
    return results, uses


def recommend(results):
    """The setting that keeps the most bits over the dies while every die passes, fewer votes on a tie."""
    usable = [key for key, rows in results.items() if all(passes(figures) for figures in rows.values())]
    if not usable:
        return None
    return max(usable, key=lambda key: (sum(figures["kept"] for figures in results[key].values()), -key[1],
                                        -max(worst_of(figures) for figures in results[key].values())))


def read_times(votes):
    """(balance, mask, identify) at most, in us at 10 MHz."""
    balance = (6 * helper.BITS + 2 * votes * helper.BITS) * READ_US
    return balance, balance + 2 * votes * helper.BITS * READ_US, balance + votes * helper.BITS * READ_US


def kept_shares(rows):
    return [figures["kept"] / helper.BITS for figures in rows.values()]


def write_sweep(results, path):
    lines = ["margin,votes,median_kept_share,least_kept_share,worst_error"]
    for votes in PLOTTED:
        for margin in MARGINS:
            rows = results[margin, votes]
            shares = kept_shares(rows)
            worst = max(worst_of(figures) for figures in rows.values())
            lines.append(f"{margin},{votes},{statistics.median(shares):.4f},{min(shares):.4f},{worst:.3e}")
    path.write_text("\n".join(lines) + "\n")


def distances(dies, rows, uses, votes):
    """Per condition, (mean and most over dies) of the intra-die distance with and without the helper data."""
    table = {}
    for name in next(iter(dies.values())):
        voted, static = [], []
        for seed, model in dies.items():
            enrollment = rows[seed]["enrollment"]
            tt_flips, tt_step, _ = model[helper.ENROLLED]
            trim = equations.trim_code(tt_flips, tt_step)
            voted.append(statistics.mean(helper.voted_distance(helper.read_errors(*model[name], use, enrollment),
                                                               votes) for use in uses[seed][name]))
            static.append(helper.single_distance(model[helper.ENROLLED], model[name], trim))
        table[name] = (statistics.mean(voted), max(voted), statistics.mean(static), max(static))
    return table


def report(dies, results, uses, chosen):
    lines = []
    if chosen is None:
        lines.append(f"no setting keeps every kept bit of every die under {TARGET:g} at every condition")
        closest = min(results, key=lambda key: (max(worst_of(figures) for figures in results[key].values()),
                                                -sum(figures["kept"] for figures in results[key].values())))
        lines.append(f"closest: M = {closest[0]}, N = {closest[1]}")
        for seed, figures in sorted(results[closest].items()):
            for name, (changed, worst) in figures["conditions"].items():
                if changed or worst > TARGET:
                    lines.append(f"  seed {seed} {name}: {changed} changed, worst error {worst:.2e}")
        chosen = closest
    margin, votes = chosen
    rows = results[chosen]
    die_uses = {seed: uses[seed, votes] for seed in dies}

    lines += ["", f"per die at M = {margin}, N = {votes}", "",
              "| seed | kept | least kept | changed | worst error | worst condition | T enrolled | T in use - enrolled |",
              "|---|---|---|---|---|---|---|---|"]
    movement = []
    for seed, figures in sorted(rows.items()):
        enrollment = figures["enrollment"]
        shifts = [use - enrollment.trim for trims in die_uses[seed].values() for use in trims]
        movement += shifts
        conditions = figures["conditions"]
        name = max(conditions, key=lambda key: conditions[key][1]) if conditions else "-"
        changed = sum(count for count, _ in conditions.values())
        lines.append(f"| {seed} | {figures['kept'] / helper.BITS:.3f} | {figures['least'] / helper.BITS:.3f} | "
                     f"{changed} | {worst_of(figures):.2e} | "
                     f"{name} | {enrollment.trim:+d} | {min(shifts):+d} to {max(shifts):+d} |")
    shares = kept_shares(rows)
    lines += ["", f"kept: median {statistics.median(shares):.3f}, least {min(shares):.3f}, most {max(shares):.3f}",
              f"T in use against enrolled: {min(movement):+d} to {max(movement):+d} codes"]

    enrolled = {seed: figures["enrollment"] for seed, figures in rows.items() if figures["kept"]}
    pairs = [helper.kept_distance(enrolled[first], enrolled[second])
             for first, second in combinations(sorted(enrolled), 2)]
    ones = [helper.ones_share(enrollment) for enrollment in enrolled.values()]
    if pairs:
        lines.append(f"inter-die distance of the kept identities over {len(pairs)} pairs: mean {statistics.mean(pairs):.3f}, "
                     f"least {min(pairs):.3f}, most {max(pairs):.3f}")
    lines.append(f"ones share of the kept identities: mean {statistics.mean(ones):.3f}, least {min(ones):.3f}, "
                 f"most {max(ones):.3f}")

    lines += ["", "intra-die distance against the enrolled identity (mean over dies, most)", "",
              "| condition | voted, with helper data | single read at static T from tt |", "|---|---|---|"]
    for name, (voted, voted_most, static, static_most) in distances(dies, rows, die_uses, votes).items():
        lines.append(f"| {name} | {voted:.2e} ({voted_most:.2e}) | {static:.4f} ({static_most:.4f}) |")

    lines += ["", f"best M per N, under {TARGET:g} on every die and condition", "",
              "| N | M | kept median | kept least | worst error |", "|---|---|---|---|---|"]
    for count in VOTES:
        good = [key for key in results if key[1] == count and all(passes(f) for f in results[key].values())]
        if not good:
            worst = min(max(worst_of(f) for f in results[key].values()) for key in results if key[1] == count)
            lines.append(f"| {count} | none | | | {worst:.2e} at best |")
            continue
        best = max(good, key=lambda key: sum(f["kept"] for f in results[key].values()))
        best_shares = kept_shares(results[best])
        lines.append(f"| {count} | {best[0]} | {statistics.median(best_shares):.3f} | {min(best_shares):.3f} | "
                     f"{max(worst_of(f) for f in results[best].values()):.2e} |")

    balance, mask, identify = read_times(votes)
    worst = max(worst_of(figures) for figures in rows.values())
    lines += ["", f"recommended: M = {margin}, N = {votes}, kept median {statistics.median(shares):.3f} "
              f"(least {min(shares):.3f}), worst error {worst:.2e}",
              f"read time at 10 MHz: balance {balance:.1f} us, mask {mask:.1f} us, identify {identify:.1f} us"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--stored", action="store_true", help="sweep the figures in seeds.json, no simulation")
    options = parser.parse_args()
    if options.seeds < 1 or options.jobs < 1:
        parser.error("seeds and jobs must be positive")
    FOLDER.mkdir(parents=True, exist_ok=True)
    expected = names()
    seeds = range(1, options.seeds + 1)
    store = FOLDER / "seeds.json"
    if options.stored:
        stored = {entry.get("seed"): entry for entry in json.loads(store.read_text())["dies"]}
        missing = [seed for seed in seeds if seed not in stored]
        if missing:
            raise RunError(f"{store} holds no seeds {missing}")
        figures = [stored[seed] for seed in seeds]
    else:
        netlist, init = stability_seeds.prepared(FOLDER)
        with ThreadPoolExecutor(options.jobs) as pool:
            figures = list(pool.map(lambda seed: run(seed, netlist, init, expected), seeds))
        store.write_text(json.dumps({"dies": figures}) + "\n")
    dies = {seed: check_die(data, seed, expected) for seed, data in zip(seeds, figures)}

    # the same bench's bit stability of each die, for the datasheet's stability plot
    kept = {seed: stability_seeds.parse((FOLDER / f"seed_{seed}" / "stability.txt").read_text(), seed)
            for seed in seeds}
    stability_seeds.write(kept, FOLDER / "stability.csv")

    results, uses = sweep(dies, options.jobs)
    write_sweep(results, FOLDER / "sweep.csv")
    chosen = recommend(results)
    text = report(dies, results, uses, chosen)
    (FOLDER / "report.md").write_text(text + "\n")
    print(text)
    if chosen is None:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RunError, subprocess.TimeoutExpired, OSError, ValueError, KeyError) as error:
        sys.exit(f"identity_seeds: {error}")

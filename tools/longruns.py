"""Statistical runs longer than the sign-off takes, with each yield's and sigma's 95 % interval.

python3 tools/longruns.py [saoffset300 trim300:fs_cold cellpair300 ladder30 ...]   (LONGRUNS_JOBS=N limits the cores)
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import ngspice

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "longruns"
NAME = "longruns"
Z95 = 1.959964

RUNS = {
    "saoffset300": ("saoffset", ("ss_cold", "ff_hot"), 300),
    "trim300": ("trim", ("ss_cold", "fs_cold"), 300),
    "cellpair300": ("cellpair", ("ss_cold",), 300),
    "ladder30": ("ladder", ("ss_cold", "ff_hot"), 30),
}

# the ladder's rows are nominal in the sign-off, so its mismatch run gets rows of its own here
LADDER_ROWS = """
[[spec]]
name = "ladder_step_low_mismatch"
figure = "ladder.step_min_ratio"
samples = 30
min = 0.75
corners = ["ss_cold", "ff_hot"]

[[spec]]
name = "ladder_step_high_mismatch"
figure = "ladder.step_max_ratio"
samples = 30
max = 1.25
corners = ["ss_cold", "ff_hot"]
"""


class RunError(RuntimeError):
    pass


def share_interval(hits, count):
    """Wilson score interval at 95 % of a share of hits in count."""
    if count <= 0 or not 0 <= hits <= count:
        raise ValueError(f"{hits} of {count}")
    share = hits / count
    spread = Z95 * math.sqrt(share * (1 - share) / count + Z95 ** 2 / (4 * count ** 2))
    middle = share + Z95 ** 2 / (2 * count)
    scale = 1 + Z95 ** 2 / count
    return (middle - spread) / scale, (middle + spread) / scale


def chi2_quantile(probability, freedom):
    """Wilson and Hilferty's approximation of the chi-square quantile, within 1 % from 10 degrees up."""
    z = normal_quantile(probability)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


def normal_quantile(probability):
    """Inverse of the standard normal distribution, by bisection of erf."""
    if not 0 < probability < 1:
        raise ValueError(f"probability {probability}")
    low, high = -10.0, 10.0
    while high - low > 1e-10:
        middle = 0.5 * (low + high)
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sigma_interval(values):
    """Sample sigma and its 95 % interval for a normal population, from eleven values up."""
    freedom = len(values) - 1
    if freedom < 10:
        raise ValueError(f"an interval from {len(values)} values")
    estimate = sigma(values)
    return (estimate, estimate * math.sqrt(freedom / chi2_quantile(0.975, freedom)),
            estimate * math.sqrt(freedom / chi2_quantile(0.025, freedom)))


def without_crossing_rows(text):
    """The sign-off configuration less the rows kept at a crossing, which --corner would move onto the corner
    asked for and so run twice."""
    blocks = re.split(r"\n(?=\[\[)", text)
    kept = [block for block in blocks if not (block.startswith("[[spec]]") and re.search(r'^name = ".*_sf_cold"',
                                                                                          block, re.M))]
    return "\n".join(kept)


def config(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = without_crossing_rows((ROOT / "signoff" / "ferlatch.toml").read_text())
    path.write_text(f'name = "{NAME}"\n' + text + LADDER_ROWS)


def sample_figures(folder, bench):
    """{sample: figures} from every sample's log under a bench's run folder."""
    found = {}
    for sample in sorted((folder / "spec" / bench).glob("*sample_*")):
        number = int(re.search(r"sample_(\d+)$", sample.name)[1])
        logs = [sample / name for name in ("command.log", "run.log") if (sample / name).is_file()]
        if not logs:
            raise RunError(f"{sample} has no log")
        found[number] = {name: values[-1] for name, values in ngspice.figures(logs[0].read_text()).items()}
    return found


def values_of(samples, name, count):
    """The figure name of every sample 1 to count; a sample without it is a failure and is listed."""
    values, failed = [], []
    for number in range(1, count + 1):
        figure = samples.get(number, {}).get(name)
        if figure is None:
            failed.append(number)
        else:
            values.append(figure)
    return values, failed


def summary(bench, corner, samples, count):
    """Lines of the result table for one bench at one corner."""
    lines = []

    def share(label, hits, total):
        low, high = share_interval(hits, total)
        lines.append(f"{bench} {corner}: {label} {hits}/{total} = {hits / total:.3f} (95 % {low:.3f} to {high:.3f})")

    def spread(label, values, budget):
        estimate, low, high = sigma_interval(values)
        lines.append(f"{bench} {corner}: {label} sigma {estimate:.3f} mV (95 % {low:.3f} to {high:.3f}), {budget}")

    if bench == "saoffset":
        offsets, failed = values_of(samples, "offset_mv", count)
        spread("offset", offsets, "budget under 2.5 mV, ceiling 3.0 mV, limit 4 mV")
        share("resolving +-10 mV", sum(abs(value) < 10 for value in offsets), len(offsets))
        shifts, _ = values_of(samples, "previous_shift_mv", count)
        lines.append(f"{bench} {corner}: previous-decision shift {min(shifts):.3f} to {max(shifts):.3f} mV")
    elif bench == "trim":
        residuals, failed = values_of(samples, "residual_mv", count)
        share("within 1 mV", sum(abs(value) <= 1.0 for value in residuals), len(residuals))
        spread("residual", residuals, "budget 0.5 mV rms")
    elif bench == "cellpair":
        differences, failed = values_of(samples, "diff_mv", count)
        spread("pair difference", differences, "target 3.0 to 3.5 mV, limit at least 2 mV")
    elif bench == "ladder":
        lows, failed = values_of(samples, "step_min_ratio", count)
        highs, _ = values_of(samples, "step_max_ratio", count)
        share("steps within 0.75 to 1.25", sum(low >= 0.75 and high <= 1.25 for low, high in zip(lows, highs)),
              len(lows))
        lines.append(f"{bench} {corner}: smallest step {min(lows):.3f}, largest {max(highs):.3f} of vdd/1800")
    else:
        raise RunError(f"no summary for {bench}")
    if failed:
        lines.append(f"{bench} {corner}: {len(failed)} samples failed: {failed}")
    return lines, failed


def run(name, only="", signoff="signoff"):
    bench, corners, count = RUNS[name]
    if only:
        if only not in corners:
            raise RunError(f"{name} runs at {', '.join(corners)}, not {only}")
        corners = (only,)
    path = FOLDER / f"{NAME}.toml"
    config(path)
    lines, failures = [], 0
    for corner in corners:
        out = FOLDER / "runs" / f"{bench}.{corner}"
        command = [signoff, "sim", str(path.relative_to(ROOT)), bench, "--corner", corner,
                   "--out", str(out.relative_to(ROOT))]
        if count != 30:
            command += ["--samples", str(count)]
        if os.environ.get("LONGRUNS_JOBS"):
            command += ["-j", os.environ["LONGRUNS_JOBS"]]
        lines.append("$ " + " ".join(command))
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (FOLDER / f"{name}.{corner}.log").write_text(done.stdout + done.stderr)
        samples = sample_figures(out, bench)
        if not samples:
            raise RunError(f"{bench} at {corner} left no samples (signoff exit {done.returncode})")
        found, failed = summary(bench, corner, samples, count)
        lines += found
        failures += len(failed)
    return lines, failures


def main(names):
    unknown = [name for name in names if name.split(":")[0] not in RUNS]
    if unknown:
        sys.exit(f"longruns: unknown run {unknown}; choose from {' '.join(RUNS)}, each with :CORNER if wanted")
    failures = 0
    for name in names or list(RUNS):
        name, _, corner = name.partition(":")
        lines, failed = run(name, corner)
        failures += failed
        print("\n".join(lines), flush=True)
        with open(FOLDER / "summary.txt", "a") as summary_file:
            summary_file.write("\n".join(lines) + "\n")
    if failures:
        sys.exit(f"longruns: {failures} samples failed")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RunError, ValueError, OSError) as error:
        sys.exit(f"longruns: {error}")

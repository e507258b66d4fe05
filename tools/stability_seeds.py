"""Bit stability over many dies: the stability bench once through signoff for its netlist, then once per seed.

python3 tools/stability_seeds.py [--seeds 20] [--jobs 3]
"""

import argparse
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import ngspice

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "stability"
CONFIG = ROOT / "signoff" / "ferlatch.toml"
FIGURES = ("offset_abs_mv", "noise_mv", "unstable_fraction", "kept_fraction", "trim_code")


class RunError(RuntimeError):
    pass


def prepared(folder=FOLDER):
    """(netlist, spice init folder) that signoff wrote for the bench at tt."""
    out = folder / "signoff"
    done = subprocess.run(["signoff", "sim", str(CONFIG), "stability", "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    # a missed stretch row exits non-zero and still leaves the netlist, and every seed's own run is checked
    netlists = sorted(out.glob("spec/stability/*/cells.spice"))
    if len(netlists) != 1 or not (out / "spice").is_dir():
        raise RunError(f"expected one netlist and a spice folder under {out}, found {netlists}; "
                       f"see {folder / 'signoff.log'}")
    return netlists[0], out / "spice"


def parse(text, seed, names=FIGURES):
    """The bench's figures of one seed; a missing or garbled one fails."""
    found = {name: values[-1] for name, values in ngspice.figures(text).items()}
    try:
        figures = {name: found[name] for name in names}
    except KeyError as missing:
        raise RunError(f"seed {seed} printed no {missing}") from None
    if found.get("seed") != seed:
        raise RunError(f"seed {seed} ran as {found.get('seed')}")
    return figures


def bench(seed, netlist, init, folder=FOLDER):
    """The stability bench's output for one seed, run in its own folder, which also keeps it."""
    folder = folder / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
                       SPICE_USERINIT_DIR=str(init), STABILITY_SEED=str(seed))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stability.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    (folder / "stability.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"seed {seed}: {done.stderr.strip()[-300:]}")
    return done.stdout


def run(seed, netlist, init):
    return parse(bench(seed, netlist, init), seed)


def table(results):
    lines = ["| seed | abs(O) mV | noise mV | unstable | kept | trim |", "|---|---|---|---|---|---|"]
    for seed, figures in sorted(results.items()):
        lines.append(f"| {seed} | {figures['offset_abs_mv']:.2f} | {figures['noise_mv']:.3f} | "
                     f"{figures['unstable_fraction']:.3f} | {figures['kept_fraction']:.3f} | "
                     f"{int(figures['trim_code']):+d} |")
    kept = [figures["kept_fraction"] for figures in results.values()]
    lines.append("")
    lines.append(f"kept: median {statistics.median(kept):.3f}, least {min(kept):.3f}, most {max(kept):.3f}, "
                 f"{sum(share >= 0.9 for share in kept)} of {len(kept)} dies at 0.9 or more")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()
    if options.seeds < 1 or options.jobs < 1:
        parser.error("seeds and jobs must be positive")
    FOLDER.mkdir(parents=True, exist_ok=True)
    netlist, init = prepared()
    seeds = range(1, options.seeds + 1)
    with ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(seeds, pool.map(lambda seed: run(seed, netlist, init), seeds)))
    write(results, FOLDER / "seeds.csv")
    print(table(results))


def write(results, path):
    """The table of the datasheet's stability plot, one die a line."""
    with open(path, "w") as out:
        out.write("seed," + ",".join(FIGURES) + "\n")
        for seed, figures in sorted(results.items()):
            out.write(f"{seed}," + ",".join(f"{figures[name]:g}" for name in FIGURES) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RunError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"stability_seeds: {error}")

"""Datasheet plots from a sign-off run of the read path, the 20-die stability table and the 20-die helper-data
sweep.

python3 tools/plots.py [RUN] [OUT] [--seeds build/stability/seeds.csv] [--sweep build/identity/sweep.csv]
"""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read_post  # noqa: E402

LIMITS = ROOT / "signoff" / "ferlatch.limits.toml"
RUN = ROOT / "build" / "signoff" / "ferlatch"
OUT = ROOT / "doc" / "plots"
SEEDS = ROOT / "build" / "stability" / "seeds.csv"
SWEEP = ROOT / "build" / "identity" / "sweep.csv"

OFFSET_SAMPLES = 30
MODEL_SAMPLES = 20
OFFSET_VDD = 0.9
STEPS = 62
STEP_LIMITS = (0.75, 1.25)
DELAY_LIMIT_NS = 5.0
KEPT_STRETCH = 0.9
SEED_COLUMNS = ("seed", "offset_abs_mv", "noise_mv", "unstable_fraction", "kept_fraction", "trim_code")
SWEEP_COLUMNS = ("margin", "votes", "median_kept_share", "least_kept_share", "worst_error")
SWEEP_VOTES = (1, 5, 9, 15, 31)
MARGINS = range(1, 16)
ERROR_TARGET = 1e-6
WINDOW_NS = (200.0, 400.0)
SIZE = (6.4, 4.0)
GRID_SIZE = (8.0, 5.0)
DPI = 100


class PlotError(ValueError):
    pass


# readers

def figure(text, name, where="log"):
    """The one value printed as 'name = number'; none, two or a garbled one fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*)$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise PlotError(f"{where}: {len(found)} lines of {name}, expected one")
    words = found[0].split()
    try:
        value = float(words[0])
    except (IndexError, ValueError):
        raise PlotError(f"{where}: unparsed line '{name} = {found[0]}'") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} is {value}")
    return value


def log_text(folder):
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise PlotError(f"{folder}: {len(logs)} logs, expected command.log or run.log")
    return logs[0].read_text(), logs[0]


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not table:
        raise PlotError(f"no corners in {path}")
    return {corner["name"]: corner for corner in table}


def sample_folders(run, bench, stem, count):
    """The folders of samples 1 to count of a bench at one corner, in order; a gap or an extra one fails."""
    pattern = re.compile(rf"^{re.escape(stem)}_sample_(\d+)$")
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match:
            found[int(match[1])] = path
    if sorted(found) != list(range(1, count + 1)):
        raise PlotError(f"{folder}: samples {sorted(found)} of {stem}, expected 1 to {count}")
    return [found[number] for number in range(1, count + 1)]


def sample_figures(run, bench, stem, names, count):
    """{name: [value of every sample]} of a bench at one corner."""
    values = {name: [] for name in names}
    failed = []
    for folder in sample_folders(run, bench, stem, count):
        try:
            text, path = log_text(folder)
        except PlotError as error:
            failed.append(str(error))
            continue
        try:
            for name in names:
                values[name].append(figure(text, name, path))
        except PlotError as error:
            lines = text.strip().splitlines()
            failed.append(f"{error}, last line '{lines[-1]}'" if lines else str(error))
    if failed:
        raise PlotError(f"{len(failed)} of {count} samples of {bench} at {stem} failed:\n  " + "\n  ".join(failed))
    return values


def corner_figures(run, bench, corner, names):
    """{name: value} of a bench run once at a corner."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    text, path = log_text(folder)
    return {name: figure(text, name, path) for name in names}


def steps(path):
    """The ladder's steps in code order, as a share of vdd/1800.

    ngspice's wrdata pads the 62 steps to the 63 points of the sweep with a last row at code 31 whose value is
    0, so that row is dropped and any other row count or order fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            code, value = (float(word) for word in line.split())
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
        if not (math.isfinite(code) and math.isfinite(value)):
            raise PlotError(f"{path}:{number}: {line.strip()}")
        rows.append((code, value))
    if len(rows) == STEPS + 1 and rows[-1] == (STEPS / 2, 0.0):
        rows.pop()
    codes = [code for code, _ in rows]
    if codes != [float(code) for code in range(-STEPS // 2, STEPS // 2)]:
        raise PlotError(f"{path}: {len(rows)} steps at codes {codes[:2]} to {codes[-1:]}, "
                        f"expected {STEPS} from {-STEPS // 2} to {STEPS // 2 - 1}")
    return [value for _, value in rows]


def seeds(path):
    """Rows of the stability table, one per die, by seed."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = tuple(next(reader, ()))
        if header != SEED_COLUMNS:
            raise PlotError(f"{path}: columns {header}, expected {SEED_COLUMNS}")
        dies = []
        for number, row in enumerate(reader, 2):
            try:
                values = [float(word) for word in row]
            except ValueError:
                raise PlotError(f"{path}:{number}: unparsed line {','.join(row)}") from None
            if len(values) != len(SEED_COLUMNS) or not all(map(math.isfinite, values)):
                raise PlotError(f"{path}:{number}: {','.join(row)}")
            dies.append(dict(zip(SEED_COLUMNS, values)))
    numbers = [int(die["seed"]) for die in dies]
    if len(dies) < 2 or sorted(numbers) != list(range(1, len(dies) + 1)):
        raise PlotError(f"{path}: seeds {numbers}, expected 1 to the count of dies")
    return dies


def sweep(path):
    """{votes: [(margin, median kept, least kept, worst error)]} of the helper-data sweep for the plotted votes,
    every margin from 1 to 15 present once. A worst error of inf means that some die keeps no bit."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = tuple(next(reader, ()))
        if header != SWEEP_COLUMNS:
            raise PlotError(f"{path}: columns {header}, expected {SWEEP_COLUMNS}")
        for number, row in enumerate(reader, 2):
            try:
                margin, votes = int(row[0]), int(row[1])
                shares = [float(word) for word in row[2:4]]
                error = float(row[4])
            except (ValueError, IndexError):
                raise PlotError(f"{path}:{number}: unparsed line {','.join(row)}") from None
            if len(row) != len(SWEEP_COLUMNS) or not all(0 <= share <= 1 for share in shares) \
                    or not (0 <= error <= 1 or error == math.inf) or (margin, votes) in found:
                raise PlotError(f"{path}:{number}: {','.join(row)}")
            found[(margin, votes)] = (margin, *shares, error)
    missing = [(margin, votes) for votes in SWEEP_VOTES for margin in MARGINS if (margin, votes) not in found]
    if missing:
        raise PlotError(f"{path}: no row for margin and votes {missing[:3]}")
    return {votes: [found[(margin, votes)] for margin in MARGINS] for votes in SWEEP_VOTES}


# statistics

def sigma(values):
    if len(values) < 2:
        raise PlotError(f"a sigma from {len(values)} values")
    return statistics.stdev(values)


def gaussian(x, count, mean, spread, width):
    """Expected count per bin of the given width, for count draws of N(mean, spread)."""
    x = np.asarray(x, dtype=float)
    return count * width * np.exp(-0.5 * ((x - mean) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))


def bin_edges(values, curves, width):
    """Edges on multiples of width that hold every value and 4 sigma either side of every curve's mean."""
    low = min([*values, *(mean - 4 * spread for mean, spread in curves)])
    high = max([*values, *(mean + 4 * spread for mean, spread in curves)])
    return np.arange(math.floor(low / width), math.ceil(high / width) + 1) * width


# data of each plot

def offset_data(run, table):
    data = {}
    for name in table:
        offsets = sample_figures(run, "saoffset", f"{name}_vdd_{OFFSET_VDD:g}", ["offset_mv"], OFFSET_SAMPLES)
        model = sample_figures(run, "model", name, ["offset_mv"], MODEL_SAMPLES)
        data[name] = {"offsets": offsets["offset_mv"], "model_mean": -statistics.fmean(model["offset_mv"]),
                      "model_sigma": sigma(model["offset_mv"]), "model_vdd": table[name]["vdd"]}
    return data


def flip_data(run, table):
    names = ["difference_mv", "offset_mv", "flip_model_mv", "flip_transistors_mv"]
    data = {}
    for name in table:
        values = sample_figures(run, "model", name, names, MODEL_SAMPLES)
        data[name] = {"flips": values["flip_transistors_mv"], "flip_sigma": sigma(values["flip_transistors_mv"]),
                      "model_mean": statistics.fmean(values["flip_model_mv"]),
                      "difference_sigma": sigma(values["difference_mv"]), "offset_sigma": sigma(values["offset_mv"])}
        data[name]["root_sum"] = math.hypot(data[name]["difference_sigma"], data[name]["offset_sigma"])
    return data


def ladder_data(run, table):
    data = {}
    for name in table:
        folder = Path(run) / "spec" / "ladder" / name
        found = steps(folder / "steps.txt")
        printed = corner_figures(run, "ladder", name, ["step_min_ratio", "step_max_ratio"])

        # the file and the log round differently, so only a difference beyond rounding marks a stale file
        if abs(min(found) - printed["step_min_ratio"]) > 1e-6 or abs(max(found) - printed["step_max_ratio"]) > 1e-6:
            raise PlotError(f"{folder}: steps.txt spans {min(found):.6f} to {max(found):.6f}, the log "
                            f"{printed['step_min_ratio']:.6f} to {printed['step_max_ratio']:.6f}")
        data[name] = {"vdd": table[name]["vdd"], "steps": found}
    return data


def delay_data(run, table):
    data = {}
    for name, corner in table.items():
        delay = corner_figures(run, "sadelay", name, ["se_to_valid_ns"])["se_to_valid_ns"]
        data[name] = {"vdd": corner["vdd"], "delay": delay}
    return data


def waveform_data(run):
    """The traces of the read bench at tt, and the timing of each read in the window."""
    try:
        waves = read_post.load(Path(run) / "spec" / "read" / "tt" / "read.txt")
    except read_post.ReadError as error:
        raise PlotError(str(error)) from None
    names = ["time", "v(clk)", "v(xtop.samp)", "v(xtop.se)", "v(xtop.xsa.la)", "v(xtop.xsa.lb)", "v(q)", "v(qb)",
             "v(vdd)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise PlotError(f"read.txt has no {', '.join(missing)}")
    time = waves["time"] * 1e9
    if time[0] > WINDOW_NS[0] or time[-1] < WINDOW_NS[1]:
        raise PlotError(f"read.txt runs from {time[0]:g} to {time[-1]:g} ns, short of {WINDOW_NS}")

    vdd = float(waves["v(vdd)"][0])
    period = read_post.PERIOD
    reads = []
    for start in np.arange(WINDOW_NS[0], WINDOW_NS[1], period * 1e9) * 1e-9:
        falls = read_post.first_crossing(waves, "v(clk)", vdd / 2, start + 10e-9, start + period)
        rises = read_post.first_crossing(waves, "v(xtop.se)", vdd / 2, start + 10e-9, start + period)
        change = read_post.first_crossing(waves, "v(q)", vdd / 2, start, start + period)
        if falls is None or rises is None:
            raise PlotError(f"the read from {start * 1e9:g} ns has no CLK fall or SE rise")
        q = int(read_post.at(waves, "v(q)", start + read_post.DECIDED) > vdd / 2)
        reads.append((start, falls, rises, change, q))
    return {"waves": {name: waves[name] for name in names}, "vdd": vdd, "reads": reads}


# drawing

def figure_of(size=SIZE, rows=1, columns=1, **options):
    import matplotlib.pyplot as plt
    return plt.subplots(rows, columns, figsize=size, dpi=DPI, **options)


def save(fig, out, name):
    import matplotlib.pyplot as plt
    path = Path(out) / name
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def histogram_panels(title, data, key, curve, width, label, note, measured):
    """One panel per corner of a histogram with its model curve, and a last panel of notes."""
    fig, axes = figure_of(GRID_SIZE, math.ceil((len(data) + 1) / 3), 3, sharex=True, sharey=True, squeeze=False)
    every = [value for entry in data.values() for value in entry[key]]
    edges = bin_edges(every, [curve(entry) for entry in data.values()], width)
    x = np.linspace(edges[0], edges[-1], 400)
    for axis, (name, entry) in zip(axes.flat, data.items()):
        mean, spread = curve(entry)
        axis.hist(entry[key], bins=edges, color="0.75", edgecolor="0.35", label=measured)
        axis.plot(x, gaussian(x, len(entry[key]), mean, spread, width), color="C0", label="model")
        axis.set_title(name, fontsize=9)
        axis.text(0.03, 0.95, label(entry), transform=axis.transAxes, fontsize=7, va="top")
        axis.tick_params(labelsize=7, labelbottom=True)
    for axis in axes[-1]:
        axis.set_xlabel("mV", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("samples", fontsize=8)
    for axis in axes.flat[len(data) + 1:]:
        axis.axis("off")
    notes = axes.flat[len(data)]
    notes.axis("off")
    handles, labels = axes.flat[0].get_legend_handles_labels()
    notes.legend(handles, labels, loc="upper left", fontsize=8, frameon=False)
    text = "\n".join(textwrap.fill(paragraph, 46) for paragraph in note.splitlines())
    notes.text(0.0, 0.6, text, transform=notes.transAxes, fontsize=7, va="top")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    return fig


def offset_plot(data, out):
    def label(entry):
        return f"sigma {sigma(entry['offsets']):.2f} mV\nmodel {entry['model_sigma']:.2f} mV"

    note = (f"Histogram: offset_mv of {OFFSET_SAMPLES} samples at {OFFSET_VDD:g} V, the input that cancels the "
            f"offset O, so -O.\nCurve: N(-mean O, sigma O) of the model bench's {MODEL_SAMPLES} samples at the "
            "corner's own supply (" + ", ".join(f"{name} {entry['model_vdd']:g} V" for name, entry in data.items())
            + ").")
    fig = histogram_panels("Sense amplifier input offset", data, "offsets",
                           lambda entry: (entry["model_mean"], entry["model_sigma"]), 1.0, label, note,
                           f"extracted fl_sa, {OFFSET_VDD:g} V")
    path = save(fig, out, "offset.png")
    print(f"{path.name}:")
    for name, entry in data.items():
        print(f"  {name}: {len(entry['offsets'])} samples, mean {statistics.fmean(entry['offsets']):+.3f} mV, "
              f"sigma {sigma(entry['offsets']):.3f} mV; model O mean {-entry['model_mean']:+.3f} mV, "
              f"sigma {entry['model_sigma']:.3f} mV")


def flip_plot(data, out):
    def label(entry):
        return f"flip sigma {entry['flip_sigma']:.2f} mV\nrss(D, O) {entry['root_sum']:.2f} mV"

    note = (f"Histogram: flip points of {MODEL_SAMPLES} pairs on the reduced path, bisected on the transistors."
            "\nCurve: N(mean of the model's flip points, sqrt(sigma D^2 + sigma O^2)) from the same samples.")
    fig = histogram_panels("Flip points, transistors against the model", data, "flips",
                           lambda entry: (entry["model_mean"], entry["root_sum"]), 2.0, label, note, "transistors")
    path = save(fig, out, "flips.png")
    print(f"{path.name}:")
    for name, entry in data.items():
        print(f"  {name}: {len(entry['flips'])} samples, flip sigma {entry['flip_sigma']:.3f} mV, "
              f"sigma D {entry['difference_sigma']:.3f} mV, sigma O {entry['offset_sigma']:.3f} mV, "
              f"root sum {entry['root_sum']:.3f} mV, model mean {entry['model_mean']:+.3f} mV")


def ladder_plot(data, out):
    fig, axis = figure_of()
    codes = np.arange(-STEPS // 2, STEPS // 2) + 0.5
    for name, entry in data.items():
        axis.plot(codes, entry["steps"], marker=".", markersize=3, linewidth=0.8, label=f"{name}, {entry['vdd']:g} V")
    for limit in STEP_LIMITS:
        axis.axhline(limit, color="C3", linestyle="--", linewidth=1,
                     label="limits" if limit == STEP_LIMITS[0] else None)
    axis.set_ylim(0.7, 1.3)
    axis.set_xlim(-STEPS // 2 - 1, STEPS // 2 + 1)
    axis.set_xlabel("trim code (step to the next code)")
    axis.set_ylabel("step / (vdd/1800)")
    axis.set_title("Trim ladder steps at the bitlines")
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    fig.tight_layout()
    path = save(fig, out, "ladder.png")
    print(f"{path.name}:")
    for name, entry in data.items():
        found = entry["steps"]
        print(f"  {name}: {len(found)} steps, smallest {min(found):.4f}, largest {max(found):.4f}")


def delay_plot(data, out):
    fig, axis = figure_of()
    labels = [f"{name}\n{entry['vdd']:g} V" for name, entry in data.items()]
    bars = axis.bar(labels, [entry["delay"] for entry in data.values()], color="0.6", edgecolor="0.3")
    axis.bar_label(bars, fmt="%.2f", fontsize=8)
    axis.axhline(DELAY_LIMIT_NS, color="C3", linestyle="--", linewidth=1, label=f"limit {DELAY_LIMIT_NS:g} ns")
    axis.set_ylim(0, DELAY_LIMIT_NS * 1.2)
    axis.set_ylabel("ns")
    axis.set_title("SE to valid output, extracted sense amplifier")
    axis.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    path = save(fig, out, "se_to_valid.png")
    print(f"{path.name}:")
    for name, entry in data.items():
        print(f"  {name}, {entry['vdd']:g} V: {entry['delay']:.3f} ns")


def stability_plot(dies, out):
    fig, axis = figure_of()
    offsets = [die["offset_abs_mv"] for die in dies]
    kept = [die["kept_fraction"] for die in dies]
    axis.scatter(offsets, kept, s=18, color="C0")
    axis.axhline(KEPT_STRETCH, color="C3", linestyle="--", linewidth=1, label=f"stretch {KEPT_STRETCH:g}")
    axis.set_xlim(left=0)
    axis.set_xlabel("abs(O) at tt, mV")
    axis.set_ylabel("share of bits kept at every corner")
    axis.set_title(f"Bit stability of {len(dies)} dies, trim set at tt")
    axis.legend(fontsize=8)
    fig.tight_layout()
    path = save(fig, out, "stability.png")
    reaching = sum(share >= KEPT_STRETCH for share in kept)
    print(f"{path.name}:")
    print(f"  {len(dies)} dies, kept median {statistics.median(kept):.3f}, least {min(kept):.3f}, "
          f"most {max(kept):.3f}, {reaching} at {KEPT_STRETCH:g} or more, abs(O) {min(offsets):.2f} to "
          f"{max(offsets):.2f} mV")


def identity_plot(curves, out):
    fig, (kept_axis, error_axis) = figure_of(GRID_SIZE, 1, 2)
    for index, (votes, rows) in enumerate(curves.items()):
        margins = [row[0] for row in rows]
        kept_axis.plot(margins, [row[1] for row in rows], marker="o", markersize=3, color=f"C{index}",
                       label=f"N = {votes}")
        kept_axis.plot(margins, [row[2] for row in rows], linestyle=":", color=f"C{index}")
        finite = [(row[0], max(row[3], 1e-40)) for row in rows if math.isfinite(row[3])]
        error_axis.semilogy([margin for margin, _ in finite], [error for _, error in finite], marker="o",
                            markersize=3, color=f"C{index}", label=f"N = {votes}")
    error_axis.axhline(ERROR_TARGET, color="C3", linestyle="--", linewidth=1, label=f"{ERROR_TARGET:g}")
    kept_axis.set_xlabel("M, codes each side of T")
    kept_axis.set_ylabel("share of bits kept, median (least dotted)")
    error_axis.set_xlabel("M, codes each side of T")
    error_axis.set_ylabel("worst majority error of a kept bit")
    error_axis.set_ylim(bottom=1e-40, top=2)
    kept_axis.legend(fontsize=8)
    error_axis.legend(fontsize=8)
    fig.suptitle("Helper data over 20 dies and nine conditions", fontsize=10)
    fig.tight_layout()
    path = save(fig, out, "identity.png")
    print(f"{path.name}:")
    for votes, rows in curves.items():
        holding = [row for row in rows if row[3] < ERROR_TARGET]
        best = max(holding, key=lambda row: (row[1], -row[0]), default=None)
        text = "no margin under the target" if best is None else \
            f"M {best[0]} keeps {best[1]:.3f} (least {best[2]:.3f}) at {best[3]:.2g}"
        print(f"  N {votes}: {text}")


def waveform_plot(data, out):
    waves = data["waves"]
    time = waves["time"] * 1e9
    inside = (time >= WINDOW_NS[0]) & (time <= WINDOW_NS[1])
    fig, axes = figure_of(SIZE, 3, 1, sharex=True)
    groups = [(("v(xtop.samp)", "samp"), ("v(xtop.se)", "SE"), ("v(clk)", "CLK")),
              (("v(xtop.xsa.la)", "la"), ("v(xtop.xsa.lb)", "lb")),
              (("v(q)", "Q"), ("v(qb)", "QB"))]
    for axis, group in zip(axes, groups):
        for name, label in group:
            style = {"color": "k", "linestyle": "--"} if label == "CLK" else {}
            axis.plot(time[inside], waves[name][inside], linewidth=0.9, label=label, **style)
        axis.set_ylabel("V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    axes[-1].set_xlabel("time, ns")
    axes[0].set_title(f"Two reads at tt, {data['vdd']:g} V, 100 ns per read", fontsize=10)
    fig.tight_layout()
    path = save(fig, out, "waveform.png")

    print(f"{path.name}: vdd {data['vdd']:.3f} V, {int(inside.sum())} points from {WINDOW_NS[0]:g} to "
          f"{WINDOW_NS[1]:g} ns")
    for start, falls, rises, change, q in data["reads"]:
        held = "held" if change is None else f"changes at {change * 1e9:.1f} ns"
        print(f"  read at {start * 1e9:g} ns: CLK falls {falls * 1e9:.2f} ns, SE rises {rises * 1e9:.2f} ns, "
              f"q {q}, Q {held}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("out", nargs="?", type=Path, default=OUT)
    parser.add_argument("--seeds", type=Path, default=SEEDS)
    parser.add_argument("--sweep", type=Path, default=SWEEP)
    options = parser.parse_args()
    if not options.run.is_dir():
        raise PlotError(f"{options.run} is missing")
    if not (options.run / "report.json").is_file():
        raise PlotError(f"{options.run} has no report.json, so its run is unfinished")
    table = corners()
    drawings = {"offset.png": (lambda: offset_data(options.run, table), offset_plot),
                "flips.png": (lambda: flip_data(options.run, table), flip_plot),
                "ladder.png": (lambda: ladder_data(options.run, table), ladder_plot),
                "se_to_valid.png": (lambda: delay_data(options.run, table), delay_plot),
                "stability.png": (lambda: seeds(options.seeds), stability_plot),
                "identity.png": (lambda: sweep(options.sweep), identity_plot),
                "waveform.png": (lambda: waveform_data(options.run), waveform_plot)}

    # a plot whose inputs are incomplete is not drawn, and its earlier file is removed so that no plot of
    # another run stays beside the new ones
    complete, failures = {}, []
    for name, (reader, draw) in drawings.items():
        try:
            complete[name] = (reader(), draw)
        except PlotError as error:
            failures.append(f"{name} not drawn: {error}")
            (options.out / name).unlink(missing_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    options.out.mkdir(parents=True, exist_ok=True)
    for data, draw in complete.values():
        draw(data, options.out)
    if failures:
        raise PlotError("\n".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots: {error}")

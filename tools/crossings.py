"""Run each block's shortest bench once at the corner crossings that no locked corner covers.

python3 tools/crossings.py [--only cellpair,ladder,saresolve,sadelay,read]
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/work/crossings")
CONFIG = FOLDER / "crossings.toml"
CORES = 3

# name, process, vdd, temp, passives
CROSSINGS = [
    ("ff_low_hot_bcs", "ff", 0.9, 85, "bcs"),
    ("ss_low_cold_bcs", "ss", 0.9, -20, "bcs"),
    ("ff_low_hot_wcs", "ff", 0.9, 85, "wcs"),
]
SHORT_BENCHES = ["cellpair", "ladder", "saresolve", "sadelay"]
READ_CROSSING = "ff_low_hot_bcs"

# row, bench, what its figure is
ROWS = [
    ("cell_pair_sigma", "cellpair", "pair difference sigma"),
    ("ladder_step_low", "ladder", "smallest step / (vdd/1800)"),
    ("ladder_step_high", "ladder", "largest step / (vdd/1800)"),
    ("sa_resolve_10mv", "saresolve", "share resolving +-10 mV"),
    ("se_to_valid", "sadelay", "SE to valid"),
    ("read_pattern", "read", "bits read wrong"),
]
READ_FIGURES = ["settle_error_mv", "supply_current_ua", "clk_to_q_change_ns"]

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\((at least [^)]*|at most [^)]*|within [^)]*)\)")
SUMMARY_LINE = re.compile(r"^(\w+) (\S+)[^:]*: (.*)$")
FIGURES = re.compile(r"\w+=[^,]+(, \w+=[^,]+)*")


def config_text():
    lines = ['include = "signoff/ferlatch.toml"', 'name = "ferlatch-crossings"']
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'{part} = "{passives}"' for part in ("res", "cap", "hbt")]
    return "\n".join(lines) + "\n"


def command(benches, crossing, cores, out):
    return ["signoff", "sim", str(CONFIG), *benches, "--corner", crossing, "-j", str(cores), "--out", str(out)]


def parse_rows(text):
    """Rows judged in a signoff sim printout: name to (status, limit)."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            limit = LIMIT.search(match.group(3))
            rows[match.group(1)] = (match.group(2), limit.group(1) if limit else "")
    return rows


def parse_summaries(text):
    """Bench lines of a signoff sim printout: bench to its figures, or to the reason its runs failed."""
    benches = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.match(line.strip())
        if not match or match.group(1) == "row":
            continue
        words = match.group(3)
        if not FIGURES.fullmatch(words) or "=none" in words:
            benches[match.group(1)] = words
            continue
        figures = {}
        for name, value in re.findall(r"(\w+)=([^,\s(]+)", words):
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = value
        benches[match.group(1)] = figures
    return benches


def parse_values(path):
    """Figures of the judged rows in spec/values.csv: row to (value, unit)."""
    values = {}
    if not path.is_file():
        return values
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values[record["row"]] = (float(record["value"]), record["unit"])
    return values


class Run:
    def __init__(self, benches, crossing, cores):
        self.benches, self.crossing = benches, crossing
        label = crossing + ("." + "+".join(benches) if benches == ["read"] else "")
        self.out = FOLDER / label
        self.log = FOLDER / f"{label}.log"
        self.argv = command(benches, crossing, cores, self.out)
        self.process = None

    def start(self):
        self.stream = open(ROOT / self.log, "w")
        self.process = subprocess.Popen(self.argv, cwd=ROOT, stdout=self.stream, stderr=subprocess.STDOUT, text=True)
        return self

    def finish(self):
        self.code = self.process.wait()
        self.stream.close()
        text = (ROOT / self.log).read_text()
        self.rows = parse_rows(text)
        self.summaries = parse_summaries(text)
        self.values = parse_values(ROOT / self.out / "spec" / "values.csv")
        return self


def results(runs):
    """One record per row and crossing, and the reasons for any that could not be measured."""
    records, failures = [], []
    for run in runs:
        shell = " ".join(run.argv)
        if run.code not in (0, 1):
            failures.append(f"{shell}: exit {run.code}, see {run.log}")
        for bench in run.benches:
            summary = run.summaries.get(bench)
            if not isinstance(summary, dict):
                failures.append(f"{run.crossing} {bench}: {summary or 'no figures printed'}, see {run.log}")
        for row, bench, about in ROWS:
            if bench not in run.benches:
                continue
            status, limit = run.rows.get(row, ("not run", ""))
            value, unit = run.values.get(row, (None, ""))
            if value is None:
                failures.append(f"{run.crossing} {row}: no figure, see {run.log}")
                status = "not run"
            records.append({"crossing": run.crossing, "bench": bench, "row": row, "about": about, "value": value,
                            "unit": unit, "limit": limit, "status": status, "holds": status.startswith("met"),
                            "command": shell})
        if "read" in run.benches and isinstance(run.summaries.get("read"), dict):
            for name in READ_FIGURES:
                value = run.summaries["read"].get(name)
                records.append({"crossing": run.crossing, "bench": "read", "row": "", "about": name,
                                "value": value if isinstance(value, float) else None, "unit": "", "limit": "",
                                "status": "no limit", "holds": True, "command": shell})
    return records, failures


def table(records):
    heads = ["crossing", "bench", "row", "figure", "limit", "status"]
    lines = []
    for record in records:
        figure = "none" if record["value"] is None else f"{record['value']:.4g} {record['unit']}".strip()
        lines.append([record["crossing"], record["bench"], record["row"] or record["about"], figure, record["limit"],
                      record["status"]])
    widths = [max(len(str(line[k])) for line in [heads] + lines) for k in range(len(heads))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [heads] + lines)


def write_csv(records, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--only", default=",".join(SHORT_BENCHES + ["read"]), help="benches, with commas between them")
    args = parser.parse_args(argv)
    chosen = args.only.split(",")
    if unknown := [name for name in chosen if name not in SHORT_BENCHES + ["read"]]:
        sys.exit(f"crossings: no bench {', '.join(unknown)}")

    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text())

    # the read takes one core for about ten minutes, so the short benches share the other two
    short = [name for name in SHORT_BENCHES if name in chosen]
    read = Run(["read"], READ_CROSSING, 1).start() if "read" in chosen else None
    runs = []
    for crossing, *_ in CROSSINGS:
        if short:
            run = Run(short, crossing, CORES - 1 if read else CORES)
            print("$", " ".join(run.argv), flush=True)
            runs.append(run.start().finish())
    if read:
        print("$", " ".join(read.argv), flush=True)
        runs.append(read.finish())

    records, failures = results(runs)
    if records:
        write_csv(records, ROOT / FOLDER / "crossings.csv")
        print()
        print(table(records))
    missed = [record for record in records if not record["holds"] and record["status"] != "not run"]
    for record in missed:
        print(f"missed: {record['row']} at {record['crossing']}, {record['value']:.4g} {record['unit']} "
              f"({record['limit']})")
    for failure in failures:
        print(f"not run: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

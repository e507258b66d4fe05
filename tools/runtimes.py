"""Run times of a sign-off run, per check and per bench, from its report and its run folders.

python3 tools/runtimes.py [build/signoff/ferlatch]

A run of a bench is one ngspice process at a time, so the time from its folder's first file to its last is
its CPU time within the few percent that the scripts around it add.
"""

import json
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


def check_seconds(folder):
    """{check: wall seconds} from the run's report."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} is missing")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report}: {error}") from None


def bench_times(folder):
    """{bench: (runs, summed run seconds, span seconds)} from the spec check's run folders."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        spans = []
        for run in runs:
            stamps = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
            if stamps:
                spans.append((min(stamps), max(stamps)))
        if spans:
            total = sum(end - start for start, end in spans)
            found[bench.name] = (len(spans), total, max(end for _, end in spans) - min(start for start, _ in spans))
    if not found:
        raise ReportError(f"no runs under {spec}")
    return found


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/ferlatch")
    for name, seconds in check_seconds(folder).items():
        print(f"check {name:10s} {seconds:8.0f} s")
    total = 0.0
    for bench, (runs, summed, span) in bench_times(folder).items():
        total += summed
        print(f"bench {bench:10s} {runs:4d} runs {summed / 60:7.1f} min of runs {span / 60:6.1f} min span")
    print(f"bench total {total / 60:.1f} min of runs")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReportError as error:
        sys.exit(f"runtimes: {error}")

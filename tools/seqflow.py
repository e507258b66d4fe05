#!/usr/bin/env python3
"""Run fl_seq through the kit's OpenROAD flow and print its worst slack, route violations, cell count and core
utilisation."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
INPUTS = ["config.mk", "fl_seq.sdc", "post_cts.tcl", "tracks.tcl", "fastroute.tcl", "extract.tcl", "corner.tcl"]
THREADS = "2"
PLATFORM = "ihp-sg13g2"

# the kit's extraction rules are nominal, so wiring capacitance is taken 12 % high at the slow corner and
# 12 % low at the fast one
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}
RULES = "ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"

CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+(\d+\.?\d*)\s*$")
DESIGN_AREA = re.compile(r"^Design area (\d+) um\^2 (\d+)% utilization\.\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"^\s*(?:\[INFO DRT-\d+\]\s*)?Number of violations = (\d+)\.?\s*$", re.M)


class FlowError(Exception):
    pass


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    found = {}
    for side, value in WORST.findall(text):
        if side in found:
            raise FlowError(f"worst {side} slack is reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack '{value}' is not a number") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"worst {side} slack '{value}' means that no path was timed")
        found[side] = number
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the timing log")
    return found["max"], found["min"]


def worst_slacks(texts):
    """The worst setup and the worst hold slack over several corners' logs."""
    slacks = [corner_slacks(text) for text in texts]
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(text):
    """The violation count after the router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    return int(counts[-1])


def route_metric(text):
    """The violation count in the routing step's metrics."""
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the detailed-route metrics give no violation count") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the detailed-route metrics give '{count}' violations")
    return count


def design_size(text):
    """Placed cells (fill left out) and core utilisation in percent from the final report's cell table."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise FlowError(f"the final report holds {len(starts)} cell tables, not one")
    rows = {}
    for line in lines[starts[0] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        if match[1] in rows:
            raise FlowError(f"the cell table lists {match[1]} twice")
        rows[match[1]] = (int(match[2]), float(match[3]))
    if "Total" not in rows or "Fill cell" not in rows:
        raise FlowError("the cell table has no total or no fill row")
    total_count, core_area = rows.pop("Total")
    fill_count, fill_area = rows.pop("Fill cell")
    cells = sum(count for count, _ in rows.values())
    area = sum(area for _, area in rows.values())
    if not rows or cells + fill_count != total_count or abs(area + fill_area - core_area) > 0.05 * len(rows) + 0.1:
        raise FlowError("the cell table's rows do not add up to its total")
    if cells <= 0 or core_area <= 0:
        raise FlowError("the cell table holds no placed cell")
    utilisation = 100 * area / core_area

    # the flow's own summary line rounds both figures
    summary = DESIGN_AREA.findall(text)
    if len(summary) != 1:
        raise FlowError("the final report gives no single design area")
    if abs(int(summary[0][0]) - area) > 1 or abs(int(summary[0][1]) - utilisation) > 1:
        raise FlowError("the design area line and the cell table disagree")
    return cells, utilisation


def size_metrics(text):
    """Cell count and utilisation in percent from the final stage's metrics."""
    try:
        metrics = json.loads(text)
        cells = metrics["finish__design__instance__count__stdcell"]
        share = metrics["finish__design__instance__utilization__stdcell"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the final metrics give no cell count or utilisation") from None
    if not isinstance(cells, int) or isinstance(cells, bool) or cells <= 0 \
            or not isinstance(share, (int, float)) or isinstance(share, bool) or not 0 < share <= 1:
        raise FlowError(f"the final metrics give {cells!r} cells at {share!r} utilisation")
    return cells, 100 * share


def run(command, log, environment, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def scaled_spef(spef, scale, path):
    text = spef.read_text()
    if "*C_UNIT 1 PF" not in text or "*D_NET" not in text:
        raise FlowError(f"{spef} holds no routed net in pF")
    path.write_text(text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "logic" / "fl_seq.sv")
    options = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    rtl = options.rtl.resolve()
    if not rtl.is_file():
        raise FlowError(f"{rtl} is missing")

    # fresh run folder
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in ("inputs", "results", "logs", "reports", "objects", "timing"):
        shutil.rmtree(work / name, ignore_errors=True)
    inputs = work / "inputs"
    inputs.mkdir()
    for name in INPUTS:
        shutil.copy(FLOW / name, inputs / name)
    shutil.copy(rtl, inputs / "fl_seq.sv")

    # stock flow
    environment = dict(os.environ, SEQFLOW_INPUTS=str(inputs), NUM_CORES=THREADS, TMPDIR="/tmp")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={inputs / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_HOME={flow_home}", f"NUM_CORES={THREADS}",
         f"{work}/logs/{PLATFORM}/fl_seq/base/6_report.log"], work / "flow.log", environment, work)
    results = work / "results" / PLATFORM / "fl_seq" / "base"
    logs = work / "logs" / PLATFORM / "fl_seq" / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"))
    if route_metric((logs / "5_2_route.json").read_text()) != violations:
        raise FlowError("the detailed-route log and metrics disagree on the violation count")
    cells, utilisation = design_size((logs / "6_report.log").read_text(errors="replace"))
    metric_cells, metric_utilisation = size_metrics((logs / "6_report.json").read_text())
    if metric_cells != cells or abs(metric_utilisation - utilisation) > 0.05:
        raise FlowError("the final report and metrics disagree on the cell count or utilisation")

    # one timing session for each corner
    timing = work / "timing"
    timing.mkdir()
    spef = timing / "nominal.spef"
    session = dict(environment, SEQFLOW_ODB=str(odb), SEQFLOW_SPEF=str(spef), SEQFLOW_SDC=str(inputs / "fl_seq.sdc"),
                   SEQFLOW_RULES=f"{pdk_root}/{RULES}")
    run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(inputs / "extract.tcl")], timing / "extract.log",
        session, timing)
    texts = []
    for corner, (lib, scale) in CORNERS.items():
        corner_session = dict(session, SEQFLOW_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/{lib}",
                              SEQFLOW_SPEF=str(scaled_spef(spef, scale, timing / f"{corner}.spef")))
        texts.append(run(["openroad", "-exit", "-no_init", "-threads", THREADS, str(inputs / "corner.tcl")],
                         timing / f"{corner}.log", corner_session, timing))
    setup, hold = worst_slacks(texts)

    summary = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations, "cells": cells,
               "utilisation_percent": utilisation}
    (work / "seqflow.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"utilisation_percent = {utilisation:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)

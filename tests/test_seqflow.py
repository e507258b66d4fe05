import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import seqflow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "seqflow_slow.log").read_text()
FAST = (CASES / "seqflow_fast.log").read_text()
ROUTE = (CASES / "seqflow_route.log").read_text()


def test_one_corner_gives_setup_then_hold():
    assert seqflow.corner_slacks(SLOW) == (4.2881, 0.3789)
    assert seqflow.corner_slacks(FAST) == (4.7108, 0.1500)


@pytest.mark.parametrize("texts", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_of_both_corners_in_either_order(texts):
    assert seqflow.worst_slacks(texts) == (4.2881, 0.1500)


def test_negative_slack_keeps_its_sign():
    violated = FAST.replace("worst slack min 0.1500", "worst slack min -0.0213")
    assert seqflow.worst_slacks([SLOW, violated]) == (4.2881, -0.0213)


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("worst slack min 0.3789\n", ""),
    SLOW.replace("worst slack max 4.2881\n", ""),
    SLOW.replace("4.2881", "INF"),
    SLOW.replace("0.3789", "1e+30"),
    SLOW.replace("4.2881", "4.28.81"),
    SLOW + "worst slack min 0.2000\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slacks([text, FAST])


def test_no_corner_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slacks([])


def test_route_count_is_the_last_iteration():
    assert seqflow.route_violations(ROUTE) == 0
    assert seqflow.route_violations(ROUTE.split("[INFO DRT-0195] Start 3rd")[0]) == 12


@pytest.mark.parametrize("text", ["", ROUTE.replace("Number of violations", "Number of shorts")])
def test_missing_route_count_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(text)


def test_route_metric():
    assert seqflow.route_metric(json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}', "[1]"])
def test_garbled_route_metric_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.route_metric(text)


def test_missing_rtl_exits_non_zero_without_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "seqflow.py"), "--rtl", str(tmp_path / "none.sv")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "slack" not in done.stdout


REPORT = (CASES / "seqflow_report.log").read_text()


def test_size_from_the_cell_table():
    cells, utilisation = seqflow.design_size(REPORT)
    assert cells == 217
    assert utilisation == pytest.approx(100 * 3732.22 / 11583.13, abs=0.01)


def test_bigger_design_gives_its_own_size():
    grown = REPORT.replace("Sequential cell                          42    2057.53",
                           "Sequential cell                          84    4115.06")
    grown = grown.replace("Fill cell                              2205    7850.91",
                          "Fill cell                              2163    5793.38")
    grown = grown.replace("Design area 3732 um^2 32% utilization.", "Design area 5790 um^2 50% utilization.")
    cells, utilisation = seqflow.design_size(grown)
    assert cells == 259
    assert utilisation == pytest.approx(100 * 5789.75 / 11583.13, abs=0.01)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Cell type report:", "Cell report:"),
    REPORT + "\nCell type report:                       Count       Area\n",
    REPORT.replace("  Total                                  2422   11583.13\n", ""),
    REPORT.replace("  Fill cell                              2205    7850.91\n", ""),
    REPORT.replace("Sequential cell                          42", "Sequential cell                          24"),
    REPORT.replace("2057.53", "4057.53"),
    REPORT.replace("Design area 3732 um^2 32% utilization.", ""),
    REPORT.replace("Design area 3732 um^2 32%", "Design area 3732 um^2 64%"),
    REPORT.replace("Design area 3732", "Design area 7464"),
    REPORT.replace("  Inverter                                  9      48.99\n",
                   "  Inverter                                  9      48.99\n" * 2),
])
def test_missing_or_garbled_size_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.design_size(text)


def test_size_metrics():
    metrics = {"finish__design__instance__count__stdcell": 217,
               "finish__design__instance__utilization__stdcell": 0.3222}
    assert seqflow.size_metrics(json.dumps(metrics)) == (217, pytest.approx(32.22))


@pytest.mark.parametrize("metrics", [
    {},
    {"finish__design__instance__count__stdcell": 217},
    {"finish__design__instance__utilization__stdcell": 0.32},
    {"finish__design__instance__count__stdcell": "217", "finish__design__instance__utilization__stdcell": 0.32},
    {"finish__design__instance__count__stdcell": 0, "finish__design__instance__utilization__stdcell": 0.32},
    {"finish__design__instance__count__stdcell": 217, "finish__design__instance__utilization__stdcell": 32.2},
    {"finish__design__instance__count__stdcell": 217, "finish__design__instance__utilization__stdcell": True},
])
def test_garbled_size_metrics_fail(metrics):
    with pytest.raises(seqflow.FlowError):
        seqflow.size_metrics(json.dumps(metrics))

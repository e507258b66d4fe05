import json
import os

import pytest

import runtimes


def run_folder(root, bench, name, start, stop):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    for file, stamp in (("run.log.cmd", start), ("run.sp", start + 1), ("run.log", stop)):
        (folder / file).write_text("x")
        os.utime(folder / file, (stamp, stamp))


def test_bench_times_sum_each_run_and_span_the_bench(tmp_path):
    run_folder(tmp_path, "read", "tt", 1000, 1600)
    run_folder(tmp_path, "read", "ss_cold", 1100, 1400)
    run_folder(tmp_path, "cellpair", "tt_sample_1", 2000, 2002)
    found = runtimes.bench_times(tmp_path)
    assert found["read"] == (2, pytest.approx(900), pytest.approx(600))
    assert found["cellpair"] == (1, pytest.approx(2), pytest.approx(2))


def test_check_seconds_from_the_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 912.5}, "faults": {"seconds": 30}}}))
    assert runtimes.check_seconds(tmp_path) == {"spec": 912.5, "faults": 30.0}


@pytest.mark.parametrize("text", ["{", json.dumps({"checks": {"spec": {}}}), json.dumps({"other": 1})])
def test_a_garbled_or_missing_report_fails(tmp_path, text):
    with pytest.raises(runtimes.ReportError):
        runtimes.check_seconds(tmp_path)
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(runtimes.ReportError):
        runtimes.check_seconds(tmp_path)


def test_a_run_without_folders_fails(tmp_path):
    with pytest.raises(runtimes.ReportError):
        runtimes.bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(runtimes.ReportError):
        runtimes.bench_times(tmp_path)

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = [("benches/saoffset.py", "offset_mv"), ("benches/trim.py", "within_1mv")]


@pytest.mark.parametrize("script, figure", BENCHES)
def test_bench_without_its_environment_exits_non_zero(tmp_path, script, figure):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert figure not in done.stdout


@pytest.mark.parametrize("script, figure", BENCHES)
def test_bench_with_a_broken_netlist_exits_non_zero(tmp_path, script, figure):
    (tmp_path / "header.spice").write_text(".param vdd=0.9\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert figure not in done.stdout

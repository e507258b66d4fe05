import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("command, output", [(["circuits/gen_array.py"], "circuits/fl_array.sp"),
                                             (["benches/gen_read.py"], "benches/read.sp"),
                                             (["benches/gen_sa.py", "saresolve"], "benches/saresolve.sp"),
                                             (["benches/gen_sa.py", "sadelay"], "benches/sadelay.sp"),
                                             (["benches/gen_sa.py", "saenergy"], "benches/saenergy.sp"),
                                             (["benches/gen_path.py", "cellpair"], "benches/cellpair.sp"),
                                             (["benches/gen_path.py", "ladder"], "benches/ladder.sp"),
                                             (["benches/gen_path.py", "ladderstep"], "benches/ladderstep.sp")])
def test_generated_file_matches_its_generator(command, output):
    generator, *arguments = command
    made = subprocess.run([sys.executable, str(ROOT / generator), *arguments], capture_output=True, text=True,
                          check=True).stdout
    assert made == (ROOT / output).read_text()

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "circuits"))

import gen_array  # noqa: E402


def table(tmp_path, drop=None, load="1.5"):
    lines = [f"{side}{c}" for c in range(8) for side in ("bla", "blb", "colb")]
    lines += [f"row{r}" for r in range(16)] + ["skewa", "skewb"]
    rows = ["# generated", "line,array_ff,tiles_ff,load_ff"]
    rows += [f"{line},2,1,{load if line == 'bla3' else '0.25'}" for line in lines if line != drop]
    path = tmp_path / "wires.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_every_line_takes_its_own_load(tmp_path):
    loads = gen_array.loads(table(tmp_path))
    assert loads["bla3"] == 1.5 and loads["blb3"] == 0.25 and len(loads) == 42


def test_a_missing_line_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no load for row7"):
        gen_array.loads(table(tmp_path, drop="row7"))


def test_a_garbled_load_is_refused(tmp_path):
    with pytest.raises(ValueError):
        gen_array.loads(table(tmp_path, load="1.5x"))


def test_the_bare_array_has_no_capacitor():
    bare = gen_array.lines(bare=True)
    assert not [line for line in bare if line.lower().startswith("c")]
    assert sum(line.endswith(" fl_cell") for line in bare) == 128

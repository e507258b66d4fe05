import subprocess
import sys
from pathlib import Path

import pytest

import array_wires

ROOT = Path(__file__).resolve().parents[1]
PORTS = ("vdd vss " + " ".join(f"colb{c}" for c in range(8)) + " " + " ".join(f"row{r}" for r in range(16))
         + " skewa skewb " + " ".join(f"bla{c}" for c in range(8)) + " " + " ".join(f"blb{c}" for c in range(8)))
TILE_PORTS = "vdd colb row skewa skewb bla blb vss"


def tile(bla="1f", blb="1f"):
    return "\n".join([f".subckt fl_cell {TILE_PORTS}", f"C0 bla vss {bla}", f"C1 blb vss {blb}", "C2 colb vss 0.5f",
                      "C3 row vss 2f", "C4 skewa vss 0.25f", "C5 skewb vss 0.25f", "C6 bla mida 0.5f",
                      ".ends fl_cell", ""])


def array(extra=None):
    """Every line at its 16 or 8 tiles' share, plus a coupling between bla0 and row3, plus extra per line."""
    extra = extra or {}
    caps = []
    for c in range(8):
        for name, share in ((f"bla{c}", 16 * 2.0), (f"blb{c}", 16 * 1.0), (f"colb{c}", 16 * 0.5)):
            caps.append((name, "vss", share + extra.get(name, 0.0)))
    for r in range(16):
        caps.append((f"row{r}", "vss", 8 * 2.0 + extra.get(f"row{r}", 0.0)))
    for rail in ("skewa", "skewb"):
        caps.append((rail, "vss", 128 * 0.25 + extra.get(rail, 0.0)))
    caps.append(("bla0", "row3", 4.0))
    body = [f"C{index} {first} {second} {value:g}f" for index, (first, second, value) in enumerate(caps)]
    return "\n".join([f".subckt fl_array {PORTS}", *body, ".ends fl_array", ""])


def loads(array_text, tile_text):
    return {line: load for line, _, _, load in array_wires.wires(array_text, tile_text)}


def test_known_loads_beyond_the_tiles():
    found = loads(array({"bla5": 7.0, "skewb": 30.0}), tile(bla="1.5f"))
    assert found["bla0"] == pytest.approx(4.0)
    assert found["row3"] == pytest.approx(4.0)
    assert found["bla5"] == pytest.approx(7.0)
    assert found["blb5"] == pytest.approx(0.0, abs=1e-9)
    assert found["skewb"] == pytest.approx(30.0)
    assert found["skewa"] == pytest.approx(0.0, abs=1e-9)


def test_each_line_is_its_own():
    found = loads(array({"blb2": 3.0}), tile(bla="1.5f"))
    assert found["blb2"] == pytest.approx(3.0)
    assert found["bla2"] == pytest.approx(0.0, abs=1e-9)
    found = loads(array({"bla2": 3.0}), tile(bla="1.5f"))
    assert found["bla2"] == pytest.approx(3.0)
    assert found["blb2"] == pytest.approx(0.0, abs=1e-9)


def test_a_line_shielded_in_the_array_gets_no_load():
    found = loads(array({"bla3": -2.0}), tile(bla="1.5f"))
    assert found["bla3"] == 0.0


def test_a_tile_far_larger_than_its_array_is_refused():
    with pytest.raises(array_wires.NetlistError, match="its tiles alone"):
        array_wires.wires(array(), tile(bla="2f"))


@pytest.mark.parametrize("array_text, tile_text, message", [
    (array().replace("fl_array", "fl_arrays"), tile(), "no subcircuit fl_array"),
    (array().replace(" skewb bla0", " bla0"), tile(), "skewb is not a port"),
    (array(), tile().replace("skewa skewb", "skewa"), "skewb is not a port of fl_cell"),
    (array().replace("bla7 vss", "bla7_1 vss"), tile(bla="1.5f"), "no capacitance on bla7"),
    (array(), tile(bla="1.5f").replace("0.5f", "x"), "not a capacitance"),
])
def test_a_missing_or_garbled_netlist_is_refused(array_text, tile_text, message):
    with pytest.raises(array_wires.NetlistError, match=message):
        array_wires.wires(array_text, tile_text)


def test_the_command_writes_its_header_and_every_line(tmp_path):
    (tmp_path / "array.spice").write_text(array({"bla1": 2.0}))
    (tmp_path / "tile.spice").write_text(tile(bla="1.5f"))
    done = subprocess.run([sys.executable, str(ROOT / "tools/array_wires.py"), str(tmp_path / "array.spice"),
                           str(tmp_path / "tile.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    rows = done.stdout.splitlines()
    assert rows[0] == array_wires.HEADER and rows[1] == "line,array_ff,tiles_ff,load_ff"
    assert len(rows) == 2 + 8 * 3 + 16 + 2
    assert "bla1,34.000,32.000,2.000" in rows


def test_the_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/array_wires.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "array_wires" in done.stderr and not done.stdout

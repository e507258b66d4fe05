import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "tap_paths"))

import ladders  # noqa: E402
import tap_paths  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/tap_path_extra_via.patch"
TAPS = ("--taps", "6")

# kit values of the typical corner, Ohm per square and Ohm per cut
METAL1, METAL2, CONTACT, POLY_CONTACT, VIA = 0.110, 0.088, 17.0, 15.0, 9.0


def measure(capsys, *args):
    try:
        code = tap_paths.main([str(arg) for arg in args])
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def paths(capsys, tmp_path, library):
    path = tmp_path / "ladder.gds"
    library.write_gds(str(path))
    code, figures, error = measure(capsys, path, *TAPS)
    assert code == 0, error
    return figures


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    path = tmp_path_factory.mktemp("base") / "ladder.gds"
    ladders.ladder().write_gds(str(path))
    figures = tap_paths.measure(path, taps=6)
    return {name: float(value) for name, value in figures.items()}


# kit values

def test_values_come_from_the_kit():
    values = tap_paths.kit_values()
    assert values["Metal1"] == pytest.approx(METAL1)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert values[layer] == pytest.approx(METAL2)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        assert values[cut] == pytest.approx(VIA)
    assert (values["diffusion"], values["poly"]) == (pytest.approx(CONTACT), pytest.approx(POLY_CONTACT))
    assert (values["Cont_um"], values["Via1_um"]) == (pytest.approx(0.16), pytest.approx(0.19))


def test_deck_without_a_typical_section(tmp_path):
    deck = tmp_path / "extract.tech"
    deck.write_text("extract\n style ngspice\nend\n")
    with pytest.raises(tap_paths.PathError, match="no typical section"):
        tap_paths.kit_values(deck=deck)


# known answers

def test_path_of_known_resistance(base):
    # four diffusion contacts, two poly contacts in parallel each 1.2 um along Metal1, five Via1, and Metal2
    # of 20 squares of strap, 8 up to the group node, 15 along it, 8 down from the rail and 7.5 along the rail
    hand = 4 * CONTACT + (POLY_CONTACT + 1.2 * METAL1) / 2 + 5 * VIA + METAL2 * (20 + 8 + 15 + 8 + 7.5)
    assert base["ra1_ohm"] == pytest.approx(hand, abs=0.5)
    assert base["rb1_ohm"] == pytest.approx(hand, abs=0.5)


def test_metal2_strap_of_known_squares(capsys, tmp_path, base):
    # a quarter of the width turns the strap's 20 squares into 80
    figures = paths(capsys, tmp_path, ladders.ladder(changes={("a", 1): {"strap_width": 0.25}}))
    assert figures["ra1_ohm"] - base["ra1_ohm"] == pytest.approx(60 * METAL2, abs=0.05)


def test_added_vias(capsys, tmp_path, base):
    # the jumper adds two Via1 and trades 2 squares of Metal2 for 3 of Metal1
    figures = paths(capsys, tmp_path, ladders.ladder(changes={("a", 1): {"jumper": True}}))
    assert figures["ra1_ohm"] - base["ra1_ohm"] == pytest.approx(2 * VIA, abs=0.5)
    assert figures["path_step_a_ohm"] == pytest.approx(2 * VIA + base["ra1_ohm"] - base["ra0_ohm"], abs=0.5)


def test_second_group_of_eight(capsys, tmp_path):
    # tap 8 opens the second group, whose switch sits 5 um left of it. Tap 7's 75 squares of group node and 7.5
    # of rail become 5 and 47.5 at tap 8, and each later tap adds 10 squares of node.
    path = tmp_path / "ladder.gds"
    ladders.ladder(taps=12).write_gds(str(path))
    code, figures, error = measure(capsys, path, "--taps", "12")
    assert code == 0, error
    for side in ("a", "b"):
        assert figures[f"r{side}8_ohm"] - figures[f"r{side}7_ohm"] == pytest.approx(-30 * METAL2, abs=0.1)
        assert figures[f"r{side}10_ohm"] - figures[f"r{side}9_ohm"] == pytest.approx(10 * METAL2, abs=0.02)
        assert figures[f"path_step_{side}_ohm"] == pytest.approx(30 * METAL2, abs=0.1)


def test_drawn_alike_rails_give_equal_paths(base):
    for k in range(6):
        assert base[f"ra{k}_ohm"] == pytest.approx(base[f"rb{k}_ohm"], abs=1e-6)
    assert base["path_step_ohm"] < 1.5


def test_elimination_of_a_shuffled_chain():
    # 59 resistors of 1 Ohm in a chain whose nodes are numbered out of order, seen from both ends and node 30
    numbers = numpy.random.default_rng(7).permutation(60)
    conductance = numpy.zeros((60, 60))
    for a, b in zip(numbers, numbers[1:]):
        conductance[[a, b], [a, b]] += 1.0
        conductance[a, b] = conductance[b, a] = -1.0
    ends = [int(numbers[0]), int(numbers[30]), int(numbers[59])]
    inner = [node for node in range(60) if node not in ends]
    reduced = tap_paths.eliminate(conductance, inner, ends)
    assert reduced == pytest.approx(numpy.array([[1 / 30, -1 / 30, 0.0],
                                                 [-1 / 30, 1 / 30 + 1 / 29, -1 / 29],
                                                 [0.0, -1 / 29, 1 / 29]]), abs=1e-12)


# worst step

@pytest.mark.parametrize("worse, better", [("a", "b"), ("b", "a")])
def test_worse_rail_is_found_whichever_comes_first(capsys, tmp_path, base, worse, better):
    changes = {(worse, 2): {"jumper": True}, (better, 2): {"strap_width": 0.25}}
    figures = paths(capsys, tmp_path, ladders.ladder(changes=changes))
    rise = base["ra2_ohm"] - base["ra1_ohm"]
    assert figures[f"path_step_{worse}_ohm"] == pytest.approx(2 * VIA + rise, abs=0.5)
    assert figures[f"path_step_{better}_ohm"] == pytest.approx(60 * METAL2 + rise, abs=0.1)
    assert figures["path_step_ohm"] == figures[f"path_step_{worse}_ohm"]
    codes = (1, 2) if worse == "a" else (-2, -1)
    assert (figures["path_step_from"], figures["path_step_to"]) == codes


@pytest.mark.parametrize("side, other", [("a", "b"), ("b", "a")])
def test_rail_is_not_swapped(capsys, tmp_path, base, side, other):
    figures = paths(capsys, tmp_path, ladders.ladder(changes={(side, 3): {"jumper": True}}))
    assert figures[f"r{side}3_ohm"] - base[f"r{side}3_ohm"] == pytest.approx(2 * VIA, abs=0.5)
    assert figures[f"r{other}3_ohm"] == pytest.approx(base[f"r{other}3_ohm"], abs=1e-3)


@pytest.mark.parametrize("side", ["a", "b"])
def test_zero_stack_counts_only_across_zero(capsys, tmp_path, base, side):
    figures = paths(capsys, tmp_path, ladders.ladder(changes={(side, "zero"): {"jumper": True}}))
    assert figures[f"r{side}_zero_ohm"] - base[f"r{side}_zero_ohm"] == pytest.approx(2 * VIA, abs=0.5)

    # from code -1 to 0, Ra - Rb changes by Ra(0) + Rb(1) - Ra(zero) - Rb(zero), so either stack lowers it
    before = base["ra0_ohm"] - base["rb_zero_ohm"] - (base["ra_zero_ohm"] - base["rb1_ohm"])
    after = figures["ra0_ohm"] - figures["rb_zero_ohm"] - (figures["ra_zero_ohm"] - figures["rb1_ohm"])
    assert after - before == pytest.approx(-2 * VIA, abs=0.5)
    assert figures["path_step_zero_ohm"] == pytest.approx(abs(after), abs=1e-3)
    assert figures["path_step_ohm"] == figures["path_step_zero_ohm"]
    assert (figures["path_step_from"], figures["path_step_to"]) == (-1, 0)
    for name in ("path_step_a_ohm", "path_step_b_ohm"):
        assert figures[name] == pytest.approx(base[name], abs=1e-3)


# inputs that cannot be measured

def refused(capsys, *args):
    code, figures, error = measure(capsys, *args)
    assert code != 0
    assert figures == {}
    return error


def test_missing_file(capsys, tmp_path):
    assert "no file" in refused(capsys, tmp_path / "absent.gds")


def test_text_in_place_of_a_gds(capsys, tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    assert "not a GDS" in refused(capsys, path)


def test_truncated_gds(capsys, tmp_path):
    whole = tmp_path / "whole.gds"
    ladders.ladder().write_gds(str(whole))
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:400])
    assert "cannot read" in refused(capsys, path, *TAPS)


def test_missing_tap_switch(capsys, tmp_path):
    path = tmp_path / "ladder.gds"
    ladders.ladder(missing=[("b", 3)]).write_gds(str(path))
    assert "no device between gb0 and tap3" in refused(capsys, path, *TAPS)


def test_open_strap(capsys, tmp_path):
    path = tmp_path / "ladder.gds"
    ladders.ladder(taps=10, changes={("a", 9): {"broken": True}}).write_gds(str(path))
    error = refused(capsys, path, "--taps", "10")
    assert "ga1 and tap9" in error and "open" in error


def test_unlabelled_ladder(capsys, tmp_path):
    path = tmp_path / "ladder.gds"
    ladders.ladder(labels=False).write_gds(str(path))
    assert "no net labelled" in refused(capsys, path, *TAPS)


def test_shorted_taps(capsys, tmp_path):
    library = ladders.ladder()
    ladders.box(library.cells[0], "Metal1", 10.0, -0.5, 20.0, 0.5)
    path = tmp_path / "ladder.gds"
    library.write_gds(str(path))
    assert "tap1 and tap2 are one net" in refused(capsys, path, *TAPS)


def test_fewer_taps_than_asked(capsys, tmp_path):
    path = tmp_path / "ladder.gds"
    ladders.ladder().write_gds(str(path))
    assert "tap6" in refused(capsys, path, "--taps", "7")


def test_command_line_exit_status(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/tap_paths.py"), str(tmp_path / "absent.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no file" in done.stderr


# the drawn ladder and its planted fault

def draw(folder):
    subprocess.run([sys.executable, "layout/fl_ladder.py", "ladder.gds"], cwd=folder, check=True)
    return tap_paths.measure(folder / "ladder.gds")


def test_drawn_ladder_holds_its_paths_and_the_fault_breaks_them(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    drawn = draw(tmp_path)
    assert 0 < float(drawn["path_step_ohm"]) < 1.0

    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    faulty = draw(tmp_path)
    assert float(faulty["path_step_ohm"]) > 2.0
    assert (faulty["path_step_from"], faulty["path_step_to"]) in (("12", "13"), ("13", "14"))
    assert float(faulty["ra13_ohm"]) - float(drawn["ra13_ohm"]) == pytest.approx(VIA + VIA / 5, abs=1.0)
    assert faulty["rb13_ohm"] == drawn["rb13_ohm"]

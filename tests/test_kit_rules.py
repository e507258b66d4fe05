import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases" / "kit_rules"))

import kit_rules  # noqa: E402
import layouts  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TOLERANCE_UM = 0.005


def measure(capsys, *args):
    try:
        code = kit_rules.main([str(arg) for arg in args])
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def run_case(capsys, tmp_path, library, *options):
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return measure(capsys, path, *options)


def distance(capsys, tmp_path, library):
    code, figures, error = run_case(capsys, tmp_path, library, "--rules", "lu_b")
    assert code == 0, error
    return figures["lu_b_max_distance_um"]


def count(capsys, tmp_path, library, rule):
    code, figures, error = run_case(capsys, tmp_path, library, "--rules", rule)
    assert code == 0, error
    return figures[f"{rule}_short_spaces"]


# layer map

def test_layers_match_the_kit_layer_map():
    text = LAYER_FILE.read_text()
    pairs = dict(re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)</source>", text))
    for name, (number, datatype) in kit_rules.LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        assert pairs[key] == f"{number}/{datatype}", name


# latch-up distance

@pytest.mark.parametrize("length, expected", [(39.8, 19.9), (40.2, 20.1)])
def test_farthest_point_between_two_ties_is_mid_strip(capsys, tmp_path, length, expected):
    found = distance(capsys, tmp_path, layouts.strip_between_ties(length))
    assert found == pytest.approx(expected, abs=TOLERANCE_UM)
    assert (found <= 20) == (expected < 20)


def test_distance_is_euclidean_across_a_diagonal(capsys, tmp_path):
    found = distance(capsys, tmp_path, layouts.corner_tie(9, 12))
    assert found == pytest.approx(15.0, abs=TOLERANCE_UM)


def test_farthest_point_can_lie_inside_the_area(capsys, tmp_path):
    found = distance(capsys, tmp_path, layouts.square_with_corner_ties(30))
    assert found == pytest.approx(15 * math.sqrt(2), abs=TOLERANCE_UM)


@pytest.mark.parametrize("lengths", [(12, 18), (18, 12)])
def test_worst_area_is_taken_in_either_order(capsys, tmp_path, lengths):
    assert distance(capsys, tmp_path, layouts.two_areas(lengths)) == pytest.approx(18, abs=TOLERANCE_UM)


def test_hierarchy_is_flattened(capsys, tmp_path):
    found = distance(capsys, tmp_path, layouts.placed_cells())
    assert found == pytest.approx(math.hypot(12, 3), abs=TOLERANCE_UM)


def test_wells_and_blocks_follow_the_kit(capsys, tmp_path):
    assert distance(capsys, tmp_path, layouts.wells_and_blocks()) == pytest.approx(10, abs=TOLERANCE_UM)


def test_cell_is_chosen_among_top_cells(capsys, tmp_path):
    path = tmp_path / "tops.gds"
    layouts.two_tops().write_gds(str(path))
    code, figures, _ = measure(capsys, path, "--cell", "second", "--rules", "lu_b")
    assert code == 0
    assert figures["lu_b_max_distance_um"] == pytest.approx(8, abs=TOLERANCE_UM)


# wide-line spacing

@pytest.mark.parametrize("width, space, run, expected", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.31, 0.22, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
    (0.29, 0.21, 1.1, 0),
])
@pytest.mark.parametrize("long_neighbor", [True, False])
def test_metal1_beside_a_wide_line(capsys, tmp_path, width, space, run, expected, long_neighbor):
    library = layouts.line_pair("Metal1", width, space, run, long_neighbor=long_neighbor)
    assert count(capsys, tmp_path, library, "m1_e") == expected


def test_gap_between_two_wide_lines_counts_once(capsys, tmp_path):
    library = layouts.line_pair("Metal1", 0.31, 0.21, 1.1, neighbor_width=0.31)
    assert count(capsys, tmp_path, library, "m1_e") == 1


def test_each_side_of_a_wide_line_counts(capsys, tmp_path):
    assert count(capsys, tmp_path, layouts.wide_between_neighbors(), "m1_e") == 2


def test_line_between_wide_lines_leaves_two_places(capsys, tmp_path):
    code, figures, _ = run_case(capsys, tmp_path, layouts.line_between_wide_lines(), "--rules", "m1_e,m1_m5_f")
    assert code == 0
    assert figures == {"m1_e_short_spaces": 2, "m1_m5_f_short_spaces": 2}


def test_overlapping_narrow_shapes_make_a_wide_line(capsys, tmp_path):
    assert count(capsys, tmp_path, layouts.wide_from_two_narrow(), "m1_e") == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, run, expected", [
    (0.40, 0.23, 1.1, 1),
    (0.40, 0.25, 1.1, 0),
    (0.40, 0.23, 0.9, 0),
    (0.38, 0.23, 1.1, 0),
])
def test_upper_metals_beside_a_wide_line(capsys, tmp_path, layer, width, space, run, expected):
    library = layouts.line_pair(layer, width, space, run, neighbor_width=0.2)
    assert count(capsys, tmp_path, library, "m2_m5_e") == expected


@pytest.mark.parametrize("counts", [(("Metal2", 1), ("Metal4", 2)), (("Metal4", 2), ("Metal2", 1))])
def test_counts_add_over_layers_in_either_order(capsys, tmp_path, counts):
    assert count(capsys, tmp_path, layouts.lines_on_layers(counts), "m2_m5_e") == 3


def test_metal1_takes_its_own_space(capsys, tmp_path):
    library = layouts.lines_on_layers([("Metal1", 2)])
    code, figures, _ = run_case(capsys, tmp_path, library, "--rules", "m1_e,m1_m5_f")
    assert code == 0
    assert figures == {"m1_e_short_spaces": 0, "m1_m5_f_short_spaces": 0}


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.61, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
    (9.9, 0.59, 10.1, 0),
])
def test_lines_over_10_um(capsys, tmp_path, layer, width, space, run, expected):
    library = layouts.line_pair(layer, width, space, run, neighbor_width=0.2)
    assert count(capsys, tmp_path, library, "m1_m5_f") == expected


@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 50.1, 1),
    (5.1, 5.1, 50.1, 0),
    (5.1, 4.9, 49.9, 0),
    (4.9, 4.9, 50.1, 0),
])
def test_topmetal2_beside_a_wide_line(capsys, tmp_path, width, space, run, expected):
    library = layouts.line_pair("TopMetal2", width, space, run, neighbor_width=2)
    assert count(capsys, tmp_path, library, "tm2_br") == expected


def test_inductor_line_is_not_a_wide_line(capsys, tmp_path):
    assert count(capsys, tmp_path, layouts.inductor_line(4.9), "tm2_br") == 0


def test_every_rule_by_default(capsys, tmp_path):
    code, figures, _ = run_case(capsys, tmp_path, layouts.every_rule())
    assert code == 0
    assert figures == {"lu_b_max_distance_um": pytest.approx(10, abs=TOLERANCE_UM), "m1_e_short_spaces": 0,
                       "m2_m5_e_short_spaces": 1, "m1_m5_f_short_spaces": 0, "tm2_br_short_spaces": 0}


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
    layouts.every_rule().write_gds(str(whole))
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:150])
    assert "cannot read" in refused(capsys, path)


def test_missing_top_cell(capsys, tmp_path):
    path = tmp_path / "case.gds"
    layouts.every_rule().write_gds(str(path))
    assert "no cell nosuch" in refused(capsys, path, "--cell", "nosuch")


def test_gds_without_cells(capsys, tmp_path):
    path = tmp_path / "empty.gds"
    layouts.library().write_gds(str(path))
    assert "no cell" in refused(capsys, path)


def test_two_top_cells_need_a_choice(capsys, tmp_path):
    path = tmp_path / "tops.gds"
    layouts.two_tops().write_gds(str(path))
    assert "--cell" in refused(capsys, path)


@pytest.mark.parametrize("drawing, message", [
    (layouts.metal_only, "no Activ"),
    (layouts.n_plus_in_well_only, "no N+ area"),
    (layouts.n_plus_without_tie, "no substrate tie"),
])
def test_latchup_without_its_layers(capsys, tmp_path, drawing, message):
    path = tmp_path / "case.gds"
    drawing().write_gds(str(path))
    assert message in refused(capsys, path)


@pytest.mark.parametrize("rule", ["m2_m5_e", "tm2_br"])
def test_spacing_without_its_layers(capsys, tmp_path, rule):
    path = tmp_path / "case.gds"
    layouts.metal_only().write_gds(str(path))
    assert rule in refused(capsys, path, "--rules", f"m1_e,{rule}")


def test_unknown_rule(capsys, tmp_path):
    path = tmp_path / "case.gds"
    layouts.every_rule().write_gds(str(path))
    refused(capsys, path, "--rules", "m6_e")


def test_command_line_exit_status(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/kit_rules.py"), str(tmp_path / "absent.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no file" in done.stderr

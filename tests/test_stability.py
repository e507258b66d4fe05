import pytest

import agreement
import identity_seeds
import ngspice
import search
import stability
import stability_seeds


def test_corner_table_is_the_locked_one():
    corners = stability.corners()
    assert list(corners) == ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
    assert corners["ss_cold"]["vdd"] == 0.9 and corners["ss_cold"]["temp"] == -20


def test_missing_corner_table_fails(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        stability.corners(empty)


def test_header_draws_mismatch_at_the_corner():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 0.9, "temp": -20, "res": "wcs", "cap": "wcs"}
    text = stability.header(corner, 7, "reltol=1e-4")
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "hbt_typ_mismatch" in text
    assert ".option seed=7 reltol=1e-4" in text and ".temp -20" in text and ".param vdd=0.9" in text
    assert "dio_ss" in stability.header(corner, 7, "")
    assert "dio_tt" in stability.header(dict(corner, process="sf"), 7, "")


def test_pair_differences_in_order_and_missing_one_fails():
    figures = {f"d{bit}": [float(bit)] for bit in range(stability.BITS)}
    assert stability.differences(figures)[:3] == [0.0, 1.0, 2.0]
    del figures["d5"]
    with pytest.raises(ngspice.SimulationError):
        stability.differences(figures)


def test_pairs_deck_reads_both_sides_of_every_pair():
    text = stability.pairs_deck("h.spice", "n.spice")
    assert text.count("fl_cell") == stability.BITS
    assert "let d127 = 1000 * (v(bla127) - v(blb127))" in text


def test_noise_deck_has_no_klu():
    text = stability.noise_deck("h.spice", "n.spice")
    assert "klu" not in text.lower()
    assert "noise v(xsa.la, xsa.lb) vref" in text


def point(x, high, soft):
    return search.Point(x, high, (soft,))


def test_flip_inside_the_bracket_from_the_split():
    readings = {0.0: point(0.0, False, -3.0), 0.09: point(0.09, True, 6.0)}
    assert agreement.flip(lambda mv: readings[round(mv, 3)], 0.045, 0.09) == pytest.approx(0.03)


def test_within_falls_back_on_the_middle():
    points = [point(0.0, False, 5.0), point(0.1, True, -5.0)]
    assert search.within(points) == pytest.approx(0.05)
    with pytest.raises(search.SearchError):
        search.within([point(0.0, False, -1.0)])


def test_seed_figures_parse_and_fail():
    text = "seed = 3\noffset_abs_mv = 1.2\nnoise_mv = 0.5\nunstable_fraction = 0.3\nkept_fraction = 0.8\ntrim_code = -2\n"
    assert stability_seeds.parse(text, 3)["kept_fraction"] == pytest.approx(0.8)
    with pytest.raises(stability_seeds.RunError):
        stability_seeds.parse(text, 4)
    with pytest.raises(stability_seeds.RunError):
        stability_seeds.parse(text.replace("kept_fraction", "kept"), 3)


def test_seed_table_counts_dies_that_keep_ninety_percent():
    figures = {"offset_abs_mv": 1.0, "noise_mv": 0.5, "unstable_fraction": 0.3, "trim_code": 1}
    results = {1: dict(figures, kept_fraction=0.95), 2: dict(figures, kept_fraction=0.8)}
    assert "1 of 2 dies at 0.9 or more" in stability_seeds.table(results)
    assert "least 0.800, most 0.950" in stability_seeds.table({2: results[2], 1: results[1]})


def test_nine_conditions_add_the_tt_process_at_the_ends():
    every = stability.conditions(stability.corners())
    assert list(every)[:5] == ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
    extra = {name: (every[name]["process"], every[name]["vdd"], every[name]["temp"]) for name in list(every)[5:]}
    assert extra == {"tt_0v9_cold": ("tt", 0.9, -20), "tt_0v9_hot": ("tt", 0.9, 85),
                     "tt_1v32_cold": ("tt", 1.32, -20), "tt_1v32_hot": ("tt", 1.32, 85)}
    assert "mos_tt_mismatch" in stability.header(every["tt_0v9_hot"], 1, "")
    with pytest.raises(ValueError):
        stability.conditions({"tt_0v9_cold": {}})


@pytest.mark.parametrize("text", ["4.5", "", "many", "0", "16"])
def test_garbled_margin_fails(monkeypatch, text):
    monkeypatch.setenv("IDENTITY_MARGIN", text)
    with pytest.raises(ValueError):
        stability.setting("IDENTITY_MARGIN", stability.helper.MARGIN, stability.helper.check_margin)


def test_votes_from_the_environment(monkeypatch):
    monkeypatch.setenv("IDENTITY_VOTES", "15")
    assert stability.setting("IDENTITY_VOTES", stability.helper.VOTES, stability.helper.check_votes) == 15
    monkeypatch.setenv("IDENTITY_VOTES", "14")
    with pytest.raises(ValueError):
        stability.setting("IDENTITY_VOTES", stability.helper.VOTES, stability.helper.check_votes)
    monkeypatch.delenv("IDENTITY_VOTES")
    assert stability.setting("IDENTITY_VOTES", stability.helper.VOTES, stability.helper.check_votes) == stability.helper.VOTES


class FixedLadder:
    def step(self):
        return 0.6


def test_recorded_figures_read_back_for_the_sweep(tmp_path):
    every = stability.conditions(stability.corners())
    pairs = [0.01 * bit for bit in range(stability.BITS)]
    measured = {name: (pairs, -1.0, {}, FixedLadder()) for name in every}
    path = tmp_path / "identity.json"
    stability.record(path, 5, every, measured, {name: 0.5 for name in every})
    model = identity_seeds.parse_die(path.read_text(), 5, list(every))
    flips, step, noise = model["tt_1v32_hot"]
    assert flips[3] == pytest.approx(0.97) and step == 0.6 and noise == 0.5
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse_die(path.read_text(), 6, list(every))

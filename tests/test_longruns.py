import pytest

import longruns


def test_share_interval_known_answers():
    assert longruns.share_interval(29, 30) == pytest.approx((0.833, 0.994), abs=0.002)
    low, high = longruns.share_interval(300, 300)
    assert low == pytest.approx(0.9874, abs=0.001) and high == pytest.approx(1.0)
    assert longruns.share_interval(0, 30)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("hits, count", [(31, 30), (-1, 30), (0, 0)])
def test_share_interval_refuses_impossible_counts(hits, count):
    with pytest.raises(ValueError):
        longruns.share_interval(hits, count)


def test_chi2_and_normal_quantiles():
    assert longruns.normal_quantile(0.975) == pytest.approx(1.95996, abs=1e-4)
    assert longruns.chi2_quantile(0.975, 29) == pytest.approx(45.72, rel=0.01)
    assert longruns.chi2_quantile(0.025, 29) == pytest.approx(16.05, rel=0.01)


def test_sigma_interval_needs_eleven_values():
    with pytest.raises(ValueError):
        longruns.sigma_interval([1.0, 2.0, 3.0])


def test_sigma_interval_of_thirty_values():
    values = [(-1) ** k * (1 + k % 3) for k in range(30)]
    estimate, low, high = longruns.sigma_interval(values)
    assert estimate == pytest.approx(longruns.sigma(values))
    assert low / estimate == pytest.approx(0.796, abs=0.01) and high / estimate == pytest.approx(1.344, abs=0.01)
    assert longruns.sigma([1.0, 3.0]) == pytest.approx(1.41421, abs=1e-4)


def samples(name, values):
    return {number: {name: value} for number, value in enumerate(values, 1)}


def test_summary_of_trim_counts_the_share_within_one_millivolt():
    found = samples("residual_mv", [0.2, -0.99, 1.01, -1.5, 0.0] * 3)
    lines, failed = longruns.summary("trim", "ss_cold", found, 15)
    assert failed == []
    assert "within 1 mV 9/15 = 0.600" in lines[0]


def test_summary_lists_samples_that_failed():
    found = samples("offset_mv", [1.0, -2.0, 3.0] * 5)
    for number in found:
        found[number]["previous_shift_mv"] = 0.05
    del found[2]
    lines, failed = longruns.summary("saoffset", "ff_hot", found, 15)
    assert failed == [2]
    assert lines[-1] == "saoffset ff_hot: 1 samples failed: [2]"


def test_summary_of_the_ladder_takes_the_worst_step_of_either_side():
    found = {1: {"step_min_ratio": 0.9, "step_max_ratio": 1.3}, 2: {"step_min_ratio": 0.7, "step_max_ratio": 1.1},
             3: {"step_min_ratio": 0.95, "step_max_ratio": 1.05}}
    lines, _ = longruns.summary("ladder", "ss_cold", found, 3)
    assert "1/3" in lines[0]
    assert "smallest step 0.700, largest 1.300" in lines[1]


def test_sample_figures_reads_each_log_and_refuses_a_sample_without_one(tmp_path):
    bench = tmp_path / "spec" / "saoffset"
    (bench / "ss_cold_vdd_0.9_sample_1").mkdir(parents=True)
    (bench / "ss_cold_vdd_0.9_sample_1" / "command.log").write_text("offset_mv = -1.25\ndecisions = 7\n")
    assert longruns.sample_figures(tmp_path, "saoffset") == {1: {"offset_mv": -1.25, "decisions": 7.0}}
    (bench / "ss_cold_vdd_0.9_sample_2").mkdir()
    with pytest.raises(longruns.RunError):
        longruns.sample_figures(tmp_path, "saoffset")


def test_garbled_figure_is_a_failed_sample():
    found = samples("diff_mv", [1.0, -1.0] * 7)
    found[2] = {"other": 2.0}
    _, failed = longruns.summary("cellpair", "ss_cold", found, 14)
    assert failed == [2]


def test_config_leaves_out_only_the_rows_kept_at_a_crossing(tmp_path):
    text = '[[spec]]\nname = "trimmed_offset"\nsamples = 30\n\n[[spec]]\nname = "trimmed_offset_sf_cold"\n' \
           'samples = 30\n\n[[bench]]\nname = "trim"\n'
    kept = longruns.without_crossing_rows(text)
    assert 'name = "trimmed_offset"' in kept and "_sf_cold" not in kept and '[[bench]]\nname = "trim"' in kept


def test_run_refuses_a_corner_it_does_not_take():
    with pytest.raises(longruns.RunError):
        longruns.run("trim300", "tt")

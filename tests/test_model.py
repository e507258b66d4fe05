import math

import pytest

from model import die, equations, noise


def test_flip_point_is_minus_difference_and_offset():
    assert equations.flip_point(2.0, 0.5) == pytest.approx(-2.5)
    assert equations.flip_point(-2.0, 0.5) == pytest.approx(1.5)


def test_offset_of_each_sign_moves_the_flip_the_other_way():
    # the offset bench reports the input that cancels O, so a flip of +1.2 mV there is O = -1.2 mV
    assert equations.flip_point(0.0, -1.2) == pytest.approx(1.2)
    assert equations.flip_point(0.0, 1.2) == pytest.approx(-1.2)


def test_reads_high_above_the_flip_only():
    assert equations.reads_high(1.0, -0.5, 0.0)
    assert not equations.reads_high(1.0, -0.5, -0.6)
    assert not equations.reads_high(-1.0, 0.5, 0.5)


def test_step_is_vdd_over_1800():
    assert equations.step(0.9) == pytest.approx(0.5)
    assert equations.step(1.2, gain=1.1) == pytest.approx(0.7333, abs=1e-4)


def test_known_die_gives_known_codes_median_and_residual():
    step = 0.5
    offset = -1.0
    differences = [-3.1, -1.6, -0.2, 0.3, 2.9]
    flips = [equations.flip_point(d, offset) for d in differences]
    assert flips == pytest.approx([4.1, 2.6, 1.2, 0.7, -1.9])
    assert [round(equations.flip_code(f, step)) for f in flips] == [8, 5, 2, 1, -4]
    trim = equations.trim_code(flips, step)
    assert trim == 2
    assert equations.residual(trim, step, offset) == pytest.approx(0.0)
    assert equations.residual(-trim, step, offset) == pytest.approx(-2.0)


def test_trim_code_stays_in_range():
    assert equations.trim_code([40.0] * 3, 0.5) == 31
    assert equations.trim_code([-40.0] * 3, 0.5) == -31


def test_first_changed_code_of_each_polarity():
    step = 0.5
    assert equations.first_changed_code(0.3, step, 1) == 1
    assert equations.first_changed_code(0.3, step, -1) is None
    assert equations.first_changed_code(-0.3, step, -1) == -1
    assert equations.first_changed_code(-0.3, step, 1) is None
    assert equations.first_changed_code(15.2, step, 1) == 31
    assert equations.first_changed_code(15.6, step, 1) is None
    assert equations.first_changed_code(-15.4, step, -1) == -31


def test_flip_on_a_code_boundary():
    # at exactly k s the sum is zero, which reads low
    assert equations.first_changed_code(1.0, 0.5, 1) == 3
    assert equations.first_changed_code(-1.0, 0.5, -1) == -2


def test_read_error_and_unstable_share():
    assert equations.read_error(0.0, 0, 0.5, 0.4) == pytest.approx(0.5)
    assert equations.read_error(1.2, 0, 0.5, 0.4) == pytest.approx(0.5 * math.erfc(3 / math.sqrt(2)))
    assert equations.read_error(1.2, 2, 0.5, 0.4) == pytest.approx(equations.read_error(-0.2, 0, 0.5, 0.4))
    assert equations.unstable_share([0.0, 0.5, 2.0, -3.0], 0, 0.5, 0.4) == pytest.approx(0.5)


def test_in_range_share():
    assert equations.in_range_share([15.0, -15.5, 15.6, -20.0], 0.5) == pytest.approx(0.5)


def test_kept_share_with_trim_skew():
    corners = {"one": ([1.0, -1.0, 0.2], 0.0, 0.0), "two": ([1.0, -1.0, 0.2], -0.5, 0.0),
               "three": ([2.0, -2.0, 0.4], 0.0, -0.3)}
    assert equations.kept_share(corners) == pytest.approx(2 / 3)
    assert equations.values([1.0, -1.0], 0.5, 0.6) == [1, 1]


@pytest.mark.parametrize("bad", [None, "1.0", float("nan"), float("inf"), True])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        equations.flip_point(bad, 0.0)
    with pytest.raises(ValueError):
        equations.residual(1, 0.5, bad)


def test_missing_inputs_fail():
    with pytest.raises(ValueError):
        equations.trim_code([], 0.5)
    with pytest.raises(ValueError):
        equations.flip_code(1.0, 0.0)
    with pytest.raises(ValueError):
        equations.kept_share({})
    with pytest.raises(ValueError):
        equations.kept_share({"one": ([1.0], 0.0, 0.0), "two": ([1.0, 2.0], 0.0, 0.0)})
    with pytest.raises(ValueError):
        equations.first_changed_code(1.0, 0.5, 0)


def test_noise_estimates():
    # kT/C of 41 fF at 27 C is 0.318 mV, and the latch estimate counts both nodes
    assert noise.sampled(27, 41) == pytest.approx(0.3179, abs=2e-4)
    assert noise.latch(27, 41) == pytest.approx(0.3179 * math.sqrt(2), abs=3e-4)
    assert noise.latch(85, 41) > noise.latch(-20, 41)
    assert noise.total(0.3, 0.4) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        noise.total()
    with pytest.raises(ValueError):
        noise.sampled(27, 0)


def test_synthetic_die_is_fixed_by_seed():
    first = die.synthetic(3)
    assert die.synthetic(3) == first
    assert die.synthetic(4) != first
    differences, offset, step = first
    assert len(differences) == die.BITS
    assert die.flips(differences, offset)[0] == pytest.approx(-(differences[0] + offset))

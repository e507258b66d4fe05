import pytest

import search


def comparator(flip, lag=0.0, gain=2.0, soft=True):
    """place(x) of a decision that is high above flip; its soft figure crosses zero lag away from it."""
    readings = []

    def place(x):
        readings.append(x)
        return search.Point(x, x > flip, (gain * (x - flip + lag) if soft else 1.0,))
    return place, readings


@pytest.mark.parametrize("flip", [0.0, 1.23, -1.23, 3.08, -9.9, 15.2, -31.0, 0.049, -0.051])
@pytest.mark.parametrize("lag", [0.0, 0.2, -0.2, 2.0, 0.015, -0.015])
def test_find_flip_known_answer(flip, lag):
    place, readings = comparator(flip, lag)
    found = search.find_flip(place, 0.0, 4.0)
    assert abs(found - flip) <= search.TOLERANCE_MV / 2
    assert len(readings) <= 14


@pytest.mark.parametrize("flip", [2.71, -2.71])
def test_find_flip_without_a_useful_soft_figure_still_closes(flip):
    place, _ = comparator(flip, soft=False)
    assert abs(search.find_flip(place, 0.0, 4.0) - flip) <= search.TOLERANCE_MV / 2


def test_find_flip_near_a_start_takes_two_readings():
    place, readings = comparator(0.32, lag=0.1)
    found = search.find_flip(place, 0.3, search.TOLERANCE_MV)
    assert abs(found - 0.32) <= search.TOLERANCE_MV / 2
    assert readings == pytest.approx([0.25, 0.35])


def test_find_flip_out_of_range_fails():
    place, _ = comparator(60.0)
    with pytest.raises(search.SearchError):
        search.find_flip(place, 0.0, 4.0, widest=48.0)


def test_find_flip_refuses_a_falling_decision():
    with pytest.raises(search.SearchError):
        search.find_flip(lambda x: search.Point(x, x < 1.0, (1.0 - x,)), 0.0, 4.0)


def test_bracket_takes_the_closest_pair():
    points = [search.Point(-2, False, (0,)), search.Point(0.5, False, (0,)), search.Point(3, True, (0,)),
              search.Point(1.0, True, (0,))]
    low, high = search.bracket(points, 0.1)
    assert (low.x, high.x) == (0.5, 1.0)
    low, high = search.bracket(list(reversed(points)), 0.1)
    assert (low.x, high.x) == (0.5, 1.0)


def test_soft_zero_in_both_orders_and_without_a_rise():
    first, second = search.Point(1.0, False, (-1.0,)), search.Point(3.0, True, (3.0,))
    assert search.soft_zero(first, second) == pytest.approx(1.5)
    assert search.soft_zero(second, first) == pytest.approx(1.5)
    assert search.soft_zero(search.Point(1.0, False, (3.0,)), search.Point(3.0, True, (-1.0,))) is None


def test_soft_zero_takes_the_latest_figure_that_has_not_saturated():
    first, second = search.Point(-1.0, False, (-2.0, -30.0, -500.0)), search.Point(1.0, True, (6.0, 50.0, 700.0))
    assert search.soft_zero(first, second) == pytest.approx(-1.0 + 30.0 * 2.0 / 80.0)
    both = search.Point(-1.0, False, (-2.0, -30.0, -40.0)), search.Point(1.0, True, (6.0, 50.0, 40.0))
    assert search.soft_zero(*both) == pytest.approx(0.0)
    saturated = search.Point(-1.0, False, (-200.0,)), search.Point(1.0, True, (300.0,))
    assert search.soft_zero(*saturated) is None


def test_find_flip_through_a_soft_figure_that_saturates():
    flip, readings = 3.06, []

    def place(x):
        readings.append(x)
        early = 2.0 * (x - flip + 1.2)
        late = max(-700.0, min(700.0, 400.0 * (x - flip)))
        return search.Point(x, x > flip, (early, late))
    assert abs(search.find_flip(place, 0.0, 4.0) - flip) <= search.TOLERANCE_MV / 2
    assert len(readings) <= 10


def test_bisect_known_answer_and_a_bad_bracket():
    assert abs(search.bisect(lambda x: x > 0.37, -5.0, 5.0, 0.1) - 0.37) <= 0.05
    with pytest.raises(search.SearchError):
        search.bisect(lambda x: x > 9.0, -5.0, 5.0, 0.1)


def test_nearest_prefers_the_smaller_code_on_a_tie():
    assert search.nearest({-1: -0.5, 1: 0.5, 2: 1.0}, 0.0) == -1
    assert search.nearest({2: 1.0, 1: 0.5}, 0.9) == 2


@pytest.mark.parametrize("first, second, expected", [(0.1, -0.25, -0.25), (-0.25, 0.1, -0.25),
                                                     (0.4, -0.05, 0.4), (-0.05, 0.4, 0.4)])
def test_worse_keeps_the_larger_magnitude_and_its_sign_in_both_orders(first, second, expected):
    assert search.worse(first, second) == expected


@pytest.mark.parametrize("flip", [0.17, 1.23, 3.08])
def test_find_flip_closes_where_readings_land_short_of_their_aim(flip):
    readings = []

    def place(x):
        reached = 0.99 * x
        readings.append(reached)
        return search.Point(reached, reached > flip, (2.0 * (reached - flip + 0.015),))
    found = search.find_flip(place, 0.0, 4.0)
    assert abs(found - flip) <= search.TOLERANCE_MV / 2
    assert len(readings) <= 14

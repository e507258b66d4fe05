import json
import math

import pytest

import identity_seeds
from model import equations, helper

STEP = 0.5


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def even_die(shift_mv=0.0):
    # flips 0.1 mV apart with the median at 1.0 mV, so code 2 reads exactly 64 ones and code 1 reads 59
    return [(k - 63.5) * 0.1 + 1.0 + shift_mv for k in range(helper.BITS)]


def edge_die():
    flips = even_die()
    flips[100], flips[101], flips[10], flips[11] = 2.5, 2.49, -0.5, -0.51
    return flips


# majority of N reads

def test_majority_error_of_known_reads():
    assert helper.majority_error(0.1, 1) == pytest.approx(0.1)
    assert helper.majority_error(0.1, 3) == pytest.approx(3 * 0.1 ** 2 - 2 * 0.1 ** 3, rel=1e-12)
    assert helper.majority_error(0.1, 5) == pytest.approx(0.00856, rel=1e-9)
    assert helper.majority_error(0.01, 9) == pytest.approx(126e-10 * 0.99 ** 4 + 84e-12 * 0.99 ** 3, rel=1e-4)
    assert helper.majority_high(0.9, 3) == pytest.approx(0.972)


def test_noisy_count_uses_the_votes():
    # every bit one sigma above code 0 reads high with chance 0.159 once and 0.0077 by a majority of 9
    flips = [0.5] * helper.BITS
    single = [helper.noisy_count(flips, STEP, 0.5, helper.draw(1, "count", k))(0, 1) for k in range(40)]
    voted = [helper.noisy_count(flips, STEP, 0.5, helper.draw(1, "count", k))(0, 9) for k in range(40)]
    assert sum(single) / 40 == pytest.approx(helper.BITS * q(1), abs=1.5)
    assert sum(voted) / 40 == pytest.approx(helper.BITS * helper.majority_high(q(1), 9), abs=0.5)


# balance

def test_noiseless_balance_is_exact():
    flips = even_die()
    assert helper.balance(helper.noiseless_count(flips, STEP), 9)[:2] == (2, False)
    trim, flag, counts = helper.noisy_balance(flips, STEP, 0.0, 9, helper.draw(1, "balance"))
    assert (trim, flag) == (2, False)
    assert counts[2] == 64 and counts[1] == 59
    assert equations.trim_code(flips, STEP) == 2


def test_noisy_balance_within_one_code():
    flips = even_die(0.2)
    noiseless = helper.balance(helper.noiseless_count(flips, STEP), 9)
    trims, counts = [], []
    for k in range(20):
        trim, flag, probed = helper.noisy_balance(flips, STEP, 0.5, 9, helper.draw(3, "balance", k))
        trims.append(trim)
        counts.append(probed)
        assert not flag
    assert all(abs(trim - noiseless[0]) <= 1 for trim in trims)
    assert any(probed != noiseless[2] for probed in counts)


def test_balance_held_at_the_ladder_end():
    flips = [40.0] * helper.BITS
    assert helper.noisy_balance(flips, STEP, 0.5, 9, helper.draw(1, "end"))[:2] == (31, True)
    assert helper.noisy_balance([-flip for flip in flips], STEP, 0.5, 9, helper.draw(1, "end"))[:2] == (-31, True)


# mask

def test_mask_edges_a_margin_away():
    # T = 2 and M = 3 read at codes 5 and -1; a flip exactly at a code reads low there
    enrollment = helper.enroll(edge_die(), STEP, 0.0, 3, 9, helper.draw(1, "mask"))
    assert enrollment.trim == 2 and not enrollment.range
    assert (enrollment.values[100], enrollment.dark[100]) == (0, False)
    assert enrollment.dark[101]
    assert enrollment.dark[10]
    assert (enrollment.values[11], enrollment.dark[11]) == (1, False)
    dark = [-0.5 <= flip < 2.5 for flip in edge_die()]
    assert list(enrollment.dark) == dark
    assert helper.kept_share(enrollment) == pytest.approx(1 - sum(dark) / helper.BITS)


def test_mask_held_at_the_ladder_end():
    flips = even_die(14.0)
    enrollment = helper.enroll(flips, STEP, 0.0, 2, 9, helper.draw(1, "held"))
    assert enrollment.trim == 30 and enrollment.range
    assert all(enrollment.dark) and not enrollment.kept()
    enrollment = helper.enroll(flips, STEP, 0.0, 1, 9, helper.draw(1, "held"))
    assert not enrollment.range and enrollment.kept()


def test_noisy_mask_darkens_more_than_the_margin():
    flips = edge_die()
    noiseless = helper.enroll(flips, STEP, 0.0, 3, 1, helper.draw(2, "mask"))
    noisy = helper.enroll(flips, STEP, 0.5, 3, 1, helper.draw(2, "mask"))
    assert noisy.dark != noiseless.dark


# errors in use

def enrollment_of(values, dark):
    return helper.Enrollment(0, False, values, dark)


def test_read_errors_toward_the_enrolled_value():
    enrollment = enrollment_of([1, 0, 1, 1], [False, False, True, False])
    errors = helper.read_errors([-0.5, 1.0, 0.0, 0.5], STEP, 0.5, 0, enrollment)
    assert errors == pytest.approx({0: q(1), 1: q(2), 3: q(-1)})
    assert helper.changed_bits(errors) == [3]
    errors = helper.read_errors([-0.5, 1.0, 0.0, 0.5], STEP, 0.5, 2, enrollment)
    assert errors[0] == pytest.approx(q(3)) and errors[1] == pytest.approx(q(0))


def test_worst_error_picks_the_largest_in_either_order():
    first = {0: q(1), 1: q(2)}
    second = {1: q(2), 0: q(1)}
    expected = 3 * q(1) ** 2 - 2 * q(1) ** 3
    assert helper.worst_error(first, 3) == pytest.approx(expected)
    assert helper.worst_error(second, 3) == pytest.approx(expected)
    assert helper.voted_distance(first, 1) == pytest.approx((q(1) + q(2)) / 2)


def test_condition_errors_over_balances_in_either_order():
    enrollment = enrollment_of([1, 0], [False, False])
    figures = ([-0.5, 1.0], STEP, 0.5)
    near = helper.condition_errors(figures, enrollment, [0, 0, 2], 3)
    assert near == helper.condition_errors(figures, enrollment, [2, 0], 3)
    assert near[0] == []
    assert near[1] == pytest.approx(helper.majority_error(0.5, 3))
    assert helper.condition_errors(figures, enrollment, [3], 3)[0] == [1]


def test_distances_and_ones():
    first = enrollment_of([1, 0, 1, 1], [False, False, True, False])
    second = enrollment_of([1, 1, 0, 1], [False, False, False, True])
    assert helper.kept_distance(first, second) == pytest.approx(0.5)
    assert helper.ones_share(first) == pytest.approx(2 / 3)
    same = ([-1.0, 1.0], STEP, 0.0)
    assert helper.single_distance(same, same, 0) == 0
    assert helper.single_distance(same, ([-1.0, -1.0], STEP, 0.0), 0) == pytest.approx(0.5)
    assert helper.single_distance(([0.0], STEP, 0.5), ([0.0], STEP, 0.0), 0) == pytest.approx(0.5)


def test_draws_are_fixed_by_seed_and_names():
    assert helper.draw(1, "tt", 0).random() == helper.draw(1, "tt", 0).random()
    assert helper.draw(1, "tt", 0).random() != helper.draw(1, "tt", 1).random()
    assert helper.draw(1, "tt", 0).random() != helper.draw(2, "tt", 0).random()


def test_die_figures_through_the_sweep_functions():
    model = {"tt": (even_die(), STEP, 0.3), "other": (even_die(1.0), STEP * 0.8, 0.3)}
    uses = helper.balances_in_use(model, 9, 1, count=4)
    assert uses["tt"] == [2] * 4 and all(use in (4, 5) for use in uses["other"])
    enrollment = helper.enrolled(model, 4, 9, 1)
    assert enrollment.trim == 2
    assert enrollment.dark == helper.enroll(*model["tt"], 4, 9, helper.draw(1, "enroll")).dark
    assert helper.enrolled(model, 4, 9, 1, 1).dark != enrollment.dark


def test_a_die_holds_only_where_every_enrollment_holds():
    model = {"tt": (even_die(), STEP, 0.3), "other": (even_die(1.0), STEP * 0.8, 0.3)}
    uses = helper.balances_in_use(model, 1, 1, count=4)
    figures = identity_seeds.die_figures(model, 2, 1, 1, uses)
    results = [helper.condition_errors(model["other"], helper.enrolled(model, 2, 1, 1, index), uses["other"], 1)
               for index in range(identity_seeds.ENROLLMENTS)]
    assert figures["conditions"]["other"][1] == max(worst for _, worst in results)
    assert figures["kept"] == len(helper.enrolled(model, 2, 1, 1).kept())


# missing or garbled inputs

@pytest.mark.parametrize("bad", [[], None, "1.0", [1.0, float("nan")], [None]])
def test_garbled_flips_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        helper.enroll(bad, STEP, 0.5, 3, 9, helper.draw(1, "bad"))


def test_garbled_settings_fail():
    flips = even_die()
    with pytest.raises(ValueError):
        helper.enroll(flips, STEP, -0.1, 3, 9, helper.draw(1, "bad"))
    with pytest.raises(ValueError):
        helper.enroll(flips, STEP, 0.5, 0, 9, helper.draw(1, "bad"))
    with pytest.raises(ValueError):
        helper.enroll(flips, STEP, 0.5, 3, 4, helper.draw(1, "bad"))
    with pytest.raises(ValueError):
        helper.noisy_balance(flips, 0.0, 0.5, 9, helper.draw(1, "bad"))
    with pytest.raises(ValueError):
        helper.majority_error(1.5, 3)
    with pytest.raises(ValueError):
        helper.read_errors(flips[:5], STEP, 0.5, 0, enrollment_of([1] * 6, [False] * 6))
    with pytest.raises(ValueError):
        helper.worst_error({}, 9)
    with pytest.raises(ValueError):
        helper.kept_distance(enrollment_of([1, 0], [True, False]), enrollment_of([1, 0], [False, True]))
    with pytest.raises(ValueError):
        helper.Enrollment(0, False, [1, 0], [False])


# the many-die script

NAMES = ["tt", "ss_cold", "tt_0v9_cold"]


def stored(seed=3):
    conditions = {name: {"vdd": 1.2, "temp": 27, "differences_mv": [0.01 * bit for bit in range(helper.BITS)],
                         "offset_mv": -1.0, "step_mv": 0.6, "noise_mv": 0.5} for name in NAMES}
    return {"seed": seed, "conditions": conditions}


def test_stored_die_parses():
    model = identity_seeds.parse_die(json.dumps(stored()), 3, NAMES)
    flips, step, noise = model["ss_cold"]
    assert flips[2] == pytest.approx(0.98) and step == 0.6 and noise == 0.5


@pytest.mark.parametrize("damage", [
    lambda data: data["conditions"].pop("tt"),
    lambda data: data["conditions"]["tt"]["differences_mv"].pop(),
    lambda data: data["conditions"]["tt"]["differences_mv"].__setitem__(5, float("nan")),
    lambda data: data["conditions"]["tt"]["differences_mv"].__setitem__(5, "0.1"),
    lambda data: data["conditions"]["ss_cold"].pop("offset_mv"),
    lambda data: data["conditions"]["ss_cold"].__setitem__("step_mv", 0.0),
    lambda data: data["conditions"]["ss_cold"].__setitem__("noise_mv", -0.5),
    lambda data: data.__setitem__("seed", 4),
])
def test_damaged_die_fails(damage):
    data = stored()
    damage(data)
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse_die(json.dumps(data), 3, NAMES)


def test_unreadable_die_fails():
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse_die('{"seed": 3, "conditions": ', 3, NAMES)


def test_printed_figures_parse_and_fail():
    text = ("seed = 3\nidentity_kept_share = 0.48\nidentity_changed_bits = 0\nidentity_worst_error = 2.1e-09\n"
            "identity_margin = 4\nidentity_votes = 9\n")
    assert identity_seeds.parse(text, 3)["identity_worst_error"] == pytest.approx(2.1e-9)
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse(text, 4)
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse(text.replace("2.1e-09", "low"), 3)
    with pytest.raises(identity_seeds.RunError):
        identity_seeds.parse(text.replace("identity_changed_bits", "changed_bits"), 3)


def row(kept, worst, changed=0):
    enrollment = enrollment_of([1] * kept + [0], [False] * kept + [True])
    return {"enrollment": enrollment, "kept": kept, "least": kept,
            "conditions": {"tt": (changed, worst), "ss_cold": (0, 1e-9)}}


def test_recommendation_keeps_most_bits_under_the_target():
    results = {(3, 15): {1: row(70, 2e-6), 2: row(60, 1e-9)},
               (4, 9): {1: row(60, 1e-8), 2: row(50, 1e-9)},
               (4, 11): {1: row(60, 1e-10), 2: row(50, 1e-12)},
               (5, 9): {1: row(55, 1e-12), 2: row(45, 1e-12)}}
    assert identity_seeds.recommend(results) == (4, 9)
    results[4, 9][2] = row(50, 1e-9, changed=1)
    assert identity_seeds.recommend(results) == (4, 11)
    results[4, 11][1] = row(0, 0.0)
    assert identity_seeds.recommend(results) == (5, 9)
    results[5, 9][2] = row(45, 1.1e-6)
    assert identity_seeds.recommend(results) is None


def test_read_times_at_ten_megahertz():
    assert identity_seeds.read_times(9) == pytest.approx((307.2, 537.6, 422.4))
    assert identity_seeds.read_times(1) == pytest.approx((102.4, 128.0, 115.2))

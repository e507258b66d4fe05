import pytest

import decision
import ngspice
import search
import trim
from fakes import FakeSession

VDD = 0.9
STEP_MV = 0.5


class FakePath:
    """A path with a linear ladder, an amplifier offset, the stand-in's own difference and some hysteresis."""

    def __init__(self, offset_mv, own_mv, hysteresis_mv=0.0, step_mv=STEP_MV):
        self.offset, self.own, self.hysteresis, self.step = offset_mv, own_mv, hysteresis_mv, step_mv
        self.supply = VDD
        self.per_code = step_mv
        self.nominal = 1000 * VDD / 1800
        self.count = 0

    def difference(self, code, vtop):
        return self.own + code * self.step * vtop / VDD

    def place(self, previous, mv):
        self.count += 1
        # the previous decision pulls the next one its own way
        pull = self.hysteresis if previous else -self.hysteresis
        margin = mv + self.offset + pull
        return search.Point(mv, margin > 0, (3.0 * margin,))


def test_code_bits_put_the_magnitude_low_and_the_sign_on_trim5():
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert trim.code_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert trim.code_bits(31) == [1, 1, 1, 1, 1, 0]
    assert trim.code_bits(-24) == [0, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("code", [32, -32, 2.5])
def test_code_bits_refuse_a_code_out_of_range(code):
    with pytest.raises(ValueError):
        trim.code_bits(code)


def test_residuals_keep_the_standin_difference():
    # amplifier +2.8 mV, stand-in +0.8 mV, flip at -3.6 mV of skew, trimmed at -4.0 mV: -1.2 mV remain
    after1, after0, worse = trim.residuals(-4.0, {1: -3.6, 0: -3.6}, 0.8)
    assert after1 == pytest.approx(-1.2) and after0 == pytest.approx(-1.2) and worse == pytest.approx(-1.2)


def test_residuals_pick_the_worse_in_both_orders():
    assert trim.residuals(-4.0, {1: -3.4, 0: -3.8}, 0.0)[2] == pytest.approx(-0.6)
    assert trim.residuals(-4.0, {1: -3.8, 0: -3.4}, 0.0)[2] == pytest.approx(-0.6)


@pytest.mark.parametrize("offset, own, code, residual", [
    (2.8, 0.8, -7, -0.7),
    (-2.8, -0.8, 7, 0.7),
    (1.3, 0.0, -3, -0.2),
    (0.1, -0.3, 0, 0.1),
])
def test_trim_known_answer(offset, own, code, residual):
    (after1, after0, worse), found, standin = trim.trim(FakePath(offset, own))
    assert found == code
    assert standin == pytest.approx(own)
    assert worse == pytest.approx(residual, abs=search.TOLERANCE_MV)
    assert after1 == pytest.approx(after0, abs=search.TOLERANCE_MV)


def test_trim_with_hysteresis_reports_the_worse_previous_decision():
    (after1, after0, worse), code, _ = trim.trim(FakePath(2.0, 0.0, hysteresis_mv=0.4))
    # flips at -2.4 and -1.6 mV, mean -2.0, code -4; residuals -0.4 and +0.4 within the tolerance
    assert code == -4
    assert after1 == pytest.approx(0.4, abs=search.TOLERANCE_MV)
    assert after0 == pytest.approx(-0.4, abs=search.TOLERANCE_MV)
    assert abs(worse) == pytest.approx(0.4, abs=search.TOLERANCE_MV)


def test_flip_out_of_reach_fails():
    class Tight(FakePath):
        def place(self, previous, mv):
            if abs(mv - self.own) > 20.0:
                raise search.SearchError("beyond the string top")
            return super().place(previous, mv)

    with pytest.raises(search.SearchError):
        trim.trim(Tight(25.0, 0.0))


def reply(*readings):
    """Session text for the starting operating point and numbered readings of (q, soft, input)."""
    text = "supply = 0.9\nown = 0.2\n"
    for n, (q, soft, mv) in enumerate(readings, 1):
        text += f"q_{n} = {q}\nqb_{n} = {0.9 - q}\nvdd_{n} = 0.9\ninput_{n} = {mv}\ndiff_{n} = {mv}\n"
        text += "".join(f"soft_{n}_{k} = {soft}\n" for k in range(len(decision.SOFT_NS)))
    return text


def test_path_reads_its_supply_and_own_difference():
    path = trim.ReducedPath(FakeSession(reply()))
    assert path.supply == 0.9 and path.own == 0.2
    assert path.difference(0, 0.9) == 0.2


@pytest.mark.parametrize("text", ["", "supply = 0.9\n", "supply = 0.9\nown = garbled\n"])
def test_path_refuses_a_missing_or_garbled_start(text):
    with pytest.raises(ngspice.SimulationError):
        trim.ReducedPath(FakeSession(text))


def test_setting_takes_the_code_beyond_the_target_and_scales_the_top():
    path = trim.ReducedPath(FakeSession(reply()))
    step = 1000 * 0.9 / 1800
    assert path.setting(0.2 + 3 * step) == (3, pytest.approx(0.9))
    code, vtop = path.setting(0.2 - 2.5 * step)
    assert code == -3 and vtop == pytest.approx(0.9 * 2.5 / 3)
    code, vtop = path.setting(0.2 + 33 * step)
    assert code == 31 and vtop == pytest.approx(0.9 * 33 / 31)
    with pytest.raises(search.SearchError):
        path.setting(0.2 + 40 * step)


def test_setting_follows_the_measured_top_at_a_code():
    session = FakeSession(reply((0.9, 1.0, 1.70), (0.0, -1.0, 1.25)))
    path = trim.ReducedPath(session)
    path.read(1, 3, 0.9)
    path.read(1, 3, 0.6)
    # 1.70 mV at 0.9 V and 1.25 mV at 0.6 V put 1.40 mV at 0.7 V
    assert path.setting(1.40) == (3, pytest.approx(0.7))


def test_setting_keeps_the_nominal_slope_against_readings_too_close_together():
    session = FakeSession(reply((0.9, 1.0, 1.70), (0.0, -1.0, 1.60)))
    path = trim.ReducedPath(session)
    path.read(1, 3, 0.9)
    path.read(1, 3, 0.7)
    # a fitted slope of 0.5 mV/V against the nominal 1.67 mV/V, so the top moves on from 1.60 mV at 0.7 V
    assert path.setting(1.65) == (3, pytest.approx(0.7 + 0.05 / (3 * 0.5 / 0.9)))


def test_setting_moves_to_the_next_code_where_the_top_would_pass_the_supply():
    session = FakeSession(reply((0.9, 1.0, 1.35)))
    path = trim.ReducedPath(session)
    path.read(1, 3, 0.8)
    # code 3 reads 1.35 mV at 0.8 V and would need 0.95 V for 1.60 mV, so code 4 takes it at 0.63 V
    code, vtop = path.setting(1.60)
    assert code == 4 and vtop == pytest.approx(0.9 * 1.4 / 2.0)


def test_place_sets_the_code_and_top_and_resets_only_for_a_new_previous_decision():
    session = FakeSession(reply((0.9, 2.5, -1.3), (0.9, 2.5, -1.3)))
    path = trim.ReducedPath(session)
    point = path.place(0, -1.3)
    assert point == search.Point(-1.3, True, (2.5,) * len(decision.SOFT_NS))
    sent = session.sent[1].splitlines()
    assert sent[:2] == ["alterparam prev=0", "reset"]
    assert "alter @vt5[dc] = 0.9" in sent and "alter @vt0[dc] = 0.9" in sent
    assert f"at={trim.gen_sa.DECIDE_NS}n" in session.sent[2]
    path.place(0, -1.3)
    assert "reset" not in session.sent[3].splitlines()


def test_deck_places_the_standin_at_the_selected_pair():
    text = trim.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    row, column = trim.gen_path.ROW, trim.gen_path.COLUMN
    assert f"x{row}_{column} vdd csb{column} wl{row} skewa skewb bla{column} blb{column} 0 standin" in text
    assert text.count(" 0 standin\n") == 1
    assert "xladder vdd vtop 0 en t0 t1 t2 t3 t4 t5 skewa skewb fl_ladder" in text

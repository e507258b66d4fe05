import pytest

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
        self.count = 0

    def supply(self):
        return VDD

    def difference(self, code, vtop):
        return self.own + code * self.step * vtop / VDD

    def decide(self, previous, code, vtop):
        self.count += 1
        # the previous decision pulls the next one its own way
        pull = self.hysteresis if previous else -self.hysteresis
        return self.difference(code, vtop) + self.offset + pull > 0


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
    assert worse == pytest.approx(residual, abs=trim.TOLERANCE_MV)
    assert after1 == pytest.approx(after0, abs=trim.TOLERANCE_MV)


def test_trim_with_hysteresis_reports_the_worse_previous_decision():
    (after1, after0, worse), code, _ = trim.trim(FakePath(2.0, 0.0, hysteresis_mv=0.4))
    # flips at -2.4 and -1.6 mV, mean -2.0, code -4; residuals -0.4 and +0.4 within the tolerance
    assert code == -4
    assert after1 == pytest.approx(0.4, abs=trim.TOLERANCE_MV)
    assert after0 == pytest.approx(-0.4, abs=trim.TOLERANCE_MV)
    assert abs(worse) == pytest.approx(0.4, abs=trim.TOLERANCE_MV)


def test_flip_bisects_between_codes_to_the_tolerance():
    path = FakePath(1.23, 0.0)
    point = trim.flip(lambda code, vtop: path.decide(1, code, vtop), path.difference, -2, -3, VDD)
    assert point == pytest.approx(-1.23, abs=trim.TOLERANCE_MV / 2)


def test_flip_beyond_the_last_code_lifts_the_string_top():
    path = FakePath(16.4, 0.0)
    before, after = trim.codes_around(lambda code: path.decide(1, code, VDD))
    assert (before, after) == (-trim.CODES, -trim.CODES)
    point = trim.flip(lambda code, vtop: path.decide(1, code, vtop), path.difference, before, after, VDD)
    assert point == pytest.approx(-16.4, abs=trim.TOLERANCE_MV / 2)


def test_flip_out_of_reach_fails():
    path = FakePath(25.0, 0.0)
    with pytest.raises(search.SearchError):
        trim.trim(path)


def test_op_reads_its_own_figure():
    session = FakeSession("diff_1 = -2.5e+00\n")
    assert trim.ReducedPath(session).op(("diff", "1000 * (v(ina) - v(inb))")) == [-2.5]
    assert "let diff_1 = 1000 * (v(ina) - v(inb))" in session.sent[0]


@pytest.mark.parametrize("reply", ["", "diff_2 = 1.0\n", "diff_1 = garbled\n"])
def test_op_refuses_a_missing_or_garbled_reply(reply):
    with pytest.raises(ngspice.SimulationError):
        trim.ReducedPath(FakeSession(reply)).op(("diff", "v(ina)"))


def test_set_sends_the_code_and_string_top_and_resets_only_for_a_new_previous_decision():
    session = FakeSession("")
    path = trim.ReducedPath(session)
    path.supply_v = 0.9
    path.set(-5, 0.85, previous=0)
    sent = session.sent[0].splitlines()
    for line in ["alter @vt0[dc] = 0.9", "alter @vt1[dc] = 0", "alter @vt2[dc] = 0.9", "alter @vt5[dc] = 0.9",
                 "alter @vtop[dc] = 0.85", "alterparam prev=0", "reset"]:
        assert line in sent
    assert sent.index("reset") < sent.index("alter @vt0[dc] = 0.9")
    path.set(3, 0.9, previous=0)
    assert "reset" not in session.sent[1].splitlines()
    assert "alter @vt5[dc] = 0" in session.sent[1].splitlines()


def test_decide_reads_q_and_keeps_the_difference_of_its_operating_point():
    session = FakeSession("q_1 = 0.9\nqb_1 = 1e-09\nvdd_1 = 0.9\ndiff_1 = -0.5\n")
    path = trim.ReducedPath(session)
    path.supply_v = 0.9
    assert path.decide(1, 2, 0.9) is True
    assert path.difference(2, 0.9) == -0.5
    assert path.decide(1, 2, 0.9) is True
    assert len(session.sent) == 2


def test_decide_refuses_a_reply_without_its_difference():
    session = FakeSession("q_1 = 0.9\nqb_1 = 1e-09\nvdd_1 = 0.9\n")
    path = trim.ReducedPath(session)
    path.supply_v = 0.9
    with pytest.raises(ngspice.SimulationError):
        path.decide(1, 2, 0.9)


def test_deck_places_the_standin_at_the_selected_pair():
    text = trim.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert f"xa{trim.ROW}_{trim.COLUMN} vdd csb{trim.COLUMN} wl{trim.ROW} skewa bla{trim.COLUMN} 0 standin" in text
    assert f"xb{trim.ROW}_{trim.COLUMN} vdd csb{trim.COLUMN} wl{trim.ROW} skewb blb{trim.COLUMN} 0 standin" in text
    assert text.count(" 0 standin\n") == 2
    assert "xladder vdd vtop 0 en t0 t1 t2 t3 t4 t5 skewa skewb fl_ladder" in text


class OffsetPath(FakePath):
    """A ladder whose taps carry the selected cell's current, a fixed 0.13 mV per code whatever the top."""

    def difference(self, code, vtop):
        return self.own + code * (self.step * vtop / VDD + 0.13)


@pytest.mark.parametrize("offset, before, after", [(-0.05, 0, 1), (0.05, 0, -1), (-1.8, 2, 3), (1.8, -2, -3)])
def test_flip_widens_the_string_top_range_below_the_inner_code(offset, before, after):
    path = OffsetPath(offset, 0.0)
    point = trim.flip(lambda code, vtop: path.decide(1, code, vtop), path.difference, before, after, VDD)
    assert point == pytest.approx(-offset, abs=trim.TOLERANCE_MV / 2)


def test_flip_at_a_code_whose_decision_never_changes_fails():
    class Stuck(FakePath):
        def decide(self, previous, code, vtop):
            return code > 1

    path = Stuck(0.0, 0.0)
    with pytest.raises(search.SearchError):
        trim.flip(lambda code, vtop: path.decide(1, code, vtop), path.difference, 1, 2, VDD)

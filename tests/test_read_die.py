from pathlib import Path

import pytest

import decision
import ngspice
import read_die
from model import helper
from fakes import FakeSession

VDD = 1.2


class ScriptedSession:
    """Answers each command that runs an analysis with the next reply, and every other command with nothing."""

    figures = FakeSession.figures

    def __init__(self, replies):
        self.replies = list(replies)
        self.sent = []

    def command(self, text):
        self.sent.append(text)
        if any(line.startswith(("op", "tran")) for line in text.splitlines()):
            return self.replies.pop(0)
        return ""


# pins and deck

def test_pin_wave_changes_after_the_clock_rise():
    assert read_die.pin_wave([0, 1, 1, 0]) == [(0.0, 0), (101, 0), (101.1, 1), (301, 1), (301.1, 0)]


def test_pin_levels_put_the_trim_sign_on_trim5():
    levels = read_die.pin_levels(3, 5, -5)
    assert [levels[f"row{bit}"] for bit in range(4)] == [1, 1, 0, 0]
    assert [levels[f"col{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"trim{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("row, col, code", [(16, 0, 0), (0, 8, 0), (-1, 0, 0), (0, 0, 32), (0, 0, 2.5)])
def test_pin_levels_refuse_a_pair_or_code_out_of_range(row, col, code):
    with pytest.raises(ValueError):
        read_die.pin_levels(row, col, code)


def test_deck_carries_its_seed_and_is_the_same_text_for_one_seed():
    text = read_die.deck(7, VDD)
    assert ".option seed=7" in text.splitlines()
    assert text == read_die.deck(7, VDD)
    assert text.replace(".option seed=7", ".option seed=8") == read_die.deck(8, VDD)


def test_deck_holds_the_offset_legs_off():
    lines = read_die.deck(7, VDD).splitlines()
    assert "vleg leg_s 0 0" in lines
    assert "xlega lega_s lega xtop.ina 0 sg13_lv_nmos w=1u l=0.35u" in lines
    assert "xlegb legb_s legb xtop.inb 0 sg13_lv_nmos w=1u l=0.35u" in lines


@pytest.mark.parametrize("seed", [0, -3, 2.0, True, "7"])
def test_header_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        read_die.header(seed)


# identity

def test_identity_hex_puts_bit_zero_last():
    bits = [0] * 128
    bits[0] = 1
    assert read_die.identity_hex(bits) == "0" * 31 + "1"


def test_identity_hex_puts_bit_127_first():
    bits = [0] * 128
    bits[127] = 1
    assert read_die.identity_hex(bits) == "8" + "0" * 31


def test_identity_hex_of_a_known_pattern():
    # row 0 reads 1 1 0 1 0 0 0 0, row 1 column 3 is high, row 15 column 7 is high
    bits = [0] * 128
    for col in (0, 1, 3):
        bits[col] = 1
    bits[8 + 3] = 1
    bits[15 * 8 + 7] = 1
    assert read_die.identity_hex(bits) == "80" + "00" * 13 + "08" + "0b"


@pytest.mark.parametrize("bits", [[0] * 127, [0] * 129, [0] * 127 + [2], [0] * 127 + [None]])
def test_identity_hex_refuses_anything_but_128_bits(bits):
    with pytest.raises(ValueError):
        read_die.identity_hex(bits)


def test_ones_share():
    assert read_die.ones_share([1, 0, 1, 1]) == pytest.approx(0.75)
    assert read_die.ones_share([0] * 128) == 0


def test_ones_share_refuses_no_bits():
    with pytest.raises(ValueError):
        read_die.ones_share([])


@pytest.mark.parametrize("text, rows", [("all", list(range(16))), ("3,0,3", [0, 3]), ("15", [15])])
def test_parse_rows(text, rows):
    assert read_die.parse_rows(text) == rows


@pytest.mark.parametrize("text", ["16", "-1", "a", "", "0,,1"])
def test_parse_rows_refuses(text):
    with pytest.raises(ValueError):
        read_die.parse_rows(text)


# figures from ngspice

def outputs(label, levels):
    return "".join(f"q_{label}_{col} = {VDD * level:g}\nqb_{label}_{col} = {VDD * (1 - level):g}\n"
                   for col, level in enumerate(levels))


def test_bits_follow_q():
    figures = ngspice.figures(outputs("r2", [1, 0, 0, 1, 1, 1, 0, 1]))
    assert read_die.bits(figures, "r2", VDD) == [1, 0, 0, 1, 1, 1, 0, 1]


def test_bits_refuse_outputs_that_agree():
    text = outputs("r2", [1] * 8).replace("qb_r2_4 = 0\n", "qb_r2_4 = 1.1\n")
    with pytest.raises(ngspice.SimulationError, match="agree"):
        read_die.bits(ngspice.figures(text), "r2", VDD)


@pytest.mark.parametrize("change", [("q_r2_7 = 1.2\n", ""), ("q_r2_3 = 1.2\n", "q_r2_3 = garbled\n"),
                                    ("qb_r2_0 = 0\n", "qb_r2_0 = nan\n")])
def test_bits_refuse_a_missing_or_garbled_output(change):
    text = outputs("r2", [1] * 8).replace(*change)
    with pytest.raises(ngspice.SimulationError):
        read_die.bits(ngspice.figures(text), "r2", VDD)


def test_read_row_reads_eight_columns_at_95_ns():
    session = ScriptedSession(["supply_1 = 1.2\n", outputs("r2", [0, 1, 1, 0, 1, 0, 0, 1])])
    die = read_die.Die(session)
    assert die.read_row(4, -3) == [0, 1, 1, 0, 1, 0, 0, 1]
    lines = session.sent[-1].splitlines()
    assert "alter @vclk[pulse] = [ 1.2 0 50n 0.1n 0.1n 49.9n 100n ]" in lines
    assert "meas tran q_r2_7 find v(q) at=795n" in lines
    assert any(line.startswith("alter @vcol2[pwl] = [ 0n 0 401n 0 401.1n 1.2 ]") for line in lines)
    assert "alter @vrow2[dc] = 1.2" in session.sent[-2].splitlines()
    assert "alter @vtrim5[dc] = 1.2" in session.sent[-2].splitlines()


def test_read_row_refuses_a_garbled_output():
    text = outputs("r2", [1] * 8).replace("q_r2_5 = 1.2", "q_r2_5 = ****")
    with pytest.raises(ngspice.SimulationError):
        read_die.Die(ScriptedSession(["supply_1 = 1.2\n", text])).read_row(0, 0)


def test_difference_reads_the_inner_inputs():
    session = ScriptedSession(["supply_1 = 1.2\n", "diff_2 = -1.25\n"])
    assert read_die.Die(session).difference(0, 0) == pytest.approx(-1.25)
    assert "let diff_2 = 1000 * (v(xtop.ina) - v(xtop.inb))" in session.sent[-1].splitlines()


@pytest.mark.parametrize("reply", ["", "diff_2 = garbled\n", "diff_1 = 2.0\n"])
def test_difference_refuses_a_missing_or_garbled_figure(reply):
    with pytest.raises(ngspice.SimulationError):
        read_die.Die(ScriptedSession(["supply_1 = 1.2\n", reply])).difference(0, 0)


def test_step_from_codes_plus_and_minus_8():
    session = ScriptedSession(["supply_1 = 1.2\n", "diff_2 = -4.5\n", "diff_3 = 6.3\n"])
    assert read_die.Die(session).step() == pytest.approx(10.8 / 16)


def fl_top_reading(session):
    return decision.read(session, 5, read_die.DECIDE_NS, read_die.MAX_STEP_NS, instance=read_die.SA,
                         fallback=decision.FALLBACK, se=read_die.SE, inputs=read_die.INPUTS)


def test_transient_reads_the_decision_its_split_and_input():
    soft = "".join(f"soft_5_{k} = {2.0 * (k + 1)}\n" for k in range(len(decision.SOFT_NS)))
    session = FakeSession("q_5 = 1.2\nqb_5 = 1e-9\nvdd_5 = 1.2\ninput_5 = -1.1\n" + soft)
    reading = fl_top_reading(session)
    assert reading.high is True and reading.input_mv == pytest.approx(-1.1)
    assert reading.soft_mv == tuple(2.0 * (k + 1) for k in range(len(decision.SOFT_NS)))
    sent = session.sent[0].splitlines()
    assert "meas tran se_5 when v(xtop.se)=$&half_5 rise=1" in sent
    assert "let split_5 = 1000 * (v(xtop.xsa.la) - v(xtop.xsa.lb))" in sent
    assert "let input_5 = 1000 * (v(xtop.ina)[0] - v(xtop.inb)[0])" in sent


@pytest.mark.parametrize("reply", ["q_5 = 1.2\nqb_5 = 0\nvdd_5 = 1.2\n",
                                   "q_5 = 1.2\nqb_5 = 0\nvdd_5 = 1.2\ninput_5 = 0.3\nsoft_5_0 = 1\nsoft_5_1 = 1\n"
                                   "soft_5_2 = 1\nsoft_5_3 = garbled\n",
                                   "q_5 = 0.7\nqb_5 = 0.5\nvdd_5 = 1.2\ninput_5 = 0.3\nsoft_5_0 = 1\nsoft_5_1 = 1\n"
                                   "soft_5_2 = 1\nsoft_5_3 = 1\n"])
def test_transient_refuses_a_missing_garbled_or_undecided_figure(reply):
    with pytest.raises(ngspice.SimulationError):
        fl_top_reading(FakeSession(reply))


def test_report_counts_reads_against_the_model():
    measured = {"differences": [1.0, -1.0] * 64, "offset": 0.5, "step": 0.5, "supply": VDD}
    model = [1, 0] * 64
    values = list(model)
    values[3] = 1
    lines = read_die.report(7, list(range(16)), values, model, measured, 0, 0.5)
    assert lines[-1] == "ones 0.508 of 128 bits read, 1 read against the model's sign(D + O + T s)"
    # bit 3: D -1.0, F +0.5, margin +0.5 mV, one sigma of noise
    assert [line for line in lines if line.startswith("   0    3    3")] == [
        "   0    3    3   -1.000   +0.500   +0.500        0.159     1      0  differs"]


# seeding, on two kit resistors with mismatch

def two_resistors(seed):
    return "\n".join(["* two resistors", *read_die.header(seed), "vdd vdd 0 1.2",
                      "xtop vdd mid 0 rhigh w=1.1u l=22u", "xbottom mid 0 0 rhigh w=1.1u l=22u",
                      ".control", "op", "let mid_mv = 1000 * v(mid)", "print mid_mv", ".endc", ".end"]) + "\n"


def middle(seed, folder):
    return ngspice.figures(ngspice.run(two_resistors(seed), folder, "seed"))["mid_mv"][-1]


def test_one_seed_draws_one_die_and_two_seeds_two(tmp_path):
    first, again, other = (middle(seed, tmp_path / str(run)) for run, seed in enumerate((7, 7, 8)))
    assert first == again
    assert abs(first - other) > 0.01
    # the nominal midpoint is 600 mV and the kit's 5 % sheet mismatch moves it by millivolts
    assert abs(first - 600) < 30 and abs(other - 600) < 30


def test_trim_reads_the_model_at_the_code():
    # D + O + T s at T = -2 and 0.6 mV a code: 0.2, -0.2, 0.1 and -0.1 mV
    measured = {"differences": [0.2, -0.2, 0.1, -0.1], "offset": 1.2, "step": 0.6}
    assert read_die.trim(measured, -2) == [1, 0, 1, 0]
    assert read_die.trim(measured, 0) == [1, 1, 1, 1]


def die_of_spread(offset):
    """128 pairs spread evenly from -6.35 to +6.35 mV, so that the flip points' median sits at -offset."""
    return {"differences": [(bit - 63.5) / 10 for bit in range(128)], "offset": offset, "step": 0.5}


def test_helper_data_balances_at_the_median_and_masks_the_bits_near_it():
    enrollment = read_die.helper_data(die_of_spread(1.0), 1e-3, 2, 5, 7)
    # flips at -(D + 1) mV, median -1 mV, two codes of 0.5 mV
    assert enrollment.trim == -2
    assert not enrollment.range
    flips = [-((bit - 63.5) / 10 + 1.0) for bit in range(128)]
    for bit, flip in enumerate(flips):
        if abs(flip + 1.0) < 1.0 - 0.01:
            assert enrollment.dark[bit]
        elif abs(flip + 1.0) > 1.0 + 0.01:
            assert not enrollment.dark[bit]
            assert enrollment.values[bit] == int(flip < -1.0)


def test_helper_data_follows_the_offset_sign():
    high, low = (read_die.helper_data(die_of_spread(offset), 1e-3, 2, 5, 7).trim for offset in (2.0, -2.0))
    assert (high, low) == (-4, 4)


def test_kept_identity_clears_dark_bits():
    enrollment = helper.Enrollment(0, False, [1, 0, 1, 1], [False, True, True, False])
    assert read_die.kept_identity([1, 1, 1, 0], enrollment) == ([1, 0, 0, 0], [0, 1, 1, 0])
    with pytest.raises(ValueError):
        read_die.kept_identity([1, 1, 1], enrollment)


def test_helper_report_counts_kept_bits_read_against_their_enrolled_value():
    measured = die_of_spread(0.0)
    enrollment = read_die.helper_data(measured, 1e-3, 2, 5, 7)
    values = list(enrollment.values)
    kept = enrollment.kept()
    values[kept[0]] = 1 - values[kept[0]]
    lines = read_die.helper_report(values, enrollment, measured, 1e-3, 2, 5)
    assert lines[1].startswith("helper data at M 2 and N 5: T +0, dark mask ")
    assert lines[2].endswith(f"{len(kept)} of 128 bits kept, dark bits 0")
    assert lines[3].endswith("1 kept bits read against their enrolled value")
    assert read_die.helper_report([None] * 128, enrollment, measured, 1e-3, 2, 5)[-1].startswith("helper data not")


def test_sampled_noise_runs_from_a_relative_folder_and_is_the_model_estimate(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    sigma = read_die.sampled_noise(7, VDD, Path("noise"))
    # the latch's estimate alone is 0.45 mV at 27 C, and the network adds about 0.27 mV in quadrature
    assert 0.47 < sigma < 0.65

import pytest

import decision
import gen_sa
import ngspice
import saoffset
import search
from fakes import FakeSession

VDD = 0.9


def amplifier(flips, lag_mv=0.0, gain=2.0):
    """place(previous, mv) of an amplifier whose flip follows the previous decision; its soft figure reaches
    zero lag_mv away from the flip."""
    def place(previous, mv):
        return search.Point(mv, mv > flips[previous], (gain * (mv - flips[previous] + lag_mv),))
    return place


@pytest.mark.parametrize("after1, after0", [(1.5, -2.5), (-2.5, 1.5), (0.7, 0.9), (-9.3, -9.1)])
def test_offsets_search_each_previous_decision(after1, after0):
    found1, found0, offset = saoffset.offsets(amplifier({1: after1, 0: after0}, lag_mv=0.3))
    assert abs(found1 - after1) <= 0.05 and abs(found0 - after0) <= 0.05
    assert offset == (found1 if abs(after1) >= abs(after0) else found0)


def test_offsets_beyond_the_widest_search_fail():
    with pytest.raises(search.SearchError):
        saoffset.offsets(amplifier({1: 60.0, 0: 60.0}))


REPLY = "supply = 0.9\n" + "".join(f"q_{n} = 0.9\nqb_{n} = 1e-09\nvdd_{n} = 0.9\ninput_{n} = -3.25\n"
                                  + "".join(f"soft_{n}_{k} = {12.5 * (k + 1)}\n" for k in range(len(decision.SOFT_NS))) for n in (1, 2))


def test_amplifier_sets_both_inputs_and_resets_only_for_a_new_previous_decision():
    session = FakeSession(REPLY)
    amp = saoffset.Amplifier(session)
    assert amp.supply == 0.9
    point = amp.place(0, -3.25)
    assert point == search.Point(-3.25, True, tuple(12.5 * (k + 1) for k in range(len(decision.SOFT_NS))))
    setting = session.sent[1].splitlines()
    assert setting[:2] == ["alterparam prev=0", "reset"]
    assert "alter @va[dc] = 0.223375" in setting and "alter @vb[dc] = 0.226625" in setting
    assert f"at={gen_sa.DECIDE_NS}n" in session.sent[2]
    amp.place(0, 1.0)
    assert "reset" not in session.sent[3].splitlines()


@pytest.mark.parametrize("reply", ["", "supply = 0.9\n", "supply = 0.9\nq_1 = garbled\nqb_1 = 0\nvdd_1 = 0.9\n"])
def test_amplifier_refuses_a_missing_or_garbled_reply(reply):
    with pytest.raises(ngspice.SimulationError):
        saoffset.Amplifier(FakeSession(reply)).place(1, 0.0)


def test_deck_starts_in_the_sample_phase_with_the_previous_decision_held():
    text = saoffset.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert ".ic v(xsa.hq)={prev*vdd} v(xsa.hqb)={(1-prev)*vdd}" in text
    assert "v(xsa.la)" not in text
    assert f"vclk clk_s 0 pulse({{vdd}} 0 {gen_sa.FALL_NS}n" in text
    assert "xsa ina inb samp sampb se dis q qb vdda 0 fl_sa" in text


def test_input_steps_change_after_the_clock_rise():
    a, b = gen_sa.inputs_steps([10, -4])
    assert a == "va va_s 0 pwl(0 {vdd/4 + 5m} 101.5n {vdd/4 + 5m} 101.6n {vdd/4 - 2m})"
    assert b == "vb vb_s 0 pwl(0 {vdd/4 - 5m} 101.5n {vdd/4 - 5m} 101.6n {vdd/4 + 2m})"


# the generated control blocks, run on ideal waveforms with known answers

def edge(rising, at_ns, rise_ns=0.2):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return [(at_ns, low), (at_ns + rise_ns, high)]


def pwl(points, start):
    return "pwl(0 {:g} ".format(start) + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def waves(se_ns, q_edges, la=None, lb=None, supply_ua=0.0):
    """A deck of sources standing for the fixture: se rises at se_ns, q and qb switch at q_edges."""
    se, q, qb = [], [], []
    for at in se_ns:
        se += [(at - 0.1, 0.0), (at + 0.1, VDD), (at + 40, VDD), (at + 40.2, 0.0)]
    state = 0
    for at, qb_delay in q_edges:
        q += edge(not state, at)
        qb += edge(state, at + qb_delay)
        state = 1 - state
    lines = ["* synthetic", f"vdd vdd 0 {VDD}", f"vse se 0 {pwl(se, 0.0)}", f"vq q 0 {pwl(q, 0.0)}",
             f"vqb qb 0 {pwl(qb, VDD)}", f"vsa vdda 0 {VDD}", f"isink vdda 0 {supply_ua}u"]
    lines += [".subckt fake", f"vla la 0 {pwl(la or [(1, 0)], 0.0)}", f"vlb lb 0 {pwl(lb or [(1, 0)], 0.0)}", ".ends",
              "xsa fake"]
    return lines


def run_control(bench, lines, folder):
    generated = gen_sa.BENCHES[bench]()
    control = generated[generated.index(".control"):]
    return ngspice.figures(ngspice.run("\n".join(lines + control), folder, bench))


def test_sadelay_known_answer_and_the_later_output(tmp_path):
    # read 0: se at 53 ns, q valid 3.1 ns later and qb 0.6 ns after q; read 1 slower by a nanosecond
    found = run_control("sadelay", waves([53.0, 153.0], [(55.9, 0.6), (156.9, 0.6)]), tmp_path)
    assert found["rising_ns"][-1] == pytest.approx(3.68, abs=0.03)
    assert found["falling_ns"][-1] == pytest.approx(4.68, abs=0.03)
    assert found["se_to_valid_ns"][-1] == pytest.approx(4.68, abs=0.03)


def test_sadelay_picks_the_slower_read_in_the_other_order(tmp_path):
    found = run_control("sadelay", waves([53.0, 153.0], [(57.9, 0.0), (155.9, 0.0)]), tmp_path)
    assert found["se_to_valid_ns"][-1] == pytest.approx(5.08, abs=0.03)
    assert found["falling_ns"][-1] == pytest.approx(3.08, abs=0.03)


def test_sadelay_fails_when_q_never_changes(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_control("sadelay", waves([53.0, 153.0], []), tmp_path)


def test_sadelay_fails_on_outputs_that_swap_the_wrong_way(tmp_path):
    lines = waves([53.0, 153.0], [(55.9, 0.0), (156.9, 0.0)])
    swapped = {"vq ": "vq qb 0", "vqb": "vqb q 0"}
    lines = [swapped[line[:3]] + line[line.index(" 0 ") + 2:] if line[:3] in swapped else line for line in lines]
    assert any(line.startswith("vqb q 0 pwl(0 0.9") for line in lines)
    with pytest.raises(ngspice.SimulationError):
        run_control("sadelay", lines, tmp_path)


def split(at_ns, positive):
    top = VDD if positive else 0.0
    return [(at_ns - 3, 0.2), (at_ns, 0.2), (at_ns + 2, top)], [(at_ns - 3, 0.2), (at_ns, 0.2), (at_ns + 2, VDD - top)]


def resolve_waves(first_right=True, second_right=True, parting=(1.0, 1.0)):
    la0, lb0 = split(53.0 + parting[0], first_right)
    la1, lb1 = split(153.0 + parting[1], not second_right)
    q_edges = []
    if first_right:
        q_edges.append((57.0, 0.0))
    if second_right and first_right:
        q_edges.append((157.0, 0.0))
    return waves([53.0, 153.0], q_edges, la=la0 + la1, lb=lb0 + lb1)


def test_saresolve_both_right(tmp_path):
    found = run_control("saresolve", resolve_waves(parting=(1.0, 1.5)), tmp_path)
    assert found["both_correct"][-1] == 1
    # |la - lb| reaches vdd/2 halfway up a 2 ns ramp from zero split
    assert found["resolve_ns"][-1] == pytest.approx(2.5, abs=0.05)


def test_saresolve_picks_the_slower_split_in_the_other_order(tmp_path):
    found = run_control("saresolve", resolve_waves(parting=(1.5, 1.0)), tmp_path)
    assert found["resolve_ns"][-1] == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("first_right, second_right", [(True, False), (False, True)])
def test_saresolve_one_wrong_read_is_not_correct(tmp_path, first_right, second_right):
    found = run_control("saresolve", resolve_waves(first_right, second_right), tmp_path)
    assert found["both_correct"][-1] == 0


def test_saresolve_fails_when_se_never_rises(tmp_path):
    lines = [line if not line.startswith("vse ") else "vse se 0 0" for line in resolve_waves()]
    with pytest.raises(ngspice.SimulationError):
        run_control("saresolve", lines, tmp_path)


def energy_waves(supply_ua, flips=4):
    q_edges = [(100 * read + 54.0, 0.0) for read in range(flips + 1)]
    return waves([100 * read + 52.0 for read in range(5)], q_edges, supply_ua=supply_ua)


def test_saenergy_known_answer(tmp_path):
    found = run_control("saenergy", energy_waves(1.0), tmp_path)
    # 1 uA from 0.9 V for the 100 ns of a bit
    assert found["energy_fj"][-1] == pytest.approx(90.0, rel=0.01)
    assert found["clock_to_q_ns"][-1] == pytest.approx(3.1, abs=0.05)


def test_saenergy_fails_when_a_read_does_not_flip(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run_control("saenergy", energy_waves(1.0, flips=3), tmp_path)


def test_report_gives_the_shift_from_a_previous_0_to_a_previous_1():
    lines = saoffset.report(1.0, 0.4, 1.0, 17)
    assert "previous_shift_mv = 0.6000" in lines
    assert "previous_shift_mv = -0.6000" in saoffset.report(0.4, 1.0, 1.0, 17)
    assert "offset_mv = 1.0000" in lines and "decisions = 17" in lines

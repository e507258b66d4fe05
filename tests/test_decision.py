import pytest

import decision
import ngspice
from fakes import FakeSession

VDD = 0.9


def test_decision_reads_q_against_qb():
    assert decision.decision({"q": 0.9, "qb": 1e-9, "vdd": VDD}, "q", "qb", "vdd") is True
    assert decision.decision({"q": 1e-9, "qb": 0.9, "vdd": VDD}, "q", "qb", "vdd") is False


@pytest.mark.parametrize("figures", [{"q": 0.5, "qb": 0.4, "vdd": VDD}, {"q": 0.9, "vdd": VDD},
                                     {"q": 0.9, "qb": 0.0, "vdd": 0.0}])
def test_decision_refuses_an_undecided_or_missing_output(figures):
    with pytest.raises(ngspice.SimulationError):
        decision.decision(figures, "q", "qb", "vdd")


def test_read_returns_the_decision_its_soft_split_and_input():
    soft = "".join(f"soft_7_{k} = {-4.5 * 2 ** k}\n" for k in range(len(decision.SOFT_NS)))
    session = FakeSession("q_7 = 1e-09\nqb_7 = 0.9\nvdd_7 = 0.9\ninput_7 = 0.25\n" + soft)
    reading = decision.read(session, 7, 15, 1.0)
    assert reading == decision.Reading(False, tuple(-4.5 * 2 ** k for k in range(len(decision.SOFT_NS))), 0.25)
    sent = session.sent[0].splitlines()
    assert sent[0] == "tran 0.1n 15n 0 1.0n"
    assert "meas tran q_7 find v(q) at=15n" in sent
    assert "let split_7 = 1000 * (v(xsa.la) - v(xsa.lb))" in sent
    assert f"let soft_at_7_1 = se_7 + {decision.SOFT_NS[1]:g}e-9" in sent


@pytest.mark.parametrize("reply", ["", "q_1 = 0.9\nqb_1 = 0\nvdd_1 = 0.9\ninput_1 = 0.1\n",
                                   "q_1 = 0.9\nqb_1 = 0\nvdd_1 = 0.9\nsoft_1_0 = 2\nsoft_1_1 = 2\nsoft_1_2 = 2\nsoft_1_3 = 2\n",
                                   "q_1 = 0.9\nqb_1 = 0\nvdd_1 = 0.9\nsoft_1_0 = 2\nsoft_1_1 = 2\nsoft_1_2 = 2\n"
                                   "soft_1_3 = garbled\ninput_1 = 0.1\n"])
def test_read_refuses_a_missing_or_garbled_figure(reply):
    with pytest.raises(ngspice.SimulationError):
        decision.read(FakeSession(reply), 1, 15, 1.0)

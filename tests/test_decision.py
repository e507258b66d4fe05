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


class Flaky(FakeSession):
    """Fails its first transient as a collapsed time step, or with another error."""

    def __init__(self, reply, error="doAnalyses: TRAN:  Timestep too small; time = 6.8e-09"):
        super().__init__(reply)
        self.error = error
        self.failed = False

    def command(self, text):
        self.sent.append(text)
        if text.startswith("tran") and not self.failed:
            self.failed = True
            raise ngspice.SimulationError(self.error)
        return self.reply


AGAIN = "q_3_again = 0.9\nqb_3_again = 0\nvdd_3_again = 0.9\ninput_3_again = -0.5\n" + \
    "".join(f"soft_3_again_{k} = 1.0\n" for k in range(len(decision.SOFT_NS)))


def test_read_retries_a_collapsed_time_step_with_the_fallback_and_restores_it():
    session = Flaky(AGAIN)
    reading = decision.read(session, 3, 15, 1.0, fallback=("method=gear", "method=trap"))
    assert reading.high is True and reading.input_mv == -0.5 and reading.retried is True
    assert session.sent[1] == "option method=gear" and session.sent[-1] == "option method=trap"


def test_read_without_a_fallback_or_with_another_error_fails():
    with pytest.raises(ngspice.SimulationError):
        decision.read(Flaky(AGAIN), 3, 15, 1.0)
    with pytest.raises(ngspice.SimulationError):
        decision.read(Flaky(AGAIN, error="Error: no such vector q"), 3, 15, 1.0, fallback=("method=gear", "method=trap"))


def test_holding_resets_only_for_a_new_previous_decision():
    assert decision.holding(0, 1) == ["alterparam prev=0", "reset"]
    assert decision.holding(1, 0) == ["alterparam prev=1", "reset"]
    assert decision.holding(1, 1) == []


def test_fallback_restores_the_option_after_a_second_failure_and_passes_an_undecided_reading():
    session = Flaky(AGAIN)

    def attempt(suffix):
        session.command("tran 0.1n 15n")
        return None

    assert decision.with_fallback(session, ("method=gear", "method=trap"), attempt) is None
    assert session.sent[-1] == "option method=trap"

    def failing(suffix):
        raise ngspice.SimulationError("Timestep too small")

    with pytest.raises(ngspice.SimulationError):
        decision.with_fallback(session, ("method=gear", "method=trap"), failing)
    assert session.sent[-1] == "option method=trap"

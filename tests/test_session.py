import time

import pytest

import ngspice
from session import Session

DECK = "* session\nr1 a 0 1k\nv1 a 0 1\n.end\n"


def test_command_returns_what_ngspice_printed(tmp_path):
    with Session(DECK, tmp_path, timeout=20) as session:
        assert session.figures(session.command("op\nlet va = v(a)\nprint va"))["va"] == pytest.approx(1.0)


def test_command_past_the_timeout_fails_and_kills_ngspice(tmp_path):
    with Session(DECK, tmp_path, timeout=1) as session:
        started = time.monotonic()
        with pytest.raises(ngspice.SimulationError):
            session.command("tran 1p 10m 0 1p")
        assert time.monotonic() - started < 4
        assert session.process.poll() is not None

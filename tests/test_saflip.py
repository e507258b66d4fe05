import os
import subprocess
import sys
from pathlib import Path

import pytest

import decision
import ngspice
import saflip
import search
from fakes import FakeSession

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.9


@pytest.mark.parametrize("true_mv", [0.17, -0.23, 0.02, 7.4, -19.9])
def test_flip_point_known_answer(true_mv):
    found = saflip.flip_point(lambda mv: mv > true_mv)
    assert abs(found - true_mv) <= search.TOLERANCE_MV / 2


def test_flip_point_of_an_inverted_decision_is_the_same_point():
    found = saflip.flip_point(lambda mv: mv < -0.12)
    assert abs(found + 0.12) <= search.TOLERANCE_MV / 2


def test_flip_point_searches_near_its_center_first():
    asked = []

    def decide(mv):
        asked.append(mv)
        return mv > 1.1

    saflip.flip_point(decide, center=1.0)
    assert min(asked) == pytest.approx(1.0 - saflip.BRACKET_MV)


def test_flip_point_out_of_range_fails():
    with pytest.raises(search.SearchError):
        saflip.flip_point(lambda mv: mv > 30.0)


def test_report_gives_the_worse_of_the_two_searches():
    lines = saflip.report(0.05, -0.35, 14)
    assert "flip_mv = -0.3500" in lines and "flip_after1_mv = 0.0500" in lines and "decisions = 14" in lines


def test_reader_sends_the_difference_and_previous_decision():
    soft = "".join(f"soft_1_{k} = -1.0\n" for k in range(len(decision.SOFT_NS)))
    session = FakeSession("q_1 = 1e-09\nqb_1 = 0.9\nvdd_1 = 0.9\ninput_1 = 0.375\n" + soft)
    assert saflip.Reader(session)(1, 0.375) is False
    sent = session.sent[0]
    assert "alterparam d=0.375m" in sent and "alterparam prev=1" in sent and "reset" in sent
    assert f"at={saflip.DECIDE_NS}n" in session.sent[1]


@pytest.mark.parametrize("reply", ["", "q_1 = 0.9\nvdd_1 = 0.9\n", "q_1 = garbled\nqb_1 = 0\nvdd_1 = 0.9\n"])
def test_reader_refuses_a_missing_or_garbled_reply(reply):
    with pytest.raises(ngspice.SimulationError):
        saflip.Reader(FakeSession(reply))(0, 0.0)


def test_deck_drives_the_cell_at_its_own_pins():
    text = saflip.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "xsa ina inb samp sampb se dis q qb vdd 0 fl_sa" in text
    assert "xra va_s ina 0 rhigh w=1u l=15u" in text and "cq q 0 10f" in text and "cqb qb 0 10f" in text
    assert "v(xsa.la)={prev*vdd}" in text and "v(xsa.hqb)={(1-prev)*vdd}" in text
    for clock in ("se", "dis", "samp", "sampb"):
        assert f"r{clock} {clock}_s {clock} " in text


def test_phases_follow_one_another_with_100_ps_edges():
    assert saflip.pulse("vx", "x", 2.0, 5.0) == "vx x 0 pwl(0n 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)"
    assert saflip.SE_FALL_NS < saflip.DIS_NS[0] < saflip.DIS_NS[1] < saflip.SAMPLE_NS[0]
    assert saflip.SAMPLE_NS[1] < saflip.SE_RISE_NS < saflip.DECIDE_NS


def run(environment):
    return subprocess.run([sys.executable, str(ROOT / "benches/saflip.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_without_its_environment_exits_non_zero():
    done = run({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert done.returncode != 0 and "flip_mv" not in done.stdout


def test_bench_with_a_broken_netlist_exits_non_zero(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.9\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run(dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                    SIGNOFF_NETLIST=str(tmp_path / "cells.spice")))
    assert done.returncode != 0 and "flip_mv" not in done.stdout

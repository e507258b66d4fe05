import pytest

import ngspice
import read_die


def test_pin_wave_changes_after_the_clock_rise():
    wave = read_die.pin_wave([0, 1, 1, 0], 1.2)
    assert wave == "pwl(0n 0 101n 0 101.1n 1.2 301n 1.2 301.1n 0)"


def test_bits_follow_q():
    figures = {"q0": [1.2], "qb0": [0.0], "q1": [0.01], "qb1": [1.19]}
    assert read_die.bits(figures, 2, 1.2) == [1, 0]


def test_bits_refuse_outputs_that_agree():
    with pytest.raises(ngspice.SimulationError):
        read_die.bits({"q0": [1.2], "qb0": [1.1]}, 1, 1.2)


def test_bits_refuse_a_missing_read():
    with pytest.raises(ngspice.SimulationError):
        read_die.bits({"q0": [1.2], "qb0": [0.0]}, 2, 1.2)


def test_deck_addresses_every_column_of_the_row():
    text = read_die.deck([(3, col, -5) for col in range(8)], 1.2)
    assert "vrow0 row0_s 0 pwl(0n 1.2)" in text
    assert "vrow2 row2_s 0 pwl(0n 0)" in text
    assert "vtrim5 trim5_s 0 pwl(0n 1.2)" in text
    assert "vtrim2 trim2_s 0 pwl(0n 1.2)" in text and "vtrim1 trim1_s 0 pwl(0n 0)" in text
    assert "meas tran q7 find v(q) at=795n" in text

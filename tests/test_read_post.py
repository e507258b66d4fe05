import numpy as np
import pytest

import read_post as rp

VDD = 1.2
STEP = 0.5e-9


def pattern(read):
    row, col = read, read % 8
    negative = read % 3 == 2
    return row, col, negative


def synthetic(decision_ns=52.0, swap_rows=None, invert=False, settle_v=0.0, lose_hold=False):
    times = np.arange(0, rp.READS * rp.PERIOD + STEP / 2, STEP)
    waves = {"time": times, "v(vdd)": np.full_like(times, VDD)}
    level = lambda flags: np.where(flags, VDD, 0.0)
    index = np.minimum((times // rp.PERIOD).astype(int), rp.READS - 1)
    rows, cols, negs = zip(*(pattern(i) for i in range(rp.READS)))
    rows, cols, negs = np.array(rows)[index], np.array(cols)[index], np.array(negs)[index]
    for bit in range(4):
        waves[f"v(row{bit})"] = level(rows >> bit & 1)
    for bit in range(3):
        waves[f"v(col{bit})"] = level(cols >> bit & 1)
    for bit in range(5):
        waves[f"v(trim{bit})"] = level(np.full(times.shape, 24 >> bit & 1))
    waves["v(trim5)"] = level(negs)
    selected = rows.copy()
    if swap_rows:
        first, second = swap_rows
        selected = np.where(rows == first, second, np.where(rows == second, first, rows))
    for r in range(rp.ROWS):
        for c in range(rp.COLUMNS):
            for side in "ab":
                value = np.full(times.shape, 0.6)
                value = np.where((cols == c) & (selected != r), VDD, value)
                value = np.where((cols != c) & (selected == r), 0.01, value)
                value = np.where((cols == c) & (selected == r), VDD / 4 + (0.01 if side == "a" else 0.0), value)
                waves[rp.mid(side, r, c)] = value
    phase = times - index * rp.PERIOD
    waves["v(xtop.ina)"] = np.array([waves[rp.mid("a", r, c)][k] for k, (r, c) in enumerate(zip(rows, cols))])
    waves["v(xtop.inb)"] = np.array([waves[rp.mid("b", r, c)][k] for k, (r, c) in enumerate(zip(rows, cols))])
    waves["v(xtop.samp)"] = level((phase > 6e-9) & (phase < 50.5e-9))
    waves["v(xtop.xsa.la)"] = waves["v(xtop.ina)"] + settle_v
    waves["v(xtop.xsa.lb)"] = waves["v(xtop.inb)"]
    per_read = np.array([0 if pattern(i)[2] else 1 for i in range(rp.READS)])
    before = np.concatenate([[1 - per_read[0]], per_read[:-1]])
    if lose_hold:
        before = np.zeros_like(before)
    q = np.where(phase >= decision_ns * 1e-9, per_read[index], before[index])
    if invert:
        q = 1 - q
    waves["v(q)"] = level(q)
    waves["v(qb)"] = level(1 - q)
    waves["v(clk)"] = level(phase < 50e-9)
    waves["v(xtop.se)"] = level(phase > 51e-9)
    return waves


def test_clean_run_has_no_errors():
    result = rp.judge(synthetic())
    assert result["bit_errors"] == 0
    assert result["clk_to_q_change_ns"] == pytest.approx(52.0, abs=0.6)
    assert abs(result["settle_error_mv"]) < 1e-6


def test_decision_time_is_measured_not_assumed():
    assert rp.judge(synthetic(decision_ns=26.0))["clk_to_q_change_ns"] == pytest.approx(26.0, abs=0.6)


def test_swapped_rows_are_bit_errors():
    assert rp.judge(synthetic(swap_rows=(3, 9)))["bit_errors"] == 2


def test_inverted_output_is_wrong_on_every_read():
    assert rp.judge(synthetic(invert=True))["bit_errors"] == rp.READS


def test_output_that_does_not_hold_past_the_clock():
    assert rp.judge(synthetic(lose_hold=True))["bit_errors"] > 0


def test_settling_error_keeps_its_sign():
    assert rp.judge(synthetic(settle_v=-0.2e-3))["settle_error_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert rp.judge(synthetic(settle_v=0.2e-3))["settle_error_mv"] == pytest.approx(0.2, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rp.ReadError):
        rp.load(tmp_path / "read.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "read.txt").write_text("time v(q)\n0 1\n1e-9 x\n")
    with pytest.raises(rp.ReadError):
        rp.load(tmp_path / "read.txt")


def test_missing_vector_fails():
    waves = synthetic()
    del waves["v(xtop.ina)"]
    with pytest.raises(rp.ReadError):
        rp.judge(waves)

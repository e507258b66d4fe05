import os
import subprocess
import sys
from pathlib import Path

import pytest

import seqbench
import seqreset
from seqbench import Case, Result

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.5


def flip(count, step=STEP):
    return count * step


@pytest.mark.parametrize("count, result", [
    (0.5, Result(0, 0, 0b000001)),
    (0.0, Result(0, 0, 0b000001)),
    (-0.5, Result(1, 0, 0b100001)),
    (-1.0, Result(1, 0, 0b100001)),
    (5.0, Result(0, 0, 0b000110)),
    (-5.0, Result(1, 0, 0b100101)),
    (30.0, Result(0, 0, 0b011111)),
    (31.0, Result(0, 0, 0b100000)),
    (-31.0, Result(1, 0, 0b111111)),
    (-31.5, Result(1, 0, 0b100000)),
])
def test_stable_bits(count, result):
    assert seqbench.expected(flip(count), STEP) == result


def test_boundary_holds_for_a_step_that_is_not_a_binary_fraction():
    step = 1.2 * 1000 / 1800
    assert seqbench.expected(5 * step, step) == Result(0, 0, 6)
    assert seqbench.expected(-5 * step, step) == Result(1, 0, 0b100101)


@pytest.mark.parametrize("count, inverted, result", [
    (3.5, {-6}, Result(0, 1, 0b000100)),
    (-7.5, {2}, Result(1, 1, 0b101000)),
    (5.5, {0}, Result(1, 1, 0b100001)),
    (40.0, {-31}, Result(0, 0, 0b111111)),
    (3.5, {10}, Result(0, 0, 0b000100)),
    (0.5, {1}, Result(0, 0, 0b000010)),
    (-100.0, {5, -7}, Result(1, 1, 0b100111)),
])
def test_noisy_bits(count, inverted, result):
    assert seqbench.expected(flip(count), STEP, frozenset(inverted)) == result


def test_reads_stop_at_the_first_changed_code():
    reads = seqbench.expected_reads(flip(3.5), STEP)
    assert reads == [(0, 0), (1, 0), (2, 0), (3, 0), (4, 1)] + [(-k, 0) for k in range(1, 32)]
    assert len(seqbench.expected_reads(flip(-100.0), STEP)) == 63


def test_encode():
    assert [seqbench.encode(code) for code in (None, 0, 1, 31, -1, -31)] == [32, 0, 1, 31, 33, 63]
    with pytest.raises(ValueError):
        seqbench.encode(32)


def unit_case():
    flips = [flip(0.5 + (bit % 9) - 4) for bit in range(128)]
    return Case("unit", STEP, flips, inverted={3: {-2}})


def clean_output(case):
    reads, results = seqbench.sweep_of(case)
    lines = [f"read {bit} {code} {q}" for bit, code, q in reads]
    lines += [f"result {bit} {r.value} {r.unstable} {r.flip:06b}" for bit, r in results]
    return lines + ["done", "end"]


def test_clean_output_passes():
    case = unit_case()
    assert seqbench.check(case, clean_output(case)) == []


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if line != "result 5 0 0 000010"],
    lambda lines: lines[:-1],
    lambda lines: lines + ["result 5 0 0 000010"],
    lambda lines: [line.replace("result 5 0 0 000010", "result 5 0 0 00010") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010", "result 5 x 0 000010") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010", "result 5 0 0 000011") for line in lines],
    lambda lines: [line.replace("read 5 2 1", "read 5 2 x") for line in lines],
    lambda lines: ["$readmemh: warning"] + lines,
    lambda lines: ["error valid is x"] + lines,
    lambda lines: [line for line in lines if line != "done"],
    lambda lines: [],
])
def test_broken_output_fails(change):
    case = unit_case()
    lines = clean_output(case)
    assert "result 5 0 0 000010" in lines and "read 5 2 1" in lines
    assert seqbench.check(case, change(lines))


def test_reset_cut_is_checked_as_a_prefix():
    case = unit_case()
    case.reset_at = 100
    lines = clean_output(case)
    cut = lines[:40] + [line for line in lines if line.startswith("result")][:2] + ["reset"]
    assert seqbench.check(case, cut + lines) == []
    assert "read 0 0 1" in cut
    wrong = [line.replace("read 0 0 1", "read 0 0 0") for line in cut]
    assert seqbench.check(case, wrong + lines)


def reset_output():
    lines = []
    for check in seqreset.CHECKS:
        lines.append(f"check {check}")
        lines += [f"output {name} {'0' * width}" for name, width in seqreset.OUTPUTS.items()]
    return lines + ["end"]


def test_reset_output_known():
    assert seqreset.unknown_outputs(reset_output()) == []


@pytest.mark.parametrize("change", [
    lambda lines: [line.replace("output flip 000000", "output flip 0000x0") for line in lines[:15]] + lines[15:],
    lambda lines: [line.replace("output valid 0", "output valid z") for line in lines],
    lambda lines: [line for line in lines if line != "output done 0"],
    lambda lines: [line.replace("output trim 000000", "output trim 00000") for line in lines],
    lambda lines: lines[:-1],
    lambda lines: lines + ["garbage"],
    lambda lines: [],
])
def test_reset_output_unknown(change):
    assert seqreset.unknown_outputs(change(reset_output()))


@pytest.mark.parametrize("script", ["benches/seqbench.py", "benches/seqreset.py"])
def test_bench_without_its_folder_exits_non_zero(tmp_path, script):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


@pytest.mark.parametrize("script", ["benches/seqbench.py", "benches/seqreset.py"])
def test_bench_without_icarus_exits_non_zero(tmp_path, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout

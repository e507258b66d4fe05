import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

import seqbench
import seqreset
from seqbench import Case, Pass, Result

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


def result_line(bit, result):
    return f"result {bit} {result.value} {result.unstable} {result.flip:06b} {result.dark} {result.range}"


def clean_output(case):
    lines, start = [], 0
    noise = seqbench.noise_of(case)
    for setting in case.passes:
        reads, results = seqbench.pass_of(case, setting, noise, start)
        lines += [f"read {bit} {code} {q}" for bit, code, q in reads]
        lines += [result_line(bit, result) for bit, result in results]
        lines += [f"cycles {len(reads) + 1}", "done"]
        start += len(reads)
    return lines + ["end"]


def test_clean_output_passes():
    case = unit_case()
    assert seqbench.check(case, clean_output(case))[0] == []


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if line != "result 5 0 0 000010 0 0"],
    lambda lines: lines[:-1],
    lambda lines: lines + ["result 5 0 0 000010 0 0"],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 0 0 00010 0 0") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 x 0 000010 0 0") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 0 0 000011 0 0") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 0 0 000010 1 0") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 0 0 000010 0 1") for line in lines],
    lambda lines: [line.replace("result 5 0 0 000010 0 0", "result 5 0 0 000010 0") for line in lines],
    lambda lines: [line.replace("read 5 2 1", "read 5 2 x") for line in lines],
    lambda lines: ["$readmemh: warning"] + lines,
    lambda lines: ["error valid is x"] + lines,
    lambda lines: [line for line in lines if line != "done"],
    lambda lines: [line for line in lines if not line.startswith("cycles")],
    lambda lines: [line.replace("cycles", "cycles 1") for line in lines],
    lambda lines: [line.replace(line, "cycles 4894") if line.startswith("cycles") else line for line in lines],
    lambda lines: [],
])
def test_broken_output_fails(change):
    case = unit_case()
    lines = clean_output(case)
    assert "result 5 0 0 000010 0 0" in lines and "read 5 2 1" in lines
    assert "cycles 4894" not in lines
    assert seqbench.check(case, change(lines))[0]


def test_reset_cut_is_checked_as_a_prefix():
    case = unit_case()
    lines = clean_output(case)
    case.passes = [Pass(reset_at=100), Pass()]
    cut = lines[:40] + [line for line in lines if line.startswith("result")][:2] + ["reset"]
    assert seqbench.check(case, cut + lines)[0] == []
    assert "read 0 0 1" in cut
    wrong = [line.replace("read 0 0 1", "read 0 0 0") for line in cut]
    assert seqbench.check(case, wrong + lines)[0]


def test_decode():
    assert [seqbench.decode(word) for word in (0, 1, 31, 32, 33, 63)] == [0, 1, 31, 0, -1, -31]
    assert all(seqbench.decode(seqbench.encode(code)) == code for code in range(-31, 32))
    with pytest.raises(ValueError):
        seqbench.decode(64)


@pytest.mark.parametrize("low, threshold, voted", [(2, 2, 4), (-3, -2, -4)])
def test_tie_goes_to_the_smaller_magnitude_with_every_probe_counted(low, threshold, voted):
    case = seqbench.tie_case("tie", low)
    reads, results = seqbench.pass_of(case, Pass("balance"))
    assert results == [(0, Result(0, 0, seqbench.encode(threshold)))]
    assert len(reads) == 6 * 128 + 3 * 9 * 128
    assert reads[:128] == [(bit, 0, int(case.flips_mv[bit] < 0)) for bit in range(128)]
    assert reads[511][1] == voted
    assert reads[512:521] == [(0, voted, int(case.flips_mv[0] < voted * case.step_mv))] * 9
    assert reads[521][0] == 1


def uniform_case(first_code, **options):
    """Two bits at each code from first_code, each 0.5 code above it."""
    flips = [flip(first_code + bit // 2 + 0.5) for bit in range(128)]
    return Case("uniform", STEP, flips, **options)


def test_balance_on_a_uniform_die():
    case = uniform_case(-20)
    reads, results = seqbench.pass_of(case, Pass("balance", votes=3))
    assert results == [(0, Result(0, 0, 12))]
    assert len(reads) == 6 * 128 + 5 * 3 * 128
    probes = [code for index, (_, code, _) in enumerate(reads) if index == 0 or code != reads[index - 1][1]]
    assert probes == [0, 16, 8, 12, 10, 11]


@pytest.mark.parametrize("first_code, threshold", [(40, 31), (-100, -31)])
def test_balance_beyond_the_ladder_raises_range(first_code, threshold):
    case = uniform_case(first_code)
    reads, results = seqbench.pass_of(case, Pass("balance"))
    assert results == [(0, Result(0, 0, seqbench.encode(threshold), 0, 1))]
    assert len(reads) == 6 * 128


def test_mask_keeps_the_bits_outside_the_margin():
    case = uniform_case(-20)
    reads, results = seqbench.pass_of(case, Pass("mask", margin=2, votes=1))
    assert results[0] == (0, Result(0, 0, 12))
    kept = {bit: result.value for bit, result in results[1:] if not result.dark}
    assert sorted(set(range(128)) - set(kept)) == list(range(60, 68))
    assert all(value == int(bit < 60) for bit, value in kept.items())
    assert all(result.flip == 12 and result.range == 0 for _, result in results[1:])
    assert reads[-2:] == [(127, 14, 0), (127, 10, 0)]


def test_mask_past_the_ladder_is_dark_with_range():
    case = uniform_case(-5)
    reads, results = seqbench.pass_of(case, Pass("mask", margin=15, votes=1))
    assert results[0] == (0, Result(0, 0, 27, 0, 0))
    assert all(result == Result(0, 0, 27, 1, 1) for _, result in results[1:])
    assert {code for _, code, _ in reads[-256:]} == {12, 31}


def test_static_identify_reads_at_trim_in():
    case = uniform_case(-20)
    reads, results = seqbench.pass_of(case, Pass("identify", votes=1, static=True, trim_in=seqbench.MINUS_ZERO))
    assert len(results) == 128 and reads == [(bit, 0, int(bit < 40)) for bit in range(128)]
    assert results[0] == (0, Result(1, 0, seqbench.MINUS_ZERO))


def test_noise_enters_each_read_by_its_number():
    case = uniform_case(-20, noise_mv=1.0, seed=3)
    noise = [0.0] * 10
    noise[4] = -3.0
    noise[5] = 3.0
    path = seqbench.PathModel(case, noise, 0)
    assert [path.read(40, 1) for _ in range(6)] == [1, 1, 1, 1, 0, 1]
    assert path.majority(40, 1, 3) == 1
    path = seqbench.PathModel(case, noise, 4)
    assert path.majority(40, 1, 3) == 1 and path.majority(40, 0, 1) == 0
    assert path.reads[-1] == (40, 0, 0)


def test_noise_is_seeded():
    case = uniform_case(-20, noise_mv=0.5, seed=7)
    first, again = seqbench.noise_of(case), seqbench.noise_of(case)
    assert first == again and len(first) == seqbench.NOISE_READS
    assert 0.45 < statistics.pstdev(first) < 0.55
    assert seqbench.noise_of(uniform_case(-20)) == [0.0]


def test_new_passes_clean_and_broken():
    case = uniform_case(-20, passes=[Pass("mask", margin=2, votes=1), Pass("identify", votes=3), Pass("balance")])
    lines = clean_output(case)
    failures, timing = seqbench.check(case, lines)
    assert failures == []
    assert [(setting.mode, reads, cycles) for setting, reads, cycles in timing] == [
        ("mask", 1408 + 256, 1665), ("identify", 2688 + 384, 3073), ("balance", 768 + 5 * 1152, 6529)]
    strobe = result_line(0, Result(0, 0, 12))
    assert lines.count(strobe) == 3
    for wrong in (result_line(0, Result(0, 0, 11)), result_line(0, Result(0, 0, 12, 0, 1)),
                  result_line(0, Result(0, 0, 12, 1, 0))):
        assert seqbench.check(case, [line.replace(strobe, wrong) for line in lines])[0]
    dark = result_line(65, Result(0, 0, 12, 1, 0))
    assert dark in lines
    assert seqbench.check(case, [line.replace(dark, result_line(65, Result(0, 0, 12))) for line in lines])[0]
    assert seqbench.check(case, [line for line in lines if line != strobe])[0]
    index = lines.index("read 0 14 1")
    assert seqbench.check(case, lines[:index] + lines[index + 1:])[0]


def test_model_check_leaves_out_the_band_only():
    case = uniform_case(-20, noise_mv=0.2)
    setting = Pass("identify", votes=1)
    _, results = seqbench.pass_of(case, setting, [0.0])
    assert seqbench.model_misses(case, setting, results) == []
    near = [(bit, Result(1 - found.value, 0, found.flip)) if bit == 64 else (bit, found) for bit, found in results]
    assert seqbench.model_misses(case, setting, near) == []
    far = [(bit, Result(1 - found.value, 0, found.flip)) if bit == 100 else (bit, found) for bit, found in results]
    assert len(seqbench.model_misses(case, setting, far)) == 1


def test_model_check_of_threshold():
    case = uniform_case(-20)
    setting = Pass("balance")
    _, results = seqbench.pass_of(case, setting)
    assert seqbench.model_misses(case, setting, results) == []
    off = [(0, Result(0, 0, 13))]
    assert len(seqbench.model_misses(case, setting, off)) == 1
    assert len(seqbench.model_misses(case, setting, [])) == 1
    case.noise_mv = 0.5
    assert seqbench.model_misses(case, setting, off) == []
    assert len(seqbench.model_misses(case, setting, [(0, Result(0, 0, 14))])) == 1
    case.settled = True
    assert len(seqbench.model_misses(case, setting, off)) == 1


def test_nearest_misses():
    low = uniform_case(-20, nearest=12)
    high = uniform_case(-20, nearest=13)
    assert seqbench.nearest_misses([low]) == []
    assert len(seqbench.nearest_misses([low, high])) == 1


def test_sweep_refuses_noise():
    with pytest.raises(ValueError):
        seqbench.pass_of(uniform_case(-20, noise_mv=0.5), Pass())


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
    lambda lines: [line.replace("output dark 0", "output dark x") for line in lines],
    lambda lines: [line.replace("output range 0", "output range 1x") for line in lines],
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

import math
import os
import random
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

import pytest

import ngspice
import scurve
from fakes import FakeSession

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def expected(mu, sigma, levels, decisions):
    return [(x, decisions, round(decisions * NormalDist(mu, sigma).cdf(x))) for x in levels]


def drawn(mu, sigma, levels, decisions, seed):
    rng = random.Random(seed)
    return [(x, decisions, sum(rng.gauss(x, sigma) > mu for _ in range(decisions))) for x in levels]


# probit fit

def test_fit_recovers_sigma_and_mu_from_expected_counts():
    fit = scurve.probit(expected(0.06, 0.35, [-0.39, -0.16, 0.28, 0.51], 20000))
    assert fit.sigma == pytest.approx(0.35, rel=0.01)
    assert fit.mu == pytest.approx(0.06, abs=0.005)
    assert fit.low < fit.sigma < fit.high


def test_fit_recovers_sigma_from_drawn_counts_within_its_interval():
    fit = scurve.probit(drawn(0.06, 0.35, [0.06 - 0.45, 0.06 + 0.45], 125, seed=11))
    assert fit.sigma == pytest.approx(0.35, rel=0.3)
    assert fit.low < 0.35 < fit.high
    assert 1.3 < fit.high / fit.low < 2.0


@pytest.mark.parametrize("sigma", [0.2, 0.4])
def test_fit_follows_a_sigma_twice_as_large(sigma):
    fit = scurve.probit(expected(0.0, sigma, [-0.3, 0.3], 4000))
    assert fit.sigma == pytest.approx(sigma, rel=0.03)


def test_fit_interval_narrows_with_more_decisions():
    few = scurve.probit(expected(0.0, 0.3, [-0.3, 0.3], 50))
    many = scurve.probit(expected(0.0, 0.3, [-0.3, 0.3], 800))
    assert many.high - many.low < 0.5 * (few.high - few.low)


def test_fit_refuses_decisions_that_fall_as_the_input_rises():
    counts = [(x, n, n - k) for x, n, k in expected(0.0, 0.35, [-0.45, 0.45], 50)]
    with pytest.raises(ValueError, match="fall"):
        scurve.probit(counts)


def test_fit_refuses_counts_that_part_cleanly():
    with pytest.raises(scurve.Separated):
        scurve.probit([(-0.45, 50, 0), (0.45, 50, 50)])
    with pytest.raises(scurve.Separated):
        scurve.probit([(-0.45, 50, 0), (0.0, 50, 20), (0.45, 50, 50)])


def test_fit_refuses_counts_that_do_not_bound_sigma():
    with pytest.raises(ValueError, match="bound"):
        scurve.probit([(-0.45, 10, 4), (0.45, 10, 6)])


@pytest.mark.parametrize("counts", [
    [],
    [(0.1, 50, 20)],
    [(0.1, 50, 20), (0.1, 50, 30)],
    [(-0.4, 0, 0), (0.4, 50, 40)],
    [(-0.4, 50, 51), (0.4, 50, 40)],
    [(-0.4, 50, -1), (0.4, 50, 40)],
    [(float("nan"), 50, 10), (0.4, 50, 40)],
    [(-0.4, 50, 10.5), (0.4, 50, 40)],
    [(-0.4, 50), (0.4, 50, 40)],
    [(-0.4, 50, 50), (0.4, 50, 50)],
    [(-0.4, 50, 0), (0.4, 50, 0)],
])
def test_fit_refuses_missing_or_garbled_counts(counts):
    with pytest.raises(ValueError):
        scurve.probit(counts)


# source sizing

def test_sigma_for_known_answer():
    assert scurve.sigma_for(4e-22, 25.0) == pytest.approx(math.sqrt(8e-12))
    assert scurve.sigma_for(4e-22, 100.0) == pytest.approx(0.5 * math.sqrt(8e-12))


@pytest.mark.parametrize("density, step", [(-1e-22, 25.0), (float("nan"), 25.0), (1e-22, 0.0)])
def test_sigma_for_refuses_bad_input(density, step):
    with pytest.raises(ValueError):
        scurve.sigma_for(density, step)


def test_trrandom_source_so_sized_gives_the_density_on_an_rc(tmp_path):
    # a current of one-sided density S into R parallel C leaves S R / (4 C) of variance
    density, resistance, capacitance, step_ps = 1.6e-22, 1e4, 2e-12, 500.0
    sigma = scurve.sigma_for(density, step_ps)
    text = "\n".join(["* sized source", ".option seed=3",
                      f"inoise 0 n dc 0 trrandom(2 {step_ps:g}p 0 {sigma:.6g} 0)",
                      f"r1 n 0 {resistance:g}", f"c1 n 0 {capacitance:g}", ".control",
                      "tran 1n 10u 0 1n", "meas tran level rms v(n) from=200n to=10u", ".endc", ".end"])
    found = ngspice.figures(ngspice.run(text, tmp_path, "sized"))
    assert found["level"][-1] == pytest.approx(math.sqrt(density * resistance / (4 * capacitance)), rel=0.1)


# devices and their noise

def test_devices_are_the_latch_pair_of_the_schematic():
    parts = {device.name: device for device in scurve.devices(scurve.SCHEMATIC.read_text())}
    assert parts["xla"] == scurve.Device("xla", "la", "lb", "se", "sg13_lv_pmos", "w=16u l=0.35u ng=4")
    assert parts["xlb"][:4] == ("xlb", "lb", "la", "se")
    assert parts["xma"][:4] == ("xma", "la", "lb", "tail") and not parts["xma"].pmos
    assert parts["xlb"].pmos and parts["xmb"][:4] == ("xmb", "lb", "la", "tail")


@pytest.mark.parametrize("old, new", [("xmb ", "* xmb "), ("xla la lb se vdd sg13_lv_pmos", "xla la lb se vdd"),
                                      ("xma la lb tail vss sg13_lv_nmos", "xma la lb tail vss rhigh")])
def test_devices_refuse_a_schematic_without_the_pair(old, new):
    text = scurve.SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(ValueError):
        scurve.devices(text.replace(old, new))


def density_figures(parts, scale=1e-12):
    figures = {"supply": 1.2}
    for device in parts:
        for step in range(scurve.GRID + 1):
            figures[f"density_{device.name}_{step}"] = scale * (1 + step)
    return figures


def test_tables_size_each_source_from_its_density():
    parts = scurve.devices(scurve.SCHEMATIC.read_text())
    table = scurve.tables(density_figures(parts), parts)
    drive, sigma = table["xla"][-1]
    assert drive == pytest.approx(1.2)
    assert sigma == pytest.approx(math.sqrt((11e-12) ** 2 / (2 * scurve.STEP_PS * 1e-12)))
    assert table["xma"][0] == (0.0, pytest.approx(math.sqrt(1e-24 / (2 * scurve.STEP_PS * 1e-12))))


@pytest.mark.parametrize("edit", [lambda f: f.pop("density_xmb_3"), lambda f: f.pop("supply"),
                                  lambda f: f.update(density_xla_2=-1e-12),
                                  lambda f: f.update(density_xla_2=float("nan")),
                                  lambda f: f.update(density_xma_10=1e-13)])
def test_tables_refuse_a_missing_or_garbled_density(edit):
    parts = scurve.devices(scurve.SCHEMATIC.read_text())
    figures = density_figures(parts)
    edit(figures)
    with pytest.raises((ngspice.SimulationError, ValueError)):
        scurve.tables(figures, parts)


def test_density_deck_on_the_kit_gives_shot_noise_in_weak_inversion_and_about_4kT_gm_in_strong(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.corner_lines("tt") + [".temp 27", ".param vdd=1.2", ""]))
    parts = scurve.devices(scurve.SCHEMATIC.read_text())
    found = ngspice.figures(ngspice.run(scurve.density_deck(header, parts), tmp_path, "density"))
    figures = {name: values[-1] for name, values in found.items()}
    table = scurve.tables(figures, parts)
    assert all(table[name] == table[twin] for name, twin in (("xla", "xlb"), ("xma", "xmb")))

    # drain currents at the same biases, drain at gate, and 10 mV above full drive for gm
    biases = {"weak": 0.12, "full": 1.2, "above": 1.21}
    lines = ["* drain currents", f".include {header}", "vdd vdd 0 1.2"]
    for device in parts[::2]:
        rail = "vdd" if device.pmos else "0"
        for label, drive in biases.items():
            name = f"{device.name}_{label}"
            lines += [f"v{name} g{name} 0 {1.2 - drive if device.pmos else drive:g}", f"va{name} g{name} d{name} 0",
                      f"x{name} d{name} g{name} {rail} {rail} {device.model} {device.size}"]
    lines += [".control", "op"]
    for device in parts[::2]:
        for label in biases:
            lines += [f"let drain_{device.name}_{label} = abs(i(va{device.name}_{label}))",
                      f"print drain_{device.name}_{label}"]
    currents = {name: values[-1] for name, values in
                ngspice.figures(ngspice.run("\n".join(lines + [".endc", ".end"]), tmp_path, "drain")).items()}

    weak = figures[f"density_xma_{round(0.1 * scurve.GRID)}"] ** 2
    assert weak == pytest.approx(2 * 1.602177e-19 * currents["drain_xma_weak"], rel=0.15)
    for device in parts[::2]:
        gm = (currents[f"drain_{device.name}_above"] - currents[f"drain_{device.name}_full"]) / 0.01
        density = figures[f"density_{device.name}_{scurve.GRID}"] ** 2
        assert 2 / 3 < density / (4 * BOLTZMANN * 300.15 * gm) < 2, device.name


def test_sources_sit_across_each_device_and_follow_its_gate():
    parts = scurve.devices(scurve.SCHEMATIC.read_text())
    lines = scurve.sources(parts, scurve.tables(density_figures(parts), parts), 1.2)
    by_name = {line.split()[0]: line for line in lines if not line.startswith("*")}
    assert by_name["bxla"].startswith("bxla xsa.la se i = v(uxla) * v(noise_on)")
    assert "min(1.2, v(se) - v(xsa.lb))" in by_name["bxla"]
    assert by_name["bxlb"].startswith("bxlb xsa.lb se ") and "v(se) - v(xsa.la)" in by_name["bxlb"]
    assert by_name["bxma"].startswith("bxma xsa.la 0 ") and "min(v(xsa.lb), v(se))" in by_name["bxma"]
    assert by_name["bxmb"].startswith("bxmb xsa.lb 0 ") and "min(v(xsa.la), v(se))" in by_name["bxmb"]
    assert f"trrandom(2 {scurve.STEP_PS:g}p {{noise_start}} 1 0)" in by_name["vuxma"]
    assert "u(time - {noise_start})" in by_name["bxmb"]
    assert "trnoise" not in "\n".join(lines)


def test_deck_holds_the_fixture_and_the_sources():
    parts = scurve.devices(scurve.SCHEMATIC.read_text())
    text = scurve.deck("/run/header.spice", "/run/cells.spice", parts,
                       scurve.tables(density_figures(parts), parts), 1.2)
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "xsa ina inb samp sampb se dis q qb vdda 0 fl_sa" in text and "xmux " in text
    assert ".ic v(xsa.hq)={prev*vdd} v(xsa.hqb)={(1-prev)*vdd}" in text
    assert "vnoise noise_on 0 dc 0" in text and ".option klu" in text


# one decision

def reply(label, end, soft=(1.0, 2.0, 3.0), se=1.94e-9, supply=1.2):
    lines = [f"se_{label} = {se}", f"end_{label} = {end}", f"supply_{label} = {supply}"]
    lines += [f"soft_{label}_{index} = {value}" for index, value in enumerate(soft)]
    return "\n".join(lines) + "\n"


def test_transient_reads_the_sign_of_the_parted_split():
    high = scurve.transient(FakeSession(reply("7_0", 1190.0)), "7_0", 4.0, 12)
    low = scurve.transient(FakeSession(reply("7_0", -1190.0, soft=(-1, -2, -3))), "7_0", 4.0, 12)
    assert high.high and not low.high
    assert high.soft_mv == (1.0, 2.0, 3.0) and high.se_ns == pytest.approx(1.94)
    session = FakeSession(reply("7_0", 1190.0))
    scurve.transient(session, "7_0", 4.0, 12)
    assert session.sent[0].splitlines()[:2] == ["setseed 12", "tran 0.1n 4.1n 0 1n"]
    assert "meas tran end_7_0 find split_7_0 at=4n" in session.sent[0]


def test_transient_leaves_an_unparted_split_undecided():
    assert scurve.transient(FakeSession(reply("3_0", 450.0)), "3_0", 4.0, 1) is None


@pytest.mark.parametrize("text", ["", reply("3_0", 1190.0).replace("end_3_0", "end_3_1"),
                                  reply("3_0", 1190.0).replace("= 1190.0", "= garbled"),
                                  reply("3_0", 1190.0, supply=0.0)])
def test_transient_refuses_a_missing_or_garbled_reply(text):
    with pytest.raises(ngspice.SimulationError):
        scurve.transient(FakeSession(text), "3_0", 4.0, 1)


class Replies(FakeSession):
    """Answers each transient with the next of its replies, anything else with the supply."""

    def __init__(self, replies):
        super().__init__("supply = 1.2\n")
        self.replies = list(replies)

    def command(self, text):
        self.sent.append(text)
        return self.replies.pop(0) if "tran " in text else self.reply


def test_latch_reads_again_over_the_longer_window_when_undecided():
    session = Replies([reply("1_0", 300.0), reply("1_1", -1195.0)])
    bench = scurve.Latch(session)
    bench.se_ns, bench.windows_ns = 1.9, (2.2, 5.5)
    reading = bench.read(0.5, 40, noisy=True)
    assert not reading.high and reading.retried and bench.retries == 1
    assert "alter @va[dc] = 0.30025" in session.sent[1] and "alter @vb[dc] = 0.29975" in session.sent[1]
    assert "alter @vnoise[dc] = 1" in session.sent[1]
    windows = [line for text in session.sent for line in text.splitlines() if line.startswith("tran ")]
    assert windows == ["tran 0.1n 4.2n 0 1n", "tran 0.1n 7.5n 0 1n"]


def test_latch_fails_when_no_window_decides():
    bench = scurve.Latch(Replies([reply("1_0", 300.0), reply("1_1", 310.0)]))
    bench.se_ns, bench.windows_ns = 1.9, (2.2, 5.5)
    with pytest.raises(ngspice.SimulationError, match="undecided"):
        bench.read(0.0, 1, noisy=True)


def test_latch_start_times_se_and_the_regeneration():
    session = Replies(["se_low = 1.90e-9\nse_half = 1.95e-9\nparted = 3.05e-9\n"])
    bench = scurve.Latch(session)
    assert bench.start() == pytest.approx((1.90, 1.95, 3.05))
    assert bench.windows_ns == pytest.approx(tuple(1.1 * factor for factor in scurve.WINDOWS))
    assert session.sent[-1] == "alterparam noise_start=1.9n\nreset"
    assert "alter @va[dc] = 0.3005" in session.sent[1] and "alter @vnoise[dc] = 0" in session.sent[1]


@pytest.mark.parametrize("text", ["se_low = 1.90e-9\nse_half = 1.95e-9\n",
                                  "se_low = 1.96e-9\nse_half = 1.95e-9\nparted = 3.05e-9\n",
                                  "se_low = 1.90e-9\nse_half = 1.95e-9\nparted = 1.5e-9\n"])
def test_latch_start_refuses_missing_or_disordered_edges(text):
    with pytest.raises(ngspice.SimulationError):
        scurve.Latch(Replies([text])).start()


def test_latch_needs_the_se_edge_timed_first():
    with pytest.raises(ngspice.SimulationError):
        scurve.Latch(Replies([])).read(0.0, 1, noisy=False)


# counting and the S-curve

class Comparator:
    """Decides high where the input plus seeded Gaussian noise passes the flip."""

    def __init__(self, flip, sigma):
        self.flip, self.sigma = flip, sigma
        self.seeds = []

    def read(self, mv, seed, noisy):
        self.seeds.append(seed)
        return scurve.Reading(mv + random.Random(seed).gauss(0, self.sigma) * noisy > self.flip, 0.0, (), 0.0)


def test_count_highs_gives_each_decision_its_own_seed():
    comparator = Comparator(0.1, 0.3)
    counts = scurve.count_highs(comparator, 0.1, [-0.45, 0.45], 100, seed=5)
    assert [(x, n) for x, n, _ in counts] == [(pytest.approx(-0.35), 50), (pytest.approx(0.55), 50)]
    assert sorted(comparator.seeds) == list(range(5, 105))
    assert counts[0][2] < 15 and counts[1][2] > 35


def test_measure_recovers_the_comparator_noise():
    counts, fit = scurve.measure(Comparator(0.1, 0.3), 0.1, [-0.45, -0.225, 0.225, 0.45], 400)
    assert fit.sigma == pytest.approx(0.3, rel=0.3) and fit.mu == pytest.approx(0.1, abs=0.1)


def test_measure_halves_the_levels_until_the_counts_overlap():
    comparator = Comparator(0.0, 0.05)
    counts, fit = scurve.measure(comparator, 0.0, [-0.45, 0.45], 40)
    assert len(counts) > 2 and len(set(comparator.seeds)) == len(comparator.seeds)
    assert fit.sigma == pytest.approx(0.05, rel=0.5)


def test_measure_gives_up_on_a_noiseless_comparator():
    with pytest.raises(scurve.Separated):
        scurve.measure(Comparator(0.0, 0.0), 0.0, [-0.45, 0.45], 8)


def test_report_prints_figures_against_the_estimate():
    fit = scurve.Fit(0.1, 0.35, 0.27, 0.47)
    lines = scurve.report(fit, 0.45, 0.06, [(-0.39, 50, 6), (0.51, 50, 46)], 1)
    figures = ngspice.figures("\n".join(lines))
    assert figures["ratio"][-1] == pytest.approx(0.35 / 0.45, abs=1e-4)
    assert figures["latch_noise_high_mv"][-1] == pytest.approx(0.47)
    assert figures["decisions"][-1] == 100 and figures["centre_shift_mv"][-1] == pytest.approx(0.04)
    assert figures["level0_mv"][-1] == pytest.approx(-0.45) and figures["level1_high_share"][-1] == pytest.approx(0.92)


@pytest.mark.parametrize("text", ["", "1", "-1,x", "-1,,1", "-1,inf"])
def test_levels_refuse_garbled_text(text):
    with pytest.raises(ValueError):
        scurve.levels_from(text)


# the command

def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/scurve.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "ratio" not in done.stdout


def test_bench_with_a_broken_netlist_exits_non_zero(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27", SCURVE_DECISIONS="4")
    done = subprocess.run([sys.executable, str(ROOT / "benches/scurve.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "ratio" not in done.stdout

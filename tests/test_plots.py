import json
import sys
from pathlib import Path

import numpy as np
import pytest

import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")


def test_command_log_gives_its_figures():
    text = (CASES / "command.log").read_text()
    assert plots.figure(text, "difference_mv") == pytest.approx(-1.3743)
    assert plots.figure(text, "offset_mv") == pytest.approx(-1.4503)
    assert plots.figure(text, "flip_transistors_mv") == pytest.approx(2.8222)
    assert plots.figure(text, "retried") == 0.0


def test_run_log_figures_among_notes():
    text = (CASES / "run.log").read_text()
    assert plots.figure(text, "step_min_ratio") == pytest.approx(0.94909066949)
    assert plots.figure(text, "step_max_ratio") == pytest.approx(1.14)


@pytest.mark.parametrize("name", ["offset_mv", "flip_transistors_mv", "flip_error_mv", "simulations"])
def test_garbled_twice_or_missing_figure_fails(name):
    with pytest.raises(plots.PlotError):
        plots.figure((CASES / "garbled.log").read_text(), name)


def test_folder_without_a_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 logs"):
        plots.log_text(tmp_path)


def test_steps_keep_order_and_count():
    found = plots.steps(CASES / "steps.txt")
    assert len(found) == 62
    assert found[0] == pytest.approx(0.94909067)
    assert found[31] == pytest.approx(1.14)
    assert found[1:4] == pytest.approx([0.970, 0.971, 0.972])
    assert found[-1] == pytest.approx(1.030)


@pytest.mark.parametrize("name", ["steps_short.txt", "steps_swapped.txt", "missing.txt"])
def test_short_reordered_or_missing_steps_fail(name):
    with pytest.raises(plots.PlotError):
        plots.steps(CASES / name)


def test_seeds_table():
    dies = plots.seeds(CASES / "seeds.csv")
    assert [die["seed"] for die in dies] == [1, 2, 3]
    assert dies[2]["kept_fraction"] == pytest.approx(0.9609)


def test_garbled_seeds_table_fails():
    with pytest.raises(plots.PlotError, match="unparsed"):
        plots.seeds(CASES / "seeds_garbled.csv")


@pytest.mark.parametrize("mean, spread, width", [(0.0, 2.3, 1.0), (1.5, 3.6, 2.0), (-0.4, 0.9, 0.5)])
def test_curve_area_matches_the_count(mean, spread, width):
    count = 30
    values = np.random.default_rng(1).normal(mean, spread, count)
    edges = plots.bin_edges(values, [(mean, spread)], width)
    histogram, _ = np.histogram(values, edges)
    assert histogram.sum() == count
    x, dx = np.linspace(edges[0], edges[-1], 2001, retstep=True)
    area = plots.gaussian(x, count, mean, spread, width).sum() * dx / width
    assert area == pytest.approx(count, rel=0.02)


def fake_run(root):
    """A run folder with every input that the plots read, at five corners."""
    rng = np.random.default_rng(7)
    root.mkdir()
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for corner in CORNERS:
        for sample in range(1, plots.OFFSET_SAMPLES + 1):
            folder = root / "spec" / "saoffset" / f"{corner}_vdd_0.9_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"offset_mv = {rng.normal(0, 2.3):.4f}\n")
        for sample in range(1, plots.MODEL_SAMPLES + 1):
            folder = root / "spec" / "model" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            difference, offset = rng.normal(0, 2.8), rng.normal(0, 2.3)
            (folder / "command.log").write_text(
                f"difference_mv = {difference:.4f}\noffset_mv = {offset:.4f}\n"
                f"flip_model_mv = {-(difference + offset):.4f}\nflip_transistors_mv = {-(difference + offset):.4f}\n")
        ladder = root / "spec" / "ladder" / corner
        ladder.mkdir(parents=True)
        (ladder / "steps.txt").write_text((CASES / "steps.txt").read_text())
        (ladder / "run.log").write_text((CASES / "run.log").read_text())
        delay = root / "spec" / "sadelay" / corner
        delay.mkdir(parents=True)
        (delay / "run.log").write_text("se_to_valid_ns = 4.1477000000e+00\n")

    time = np.arange(0, 500e-9, 0.5e-9)
    phase = time % 100e-9
    high = lambda flags: np.where(flags, 1.2, 0.0)
    q = high((time < 252e-9) | (time >= 352e-9))
    columns = {"time": time, "v(clk)": high(phase < 50e-9), "v(xtop.samp)": high(phase < 50e-9),
               "v(xtop.se)": high(phase > 51e-9), "v(xtop.xsa.la)": q, "v(xtop.xsa.lb)": 1.2 - q,
               "v(q)": q, "v(qb)": 1.2 - q, "v(vdd)": np.full_like(time, 1.2)}
    read = root / "spec" / "read" / "tt"
    read.mkdir(parents=True)
    np.savetxt(read / "read.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")
    return root


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["plots.py", *map(str, arguments)])
    plots.main()


def write_sweep(path, rows=None, header="margin,votes,median_kept_share,least_kept_share,worst_error"):
    """A sweep whose kept share falls by 0.05 a code of margin and whose error falls tenfold a code, more
    votes lowering it by as many decades as votes / 4."""
    if rows is None:
        rows = [f"{margin},{votes},{1 - 0.05 * margin:.4f},{0.9 - 0.05 * margin:.4f},"
                f"{10.0 ** (-margin - votes // 4):.3e}" for votes in (1, 3, 5, 9, 15, 31) for margin in range(1, 16)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_sweep_keeps_the_plotted_votes_in_margin_order(tmp_path):
    curves = plots.sweep(write_sweep(tmp_path / "sweep.csv"))
    assert list(curves) == [1, 5, 9, 15, 31]
    assert [row[0] for row in curves[9]] == list(range(1, 16))
    assert curves[9][2] == pytest.approx((3, 0.85, 0.75, 1e-5))
    assert curves[31][0][3] == pytest.approx(1e-8)


def test_sweep_takes_inf_as_no_kept_bit(tmp_path):
    rows = [f"{margin},{votes},0.5,0.4,{'inf' if margin == 15 else '1e-3'}" for votes in (1, 5, 9, 15, 31)
            for margin in range(1, 16)]
    assert plots.sweep(write_sweep(tmp_path / "sweep.csv", rows))[5][14][3] == float("inf")


@pytest.mark.parametrize("change", ["garbled", "missing", "twice", "columns", "share", "absent"])
def test_garbled_short_or_missing_sweep_fails(tmp_path, change):
    rows = [f"{margin},{votes},0.5,0.4,1e-3" for votes in (1, 5, 9, 15, 31) for margin in range(1, 16)]
    header = "margin,votes,median_kept_share,least_kept_share,worst_error"
    if change == "garbled":
        rows[7] = "8,1,half,0.4,1e-3"
    elif change == "missing":
        del rows[20]
    elif change == "twice":
        rows.append(rows[0])
    elif change == "columns":
        header = "margin,votes,least_kept_share,median_kept_share,worst_error"
    elif change == "share":
        rows[3] = "4,1,1.5,0.4,1e-3"
    path = write_sweep(tmp_path / "sweep.csv", rows, header)
    if change == "absent":
        path.unlink()
    with pytest.raises(plots.PlotError):
        plots.sweep(path)


def test_whole_run_draws_seven_plots(tmp_path, monkeypatch, capsys):
    run = fake_run(tmp_path / "run")
    run_main(monkeypatch, run, tmp_path / "out", "--seeds", CASES / "seeds.csv",
             "--sweep", write_sweep(tmp_path / "sweep.csv"))
    drawn = sorted(path.name for path in (tmp_path / "out").glob("*.png"))
    assert drawn == ["flips.png", "identity.png", "ladder.png", "offset.png", "se_to_valid.png", "stability.png",
                     "waveform.png"]
    printed = capsys.readouterr().out
    assert "tt: 30 samples" in printed and "3 dies" in printed
    assert "changes at 251.8 ns" in printed
    # the first margin under 1e-6 at N = 9 is 4 (1e-6 is not under), keeping 0.8
    assert "N 9: M 5 keeps 0.750 (least 0.650) at 1e-07" in printed


def test_missing_sample_leaves_its_plots_out_and_fails(tmp_path, monkeypatch):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "model" / "ff_hot_sample_7" / "command.log").write_text("agreement: no closing bracket\n")
    out = tmp_path / "out"
    out.mkdir()
    (out / "offset.png").write_bytes(b"earlier run")
    with pytest.raises(plots.PlotError) as failure:
        run_main(monkeypatch, run, out, "--seeds", CASES / "seeds.csv", "--sweep", tmp_path / "no_sweep.csv")
    assert "offset.png not drawn" in str(failure.value) and "flips.png not drawn" in str(failure.value)
    assert "ff_hot_sample_7" in str(failure.value) and "identity.png not drawn" in str(failure.value)
    assert sorted(path.name for path in out.glob("*.png")) == ["ladder.png", "se_to_valid.png", "stability.png",
                                                              "waveform.png"]


def test_gap_in_samples_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    (run / "spec" / "saoffset" / "tt_vdd_0.9_sample_30" / "command.log").unlink()
    (run / "spec" / "saoffset" / "tt_vdd_0.9_sample_30").rmdir()
    with pytest.raises(plots.PlotError, match="expected 1 to 30"):
        plots.offset_data(run, plots.corners())


def test_stale_steps_file_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    log = run / "spec" / "ladder" / "sf_hot" / "run.log"
    log.write_text(log.read_text().replace("1.1400000000e+00", "1.1500000000e+00"))
    with pytest.raises(plots.PlotError, match="sf_hot"):
        plots.ladder_data(run, plots.corners())


@pytest.mark.parametrize("remove", ["folder", "report"])
def test_missing_or_unfinished_run_fails(tmp_path, monkeypatch, remove):
    run = tmp_path / "run"
    if remove == "report":
        fake_run(run)
        (run / "report.json").unlink()
    with pytest.raises(plots.PlotError):
        run_main(monkeypatch, run, tmp_path / "out")

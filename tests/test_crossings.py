import tomllib

import crossings

PRINTOUT = """\
cellpair ff_low_hot_bcs vdd=0.9 mismatch: diff_mv=-7.1805..6.755(sigma 2.85), mid_a=0.22529..0.23437(sigma 0.00216)
sadelay ff_low_hot_bcs: se_0=5.2296e-08, rising_ns=1.5829, falling_ns=1.5829, se_to_valid_ns=1.5829
ladder ff_low_hot_bcs: step_min_ratio=1.0945, step_max_ratio=1.1548, span_mv=34.798, supply_ua=54.743
row cell_pair_sigma, met on the schematic: 2.851871 mV (at least 2) at ff_low_hot_bcs vdd=0.9, sigma of 30 samples
row se_to_valid, met on the schematic: 1.58292 ns (at most 5) at ff_low_hot_bcs
row ladder_step_high, missed on the schematic: 1.31 (at most 1.25) at ff_low_hot_bcs
Not a sign-off. Schematic of fl_rowdec, fl_coldec; runs in build/work/crossings/ff_low_hot_bcs/spec
"""


class Finished:
    """A run as Run.finish leaves it, without a simulation."""

    def __init__(self, benches, text, values, code=1, crossing="ff_low_hot_bcs"):
        self.benches, self.crossing, self.code = benches, crossing, code
        self.argv = crossings.command(benches, crossing, 2, "build/work/crossings/x")
        self.log = "build/work/crossings/x.log"
        self.rows = crossings.parse_rows(text)
        self.summaries = crossings.parse_summaries(text)
        self.values = values


def test_config_adds_the_three_crossings_to_the_project_configuration():
    config = tomllib.loads(crossings.config_text())
    assert config["include"] == "signoff/ferlatch.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == {"ff_low_hot_bcs", "ss_low_cold_bcs", "ff_low_hot_wcs"}
    assert corners["ss_low_cold_bcs"] == {"name": "ss_low_cold_bcs", "process": "ss", "vdd": 0.9, "temp": -20,
                                          "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert corners["ff_low_hot_wcs"]["hbt"] == "wcs"


def test_rows_keep_status_and_limit():
    rows = crossings.parse_rows(PRINTOUT)
    assert rows["cell_pair_sigma"] == ("met on the schematic", "at least 2")
    assert rows["ladder_step_high"] == ("missed on the schematic", "at most 1.25")
    assert "Not" not in rows


def test_summaries_keep_figures_and_ranges():
    benches = crossings.parse_summaries(PRINTOUT)
    assert benches["sadelay"]["se_to_valid_ns"] == 1.5829
    assert benches["ladder"]["span_mv"] == 34.798
    assert benches["cellpair"]["diff_mv"] == "-7.1805..6.755"
    assert set(benches) == {"cellpair", "sadelay", "ladder"}


def test_a_run_that_failed_is_kept_as_its_reason():
    benches = crossings.parse_summaries("read ff_low_hot_bcs: ngspice stopped: timestep too small; see run.log\n"
                                        "saresolve ss_low_cold_bcs vdd=0.9 mismatch: 3 of 30 runs failed: x; see y\n"
                                        "ladder ss_low_cold_bcs: step_min_ratio=none, step_max_ratio=1.1\n")
    assert all(isinstance(reason, str) for reason in benches.values())


def test_values_are_read_from_the_spec_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\ncell_pair_sigma,"ff_low_hot_bcs vdd=0.9, sigma of 30 samples",'
                    '2.851870708231539,mV,schematic\n')
    assert crossings.parse_values(path) == {"cell_pair_sigma": (2.851870708231539, "mV")}
    assert crossings.parse_values(tmp_path / "missing.csv") == {}


def test_a_miss_is_reported_and_a_missing_figure_fails():
    values = {"cell_pair_sigma": (2.85, "mV"), "ladder_step_high": (1.31, ""), "se_to_valid": (1.58, "ns")}
    run = Finished(["cellpair", "ladder", "saresolve", "sadelay"], PRINTOUT, values)
    records, failures = crossings.results([run])
    by_row = {record["row"]: record for record in records}
    assert by_row["cell_pair_sigma"]["holds"]
    assert not by_row["ladder_step_high"]["holds"] and by_row["ladder_step_high"]["value"] == 1.31
    assert by_row["ladder_step_low"]["status"] == "not run"
    assert by_row["sa_resolve_10mv"]["status"] == "not run"
    assert any("saresolve: no figures printed" in failure for failure in failures)
    assert any("ladder_step_low: no figure" in failure for failure in failures)


def test_a_signoff_error_fails_the_run():
    run = Finished(["sadelay"], "SIGNOFF ERROR: no such corner\n", {}, code=2)
    records, failures = crossings.results([run])
    assert records[0]["status"] == "not run"
    assert any("exit 2" in failure for failure in failures)


def test_table_prints_every_record():
    values = {"cell_pair_sigma": (2.85, "mV"), "se_to_valid": (1.58, "ns")}
    records, _ = crossings.results([Finished(["cellpair", "sadelay"], PRINTOUT, values)])
    text = crossings.table(records)
    assert "2.85 mV" in text and "1.58 ns" in text and "at most 5" in text
    assert len(text.splitlines()) == len(records) + 1

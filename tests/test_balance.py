import re
import subprocess
import sys
from pathlib import Path

import pytest

import balance

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* fl_sa, extracted by Magic
.subckt fl_sa ina inb samp sampb se dis q qb vdd vss
X1 la lb se vdd sg13_lv_pmos w=4u l=0.35u
C0 la se 1.5e-15
C1 se lb 1.2f
C2 la vss 10fF
C3 lb vss 0.0105p
C4 la lb 2e-15
C5 samp la 0.25f
C6 lb samp 0.25f
C7 dis lb 0.04f
C8 la sampb
+ 0.1f
C9 la la 5f
.ends fl_sa
.subckt other a la lb
C0 la a 100f
.ends other
"""


def figures(text):
    return balance.balance(*balance.capacitors(text, "fl_sa"))


def swapped(text):
    return re.sub(r"\bl([ab])\b", lambda match: "lb" if match[1] == "a" else "la", text)


def test_known_totals_and_differences():
    found = figures(NETLIST)
    assert found["la_total_ff"] == pytest.approx(1.5 + 10 + 2 + 0.25 + 0.1)
    assert found["lb_total_ff"] == pytest.approx(1.2 + 10.5 + 2 + 0.25 + 0.04)
    assert found["balance_total_ff"] == pytest.approx(13.85 - 13.99)
    assert found["balance_se_ff"] == pytest.approx(0.3)
    assert found["balance_samp_ff"] == pytest.approx(0.0, abs=1e-12)
    assert found["balance_sampb_ff"] == pytest.approx(0.1)
    assert found["balance_dis_ff"] == pytest.approx(-0.04)


def test_swapping_the_nodes_turns_every_difference_over():
    ahead, behind = figures(NETLIST), figures(swapped(NETLIST))
    for name in ("balance_total_ff", "balance_se_ff", "balance_sampb_ff", "balance_dis_ff"):
        assert behind[name] == pytest.approx(-ahead[name])
    assert behind["la_se_ff"] == pytest.approx(ahead["lb_se_ff"])


@pytest.mark.parametrize("written", ["2.5e-15", "2.5f", "2.5fF", "0.0025p", "2500a", "c=2.5f"])
def test_values_in_every_spice_form(written):
    text = NETLIST.replace("C0 la se 1.5e-15", f"C0 la se {written}")
    assert figures(text)["la_se_ff"] == pytest.approx(2.5)


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace(".subckt fl_sa", ".subckt fl_sb"), "no subcircuit"),
    (NETLIST.replace("C0 la se 1.5e-15", "C0 la se garbled"), "not a capacitance"),
    (NETLIST.replace("C0 la se 1.5e-15", "C0 la se"), "incomplete"),
    (NETLIST.replace("C0 la se 1.5e-15", "C0 la se -1f"), "negative"),
    (NETLIST.replace("sampb se dis", "sampb dis"), "se is not a port"),
    (re.sub(r"\bla\b", "la_1", NETLIST), "no wiring capacitance on la"),
    (NETLIST.replace("1.2f", "1.2 f"), "not a wiring capacitance"),
])
def test_a_missing_or_garbled_netlist_is_refused(broken, message):
    with pytest.raises(balance.NetlistError, match=message):
        figures(broken)


def run(*args, **environment):
    return subprocess.run([sys.executable, str(ROOT / "benches/balance.py"), *args], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", **environment})


def test_the_command_prints_figures(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    done = run(SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert done.returncode == 0
    assert "balance_se_ff = 0.30000" in done.stdout


@pytest.mark.parametrize("contents", [None, "* no cells\n", NETLIST.replace("1.2f", "1.2x")])
def test_the_command_fails_without_a_readable_netlist(tmp_path, contents):
    path = tmp_path / "cells.spice"
    if contents is not None:
        path.write_text(contents)
    done = run(str(path))
    assert done.returncode != 0
    assert "balance" not in done.stdout


TILE = """* fl_cell, extracted by Magic
.subckt fl_cell vdd colb row skewa skewb bla blb vss
C0 mida row 0.30f
C1 row midb 0.25f
C2 mida vss 2f
C3 midb vss 2.1f
C4 mida bla 0.05f
C5 colb midb 0.01f
.ends fl_cell
"""


def test_other_nets_of_another_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(TILE)
    done = run(str(tmp_path / "cells.spice"), "--cell", "fl_cell", "--nodes", "mida,midb", "--against", "row,colb,bla")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["mida_total_ff"]) == pytest.approx(2.35)
    assert float(printed["midb_total_ff"]) == pytest.approx(2.36)
    assert float(printed["balance_total_ff"]) == pytest.approx(-0.01)
    assert float(printed["balance_row_ff"]) == pytest.approx(0.05)
    assert float(printed["balance_colb_ff"]) == pytest.approx(-0.01)
    assert float(printed["balance_bla_ff"]) == pytest.approx(0.05)


@pytest.mark.parametrize("options", [["--nodes", "mida"], ["--nodes", "mida,mida"], ["--against", ","],
                                     ["--against", "row,se"]])
def test_the_command_refuses_wrong_nets(tmp_path, options):
    (tmp_path / "cells.spice").write_text(TILE)
    done = run(str(tmp_path / "cells.spice"), "--cell", "fl_cell", *(["--nodes", "mida,midb"] if options[0] != "--nodes" else []), *options)
    assert done.returncode != 0
    assert "balance_total" not in done.stdout

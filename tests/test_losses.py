"""The loss table script (studies/pair_rf/losses.py) on a small copy of one run's outputs."""

import csv
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "studies" / "pair_rf" / "losses.py"
CASE = CASES / "losses"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def run(folder, cells=("pair:pn:nfet:60:2.5", "mim:cm:0.625")):
    out = folder / "losses.csv"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(folder / "study.toml"), "--root", str(ROOT),
         "--signoff", str(folder / "signoff"), "--ports", str(folder / "ports"), "--run", "sizes@0000000",
         "--out", str(out), *cells],
        capture_output=True, text=True, cwd=ROOT, check=False)
    rows = list(csv.DictReader(out.open())) if out.exists() else None
    return result, rows


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def table(rows):
    return {(row["element"], row["corner"]): row["value"] for row in rows}


# the good case

def test_good_case(case):
    result, rows = run(case)
    assert result.returncode == 0, result.stderr
    assert list(rows[0]) == ["element", "device", "size", "finger_um", "corner", "value", "unit", "run"]
    pair = [row for row in rows if row["device"] == "nfet"]
    assert [(row["element"], row["corner"]) for row in pair] == (
        [("rg", corner) for corner in CORNERS] + [("rx", corner) for corner in CORNERS]
        + [("cg", "tt"), ("cx", "tt"), ("cs", "tt")])
    assert all((row["size"], row["finger_um"], row["run"]) == ("60", "2.5", "sizes@0000000") for row in pair)
    values = table(pair)
    # each corner's log has its own figure, so a corner read from the wrong folder shows
    assert [values[("rg", corner)] for corner in CORNERS] == ["7.210", "7.220", "7.230", "7.240", "7.250"]
    assert [values[("rx", corner)] for corner in CORNERS] == ["5.710", "5.720", "5.730", "5.740", "5.750"]
    assert (values[("cg", "tt")], values[("cx", "tt")], values[("cs", "tt")]) == ("57.600", "0.250", "86.000")
    assert {row["unit"] for row in pair if row["element"] in ("rg", "rx")} == {"ohm"}

    mim = [row for row in rows if row["device"] == "mim"]
    assert all((row["size"], row["finger_um"], row["corner"], row["unit"]) == ("0.625", "", "all", "fF")
               for row in mim)
    # A and B differ in every element but cbb and ctt, and ct sums two lines on the A side
    assert {row["element"]: row["value"] for row in mim} == {
        "ct": "5.250", "cb": "8.000", "ctb": "10.200", "cbb": "3.000", "ctx": "1.300", "ctt": "0.100"}
    assert "cm ct: A 4.500 fF, B 6.000 fF, A - B -1.500 fF" in result.stdout
    assert "cm cb: A 9.000 fF, B 7.000 fF, A - B +2.000 fF" in result.stdout


# the negative-capacitance tolerance, just inside and just past it

@pytest.mark.parametrize("extracted,passes", [("69.51", True), ("69.49", False)])
def test_port_tolerance(case, extracted, passes):
    edit(case / "ports" / "pn.ext.log", "c_da_ff = 70.25", f"c_da_ff = {extracted}")
    result, rows = run(case)
    if passes:
        assert result.returncode == 0, result.stderr
        assert table(rows)[("cx", "tt")] == "-0.490"
    else:
        assert result.returncode == 1
        assert rows is None
        assert "cx of pn is a negative wiring capacitance, -0.510 fF" in result.stderr
        assert "pn.ext.log" in result.stderr and "pn.sch.log" in result.stderr


@pytest.mark.parametrize("value,passes", [("-0.49e-15", True), ("-0.51e-15", False)])
def test_mim_tolerance(case, value, passes):
    edit(case / "signoff" / "netlists" / "cm.spice", "Cw7 TA TB 0.1e-15", f"Cw7 TA TB {value}")
    result, rows = run(case)
    if passes:
        assert result.returncode == 0, result.stderr
        assert {row["element"]: row["value"] for row in rows if row["device"] == "mim"}["ctt"] == "-0.490"
    else:
        assert result.returncode == 1
        assert "ctt (TA to TB) of cm is a negative wiring capacitance" in result.stderr
        assert "cm.spice" in result.stderr


# each input that must fail, with the file it names

def missing_corner(case):
    (case / "signoff" / "spec" / "rf_pn" / "ss_hot" / "pair_rf.log").unlink()


def missing_port_log(case):
    (case / "ports" / "pn.sch.log").unlink()


def missing_netlist(case):
    (case / "signoff" / "netlists" / "cm.spice").unlink()


def missing_report(case):
    (case / "signoff" / "report.json").unlink()


def missing_figure(case):
    edit(case / "signoff" / "spec" / "rf_pn" / "ff_cold" / "pair_rf.log", "r_drain_ohm = 5.74\n", "")


def missing_port_figure(case):
    edit(case / "ports" / "pn.ext.log", "c_s_ff = 130.4\n", "")


def missing_mim_pair(case):
    edit(case / "signoff" / "netlists" / "cm.spice", "Cw2 BA TB 1.2e-15\n", "")


def twice(case):
    edit(case / "signoff" / "spec" / "rf_pn" / "tt" / "pair_rf.log", "r_gate_ohm = 7.21\n",
         "r_gate_ohm = 7.21\nr_gate_ohm = 7.31\n")


def garbled(case):
    edit(case / "signoff" / "spec" / "rf_pn" / "ss_cold" / "pair_rf.log", "r_gate_ohm = 7.22", "r_gate_ohm = 7.2.2")


def not_finite(case):
    edit(case / "ports" / "pn.sch.log", "c_ga_ff = 91.9", "c_ga_ff = nan")


def garbled_capacitor(case):
    edit(case / "signoff" / "netlists" / "cm.spice", "Cw5 BB TB 10.4e-15", "Cw5 BB TB 10.4x-15")


def negative_resistance(case):
    edit(case / "signoff" / "spec" / "rf_pn" / "ff_hot" / "pair_rf.log", "r_drain_ohm = 5.75", "r_drain_ohm = -5.75")


def second_outside_node(case):
    edit(case / "signoff" / "netlists" / "cm.spice", "Cw6 BB untied_substrate", "Cw6 BB well")


def wrong_ports(case):
    edit(case / "signoff" / "netlists" / "cm.spice", ".subckt cm TA BA TB BB", ".subckt cm TA BA TB")


def status(check, cell, value):
    def change(case):
        path = case / "signoff" / "report.json"
        report = json.loads(path.read_text())
        items = report["checks"][check]["items"]
        if value is None:
            items[:] = [item for item in items if item["name"] != cell]
        else:
            for item in items:
                if item["name"] == cell:
                    item["status"], item["text"] = value, "1 violation"
        path.write_text(json.dumps(report))
    return change


@pytest.mark.parametrize("change,says", [
    (missing_corner, "ss_hot/pair_rf.log: cannot be read"),
    (missing_port_log, "pn.sch.log: cannot be read"),
    (missing_netlist, "cm.spice: cannot be read"),
    (missing_report, "report.json: cannot be read"),
    (missing_figure, "ff_cold/pair_rf.log: no figure r_drain_ohm"),
    (missing_port_figure, "pn.ext.log: no figure c_s_ff"),
    (missing_mim_pair, "cm.spice: no wiring capacitor between TB and BA"),
    (twice, "tt/pair_rf.log: r_gate_ohm is printed twice"),
    (garbled, "ss_cold/pair_rf.log: r_gate_ohm: '7.2.2' is not a number"),
    (not_finite, "pn.sch.log: c_ga_ff: 'nan' is not a number"),
    (garbled_capacitor, "cm.spice: Cw5: '10.4x-15' is not a number"),
    (negative_resistance, "ff_hot/pair_rf.log: r_drain_ohm = -5.75 is not positive"),
    (second_outside_node, "cm.spice: capacitors reach untied_substrate well"),
    (wrong_ports, "cm.spice: cm has ports TA BA TB, not TA BA TB BB"),
    (status("drc", "pn", "fail"), "report.json: pn failed drc (1 violation)"),
    (status("lvs", "cm", "fail"), "report.json: cm failed lvs (1 violation)"),
    (status("lvs", "pn", None), "report.json: 0 lvs items for pn"),
], ids=lambda value: getattr(value, "__name__", None) if callable(value) else None)
def test_bad_input_fails(case, change, says):
    change(case)
    result, rows = run(case)
    assert result.returncode == 1
    assert rows is None
    assert says in result.stderr


def test_bad_cell_spec_fails(case):
    result, rows = run(case, cells=("pair:pn:nfet:60",))
    assert result.returncode == 2
    assert "neither pair:CELL:DEVICE:SIZE:FINGER nor mim:CELL:C" in result.stderr
    assert rows is None


def test_unwritable_table_fails(case):
    (case / "blocked").write_text("a file where the table's folder should be\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(case / "study.toml"), "--root", str(ROOT),
         "--signoff", str(case / "signoff"), "--ports", str(case / "ports"), "--run", "sizes@0000000",
         "--out", str(case / "blocked" / "losses.csv"), "mim:cm:0.625"],
        capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode == 1
    assert "blocked/losses.csv: cannot be written" in result.stderr
    assert "Traceback" not in result.stderr


# the drains 1 mV either side: the wiring is the mean of the two folders, and a negative
# side fails even where the mean would not

def two_sides(case, minus_da, plus_da):
    for side, value in (("minus", minus_da), ("plus", plus_da)):
        shutil.copytree(case / "ports", case / side)
        edit(case / side / "pn.ext.log", "c_da_ff = 70.25", f"c_da_ff = {value}")
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--config", str(case / "study.toml"), "--signoff", str(case / "signoff"),
         "--ports", str(case / "minus"), "--ports", str(case / "plus"), "--run", "sizes@0000000",
         "--out", str(case / "out.csv"), "--root", str(ROOT), "pair:pn:nfet:60:2.5"],
        capture_output=True, text=True, cwd=ROOT, check=False)


@pytest.mark.parametrize("minus_da,plus_da", [("80.00", "90.00"), ("90.00", "80.00")])
def test_wiring_is_the_mean_of_both_sides(case, minus_da, plus_da):
    result = two_sides(case, minus_da, plus_da)
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader((case / "out.csv").open()))
    assert {row["element"]: row["value"] for row in rows}["cx"] == "15.000"


@pytest.mark.parametrize("minus_da,plus_da", [("60.00", "90.00"), ("90.00", "60.00")])
def test_one_negative_side_fails(case, minus_da, plus_da):
    result = two_sides(case, minus_da, plus_da)
    assert result.returncode == 1
    assert "cx of pn is a negative wiring capacitance, -10.000 fF" in result.stderr

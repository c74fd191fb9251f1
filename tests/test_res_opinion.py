import re
import tempfile

import pytest

import extract
import res_opinion
import spice
from conftest import ROOT, generate
from res_opinion import OpinionError

SERIES = {"w": "0.35", "l": "10", "units": "3", "connect": "series", "ring": "0.41"}
# the CI subset's 32-unit series array of short units
LONGEST = {"w": "1.41", "l": "0.5", "units": "32", "connect": "series", "ring": "5"}
# ngspice above a right header: body tc left out at 27 C, at most 0.495 % (D13)
OFFSET = 0.00495
HEADER = "* nominal R {unit} Ohm per unit{total} (tt, 27 C)\n"


def simulated_instance(out, params):
    """One series array: built, extracted by Magic, simulated once."""
    result = generate("resarray", "dut", out, params)
    assert result.returncode == 0, result.stderr[-2000:]
    schematic = out / "netlist/dut.spice"
    extracted = out / "dut_extracted.spice"
    with tempfile.TemporaryDirectory() as work:
        extracted.write_text(extract.extract(out / "gds/dut.gds", "dut", work))
    cell, nominal, simulated, delta = res_opinion.opinion(schematic, extracted)
    return {"schematic": schematic, "extracted": extracted, "cell": cell, "nominal": nominal,
            "simulated": simulated, "delta": delta}


@pytest.fixture(scope="module")
def instance(tmp_path_factory):
    return simulated_instance(tmp_path_factory.mktemp("opinion"), SERIES)


@pytest.fixture(scope="module")
def longest(tmp_path_factory):
    return simulated_instance(tmp_path_factory.mktemp("longest"), LONGEST)


def test_real_instance_agrees(instance):
    # ngspice drops the body's temperature coefficient, -0.49 % at 27 C, and keeps the heads'
    assert instance["cell"] == "dut"
    assert instance["nominal"] == pytest.approx(223077.9)
    assert instance["delta"] == pytest.approx(0.00494, abs=1e-4)


def test_real_instance_reported_just_past_the_limit_fails(instance):
    # the same simulation against a header that ngspice misses by 1.01 %, both ways
    for scale in (1.0101, 0.9899):
        with pytest.raises(OpinionError, match="more than 1 %"):
            res_opinion.judge(instance["simulated"] / scale, instance["simulated"])


@pytest.mark.parametrize("simulated,passes", [(100.99, True), (101.01, False),
                                              (99.01, True), (98.99, False)])
def test_limit_is_one_percent(simulated, passes):
    if passes:
        res_opinion.judge(100.0, simulated)
    else:
        with pytest.raises(OpinionError):
            res_opinion.judge(100.0, simulated)


def test_longest_series_array_agrees(longest):
    assert longest["nominal"] == pytest.approx(32612.0)
    assert longest["delta"] == pytest.approx(0.00429, abs=1e-4)


@pytest.mark.parametrize("units", [31, 33])
def test_longest_series_array_one_unit_off_fails(longest, units):
    # the header of the real 32-unit array rewritten for one unit less or more
    text = longest["schematic"].read_text()
    unit = float(re.search(r"nominal R (\S+) Ohm per unit", text).group(1))
    text = re.sub(r"\S+ Ohm total", f"{units * unit:.1f} Ohm total", text)
    cell, nominal, drive, ground = res_opinion.reported(text)
    assert nominal == pytest.approx(units * unit, abs=0.1)
    with pytest.raises(OpinionError, match="more than 1 %"):
        res_opinion.judge(nominal, longest["simulated"])


def units_max():
    rules = (ROOT / "lib/rules.tcl").read_text()
    return int(re.search(r"variable res_units_max (\d+)", rules).group(1))


@pytest.mark.parametrize("offset", [0, OFFSET])
def test_one_unit_is_past_the_limit_at_every_count(offset):
    # a chain of n units read with the known offset, against headers of n - 1, n and n + 1 units
    for units in range(1, units_max() + 1):
        simulated = units * (1 + offset)
        assert abs(res_opinion.judge(units, simulated)) <= res_opinion.LIMIT
        for header in (units - 1, units + 1):
            if header:
                with pytest.raises(OpinionError):
                    res_opinion.judge(header, simulated)


@pytest.mark.parametrize("units,high,low,shorted", [
    (14, -6.20, 8.23, -6.68), (18, -4.79, 6.41, -5.09), (32, -2.55, 3.74, -2.65)])
def test_one_unit_table_of_the_report(units, high, low, shorted):
    # doc/reports/resarray_r.rst: ngspice against a header one unit off, or one unit shorted
    def reading(header, drawn):
        return round(100 * res_opinion.difference(header, drawn * (1 + OFFSET)), 2)
    assert (reading(units + 1, units), reading(units - 1, units), reading(units, units - 1)) == \
        (high, low, shorted)


@pytest.mark.parametrize("units,caught", [(17, True), (18, False)])
def test_former_limit_missed_one_unit_from_18(units, caught):
    # a header one unit high against the former 5 % limit
    try:
        res_opinion.judge(units + 1, units * (1 + OFFSET), limit=0.05)
    except OpinionError:
        assert caught
    else:
        assert not caught


def test_limit_clears_the_known_offset():
    assert OFFSET < res_opinion.LIMIT / 2


@pytest.mark.parametrize("output", [
    "",
    "Circuit: * dut\nNo. of Data Rows : 1\n",
    "resistance = \n",
    "resistance = abc\n",
    "resistance = nan\n",
    "resistance = -224179\n",
    "resistance = 0\n",
    "resistance = 224179\nresistance = 224179\n",
    "resistance = 224179 Ohm\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(OpinionError):
        res_opinion.measured(output)


def test_ngspice_output_is_read():
    assert res_opinion.measured("Note: x\nresistance = 2.24179e+05\n") == 224179.0


def test_missing_extraction_fails(instance, tmp_path):
    with pytest.raises(OpinionError, match="no such file"):
        res_opinion.opinion(instance["schematic"], tmp_path / "absent.spice")


def test_extraction_of_another_cell_fails(instance, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(instance["extracted"].read_text().replace("dut", "other"))
    with pytest.raises(OpinionError, match="not dut"):
        res_opinion.deck("dut", other, "A", "Z", spice.kit_library())


def test_extraction_without_the_port_fails(instance, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(instance["extracted"].read_text().replace(" A Z B", " A Y B"))
    with pytest.raises(OpinionError, match="no port Z"):
        res_opinion.deck("dut", bad, "A", "Z", spice.kit_library())


SUBCKT = ".subckt dut {ports}\n.ends dut\n"


@pytest.mark.parametrize("text,says", [
    (SUBCKT.format(ports="A Z B"), "no '\\* nominal R"),
    (HEADER.format(unit="100.0", total="") + SUBCKT.format(ports="A Z B"), "without a total"),
    (HEADER.format(unit="1e3x", total="") + SUBCKT.format(ports="A1 Z1 B"), "not a number"),
    (HEADER.format(unit="100.0", total="") + SUBCKT.format(ports="P Q B"), "neither"),
    (HEADER.format(unit="100.0", total=""), "no .subckt"),
])
def test_garbled_schematic_fails(text, says):
    with pytest.raises(OpinionError, match=says):
        res_opinion.reported(text)


def test_separate_array_is_judged_on_unit_one():
    text = HEADER.format(unit="3740.8", total="") + SUBCKT.format(ports="A1 Z1 A2 Z2 B")
    assert res_opinion.reported(text) == ("dut", 3740.8, "A1", "Z1")


def test_series_array_is_judged_on_the_total():
    text = HEADER.format(unit="100.0", total=", 300.0 Ohm total") + SUBCKT.format(ports="A Z B")
    assert res_opinion.reported(text) == ("dut", 300.0, "A", "Z")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert res_opinion.main([str(tmp_path / "a.spice"), str(tmp_path / "b.spice")]) == 1
    assert "no such file" in capsys.readouterr().err

import shutil
import subprocess

import pytest

import bench
import cap_opinion
from conftest import ROOT, generate

CELL = "opinion_dut"
# 0.875 pF class: 2 x 2 fF/um^2 x 14.8^2 um^2 = 876.16 fF each
PARAMS = {"size": "14.65", "units": "2", "rows": "1"}


def extracted_instance(out, cell, params):
    """The instance drawn in out, and its netlist extracted by signoff beside it."""
    result = generate("caparray", cell, out, params)
    assert result.returncode == 0, result.stderr[-2000:]
    config = out / "opinion.toml"
    config.write_text(bench.config_text("opinion", [cell], out))
    result = subprocess.run(["signoff", "extract", str(config), cell], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.move(ROOT / "build" / "extracted" / f"{cell}.spice", out / "extracted.spice")
    return out


@pytest.fixture(scope="module")
def instance(tmp_path_factory):
    return extracted_instance(tmp_path_factory.mktemp("opinion"), CELL, PARAMS)


def run(instance, schematic=None, extracted=None):
    return cap_opinion.main([CELL, "--schematic", str(schematic or instance / f"netlist/{CELL}.spice"),
                             "--extracted", str(extracted or instance / "extracted.spice")])


@pytest.fixture(scope="module")
def rows(instance):
    return cap_opinion.opinion(CELL, instance / f"netlist/{CELL}.spice", instance / "extracted.spice")


def test_real_instance_agrees(rows):
    assert [row[0] for row in rows] == ["A", "B"]
    for _, reported, measured, difference, good in rows:
        assert reported == pytest.approx(876.16)
        assert measured > reported
        assert 0 < difference < 5
        assert good


# listed in signoff/pending as miss:caparray:opinion-small
@pytest.mark.xfail(strict=True, reason="at 1 um the buses and the contact strip add about a third "
                   "to the 5.29 fF of each capacitor; the second opinion holds from about 6 um")
def test_smallest_instance_agrees(tmp_path):
    out = extracted_instance(tmp_path, "opinion_small", {"size": "1", "units": "2", "rows": "1"})
    rows = cap_opinion.opinion("opinion_small", out / "netlist/opinion_small.spice", out / "extracted.spice")
    assert all(row[4] for row in rows), rows


@pytest.mark.parametrize("factor,verdict", [(1.0505, 1), (1.0495, 0)])
def test_reported_figure_around_the_limit(instance, rows, tmp_path, factor, verdict):
    # claim a nominal C that the larger extracted capacitor exceeds by just over or under 5 %
    measured = max(row[2] for row in rows)
    text = (instance / f"netlist/{CELL}.spice").read_text()
    schematic = tmp_path / "claimed.spice"
    schematic.write_text(text.replace("nominal C 876.16 fF", f"nominal C {measured / factor:.4f} fF"))
    assert run(instance, schematic=schematic) == verdict


@pytest.mark.parametrize("measured,good", [
    ({"A": 105.01, "B": 100}, [False, True]),
    ({"A": 104.99, "B": 94.99}, [True, False]),
    ({"A": 50, "B": 200}, [False, False]),
])
def test_compare_at_the_limit(measured, good):
    assert [row[4] for row in cap_opinion.compare(100, measured)] == good


@pytest.mark.parametrize("text,says", [
    ("", "printed no cap_a or cap_b"),
    ("cap_a_F = 9.4E-13\n", "printed no cap_b"),
    ("cap_a_F = 9.4E-13\ncap_b_F = seven\n", "not a number"),
    ("cap_a_F = 9.4E-13\ncap_b_F = -9.4E-13\n", "not a capacitance"),
    ("cap_a_F = nan\ncap_b_F = 9.4E-13\n", "not a capacitance"),
    ("cap_a_F = 9.4E-13\ncap_a_F = 9.4E-13\ncap_b_F = 9.4E-13\n", "twice"),
    ("Error: no such vector cap_a\n\x00\x01", "printed no"),
])
def test_missing_or_garbled_ngspice_output_fails(text, says):
    with pytest.raises(cap_opinion.OpinionError, match=says):
        cap_opinion.parse_output(text)


def test_good_ngspice_output_reads():
    assert cap_opinion.parse_output("cap_a_F = 9.384E-13\ncap_b_F = 9.38375E-13\n") == \
        pytest.approx({"A": 938.4, "B": 938.375})


def test_garbled_extracted_netlist_fails(instance, tmp_path, capsys):
    extracted = tmp_path / "garbled.spice"
    extracted.write_text(f".subckt {CELL} TA BA TB BB\nX0 TA BA no_such_model l=1 w=1\n.ends\n")
    assert run(instance, extracted=extracted) == 1
    assert "cap_opinion" in capsys.readouterr().err


@pytest.mark.parametrize("text,says", [
    (".subckt other TA BA TB BB\n.ends\n", "no subcircuit"),
    (f".subckt {CELL} TA BA TB\n.ends\n", "has ports"),
])
def test_extracted_netlist_of_another_cell_fails(instance, tmp_path, capsys, text, says):
    extracted = tmp_path / "other.spice"
    extracted.write_text(text)
    assert run(instance, extracted=extracted) == 1
    assert says in capsys.readouterr().err


def test_missing_files_fail(instance, tmp_path, capsys):
    assert run(instance, extracted=tmp_path / "absent.spice") == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert run(instance, schematic=tmp_path / "absent.spice") == 1
    assert "no schematic netlist" in capsys.readouterr().err


def test_header_without_nominal_fails(instance, tmp_path, capsys):
    schematic = tmp_path / "bare.spice"
    text = (instance / f"netlist/{CELL}.spice").read_text()
    schematic.write_text("\n".join(line for line in text.splitlines() if "nominal" not in line))
    assert run(instance, schematic=schematic) == 1
    assert "nominal C" in capsys.readouterr().err


def test_ngspice_missing_fails(instance, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert run(instance) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err


def test_kit_missing_fails(instance, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert run(instance) == 1
    assert "no combined models" in capsys.readouterr().err


def test_every_cell_is_judged(capsys):
    assert cap_opinion.main(["nocell_one", "nocell_two"]) == 1
    err = capsys.readouterr().err
    assert "nocell_one: " in err and "nocell_two: " in err


def test_files_of_one_cell_only(instance):
    with pytest.raises(SystemExit):
        cap_opinion.main([CELL, CELL, "--extracted", str(instance / "extracted.spice")])

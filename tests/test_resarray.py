import functools
import subprocess
import tempfile
from collections import Counter

import pytest

import extract
import res_opinion
from conftest import CASES, ROOT, generate, varied
from test_netlist import TAPS, mag_box, ring_rows

RES = {"w": "0.35", "l": "10", "units": "3", "connect": "series", "ring": "0.41"}


changed = functools.partial(varied, RES)


BAD = [
    (changed(w="0.5"), "parameter w"),
    (changed(w="0.350x"), "parameter w"),
    (changed(w="0.345"), "parameter w"),
    (changed(w="5.735"), "parameter w"),
    (changed(units="0"), "parameter units"),
    (changed(units="-2"), "parameter units"),
    (changed(units="1.5"), "parameter units"),
    (changed(units="two"), "parameter units"),
    (changed(units="33"), "parameter units"),
    (changed(l="0.495"), "parameter l"),
    (changed(l="200.005"), "parameter l"),
    (changed(l="10.002"), "parameter l"),
    (changed(l="long"), "parameter l"),
    (changed(connect="parallel"), "parameter connect"),
    (changed(ring="0.405"), "parameter ring"),
    (changed(ring="5.005"), "parameter ring"),
    (changed(drop="connect"), "parameter connect"),
    (changed(extra="1"), "parameter extra"),
]


@pytest.mark.parametrize("params,named", BAD, ids=[f"{named}{i}" for i, (_, named) in enumerate(BAD)])
def test_bad_parameter_stops_and_writes_nothing(tmp_path, params, named):
    result = generate("resarray", "bad", tmp_path, params)
    assert result.returncode != 0
    assert named in result.stderr
    assert list(tmp_path.rglob("*")) == []


@pytest.mark.parametrize("params", [
    changed(w="0.35", l="0.5", units="1", connect="series", ring="0.41"),
    changed(w="0.35", l="0.5", units="1", connect="separate", ring="0.41"),
    changed(w="5.73", l="200", units="32", connect="series", ring="5"),
    changed(w="5.73", l="200", units="32", connect="separate", ring="5"),
], ids=["low_series", "low_separate", "high_series", "high_separate"])
def test_values_at_the_limits_are_drawn(built, params):
    out = built("resarray", "edge", params)
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert written == ["gds/edge.gds", "mag/edge.mag", "netlist/edge.rings", "netlist/edge.spice"]


def test_netlist_matches_hand_written(built):
    out = built("resarray", "small", changed(w="0.69", l="2", units="3"))
    assert (out / "netlist/small.spice").read_text() == (CASES / "resarray_small.spice").read_text()


def extracted(out, cell):
    with tempfile.TemporaryDirectory() as work:
        return extract.resistors(extract.extract(out / f"gds/{cell}.gds", cell, work))


def chain(units):
    """Nets of a path of resistors from A to Z, or None when they do not form one."""
    ends = Counter(net for first, second in units for net in (first, second))
    if ends["A"] != 1 or ends["Z"] != 1:
        return None
    path, net, left = ["A"], "A", list(units)
    while left:
        step = next((unit for unit in left if net in unit), None)
        if step is None:
            return None
        left.remove(step)
        net = step[1] if step[0] == net else step[0]
        path.append(net)
    return path if net == "Z" else None


SHAPES = [
    {"w": "0.35", "units": "4", "connect": "series"},
    {"w": "1.41", "units": "3", "connect": "series"},
    {"w": "2.85", "units": "3", "connect": "separate"},
]


@pytest.mark.parametrize("case", SHAPES, ids=lambda case: "_".join(case.values()))
def test_extracted_devices_match_the_schematic(built, case):
    out = built("resarray", "dut", changed(**case))
    layout = extracted(out, "dut")
    schematic = extract.resistors((out / "netlist/dut.spice").read_text())
    assert len(layout) == len(schematic) == int(case["units"]) + 2

    model = f"sky130_fd_pr__res_xhigh_po_{case['w'].replace('.', 'p')}"
    assert all(device[3] == model for device in layout)
    assert all(device[4]["l"] == pytest.approx(10.16) for device in layout)
    assert all(device[4]["l"] == pytest.approx(10.16) for device in schematic)
    assert all(device[2] == "B" for device in layout)

    dummies = [device for device in layout if device[0] == device[1] == "B"]
    assert len(dummies) == 2
    active = [(first, second) for first, second, _, _, _ in layout if "B" not in (first, second)]
    assert len(active) == int(case["units"])
    if case["connect"] == "series":
        assert len(chain(active)) == int(case["units"]) + 1
    else:
        wanted = {frozenset((f"A{unit}", f"Z{unit}")) for unit in range(1, int(case["units"]) + 1)}
        assert {frozenset(pair) for pair in active} == wanted


def test_chain_refuses_a_broken_path():
    assert chain([("A", "n1"), ("n1", "Z")]) == ["A", "n1", "Z"]
    assert chain([("A", "n1"), ("n2", "Z")]) is None
    assert chain([("A", "Z"), ("n1", "n1")]) is None


@pytest.mark.parametrize("case", [changed(), changed(w="5.73", units="1", connect="separate", ring="2.5")])
def test_ring_list_box_is_the_drawn_tap(built, case):
    out = built("resarray", "ringcase", case)
    rows = ring_rows(out / "netlist/ringcase.rings")
    assert len(rows) == 1 and rows[0][0] == "ptap"
    assert float(rows[0][5]) == float(case["ring"])
    drawn = out / "mag/ringcase.mag"
    assert mag_box(drawn, TAPS["ptap"]) == [float(value) for value in rows[0][1:5]]
    assert not any(f"<< {layer} >>" in drawn.read_text() for layer in TAPS["ntap"])


NETLIST = "source lib/cravet.tcl; puts [cravet::resarray::netlist [lindex $argv 0] " \
          "[cravet::parse_params [lrange $argv 1 end]]]"


def test_ci_subset_reaches_ten_megaohm():
    # the PTAT reference needs 10 MOhm, so sign-off must see an array that large
    lines = (ROOT / "signoff/primitives.instances").read_text().splitlines()
    ohms = []
    for line in lines:
        words = line.split()
        if words[:1] != ["resarray"]:
            continue
        result = subprocess.run(["tclsh", "/dev/stdin", *words[1:]], input=NETLIST, cwd=ROOT,
                                capture_output=True, text=True, check=True)
        _, nominal, drive, _ = res_opinion.reported(result.stdout)
        if drive == "A":
            ohms.append(nominal)
    assert ohms and max(ohms) >= 10e6


def test_width_in_another_spelling_is_the_kit_width():
    lines = ["resarray w=0.690 l=2 units=3 connect=series ring=0.41",
             "resarray w=0.695 l=2 units=3 connect=series ring=0.41"]
    result = subprocess.run(["tclsh", str(ROOT / "lib/check.tcl")], input="\n".join(lines) + "\n",
                            capture_output=True, text=True, check=True)
    answers = result.stdout.splitlines()
    assert answers[0] == "ok"
    assert answers[1].startswith("error: cravet: parameter w:")

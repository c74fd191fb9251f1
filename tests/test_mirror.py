import functools
import subprocess
import tempfile

import pytest

import extract
from conftest import CASES, ROOT, generate, varied

MIRROR = {"device": "nfet", "w": "1", "l": "0.35", "fingers": "2", "ratio": "1", "outputs": "1",
          "stack": "1", "pattern": "abab", "dummies": "1", "ring": "0.41"}


changed = functools.partial(varied, MIRROR)


BAD = [
    (changed(device="nmos"), "parameter device"),
    (changed(w="0.415"), "parameter w"),
    (changed(w="25.005"), "LU.2, LU.3"),
    (changed(l="0.345"), "parameter l"),
    (changed(l="20.005"), "parameter l"),
    (changed(fingers="0"), "parameter fingers"),
    (changed(fingers="-2"), "parameter fingers"),
    (changed(fingers="3"), "parameter fingers"),
    (changed(fingers="18"), "parameter fingers"),
    (changed(fingers="6", pattern="abba"), "parameter fingers"),
    (changed(fingers="20", pattern="abba"), "parameter fingers"),
    (changed(ratio="0"), "parameter ratio"),
    (changed(ratio="-1"), "parameter ratio"),
    (changed(ratio="1.5"), "parameter ratio"),
    (changed(ratio="9"), "parameter ratio"),
    (changed(outputs="0"), "parameter outputs"),
    (changed(outputs="5"), "parameter outputs"),
    (changed(stack="0"), "parameter stack"),
    (changed(stack="-1"), "parameter stack"),
    (changed(stack="2.0"), "parameter stack"),
    (changed(stack="9"), "parameter stack"),
    (changed(pattern="aabb"), "parameter pattern"),
    (changed(dummies="0"), "parameter dummies"),
    (changed(dummies="5"), "parameter dummies"),
    (changed(ring="0.405"), "parameter ring"),
    (changed(ring="5.005"), "parameter ring"),
    (changed(drop="stack"), "parameter stack"),
    (changed(extra="1"), "parameter extra"),
    # 18 fingers of 8 gates and 2 dummies: 146 gates of 6.57 um and 147 regions, 1000.38 um
    (changed(l="6.57", ratio="8", stack="8"), "parameters l, fingers, ratio, outputs, stack"),
]


@pytest.mark.parametrize("params,named", BAD, ids=[f"{named}-{i}" for i, (_, named) in enumerate(BAD)])
def test_bad_parameter_stops_and_writes_nothing(tmp_path, params, named):
    result = generate("mirror", "bad", tmp_path, params)
    assert result.returncode != 0
    assert named in result.stderr
    assert list(tmp_path.rglob("*")) == []


@pytest.mark.parametrize("params", [
    changed(w="0.42"),
    changed(device="pfet", w="25", l="20", fingers="16", pattern="abba", dummies="4", ring="5"),
    changed(w="0.42", ratio="8", outputs="4", stack="8"),
], ids=["low", "wide_long", "most_gates"])
def test_values_at_the_limits_are_drawn(built, params):
    out = built("mirror", "edge", params)
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert written == ["gds/edge.gds", "mag/edge.mag", "netlist/edge.rings", "netlist/edge.spice"]


def test_longest_strip_is_drawn(built):
    # one grid step shorter: 999.65 um
    out = built("mirror", "long", changed(l="6.565", ratio="8", stack="8"))
    assert (out / "gds/long.gds").is_file()


def test_stacked_netlist_matches_hand_written(built):
    params = changed(device="pfet", w="5", fingers="2", ratio="2", stack="3")
    out = built("mirror", "stack", params)
    assert (out / "netlist/stack.spice").read_text() == (CASES / "mirror_stack.spice").read_text()


def extracted(out, cell):
    with tempfile.TemporaryDirectory() as work:
        spice = extract.extract(out / f"gds/{cell}.gds", cell, work)
    return extract.devices(spice)


CASES_DRAWN = [
    {"device": "nfet", "fingers": "2", "ratio": "3", "outputs": "2", "stack": "1", "pattern": "abab", "dummies": "2"},
    {"device": "pfet", "fingers": "4", "ratio": "2", "outputs": "1", "stack": "3", "pattern": "abba", "dummies": "1"},
]


@pytest.mark.parametrize("case", CASES_DRAWN, ids=lambda case: "_".join(case.values()))
def test_extracted_devices_follow_the_parameters(built, case):
    params = changed(**case)
    out = built("mirror", "dut", params)
    found = extracted(out, "dut")
    model = f"sky130_fd_pr__{case['device']}_01v8_lvt"
    assert all(d[4] == model and d[3] == "B" for d in found)

    # dummies: gate and both diffusions on S
    dummies = [d for d in found if d[0] == d[1] == d[2]]
    assert len(dummies) == 2 * int(case["dummies"])
    assert all(d[0] == "S" for d in dummies)

    # every active gate on G; each drain has fingers x ratio stacks, each ending on S
    active = [d for d in found if d not in dummies]
    assert all(d[1] == "G" for d in active)
    stack = int(case["stack"])
    fingers = int(case["fingers"])
    drains = {"DR": fingers, **{f"D{k}": fingers * int(case["ratio"]) for k in range(1, int(case["outputs"]) + 1)}}
    for drain, count in drains.items():
        assert sum(drain in (d[0], d[2]) for d in active) == count
    assert sum("S" in (d[0], d[2]) for d in active) == sum(drains.values())
    inner = [d for d in active if not {d[0], d[2]} & (set(drains) | {"S"})]
    assert len(inner) == sum(drains.values()) * max(stack - 2, 0)
    assert len(active) == sum(drains.values()) * stack


@pytest.mark.parametrize("case", CASES_DRAWN, ids=lambda case: "_".join(case.values()))
def test_drain_junction_matches_the_schematic(built, case):
    # Magic splits each drain between the two fingers beside it, as in the pair
    out = built("mirror", "dut", changed(**case))
    layout = extracted(out, "dut")
    wanted = extract.devices((out / "netlist/dut.spice").read_text())[0][5]
    for drain in ["DR"] + [f"D{k}" for k in range(1, int(case["outputs"]) + 1)]:
        touching = [(d, sizes) for d, _, s, _, _, sizes in layout if drain in (d, s)]
        area = sum(sizes["ad"] if d == drain else sizes["as"] for d, sizes in touching)
        perimeter = sum(sizes["pd"] if d == drain else sizes["ps"] for d, sizes in touching)
        assert area == pytest.approx(len(touching) * wanted["ad"], rel=1e-3)
        assert perimeter == pytest.approx(len(touching) * wanted["pd"], rel=1e-3)


def tcl(script):
    result = subprocess.run(["tclsh"], input=f"source {ROOT / 'lib/cravet.tcl'}\n{script}\n",
                            capture_output=True, text=True, check=True)
    return result.stdout.split()


def units(**values):
    words = " ".join(f"{key} {value}" for key, value in changed(**values).items())
    return tcl(f"puts [cravet::mirror::units [cravet::mirror::check [dict create {words}]]]")


@pytest.mark.parametrize("values", [{"fingers": "4", "ratio": "1"}, {"fingers": "8", "ratio": "3", "outputs": "2"},
                                    {"fingers": "4", "ratio": "8", "outputs": "4"}])
def test_common_centroid_centres_every_device(values):
    order = units(pattern="abba", **values)
    middle = (len(order) - 1) / 2
    for name in set(order):
        places = [i for i, unit in enumerate(order) if unit == name]
        assert sum(places) / len(places) == pytest.approx(middle)
    assert order == order[::-1]


def test_interdigitation_alternates_a_one_to_one_mirror():
    assert units(fingers="4") == ["R", "O1", "R", "O1"]


@pytest.mark.parametrize("counts", [{"A": 3, "B": 1}, {"A": 1, "B": 3}, {"A": 2, "B": 5, "C": 1}, {"A": 1, "B": 5, "C": 2}])
def test_spread_keeps_every_device_near_its_share(counts):
    words = " ".join(f"{name} {count}" for name, count in counts.items())
    order = tcl(f"puts [cravet::mirror::spread [dict create {words}]]")
    total = sum(counts.values())
    assert sorted(order) == sorted(name for name, count in counts.items() for _ in range(count))
    for step in range(1, total + 1):
        for name, count in counts.items():
            assert abs(order[:step].count(name) - count * step / total) < 1

import pytest

from conftest import PAIR as BASE
from conftest import RING, generate
from conftest import varied as changed

PAIR = {**BASE, "rf": "0"}


BAD = [
    ("pair", changed(PAIR, l="0.345"), "parameter l"),
    ("pair", changed(PAIR, l="20.005"), "parameter l"),
    ("pair", changed(PAIR, device="nmos"), "parameter device"),
    ("pair", changed(PAIR, pattern="aabb"), "parameter pattern"),
    ("pair", changed(PAIR, fingers="0"), "parameter fingers"),
    ("pair", changed(PAIR, fingers="66"), "parameter fingers"),
    ("pair", changed(PAIR, pattern="abba", fingers="68"), "parameter fingers"),
    ("pair", changed(PAIR, pattern="abba", fingers="6"), "parameter fingers"),
    ("pair", changed(PAIR, pattern="abba", fingers="3"), "parameter fingers"),
    ("pair", changed(PAIR, fingers="3"), "parameter fingers"),
    ("pair", changed(PAIR, w="0.415"), "parameter w"),
    ("pair", changed(PAIR, w="1.0x"), "parameter w"),
    ("pair", changed(PAIR, dummies="one"), "parameter dummies"),
    ("pair", changed(PAIR, dummies="0"), "parameter dummies"),
    ("pair", changed(PAIR, dummies="5"), "parameter dummies"),
    ("pair", changed(PAIR, drop="dummies"), "parameter dummies"),
    ("pair", changed(PAIR, w="0.4225"), "parameter w"),
    ("pair", changed(PAIR, w="25.005"), "LU.2, LU.3"),
    ("pair", changed(PAIR, w="100"), "parameter w"),
    ("pair", changed(PAIR, ring="0.405"), "parameter ring"),
    ("pair", changed(PAIR, ring="5.005"), "parameter ring"),
    # leading zeros are decimal, not Tcl's octal (066 would be 54, 024 would be 20)
    ("pair", changed(PAIR, fingers="066"), "parameter fingers"),
    ("pair", changed(PAIR, l="024"), "parameter l"),
    ("pair", changed(PAIR, fingers="0x10"), "parameter fingers"),
    ("pair", changed(PAIR, extra="1"), "parameter extra"),
    ("guardring", changed(RING, type="ntub"), "parameter type"),
    ("guardring", changed(RING, width="-1"), "parameter width"),
    ("guardring", changed(RING, height="tall"), "parameter height"),
    ("guardring", changed(RING, ring="0.405"), "parameter ring"),
    ("guardring", changed(RING, drop="type"), "parameter type"),
    ("guardring", changed(RING, width="200.005"), "parameter width"),
    ("guardring", changed(RING, height="200.005"), "parameter height"),
    ("guardring", changed(RING, ring="5.005"), "parameter ring"),
    ("ringtest", changed(RING, type="ntub"), "parameter type"),
    ("ringtest", changed(RING, width="200.005"), "parameter width"),
    ("ringtest", changed(RING, height="200.005"), "parameter height"),
    ("ringtest", changed(RING, ring="0.405"), "parameter ring"),
    ("ringtest", changed(RING, ring="5.005"), "parameter ring"),
    ("ringtest", changed(RING, extra="1"), "parameter extra"),
]


@pytest.mark.parametrize("generator,params,named", BAD, ids=[case[2] + str(i) for i, case in enumerate(BAD)])
def test_bad_parameter_stops_and_writes_nothing(tmp_path, generator, params, named):
    result = generate(generator, "bad", tmp_path, params)
    assert result.returncode != 0
    assert named in result.stderr
    assert list(tmp_path.rglob("*")) == []


# just under the smallest opening, which must hold the smallest lvt device
SMALL = [("width", "1.415"), ("height", "1.4")]


@pytest.mark.parametrize("generator", ["guardring", "ringtest"])
@pytest.mark.parametrize("key,value", SMALL)
def test_opening_too_small_for_a_device_is_refused(tmp_path, generator, key, value):
    result = generate(generator, "bad", tmp_path, changed(RING, **{key: value}))
    assert result.returncode != 0
    assert f"parameter {key}" in result.stderr
    assert "smallest device" in result.stderr
    assert list(tmp_path.rglob("*")) == []


@pytest.mark.parametrize("generator,params", [
    ("pair", changed(PAIR, l="0.35", w="0.42")),
    ("pair", changed(PAIR, pattern="abba", fingers="4")),
    ("pair", changed(PAIR, device="pfet", w="25", l="20", fingers="64", dummies="4", ring="5")),
    ("guardring", changed(RING, width="1.42", height="1.405", ring="0.41")),
    ("guardring", changed(RING, width="200", height="200", ring="5")),
])
def test_values_at_the_limits_are_drawn(built, generator, params):
    out = built(generator, "edge", params)
    for path in ("mag/edge.mag", "gds/edge.gds", "netlist/edge.spice", "netlist/edge.rings"):
        assert (out / path).is_file()


@pytest.mark.parametrize("params", [
    changed(RING, width="1.42", height="1.405", ring="0.41"),
    changed(RING, type="ntap", width="200", height="200", ring="5"),
    changed(RING, width="1.42", height="200", ring="0.41"),
    changed(RING, type="ntap", width="200", height="1.405", ring="5"),
])
def test_ringtest_at_the_limits_writes_every_cell(built, params):
    out = built("ringtest", "edge", params)
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert written == ["gds/edge.gds", "mag/edge.mag", "mag/edge_ring.mag",
                       "netlist/edge.rings", "netlist/edge.spice"]


def test_leading_zeros_are_decimal(built):
    out = built("pair", "zeros", changed(PAIR, l="020", fingers="012"))
    assert "L=20 m=12 mult=12" in (out / "netlist/zeros.spice").read_text()


def test_unknown_generator_fails(tmp_path):
    result = generate("bandgap", "bad", tmp_path, PAIR)
    assert result.returncode != 0
    assert "bandgap" in result.stderr


def test_key_without_value_fails(tmp_path):
    result = generate("pair", "bad", tmp_path, {**PAIR, "w": ""})
    assert result.returncode != 0
    assert "parameter w" in result.stderr

import shutil
import subprocess
import tempfile

import pytest

import bench
import extract

from conftest import PAIR, RING, ROOT, generate, varied, words
from test_netlist import mag_box, ring_rows

MIRROR = {"device": "nfet", "w": "1", "l": "0.5", "fingers": "4", "ratio": "2", "outputs": "2",
          "stack": "2", "pattern": "abba", "dummies": "1", "ring": "0.41"}
CELLS = [("pair", {**PAIR, "dnw": "1"}), ("pair", {**PAIR, "w": "2.5", "fingers": "4", "rf": "1", "dnw": "1"}),
         ("mirror", {**MIRROR, "dnw": "1"}), ("ringtest", {**RING, "dnw": "1"}),
         ("guardring", {**RING, "ring": "2", "dnw": "1"})]
# nwell.5a, nwell.6 and difftap.11, each the distance that the ring is drawn at
NWELL_OUT, DNWELL_IN, PTAP_SPACE, NTAP_ENC = 0.4, 1.03, 0.13, 0.18


def ids(case):
    return "_".join([case[0], *case[1].values()])


@pytest.mark.parametrize("generator,params", [
    ("pair", varied(PAIR, device="pfet", dnw="1")),
    ("mirror", varied(MIRROR, device="pfet", dnw="1")),
    ("guardring", varied(RING, type="ntap", dnw="1")),
    ("ringtest", varied(RING, type="ntap", dnw="1")),
    ("pair", varied(PAIR, dnw="2")),
    ("ringtest", varied(RING, dnw="yes")),
])
def test_refusal_names_dnw(tmp_path, generator, params):
    result = generate(generator, "bad", tmp_path, params)
    assert result.returncode != 0
    assert "parameter dnw" in result.stderr
    assert not list(tmp_path.rglob("bad*"))


@pytest.mark.parametrize("generator,params", [("pair", PAIR), ("mirror", MIRROR), ("ringtest", RING)])
def test_default_draws_the_cell_without_deep_nwell(tmp_path, generator, params):
    for name, given in (("bare", params), ("zero", {**params, "dnw": "0"})):
        assert generate(generator, name, tmp_path / name, given).returncode == 0
    for folder, suffix in (("netlist", "spice"), ("netlist", "rings"), ("mag", "mag")):
        bare = (tmp_path / "bare" / folder / f"bare.{suffix}").read_text().replace("bare", "CELL")
        zero = (tmp_path / "zero" / folder / f"zero.{suffix}").read_text().replace("zero", "CELL")
        if suffix == "mag":
            bare, zero = ([line for line in text.splitlines() if not line.startswith("timestamp")]
                          for text in (bare, zero))
        assert bare == zero, suffix


@pytest.mark.parametrize("case", CELLS, ids=ids)
def test_ring_list_holds_the_ntap_ring_around_the_ptap_ring(built, case):
    generator, params = case
    out = built(generator, "dut", params)
    rows = ring_rows(out / "netlist/dut.rings")
    assert [row[0] for row in rows] == ["ntap", "ptap"]
    ntap, ptap = ([float(value) for value in row[1:]] for row in rows)
    ring = float(params["ring"])
    assert ntap[4] == ptap[4] == ring
    band = max(NWELL_OUT + DNWELL_IN, ring + 2 * NTAP_ENC)
    gap = PTAP_SPACE + band - NTAP_ENC
    assert ntap[:2] == pytest.approx([value - gap for value in ptap[:2]], abs=1e-9)
    assert ntap[2:4] == pytest.approx([value + gap for value in ptap[2:4]], abs=1e-9)

    # the drawn taps are the listed boxes
    drawn = out / "mag" / ("dut_ring.mag" if generator == "ringtest" else "dut.mag")
    assert mag_box(drawn, {"nsubdiff", "nsubdiffcont"}) == pytest.approx(ntap[:4], abs=1e-9)
    assert mag_box(drawn, {"psubdiff", "psubdiffcont"}) == pytest.approx(ptap[:4], abs=1e-9)
    dnwell = mag_box(drawn, {"dnwell"})
    nwell = mag_box(drawn, {"nwell"})
    outer = NTAP_ENC
    assert nwell == pytest.approx([ntap[0] - outer, ntap[1] - outer, ntap[2] + outer, ntap[3] + outer])
    assert dnwell == pytest.approx([nwell[0] + NWELL_OUT, nwell[1] + NWELL_OUT,
                                    nwell[2] - NWELL_OUT, nwell[3] - NWELL_OUT])


@pytest.mark.parametrize("case", CELLS[:4], ids=ids)
def test_devices_sit_on_the_isolated_well(built, case):
    generator, params = case
    out = built(generator, "dut", params)
    netlist = (out / "netlist/dut.spice").read_text()
    assert netlist.splitlines()[2].split()[-2:] == ["B", "DNW"]
    with tempfile.TemporaryDirectory() as work:
        spice = extract.extract(out / "gds/dut.gds", "dut", work)
    found = extract.devices(spice)
    assert found and all(device[3] == "B" for device in found)
    assert not any("DNW" in device[:3] for device in found)


# Magic reports a p-tap 5 nm too near the n-well's hole (difftap.11) as n-well missing at the
# hole's edge (nwell.5a, 7), and the KLayout deck does not flag it at all.
FAULTS = {"dnw_ptap_near": "nwell.5a,7", "dnw_short_inside": "nwell.6", "dnw_nwell_short": "nwell.5a,7"}
WORK = ROOT / "build" / "tests" / "dnw"


@pytest.fixture(scope="module")
def drc():
    """signoff's DRC on ring test cells in deep n-well drawn by the generator, and by copies of it
    with each of the deliberate bugs of FAULTS, which draw one spacing 5 nm short."""
    shutil.rmtree(WORK, ignore_errors=True)
    cells = []
    for fault in (None, *FAULTS):
        lib = ROOT / "lib"
        if fault:
            copy = WORK / fault
            shutil.copytree(ROOT / "lib", copy / "lib")
            subprocess.run(["patch", "-p1", "-i", str(ROOT / f"tests/faults/{fault}.patch")],
                           cwd=copy, check=True, capture_output=True)
            lib = copy / "lib"
        cell = fault or "clean"
        result = subprocess.run(["tclsh", str(lib / "generate.tcl"), "ringtest", cell, str(WORK),
                                 *words({**RING, "ring": "1", "dnw": "1"})],
                                capture_output=True, text=True, cwd=ROOT, check=False)
        assert result.returncode == 0, result.stderr[-2000:]
        cells.append(cell)
    (WORK / "dnw.toml").write_text(bench.config_text("test-dnw", cells, WORK.relative_to(ROOT)))
    report = bench.run_signoff("build/tests/dnw/dnw.toml", "test-dnw", ("drc",))
    return report["checks"]["drc"]["items"]


def failed(items, cell):
    return [item["name"] for item in items if item["name"].startswith(cell) and item["status"] != "pass"]


def test_ring_in_deep_nwell_is_clean(drc):
    assert [item["status"] for item in drc if item["name"].startswith("clean")] == ["pass"]


@pytest.mark.parametrize("fault", FAULTS)
def test_each_spacing_5nm_short_fails(drc, fault):
    names = failed(drc, fault)
    assert names, f"{fault} passed DRC"
    assert any(FAULTS[fault] in name for name in names), names

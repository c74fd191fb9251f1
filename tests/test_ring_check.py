import concurrent.futures
import json
import os
import shutil
import subprocess

import pytest

from conftest import PAIR, RING, ROOT, generate, varied

CHECK = ROOT / "checks/ring_check.py"
CASES = ROOT / "tests/ring_cases.py"
# smallest spacing of each ring layer plus 5 nm (difftap.3, li.3, m1.2)
GAPS = {"tap": 0.275, "li1": 0.175, "met1": 0.145}
GRID = 0.005
# room around a pair inside its group ring
MARGIN = 1.0

CELLS = {
    "pair_nfet": ("pair", PAIR),
    "pair_nfet_rf": ("pair", varied(PAIR, w="1", rf="1")),
    "pair_pfet": ("pair", varied(PAIR, device="pfet")),
    "pair_pfet_rf": ("pair", varied(PAIR, device="pfet", w="1", fingers="4", dummies="2", ring="1",
                                    rf="1")),
    "pair_dnw": ("pair", varied(PAIR, dnw="1")),
    "mirror_nfet": ("mirror", {"device": "nfet", "w": "0.42", "l": "0.35", "fingers": "2", "ratio": "2",
                               "outputs": "2", "stack": "3", "pattern": "abab", "dummies": "1",
                               "ring": "0.41"}),
    "mirror_pfet": ("mirror", {"device": "pfet", "w": "1", "l": "0.5", "fingers": "4", "ratio": "1",
                               "outputs": "1", "stack": "2", "pattern": "abba", "dummies": "2",
                               "ring": "1"}),
    "ring_ptap": ("ringtest", RING),
    "ring_ntap": ("ringtest", varied(RING, type="ntap")),
    "ring_dnw": ("ringtest", varied(RING, dnw="1")),
    "resarray": ("resarray", {"w": "0.35", "l": "2", "units": "3", "connect": "series", "ring": "0.41"}),
    "caparray": ("caparray", {"size": "1", "units": "2", "rows": "1"}),
}
WHOLE = ["pair_nfet", "pair_nfet_rf", "pair_pfet", "pair_pfet_rf", "mirror_nfet", "mirror_pfet",
         "ring_ptap", "ring_ntap", "resarray", "caparray"]


def klayout_python():
    python = os.environ.get("PYTHON_EXE", "")
    if not python or shutil.which(python) is None:
        pytest.fail(f"PYTHON_EXE '{python}' is not KLayout's Python, so the ring check cannot run")
    return python


class Cell:
    def __init__(self, folder, name):
        self.gds = folder / "gds" / f"{name}.gds"
        self.rings = folder / "netlist" / f"{name}.rings"
        self.spice = folder / "netlist" / f"{name}.spice"

    def ring_rows(self):
        return [line.split() for line in self.rings.read_text().splitlines()
                if line.strip() and not line.startswith("#")]

    def ring_boxes(self):
        return [[float(value) for value in row[1:]] for row in self.ring_rows()]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_cells")

    def build(name):
        generator, params = CELLS[name]
        result = generate(generator, name, folder, params)
        assert result.returncode == 0, result.stderr[-2000:]

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(build, CELLS))
    pair = Cell(folder, "pair_nfet")
    x1, y1, x2, y2, _ = pair.ring_boxes()[0]
    guard = {"type": "ptap", "width": f"{x2 - x1 + 2 * MARGIN:g}", "height": f"{y2 - y1 + 2 * MARGIN:g}",
             "ring": "0.41"}
    result = generate("guardring", "guard", folder, guard)
    assert result.returncode == 0, result.stderr[-2000:]
    found = {name: Cell(folder, name) for name in CELLS}
    found["guard"] = Cell(folder, "guard")
    return found


def run_check(gds, rings, spice):
    result = subprocess.run([klayout_python(), str(CHECK), str(gds), str(rings), str(spice)],
                            capture_output=True, text=True, check=False)
    assert "Traceback" not in result.stderr, result.stderr
    return result


def passes(case):
    result = run_check(case.gds, case.rings, case.spice)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "ring check: pass"
    assert sum(line.endswith(": ok") for line in lines) == len(case.ring_rows()) + 1, result.stdout


def fails(case, *messages):
    result = run_check(case.gds, case.rings, case.spice)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "ring check: FAIL"
    for message in messages:
        assert message in result.stdout, result.stdout
    return result.stdout


def make_layout(out, top="cell", place=(), edits=(), second_top=None):
    spec = {"out": str(out), "top": top, "place": [[str(path), dx, dy] for path, dx, dy in place],
            "edits": list(edits), "second_top": second_top}
    result = subprocess.run([klayout_python(), str(CASES), json.dumps(spec)], capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stderr
    return out


class Case(Cell):
    """A copy of a cell's three files, to be damaged."""

    def __init__(self, cell, folder):
        folder.mkdir(parents=True, exist_ok=True)
        self.gds = folder / "case.gds"
        self.rings = folder / "case.rings"
        self.spice = folder / "case.spice"
        shutil.copy(cell.gds, self.gds)
        shutil.copy(cell.rings, self.rings)
        shutil.copy(cell.spice, self.spice)

    def edit(self, *edits):
        make_layout(self.gds, place=[(self.gds, 0, 0)], edits=edits)

    def list_rings(self, rows):
        self.rings.write_text("# type x1 y1 x2 y2 width (um, outer box)\n"
                              + "".join(" ".join(row) + "\n" for row in rows))


def text(row):
    return "ring " + " ".join(row)


def sides(box, outward=0.0):
    """The four sides of a ring's annulus, grown outwards."""
    x1, y1, x2, y2, width = box
    ix1, iy1, ix2, iy2 = x1 + width, y1 + width, x2 - width, y2 - width
    x1, y1, x2, y2 = x1 - outward, y1 - outward, x2 + outward, y2 + outward
    return [[x1, y1, x2, iy1], [x1, iy2, x2, y2], [x1, iy1, ix1, iy2], [ix2, iy1, x2, iy2]]


def gap(box, layers):
    """Erase steps cutting the lower side of a ring in the middle, each layer by its own gap."""
    x1, y1, x2, _, width = box
    steps = []
    for layer in layers:
        left = round(((x1 + x2) / 2 - GAPS[layer] / 2) / GRID) * GRID
        steps.append(["erase", [layer], [[left, y1 - 0.5, left + GAPS[layer], y1 + width]]])
    return steps


def removed(box):
    return ["erase", "*", sides(box, outward=0.1)]


def other_type(row):
    return [{"ptap": "ntap", "ntap": "ptap"}[row[0]], *row[1:]]


# whole rings

@pytest.mark.parametrize("name", WHOLE)
def test_whole_cell_passes(cells, name):
    passes(cells[name])


def test_bare_guard_ring_fails_for_its_netlist_without_a_device(cells):
    fails(cells["guard"], "the netlist holds no device")


# deep n-well, and a pair inside a group ring: the nearest ring is picked, in either order of the list

ORDERS = ["inner_last", "inner_first"]


def group(cells, device, folder, order, edits=None, inner_row=None):
    """A pair placed in the middle of the larger p-tap guard ring, the ring list holding both."""
    pair, guard = cells[f"pair_{device}"], cells["guard"]
    x1, y1, x2, y2, _ = pair.ring_boxes()[0]
    dx, dy = round((MARGIN - x1) / GRID) * GRID, round((MARGIN - y1) / GRID) * GRID
    case = Case(pair, folder)
    make_layout(case.gds, top="group", place=[(guard.gds, 0, 0), (pair.gds, dx, dy)])
    row = pair.ring_rows()[0]
    moved = [row[0], *(f"{value:g}" for value in (x1 + dx, y1 + dy, x2 + dx, y2 + dy)), row[5]]
    inner = inner_row(moved) if inner_row else moved
    rows = [guard.ring_rows()[0], inner]
    case.list_rings(rows if order == "inner_last" else rows[::-1])
    if edits:
        case.edit(*edits([float(value) for value in inner[1:]]))
    return case, inner, guard.ring_rows()[0]


def dnw(cells, name, folder, order):
    case = Case(cells[name], folder)
    rows = sorted(case.ring_rows(), key=lambda row: row[0])
    assert [row[0] for row in rows] == ["ntap", "ptap"]
    case.list_rings(rows if order == "inner_last" else rows[::-1])
    return case


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_pair_inside_group_ring_passes(cells, tmp_path, device, order):
    # a pfet passes only on its own n-tap ring, never on the p-tap group ring around it
    case, _, _ = group(cells, device, tmp_path, order)
    passes(case)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name", ["pair_dnw", "ring_dnw"])
def test_deep_nwell_passes(cells, tmp_path, name, order):
    passes(dnw(cells, name, tmp_path, order))


@pytest.mark.parametrize("order", ORDERS)
def test_inner_ring_deleted_inside_group_ring_fails(cells, tmp_path, order):
    case, inner, outer = group(cells, "nfet", tmp_path, order, edits=lambda box: [removed(box)])
    output = fails(case, f"{text(inner)}: missing")
    assert f"{text(outer)}: ok" in output


@pytest.mark.parametrize("order", ORDERS)
def test_inner_ring_opened_inside_group_ring_fails(cells, tmp_path, order):
    case, inner, outer = group(cells, "nfet", tmp_path, order, edits=lambda box: gap(box, GAPS))
    output = fails(case, f"{text(inner)}: not closed in tap, li1, met1")
    assert f"{text(outer)}: ok" in output


@pytest.mark.parametrize("order", ORDERS)
def test_inner_ring_of_wrong_type_inside_group_ring_fails(cells, tmp_path, order):
    case, inner, _ = group(cells, "nfet", tmp_path, order, inner_row=other_type)
    fails(case, f"{text(inner)}: not under nsdm, not inside nwell",
          f"channels: 6 nfet whose nearest ring is {' '.join(inner)}")


@pytest.mark.parametrize("order", ORDERS)
def test_deep_nwell_inner_ring_deleted_fails(cells, tmp_path, order):
    case = dnw(cells, "pair_dnw", tmp_path, order)
    outer, inner = sorted(case.ring_rows(), key=lambda row: row[0])
    case.edit(removed([float(value) for value in inner[1:]]))
    fails(case, f"{text(inner)}: missing", f"channels: 6 nfet whose nearest ring is {' '.join(outer)}")


# opened and removed rings

@pytest.mark.parametrize("layers", [["tap", "li1", "met1"], ["tap"], ["li1"], ["met1"]], ids="_".join)
@pytest.mark.parametrize("name, count", [("pair_nfet", 6), ("ring_ntap", 1)])
def test_opened_ring_fails(cells, tmp_path, name, count, layers):
    case = Case(cells[name], tmp_path)
    row = case.ring_rows()[0]
    case.edit(*gap(case.ring_boxes()[0], layers))
    messages = [f"{text(row)}: not closed in {', '.join(layers)}",
                f"channels: {count} drawn, {count} expected"]
    if "tap" in layers:
        messages.append(f"channels: {count} with no closed tap loop around them")
    fails(case, *messages)


@pytest.mark.parametrize("name", ["pair_nfet", "pair_pfet", "ring_ptap"])
def test_removed_ring_fails(cells, tmp_path, name):
    case = Case(cells[name], tmp_path)
    row = case.ring_rows()[0]
    case.edit(removed(case.ring_boxes()[0]))
    fails(case, f"{text(row)}: missing", "with no closed tap loop around them")


# wrong type

@pytest.mark.parametrize("name, old, new", [("pair_nfet", "psdm", "nsdm"),
                                            ("pair_pfet", "nsdm", "psdm")])
def test_ring_with_swapped_implant_fails(cells, tmp_path, name, old, new):
    case = Case(cells[name], tmp_path)
    row = case.ring_rows()[0]
    case.edit(["swap", old, new, sides(case.ring_boxes()[0], outward=0.2)])
    fails(case, f"{text(row)}: not under {old}")


@pytest.mark.parametrize("name, faults, device", [
    ("pair_nfet", "not under nsdm, not inside nwell", "nfet"),
    ("pair_pfet", "not under psdm, overlaps nwell", "pfet"),
    ("ring_ntap", "not under psdm, overlaps nwell", "pfet"),
])
def test_ring_listed_as_the_other_type_fails(cells, tmp_path, name, faults, device):
    case = Case(cells[name], tmp_path)
    row = other_type(case.ring_rows()[0])
    case.list_rings([row])
    fails(case, f"{text(row)}: {faults}", f"{device} whose nearest ring is {' '.join(row)}")


# the layout itself

def test_empty_layout_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    make_layout(case.gds, top="pair_nfet")
    fails(case, "empty layout, top cell pair_nfet holds no shape")


def test_layout_without_a_cell_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    make_layout(case.gds, top=None)
    fails(case, "empty layout, no cell")


def test_two_top_cells_fail(cells, tmp_path):
    case = Case(cells["ring_ptap"], tmp_path)
    make_layout(case.gds, top="ring_ptap", place=[(cells["ring_ptap"].gds, 0, 0)], second_top="stray")
    fails(case, "2 top cells (ring_ptap, stray), not one")


def test_truncated_gds_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    data = case.gds.read_bytes()
    case.gds.write_bytes(data[:len(data) // 2])
    fails(case, f"GDS {case.gds}: cannot be read")


def test_garbled_gds_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    case.gds.write_text("this is no layout\n")
    fails(case, f"GDS {case.gds}: not a GDS file")


def test_missing_gds_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    case.gds.unlink()
    fails(case, f"GDS {case.gds}: no such file", "channels: not counted, no layout")


# the ring list and the netlist

def test_missing_ring_list_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    case.rings.unlink()
    fails(case, f"ring list {case.rings}: no such file", "nearest rings not judged")


@pytest.mark.parametrize("line, message", [
    ("ptap -1.41 -1.79 5.47 2.21", "is not 'type x1 y1 x2 y2 width'"),
    ("ptap -1.41 -1.79 5.47 2.2l 0.41", "'2.2l' is not a number"),
    ("pwell -1.41 -1.79 5.47 2.21 0.41", "ring type 'pwell' is neither ptap nor ntap"),
    ("ptap 5.47 -1.79 -1.41 2.21 0.41", "is not lower-left to upper-right"),
    ("ptap -1.41 -1.79 5.47 2.21 2.5", "does not fit in its outer box"),
], ids=["fields", "number", "type", "box", "width"])
def test_garbled_ring_list_fails(cells, tmp_path, line, message):
    case = Case(cells["pair_nfet"], tmp_path)
    case.rings.write_text(case.rings.read_text() + line + "\n")
    fails(case, f"{case.rings}, line 3: ", message)


def test_ring_list_without_ring_fails_for_a_mos_cell(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    case.list_rings([])
    fails(case, "no ring, but the netlist holds MOS devices", "is not a listed ring")


@pytest.mark.parametrize("old, new, message", [
    ("m=2 mult=2", "m=two mult=2", "m=two of XA is not a whole number"),
    ("XB DB GB S B sky130_fd_pr__nfet_01v8_lvt", "XB DB GB S sky130_fd_pr__nfet_01v8_lvt",
     "MOS XB has 3 nodes"),
    ("ad=0.0588 as", "ad=0.0588 0.0588 as", "'0.0588' follows the parameters of XA"),
    (".ends", "\x00\x17garbage", "is not a netlist line"),
    ("* dummy channels 2", "* dummy channels two", "is not '* dummy channels N'"),
], ids=["multiplier", "nodes", "parameter", "binary", "dummies"])
def test_garbled_netlist_fails(cells, tmp_path, old, new, message):
    case = Case(cells["pair_nfet"], tmp_path)
    case.spice.write_text(case.spice.read_text().replace(old, new, 1))
    fails(case, f"{case.spice}, line ", message, "not compared, no netlist")


def test_netlist_cut_short_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    lines = case.spice.read_text().splitlines(keepends=True)
    case.spice.write_text("".join(lines[:-1]))
    fails(case, "has no .ends")


def test_missing_netlist_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    case.spice.unlink()
    fails(case, f"netlist {case.spice}: no such file")


def test_netlist_without_dummy_line_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    text_without = "".join(line for line in case.spice.read_text().splitlines(keepends=True)
                           if not line.startswith("* dummy channels"))
    case.spice.write_text(text_without)
    fails(case, "holds MOS devices but no '* dummy channels N' line")


def test_resistor_netlist_on_a_pair_layout_fails(cells, tmp_path):
    case = Case(cells["pair_nfet"], tmp_path)
    shutil.copy(cells["resarray"].spice, case.spice)
    fails(case, "channels: 6 drawn, 0 expected (0 MOS, 0 dummy)")


# channel count

@pytest.mark.parametrize("step, change", [("drop_channel", -1), ("add_channel", 1)])
@pytest.mark.parametrize("name, expected", [("pair_nfet", 6), ("mirror_nfet", 32)])
def test_channel_count_off_by_one_fails(cells, tmp_path, name, expected, step, change):
    case = Case(cells[name], tmp_path)
    case.edit([step])
    fails(case, f"channels: {expected + change} drawn, {expected} expected")


# usage

@pytest.mark.parametrize("arguments", [[], ["a.gds", "a.rings"], ["a", "b", "c", "d"]])
def test_wrong_arguments_are_a_usage_error(arguments):
    result = subprocess.run([klayout_python(), str(CHECK), *arguments], capture_output=True, text=True,
                            check=False)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: ring_check.py")

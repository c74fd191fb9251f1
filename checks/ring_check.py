"""Guard-ring check of one generated cell: its GDS against its ring list and netlist."""

import math
import pathlib
import re
import sys

import klayout.db as db

# sky130 GDS layers as Magic writes them (calma lines of sky130A.tech)
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
RING_LAYERS = ("tap", "li1", "met1")
RING_TYPES = {"nfet": "ptap", "pfet": "ntap"}
TOLERANCE_UM = 0.005
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet", re.IGNORECASE)
DUMMY = re.compile(r"^\*\s*dummy\s+channels\b", re.IGNORECASE)
DUMMY_LINE = re.compile(r"^\* dummy channels (\d+)$")
PARAMETER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")
GDS_HEADER = b"\x00\x06\x00\x02"
USAGE = "usage: ring_check.py CELL.gds CELL.rings CELL.spice"


class InputError(Exception):
    pass


class Ring:
    def __init__(self, kind, box, width, text):
        self.kind = kind
        self.box = box
        self.width = width
        self.text = text

    def inner(self):
        x1, y1, x2, y2 = self.box
        return (x1 + self.width, y1 + self.width, x2 - self.width, y2 - self.width)


class Netlist:
    def __init__(self):
        self.mos = 0
        self.devices = 0
        self.dummies = None


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{what} {path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{what} {path}: cannot be read ({error})") from None


def read_rings(path):
    rings = []
    for number, line in enumerate(read_text(path, "ring list").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}, line {number}"
        fields = text.split()
        if len(fields) != 6:
            raise InputError(f"{where}: '{text}' is not 'type x1 y1 x2 y2 width'")
        kind = fields[0]
        if kind not in ("ptap", "ntap"):
            raise InputError(f"{where}: ring type '{kind}' is neither ptap nor ntap")
        values = []
        for field in fields[1:]:
            try:
                value = float(field)
            except ValueError:
                raise InputError(f"{where}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{where}: '{field}' is not a finite number")
            values.append(value)
        x1, y1, x2, y2, width = values
        if not (x1 < x2 and y1 < y2):
            raise InputError(f"{where}: the outer box {x1} {y1} {x2} {y2} "
                             "is not lower-left to upper-right")
        if not (0 < 2 * width < min(x2 - x1, y2 - y1)):
            raise InputError(f"{where}: a ring {width} um wide does not fit in its outer box")
        rings.append(Ring(kind, (x1, y1, x2, y2), width, text))
    return rings


def statements(text):
    """Netlist lines with continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined and not joined[-1][1].startswith("*"):
            joined[-1][1] += " " + stripped[1:].strip()
        else:
            joined.append([number, stripped])
    return joined


def read_device(words, where, netlist):
    name = words[0]
    positional = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            if not PARAMETER.match(word):
                raise InputError(f"{where}: parameter '{word}' is not key=value")
            parameter, value = word.split("=", 1)
            parameters[parameter.lower()] = value
        elif parameters:
            raise InputError(f"{where}: '{word}' follows the parameters of {name}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise InputError(f"{where}: device {name} has no nodes and model")

    netlist.devices += 1
    kind = name[0].lower()
    model = positional[-1]
    if kind not in "xm" or not MOS_MODEL.match(model):
        return
    if len(positional) != 5:
        raise InputError(f"{where}: MOS {name} has {len(positional) - 1} nodes, "
                         "not drain gate source bulk")
    multiplier = parameters.get("m", "1")
    if not re.fullmatch(r"[0-9]+", multiplier) or int(multiplier) < 1:
        raise InputError(f"{where}: m={multiplier} of {name} is not a whole number of at least 1")
    netlist.mos += int(multiplier)


def read_netlist(path):
    netlist = Netlist()
    cell = None
    closed = False
    for number, text in statements(read_text(path, "netlist")):
        where = f"{path}, line {number}"
        if not text:
            continue
        words = text.split()
        keyword = words[0].lower()

        if text.startswith("*"):
            if DUMMY.match(text):
                match = DUMMY_LINE.match(text)
                if not match:
                    raise InputError(f"{where}: '{text}' is not '* dummy channels N'")
                if netlist.dummies is not None:
                    raise InputError(f"{where}: a second dummy line")
                netlist.dummies = int(match.group(1))
            continue

        if keyword == ".subckt":
            if cell is not None:
                raise InputError(f"{where}: a second .subckt, the check reads one cell")
            if len(words) < 2:
                raise InputError(f"{where}: .subckt without a name")
            cell = words[1]
        elif keyword == ".ends":
            if cell is None or closed:
                raise InputError(f"{where}: .ends without its .subckt")
            closed = True
        elif keyword == ".end":
            continue
        elif keyword.startswith("."):
            raise InputError(f"{where}: '{words[0]}' is not read by the ring check")
        elif text[0].isalpha():
            if cell is None or closed:
                raise InputError(f"{where}: device {words[0]} outside the .subckt")
            read_device(words, where, netlist)
        else:
            raise InputError(f"{where}: {text[:40]!r} is not a netlist line")

    if cell is None:
        raise InputError(f"{path}: no .subckt")
    if not closed:
        raise InputError(f"{path}: .subckt {cell} has no .ends")
    return netlist


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"GDS {path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"GDS {path}: cannot be read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise InputError(f"GDS {path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].split("\n")[0]
        raise InputError(f"GDS {path}: cannot be read ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"GDS {path}: empty layout, no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"GDS {path}: {len(tops)} top cells ({names}), not one")
    top = tops[0]
    if all(db.Region(top.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise InputError(f"GDS {path}: empty layout, top cell {top.name} holds no shape")
    return layout, top


class Drawing:
    """Merged layers of the flattened top cell, in database units."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

    def units(self, value):
        return round(value / self.dbu)

    def box(self, box):
        return db.Region(db.Box(*(self.units(value) for value in box)))

    def point(self, polygon):
        centre = polygon.bbox().center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


def ring_faults(drawing, ring):
    annulus = drawing.box(ring.box) - drawing.box(ring.inner())
    faults = []
    if all((annulus & drawing.regions[name]).is_empty() for name in RING_LAYERS):
        return ["missing"]
    open_layers = [name for name in RING_LAYERS if not (annulus - drawing.regions[name]).is_empty()]
    if open_layers:
        faults.append("not closed in " + ", ".join(open_layers))

    implant = "psdm" if ring.kind == "ptap" else "nsdm"
    if not (annulus - drawing.regions[implant]).is_empty():
        faults.append(f"not under {implant}")
    if ring.kind == "ptap" and not (annulus & drawing.regions["nwell"]).is_empty():
        faults.append("overlaps nwell")
    if ring.kind == "ntap" and not (annulus - drawing.regions["nwell"]).is_empty():
        faults.append("not inside nwell")
    return faults


def loops(drawing):
    """Closed tap loops: (hole area, hole region, outer box of the tap around it), smallest first."""
    found = []
    for polygon in drawing.regions["tap"].each():
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            found.append((hole.area(), db.Region(hole), polygon.bbox()))
    found.sort(key=lambda loop: loop[0])
    return found


def key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, polygon.area())


def listed_ring(drawing, rings, box):
    tolerance = drawing.units(TOLERANCE_UM)
    for ring in rings:
        corners = [drawing.units(value) for value in ring.box]
        drawn = [box.left, box.bottom, box.right, box.top]
        if all(abs(a - b) <= tolerance for a, b in zip(corners, drawn)):
            return ring
    return None


def channel_faults(drawing, rings):
    """Channels in the drawing and the faults of their type and nearest ring."""
    channels = (drawing.regions["poly"] & drawing.regions["diff"]).merged()
    kinds = {}
    for kind, implant in (("nfet", "nsdm"), ("pfet", "psdm")):
        for polygon in channels.inside(drawing.regions[implant]).each():
            kinds.setdefault(key(polygon), []).append(kind)

    nearest = {}
    for _, hole, box in loops(drawing):
        for polygon in channels.inside(hole).each():
            nearest.setdefault(key(polygon), box)

    problems = {}
    for polygon in channels.each():
        kind = kinds.get(key(polygon), [])
        box = nearest.get(key(polygon))
        if len(kind) != 1:
            problem = "under neither nsdm nor psdm" if not kind else "under both nsdm and psdm"
        elif box is None:
            problem = "with no closed tap loop around them"
        elif rings is None:
            continue
        else:
            ring = listed_ring(drawing, rings, box)
            corners = (box.left, box.bottom, box.right, box.top)
            outer = " ".join(f"{value * drawing.dbu:g}" for value in corners)
            if ring is None:
                problem = f"whose nearest tap loop (outer box {outer}) is not a listed ring"
            elif ring.kind != RING_TYPES[kind[0]]:
                problem = f"{kind[0]} whose nearest ring is {ring.text}"
            else:
                continue
        problems.setdefault(problem, []).append(polygon)

    faults = [f"channels: {len(found)} {problem}, first at {drawing.point(found[0])}"
              for problem, found in problems.items()]
    return channels.count(), faults


def expected_channels(netlist):
    """Channel count the netlist asks for, or a fault."""
    if netlist.devices == 0:
        return None, "the netlist holds no device"
    if netlist.mos and netlist.dummies is None:
        return None, "the netlist holds MOS devices but no '* dummy channels N' line"
    dummies = netlist.dummies or 0
    if not netlist.mos and dummies:
        return None, f"the netlist counts {dummies} dummy channels but holds no MOS device"
    return netlist.mos + dummies, None


def check(gds, ring_list, spice):
    """Lines to print and whether everything holds."""
    lines = []
    passed = True

    def fail(text):
        nonlocal passed
        passed = False
        lines.append(text)

    rings = netlist = drawing = None
    try:
        rings = read_rings(ring_list)
    except InputError as error:
        fail(str(error))
    try:
        netlist = read_netlist(spice)
    except InputError as error:
        fail(str(error))
    try:
        drawing = Drawing(*read_layout(gds))
    except InputError as error:
        fail(str(error))

    if rings is not None and not rings and netlist is not None and netlist.mos:
        fail(f"ring list {ring_list}: no ring, but the netlist holds MOS devices")
    for ring in rings or []:
        if drawing is None:
            lines.append(f"ring {ring.text}: not checked, no layout")
            continue
        faults = ring_faults(drawing, ring)
        if faults:
            fail(f"ring {ring.text}: " + ", ".join(faults))
        else:
            lines.append(f"ring {ring.text}: ok")

    if drawing is None:
        fail("channels: not counted, no layout")
        return lines, passed
    count, faults = channel_faults(drawing, rings)
    for fault in faults:
        fail(fault)
    if rings is None:
        fail("channels: nearest rings not judged, no ring list")
    if netlist is None:
        fail(f"channels: {count} drawn, not compared, no netlist")
        return lines, passed
    expected, fault = expected_channels(netlist)
    if fault:
        fail(f"channels: {count} drawn, {fault}")
    elif count != expected:
        fail(f"channels: {count} drawn, {expected} expected ({netlist.mos} MOS, "
             f"{netlist.dummies or 0} dummy)")
    else:
        lines.append(f"channels: {count} drawn, {expected} expected ({netlist.mos} MOS, "
                     f"{netlist.dummies or 0} dummy): ok")
    return lines, passed


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    lines, passed = check(*arguments)
    for line in lines:
        print(line)
    print("ring check: pass" if passed else "ring check: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

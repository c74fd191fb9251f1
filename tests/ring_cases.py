"""Damaged and composed layouts for the ring check's tests, from a JSON spec (KLayout Python)."""

import json
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "checks"))
from ring_check import LAYERS

DBU = 0.001
# a new gate of the added channel, and its poly past the diffusion (poly.8)
GATE_HALF_UM = 0.075
ENDCAP_UM = 0.13


class CaseError(Exception):
    pass


def flat_copy(top, path, dx, dy):
    source = db.Layout()
    source.read(path)
    if len(source.top_cells()) != 1:
        raise CaseError(f"{path}: not one top cell")
    source_top = source.top_cell()
    shift = db.ICplxTrans(source.dbu / DBU, 0, False, round(dx / DBU), round(dy / DBU))
    for index in source.layer_indexes():
        info = source.get_info(index)
        target = top.layout().layer(info.layer, info.datatype)
        top.shapes(target).insert(source_top.begin_shapes_rec(index), shift)


def layer_index(layout, name):
    if name not in LAYERS:
        raise CaseError(f"layer '{name}' is not one of {', '.join(LAYERS)}")
    return layout.layer(*LAYERS[name])


def boxes(values):
    region = db.Region()
    for x1, y1, x2, y2 in values:
        region.insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))
    return region


def region(top, index):
    return db.Region(top.shapes(index))


def replace(top, index, shapes):
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)


def channels(top):
    layout = top.layout()
    diff = region(top, layer_index(layout, "diff"))
    found = sorted((diff & region(top, layer_index(layout, "poly"))).merged().each(),
                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not found:
        raise CaseError("no channel to change")
    return diff, found[0]


def drop_channel(top):
    poly = layer_index(top.layout(), "poly")
    _, first = channels(top)
    replace(top, poly, region(top, poly) - db.Region(first))


def add_channel(top):
    """A new gate across the free diffusion left of the leftmost channel."""
    poly = layer_index(top.layout(), "poly")
    diff, first = channels(top)
    strip = diff.interacting(db.Region(first)).bbox()
    free = first.bbox().left - strip.left
    half = round(GATE_HALF_UM / DBU)
    if free <= 2 * half:
        raise CaseError("no room for a new gate left of the leftmost channel")
    middle = strip.left + free // 2
    endcap = round(ENDCAP_UM / DBU)
    gate = db.Box(middle - half, strip.bottom - endcap, middle + half, strip.top + endcap)
    top.shapes(poly).insert(gate)


def edit(top, step):
    layout = top.layout()
    action = step[0]
    if action == "erase":
        _, names, values = step
        if names == "*":
            indexes = layout.layer_indexes()
        else:
            indexes = [layer_index(layout, name) for name in names]
        for index in indexes:
            replace(top, index, region(top, index) - boxes(values))
    elif action == "paint":
        _, name, values = step
        index = layer_index(layout, name)
        replace(top, index, region(top, index) + boxes(values))
    elif action == "swap":
        _, old, new, values = step
        old_index, new_index = layer_index(layout, old), layer_index(layout, new)
        moved = region(top, old_index) & boxes(values)
        replace(top, old_index, region(top, old_index) - moved)
        replace(top, new_index, region(top, new_index) + moved)
    elif action == "drop_channel":
        drop_channel(top)
    elif action == "add_channel":
        add_channel(top)
    else:
        raise CaseError(f"unknown edit '{action}'")


def build(spec):
    layout = db.Layout()
    layout.dbu = DBU
    if spec.get("top"):
        top = layout.create_cell(spec["top"])
        for path, dx, dy in spec.get("place", []):
            flat_copy(top, path, dx, dy)
        for step in spec.get("edits", []):
            edit(top, step)
    if spec.get("second_top"):
        other = layout.create_cell(spec["second_top"])
        other.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(spec["out"])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: ring_cases.py SPEC_JSON", file=sys.stderr)
        sys.exit(2)
    try:
        build(json.loads(sys.argv[1]))
    except CaseError as error:
        print(f"ring_cases: {error}", file=sys.stderr)
        sys.exit(1)

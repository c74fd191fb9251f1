"""Rectangles of a flat GDS cell as Magic writes it, for tests that look at the cuts."""

import pathlib
import struct

UNITS, ENDLIB, BOUNDARY, SREF, AREF = 0x03, 0x04, 0x08, 0x0A, 0x0B
LAYER, DATATYPE, XY, ENDEL = 0x0D, 0x0E, 0x10, 0x11


class GdsError(Exception):
    pass


def real8(data):
    """GDS eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    exponent = data[0] & 0x7F
    mantissa = int.from_bytes(data[1:8], "big") / 2 ** 56
    value = mantissa * 16.0 ** (exponent - 64)
    return -value if data[0] & 0x80 else value


def records(data):
    at = 0
    while at < len(data):
        if at + 4 > len(data):
            raise GdsError(f"record header cut short at byte {at}")
        length, kind = struct.unpack(">HB", data[at:at + 3])
        if length < 4 or at + length > len(data):
            raise GdsError(f"record of length {length} at byte {at} does not fit")
        yield kind, data[at + 4:at + length]
        if kind == ENDLIB:
            return
        at += length
    raise GdsError("no ENDLIB record")


def rectangles(path):
    """(layer, datatype) -> list of (x1, y1, x2, y2) in database units, and the unit in um.
    Any reference, non-rectangular boundary or unreadable record raises GdsError."""
    data = pathlib.Path(path).read_bytes()
    shapes, unit, layer, datatype, inside = {}, None, None, None, False
    for kind, body in records(data):
        if kind == UNITS:
            if len(body) != 16:
                raise GdsError("UNITS record is not two reals")
            unit = real8(body[8:16]) * 1e6
        elif kind in (SREF, AREF):
            raise GdsError("cell holds a reference, not one flat cell")
        elif kind == BOUNDARY:
            inside, layer, datatype = True, None, None
        elif inside and kind == LAYER:
            layer = struct.unpack(">h", body)[0]
        elif inside and kind == DATATYPE:
            datatype = struct.unpack(">h", body)[0]
        elif inside and kind == XY:
            points = list(zip(*[iter(struct.unpack(f">{len(body) // 4}i", body))] * 2))
            xs = sorted({x for x, _ in points})
            ys = sorted({y for _, y in points})
            if len(points) != 5 or points[0] != points[-1] or len(xs) != 2 or len(ys) != 2:
                raise GdsError(f"boundary on {layer}/{datatype} is not a rectangle: {points}")
            shapes.setdefault((layer, datatype), []).append((xs[0], ys[0], xs[1], ys[1]))
        elif kind == ENDEL:
            inside = False
    if unit is None:
        raise GdsError(f"{path}: no UNITS record")
    return shapes, unit


def covered(box, cover):
    """True when the union of the rectangles cover holds the whole of box."""
    x1, y1, x2, y2 = box
    near = [(max(a, x1), max(b, y1), min(c, x2), min(d, y2)) for a, b, c, d in cover
            if a < x2 and c > x1 and b < y2 and d > y1]
    xs = sorted({x1, x2, *[r[0] for r in near], *[r[2] for r in near]})
    ys = sorted({y1, y2, *[r[1] for r in near], *[r[3] for r in near]})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(a <= left and right <= c and b <= bottom and top <= d for a, b, c, d in near):
                return False
    return True


def short_enclosures(cuts, cover, enclosure):
    """Cuts whose box grown by enclosure on every side is not covered."""
    return [(x1, y1, x2, y2) for x1, y1, x2, y2 in cuts
            if not covered((x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure), cover)]

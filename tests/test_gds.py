import struct

import pytest

import gds

# 1e-3 and 1e-9 as GDS reals
UNITS = bytes.fromhex("3e4189374bc6a7f0") + bytes.fromhex("3944b82fa09b5a54")
SQUARE = [(0, 0), (200, 0), (200, 200), (0, 200), (0, 0)]


def record(kind, body=b"", datatype=0):
    return struct.pack(">HBB", 4 + len(body), kind, datatype) + body


def boundary(layer, datatype, points):
    xy = struct.pack(f">{2 * len(points)}i", *[value for point in points for value in point])
    return (record(gds.BOUNDARY) + record(gds.LAYER, struct.pack(">h", layer), 2)
            + record(gds.DATATYPE, struct.pack(">h", datatype), 2) + record(gds.XY, xy, 3)
            + record(gds.ENDEL))


def library(*elements, end=True):
    return record(gds.UNITS, UNITS, 5) + b"".join(elements) + (record(gds.ENDLIB) if end else b"")


def test_reads_rectangles_and_unit(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(library(boundary(70, 44, SQUARE), boundary(71, 20, SQUARE[::-1])) + bytes(6))
    shapes, unit = gds.rectangles(path)
    assert unit == pytest.approx(0.001)
    assert shapes == {(70, 44): [(0, 0, 200, 200)], (71, 20): [(0, 0, 200, 200)]}


@pytest.mark.parametrize("data,says", [
    (library(boundary(70, 44, [(0, 0), (200, 0), (200, 200), (100, 300), (0, 0)])), "not a rectangle"),
    (library(boundary(70, 44, [(0, 0), (200, 0), (200, 200), (0, 200)])), "not a rectangle"),
    (library(record(gds.SREF)), "reference"),
    (library(record(gds.AREF)), "reference"),
    (boundary(70, 44, SQUARE) + record(gds.ENDLIB), "no UNITS"),
    (library(boundary(70, 44, SQUARE), end=False), "ENDLIB"),
    (library(boundary(70, 44, SQUARE))[:-3], "record header"),
    (library(boundary(70, 44, SQUARE))[:40], "does not fit"),
    (b"\x00\x00\x00\x00", "does not fit"),
    (b"", "ENDLIB"),
])
def test_garbled_gds_fails(tmp_path, data, says):
    path = tmp_path / "bad.gds"
    path.write_bytes(data)
    with pytest.raises(gds.GdsError, match=says):
        gds.rectangles(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(OSError):
        gds.rectangles(tmp_path / "absent.gds")

import itertools
import subprocess
import sys

import pytest

import grid
from conftest import ROOT

PAIR_KEYS = ["device", "w", "l", "fingers", "pattern", "dummies", "ring"]
GOOD = "parameter,values\ndevice,nfet\nw,1\nl,0.35\nfingers,2 4\npattern,abab\ndummies,1\nring,0.41\n"


def write(tmp_path, text):
    path = tmp_path / "grid_pair.csv"
    path.write_text(text)
    return path


def test_good_grid_reads(tmp_path):
    assert grid.read_grid(write(tmp_path, GOOD), PAIR_KEYS)["fingers"] == ["2", "4"]


@pytest.mark.parametrize("text,says", [
    ("param,values\n" + GOOD.split("\n", 1)[1], "header"),
    (GOOD + "w,1,2\n", "expected 2 fields"),
    (GOOD.replace("w,1", "w,1 wide"), "not a number"),
    (GOOD.replace("w,1", "w,1 1"), "distinct"),
    (GOOD.replace("ring,0.41\n", ""), "no values for ring"),
    (GOOD + "width,1\n", "not a parameter"),
    (GOOD + "w,2\n", "given twice"),
    ("", "header"),
    ("\x00\x01garbage", "header"),
])
def test_garbled_grid_fails(tmp_path, text, says):
    with pytest.raises(grid.GridError, match=says):
        grid.read_grid(write(tmp_path, text), PAIR_KEYS)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no such grid file"):
        grid.read_grid(tmp_path / "absent.csv", PAIR_KEYS)


def test_missing_grid_fails_the_subset(tmp_path, monkeypatch):
    monkeypatch.setitem(grid.GRIDS, "pair", str(tmp_path / "absent.csv"))
    with pytest.raises(grid.GridError):
        grid.subset()


@pytest.mark.parametrize("values", ["5 0.42 1", "0.42 5 1", "1 5 0.42"])
def test_extremes_in_any_order(values):
    assert grid.extremes({"w": values.split()}, "w") == ["0.42", "5"]


def test_committed_subset_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "lib/grid.py"), "check"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("generator", sorted(grid.GRIDS))
def test_subset_covers_values_and_extreme_pairs(generator):
    full = grid.read_grid(ROOT / grid.GRIDS[generator], grid.generator_keys(generator))
    valid = grid.valid_points(generator, full)
    chosen = [point for gen, _, point in grid.subset() if gen == generator]
    assert len(chosen) >= grid.MINIMUM[generator]
    assert all(point in valid for point in chosen)
    for key, values in full.items():
        assert {point[key] for point in chosen} == set(values)
    for first, second in itertools.combinations(full, 2):
        for a in grid.extremes(full, first):
            for b in grid.extremes(full, second):
                possible = any(p[first] == a and p[second] == b for p in valid)
                present = any(p[first] == a and p[second] == b for p in chosen)
                assert present or not possible, (first, a, second, b)


def test_invalid_points_are_left_out():
    full = {"device": ["nfet"], "w": ["1"], "l": ["0.35"], "fingers": ["2", "4"],
            "pattern": ["abba"], "dummies": ["1"], "ring": ["0.41"]}
    assert [p["fingers"] for p in grid.valid_points("pair", full)] == ["4"]

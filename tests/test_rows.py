import re
import shutil
import subprocess

import pytest

import grid
from conftest import CASES, PAIR, ROOT, subckts

WORK = ROOT / "build" / "tests" / "rows"
CAP_CELLS = ["tcap", "tcap_equal"]


@pytest.fixture(scope="module")
def rows():
    """Our capacitance rows, run by signoff on unbalanced hand netlists. The mismatch rows are
    stretch rows; tests/test_mismatch.py holds the gate on mismatch."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    netlists = subckts(CASES / "caps_unequal.spice")
    for cell in CAP_CELLS:
        (WORK / f"{cell}.spice").write_text(f"* {cell}, test case\n{netlists[cell]}")
    caps = [("pair", cell, PAIR) for cell in CAP_CELLS]
    (WORK / "pair_caps.sp").write_text(grid.caps_deck_text(caps))
    (WORK / "pair_match.sp").write_text(grid.match_deck_text(caps))
    (WORK / "rows.toml").write_text(grid.config_text(caps, name="test-rows", layout="",
                                                     schematic="build/tests/rows/{cell}.spice",
                                                     benches="build/tests/rows"))
    result = subprocess.run(["signoff", "sim", "build/tests/rows/rows.toml", "caps", "--schematic",
                             "--corner", "tt", "--out", "build/tests/rows/caps"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    found = re.findall(r"^row (\S+), (met|missed) .*; (\d+) values", result.stdout, re.MULTILINE)
    verdicts = {name: verdict for name, verdict, _ in found}
    printed = result.stdout[-2000:] + result.stderr[-2000:]
    # signoff sim exits 1 on a missed row; any other exit, or a row without both cells, is a broken run
    assert sorted(verdicts) == ["cap_drain", "cap_gate"], printed
    assert all(int(count) == len(CAP_CELLS) for _, _, count in found), printed
    assert result.returncode == (1 if "missed" in verdicts.values() else 0), printed
    return verdicts


@pytest.mark.parametrize("row", ["cap_drain", "cap_gate"])
def test_unbalanced_bus_fails_its_row(rows, row):
    # tcap is 1.19 % off in both, the balanced tcap_equal would pass alone
    assert rows[row] == "missed"

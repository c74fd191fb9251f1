import shutil
import subprocess

import pytest

import bench

from conftest import ROOT, words

WORK = ROOT / "build" / "tests" / "latchup"
# the case of issue 9 at the widest finger of the range
WIDE = {"l": "2.71", "fingers": "6", "pattern": "abab", "dummies": "4", "ring": "2.92", "rf": "0"}
# RF fingers in the ring whose nearest cut lies deepest in its tap: 0.745 um, where one row of
# cuts leaves almost a pitch of slack (0.37 um from the tap's inner edge to the cut's centre,
# read back from the GDS). The strip, 34.5 um long at 22 um, is long enough that the ring's ends
# do not reach its middle. Drawn at the widest, 22 um, and at 23 um, where the limit stood before
# the grid sweep of 2026-12-21 found it failing.
RF = {"l": "4", "fingers": "2", "pattern": "abab", "dummies": "2", "ring": "0.745", "rf": "1"}


def patched(name, patch):
    """A copy of lib with the deliberate bug tests/faults/PATCH applied."""
    copy = WORK / name
    shutil.copytree(ROOT / "lib", copy / "lib")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy / "lib"


def draw(lib, cell, device, w, params=WIDE):
    result = subprocess.run(["tclsh", str(lib / "generate.tcl"), "pair", cell, str(WORK),
                             *words({**params, "device": device, "w": w})],
                            capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr[-2000:]


@pytest.fixture(scope="module")
def drc():
    """Magic and KLayout DRC through signoff on the widest legal pairs of both forms, and on pairs
    wider than that drawn by copies of the generator with the deliberate bugs
    tests/faults/wide_finger.patch (plain, 2 um wider) and rf_wide_finger.patch (RF, 1 um wider)."""
    shutil.rmtree(WORK, ignore_errors=True)
    faulty = patched("faulty", "wide_finger.patch")
    rf_faulty = patched("rf_faulty", "rf_wide_finger.patch")
    for device in ("nfet", "pfet"):
        draw(ROOT / "lib", f"widest_{device}", device, "25")
        draw(faulty, f"wider_{device}", device, "27")
        draw(ROOT / "lib", f"widest_rf_{device}", device, "22", RF)
        draw(rf_faulty, f"wider_rf_{device}", device, "23", RF)
    cells = [f"{prefix}_{device}" for prefix in ("widest", "wider", "widest_rf", "wider_rf")
             for device in ("nfet", "pfet")]
    (WORK / "latchup.toml").write_text(bench.config_text("test-latchup", cells, WORK.relative_to(ROOT)))
    report = bench.run_signoff("build/tests/latchup/latchup.toml", "test-latchup", ("drc",))
    return {item["name"]: item for item in report["checks"]["drc"]["items"]}


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_widest_finger_is_clean(drc, device):
    assert drc[f"widest_{device}"]["status"] == "pass"


@pytest.mark.parametrize("device,rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_wider_finger_breaks_latchup(drc, device, rule):
    assert drc[f"wider_{device}/{rule}"]["status"] == "fail"


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_widest_rf_finger_is_clean(drc, device):
    cell = f"widest_rf_{device}"
    found = {name: item["status"] for name, item in drc.items() if name.split("/")[0] == cell}
    assert found == {cell: "pass"}, found


@pytest.mark.parametrize("device,rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_wider_rf_finger_breaks_latchup(drc, device, rule):
    assert drc[f"wider_rf_{device}/{rule}"]["status"] == "fail"

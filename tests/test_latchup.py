import shutil
import subprocess

import pytest

import bench

from conftest import ROOT, words

WORK = ROOT / "build" / "tests" / "latchup"
# the case of issue 9 at the widest finger of the range
WIDE = {"l": "2.71", "fingers": "6", "pattern": "abab", "dummies": "4", "ring": "2.92", "rf": "0"}
# the widest RF finger with a 1 um ring, which the grid sweep of 2026-12-21 found failing
WIDEST_RF = {"w": "23", "l": "4", "fingers": "2", "pattern": "abab", "dummies": "2", "ring": "1", "rf": "1"}


def draw(lib, cell, device, w):
    result = subprocess.run(["tclsh", str(lib / "generate.tcl"), "pair", cell, str(WORK),
                             *words({"device": device, "w": w, **WIDE})],
                            capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr[-2000:]


@pytest.fixture(scope="module")
def drc():
    """Magic and KLayout DRC through signoff on the widest legal pairs, and on pairs 2 um wider
    drawn by a copy of the generator with the deliberate bug tests/faults/wide_finger.patch."""
    shutil.rmtree(WORK, ignore_errors=True)
    faulty = WORK / "faulty"
    shutil.copytree(ROOT / "lib", faulty / "lib")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/wide_finger.patch")],
                   cwd=faulty, check=True, capture_output=True)
    for device in ("nfet", "pfet"):
        draw(ROOT / "lib", f"widest_{device}", device, "25")
        draw(faulty / "lib", f"wider_{device}", device, "27")
    result = subprocess.run(["tclsh", str(ROOT / "lib/generate.tcl"), "pair", "widest_rf", str(WORK),
                             *words({"device": "nfet", **WIDEST_RF})],
                            capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr[-2000:]
    cells = [f"{prefix}_{device}" for prefix in ("widest", "wider") for device in ("nfet", "pfet")] + ["widest_rf"]
    (WORK / "latchup.toml").write_text(bench.config_text("test-latchup", cells, WORK.relative_to(ROOT)))
    report = bench.run_signoff("build/tests/latchup/latchup.toml", "test-latchup", ("drc",))
    return {item["name"]: item for item in report["checks"]["drc"]["items"]}


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_widest_finger_is_clean(drc, device):
    assert drc[f"widest_{device}"]["status"] == "pass"


@pytest.mark.parametrize("device,rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_wider_finger_breaks_latchup(drc, device, rule):
    assert drc[f"wider_{device}/{rule}"]["status"] == "fail"


@pytest.mark.xfail(strict=True, reason="miss:sweep:rf-latchup, the RF form's widest finger with a 1 um ring "
                                       "fails LU.2 at the middle of the strip")
def test_widest_rf_finger_is_clean(drc):
    found = {name: item["status"] for name, item in drc.items() if name.split("/")[0] == "widest_rf"}
    assert found == {"widest_rf": "pass"}, found

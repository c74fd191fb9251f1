import shutil
import subprocess

import pytest

import bench

from conftest import ROOT, words

WORK = ROOT / "build" / "tests" / "latchup"
# the case of issue 9 at the widest finger of the range
WIDE = {"l": "2.71", "fingers": "6", "pattern": "abab", "dummies": "4", "ring": "2.92", "rf": "0"}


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
    cells = [f"{prefix}_{device}" for prefix in ("widest", "wider") for device in ("nfet", "pfet")]
    (WORK / "latchup.toml").write_text(bench.config_text("test-latchup", cells, WORK.relative_to(ROOT)))
    report = bench.run_signoff("build/tests/latchup/latchup.toml", "test-latchup", ("drc",))
    return {item["name"]: item for item in report["checks"]["drc"]["items"]}


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_widest_finger_is_clean(drc, device):
    assert drc[f"widest_{device}"]["status"] == "pass"


@pytest.mark.parametrize("device,rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_wider_finger_breaks_latchup(drc, device, rule):
    assert drc[f"wider_{device}/{rule}"]["status"] == "fail"

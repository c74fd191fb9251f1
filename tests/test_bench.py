import json
import shutil

import pytest

import bench
from conftest import ROOT

WORK = ROOT / "build" / "tests" / "bench"
PASSED = {"drc": {"status": "pass", "seconds": 5.5, "items": []},
          "lvs": {"status": "pass", "seconds": 1.25, "items": []}}


def report(tmp_path, checks, name="test-bench"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": name, "verdict": "PARTIAL", "checks": checks}))
    return path


def test_seconds_of_passed_checks(tmp_path):
    read = bench.read_report(report(tmp_path, PASSED), "test-bench", ("drc", "lvs"))
    assert bench.check_seconds(read) == {"drc": 5.5, "lvs": 1.25}


@pytest.mark.parametrize("checks,says", [
    ({"drc": PASSED["drc"]}, "no lvs section"),
    ({"drc": {"status": "pass", "seconds": 5}, "lvs": PASSED["lvs"]}, "no drc section"),
    ({"drc": {"seconds": 5, "items": []}, "lvs": PASSED["lvs"]}, "no drc section"),
    ({"drc": "pass", "lvs": PASSED["lvs"]}, "no drc section"),
])
def test_report_without_a_section_fails(tmp_path, checks, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.read_report(report(tmp_path, checks), "test-bench", ("drc", "lvs"))


@pytest.mark.parametrize("checks,says", [
    ({"drc": PASSED["drc"]}, "no lvs section"),
    ({"drc": {"status": "fail", "seconds": 5}, "lvs": PASSED["lvs"]}, "drc is fail"),
    ({"drc": {"status": "pass"}, "lvs": PASSED["lvs"]}, "no drc section"),
])
def test_incomplete_timing_fails(checks, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.check_seconds({"name": "test-bench", "checks": checks})


@pytest.mark.parametrize("name", ["bench-other", "", None])
def test_report_of_another_run_fails(tmp_path, name):
    with pytest.raises(bench.BenchError, match="not 'test-bench'"):
        bench.read_report(report(tmp_path, PASSED, name=name), "test-bench", ("drc", "lvs"))


def test_missing_and_garbled_report_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_report(tmp_path / "none.json", "test-bench", ("drc",))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{drc: pass")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_report(garbled, "test-bench", ("drc",))
    garbled.write_text('["drc"]')
    with pytest.raises(bench.BenchError, match="no checks"):
        bench.read_report(garbled, "test-bench", ("drc",))


@pytest.mark.parametrize("verdict,returncode", [("FAIL", 0), ("PARTIAL", 1), (None, 0)])
def test_verdict_against_exit_code(verdict, returncode):
    with pytest.raises(bench.BenchError, match="after exit"):
        bench.check_verdict({"name": "test-bench", "verdict": verdict}, returncode)


@pytest.mark.parametrize("verdict,returncode", [("FAIL", 1), ("PARTIAL", 0), ("PASS", 0)])
def test_verdict_agreeing_with_exit_code(verdict, returncode):
    bench.check_verdict({"name": "test-bench", "verdict": verdict}, returncode)


def test_stale_report_of_a_refused_configuration_fails():
    # last run's passing report in place, then a configuration that signoff refuses (exit 2)
    name = "test-bench-stale"
    stale = ROOT / "build" / "signoff" / name / "report.json"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text(json.dumps({"name": name, "verdict": "PARTIAL", "checks": PASSED}))
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    config = WORK / "refused.toml"
    config.write_text(bench.config_text(name, ["nocell"], WORK.relative_to(ROOT)) + "no_such_key = 1\n")
    with pytest.raises(bench.BenchError, match="exited 2: SIGNOFF ERROR"):
        bench.run_signoff(config.relative_to(ROOT), name, ("drc", "lvs"))
    assert not stale.exists()


def test_signoff_missing_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(bench.BenchError, match="signoff is not on the PATH"):
        bench.run_signoff("build/tests/bench/refused.toml", "test-bench-stale", ("drc",))


def test_instance_list_must_hold_instances(tmp_path):
    empty = tmp_path / "empty.instances"
    empty.write_text("# nothing\n")
    with pytest.raises(bench.BenchError, match="no instance"):
        bench.read_instances(empty)
    short = tmp_path / "short.instances"
    short.write_text("pair onlyname\n")
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_instances(short)

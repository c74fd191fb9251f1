import json

import pytest

import bench


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def test_seconds_of_passed_checks(tmp_path):
    path = report(tmp_path, {"drc": {"status": "pass", "seconds": 5.5},
                             "lvs": {"status": "pass", "seconds": 1.25}})
    assert bench.check_seconds(path) == {"drc": 5.5, "lvs": 1.25}


@pytest.mark.parametrize("checks,says", [
    ({"drc": {"status": "pass", "seconds": 5}}, "no lvs section"),
    ({"drc": {"status": "fail", "seconds": 5}, "lvs": {"status": "pass", "seconds": 1}}, "drc is fail"),
    ({"drc": {"status": "pass"}, "lvs": {"status": "pass", "seconds": 1}}, "no drc section"),
])
def test_incomplete_report_fails(tmp_path, checks, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.check_seconds(report(tmp_path, checks))


def test_missing_and_garbled_report_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.check_seconds(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{drc: pass")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.check_seconds(garbled)


def test_instance_list_must_hold_instances(tmp_path):
    empty = tmp_path / "empty.instances"
    empty.write_text("# nothing\n")
    with pytest.raises(bench.BenchError, match="no instance"):
        bench.read_instances(empty)
    short = tmp_path / "short.instances"
    short.write_text("pair onlyname\n")
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_instances(short)

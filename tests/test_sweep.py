import itertools
import re

import pytest

import bench
import sweep
from conftest import CASES

SWEEP = CASES / "sweep"
CELLS = ["cap_s1_u2_r1", "cap_s1_u4_r2"]
EXPECTED = {
    "caparray": [sweep.Instance("caparray", "cap_s1_u2_r1", ("size=1", "units=2", "rows=1")),
                 sweep.Instance("caparray", "cap_s1_u4_r2", ("size=1", "units=4", "rows=2")),
                 sweep.Instance("caparray", "cap_s30_u16_r8", ("size=30", "units=16", "rows=8"))],
    "resarray": [sweep.Instance("resarray", "res_w0p35_l100_u14_series_r0p41",
                                ("w=0.35", "l=100", "units=14", "connect=series", "ring=0.41")),
                 sweep.Instance("resarray", "res_w5p73_l200_u32_separate_r5",
                                ("w=5.73", "l=200", "units=32", "connect=separate", "ring=5"))],
}


def read(case, cells=CELLS):
    return sweep.read_outcomes(SWEEP / case, "test-sweep", cells)


def pair(w, l, fingers):
    point = {"device": "nfet", "w": w, "l": l, "fingers": fingers, "pattern": "abab", "dummies": "1",
             "ring": "0.41", "rf": "0"}
    cell = "_".join(["pair", f"w{w}", f"l{l}", f"f{fingers}"]).replace(".", "p")
    return sweep.Instance("pair", cell, tuple(f"{key}={value}" for key, value in point.items()))


def mirror(fingers, stack):
    point = {"device": "pfet", "w": "5", "l": "0.35", "fingers": fingers, "ratio": "8", "outputs": "4",
             "stack": stack, "pattern": "abab", "dummies": "1", "ring": "0.41"}
    return sweep.Instance("mirror", f"mirror_f{fingers}_s{stack}",
                          tuple(f"{key}={value}" for key, value in point.items()))


PAIRS = [pair(w, l, fingers) for w, l, fingers in itertools.product(("0.42", "5", "25"), ("0.35", "4", "20"),
                                                                     ("2", "8", "64"))]
RESISTORS = [sweep.Instance("resarray", f"res_w{w}_l{l}_{connect}".replace(".", "p"),
                            (f"w={w}", f"l={l}", "units=14", f"connect={connect}", "ring=1"))
             for w, l, connect in itertools.product(("0.35", "1.41", "5.73"), ("0.5", "10", "100", "200"),
                                                    ("series", "separate"))]
MIRRORS = [mirror(fingers, stack) for fingers, stack in itertools.product(("2", "4", "16"), ("1", "2", "8"))]


# report
def test_good_report_passes_every_cell():
    assert read("report_good.json") == {cell: {"drc": "pass", "lvs": "pass", "reason": ""} for cell in CELLS}


def test_failing_items_name_their_rules_and_text():
    found = read("report_failing.json")
    assert found["cap_s1_u2_r1"] == {"drc": "fail", "lvs": "pass", "reason": "drc: m3.1; met3.1"}
    assert found["cap_s1_u4_r2"]["drc"] == "pass"
    assert found["cap_s1_u4_r2"]["lvs"] == "fail"
    assert "area=321.37 in the schematic" in found["cap_s1_u4_r2"]["reason"]


def test_cell_missing_from_a_check_fails():
    found = read("report_missing_cell.json")
    assert found["cap_s1_u2_r1"]["lvs"] == "pass"
    assert found["cap_s1_u4_r2"] == {"drc": "pass", "lvs": "fail", "reason": "lvs: no lvs item"}


def test_cell_missing_from_the_report_fails():
    found = read("report_good.json", CELLS + ["cap_s30_u16_r8"])
    assert found["cap_s30_u16_r8"]["drc"] == found["cap_s30_u16_r8"]["lvs"] == "fail"
    assert found["cap_s1_u2_r1"]["reason"] == ""


@pytest.mark.parametrize("case,says", [
    ("report_garbled_section.json", "no lvs section"),
    ("report_no_section.json", "no lvs section"),
    ("no_report.json", "unreadable report"),
    ("report_tool_crash.json", "KLayout exited 139"),
    ("report_silent_error.json", "drc is error with no failing item"),
])
def test_unusable_report_fails_every_cell(case, says):
    found = read(case)
    for cell in CELLS:
        assert found[cell]["drc"] == found[cell]["lvs"] == "fail"
        assert says in found[cell]["reason"]


def test_report_of_another_run_fails_every_cell():
    found = sweep.read_outcomes(SWEEP / "report_good.json", "sweep-1", CELLS)
    assert all("not 'sweep-1'" in found[cell]["reason"] for cell in CELLS)


def test_garbled_item_fails_every_cell():
    report = {"checks": {"drc": {"status": "pass", "items": [{"name": "cap_s1_u2_r1", "status": "pass"}, "pass"]},
                         "lvs": {"status": "pass", "items": []}}}
    found = sweep.outcomes(report, CELLS)
    assert all("garbled item" in found[cell]["reason"] for cell in CELLS)


def test_long_reason_is_cut():
    report = {"checks": {"drc": {"status": "fail", "items": [
        {"name": f"cap_s1_u2_r1/rule{number}", "status": "fail", "text": ""} for number in range(100)]},
        "lvs": {"status": "pass", "items": [{"name": "cap_s1_u2_r1", "status": "pass"}]}}}
    reason = sweep.outcomes(report, ["cap_s1_u2_r1"])["cap_s1_u2_r1"]["reason"]
    assert len(reason) == sweep.REASON_CHARACTERS and reason.endswith("...")


# split
def long_ones(instance):
    point = instance.point
    if instance.generator == "pair":
        return point["fingers"] == "64" and point["l"] == "20"
    return point["stack"] == "8" and point["fingers"] == "16"


@pytest.mark.parametrize("instances", [PAIRS, MIRRORS])
@pytest.mark.parametrize("workers", [2, 3, 6])
def test_split_spreads_long_cells_in_either_order(instances, workers):
    shares = sweep.split(instances, workers)
    assert shares == sweep.split(list(reversed(instances)), workers)
    assert sorted(instance.cell for share in shares for instance in share) == sorted(i.cell for i in instances)

    counts = [sum(long_ones(instance) for instance in share) for share in shares]
    assert max(counts) - min(counts) <= 1
    for share in shares:
        costs = [sweep.cost(instance) for instance in share]
        assert costs == sorted(costs, reverse=True)


@pytest.mark.parametrize("workers", [2, 3])
def test_split_mixes_cells_of_equal_estimate(workers):
    # series and separate arrays cost the same, and would alternate in step by name
    for share in sweep.split(RESISTORS, workers):
        series = sum(instance.point["connect"] == "series" for instance in share)
        assert 0.25 <= series / len(share) <= 0.75


class Dealt(sweep.Sweep):
    """A sweep that records each worker's cells and signs off nothing."""

    def worker(self, index, share):
        with self.lock:
            self.shares[index] = [sweep.cost(instance) for instance in share]


@pytest.mark.parametrize("cheap_first,descending", [(False, True), (True, False)])
def test_cheap_first_reverses_each_workers_order(tmp_path, cheap_first, descending):
    dealt = Dealt(tmp_path, "pair", PAIRS, {}, 4)
    dealt.shares = {}
    dealt.run(PAIRS, 3, cheap_first)
    assert sorted(dealt.shares) == [1, 2, 3]
    assert all(len(set(costs)) > 1 for costs in dealt.shares.values())
    for costs in dealt.shares.values():
        assert costs == sorted(costs, reverse=descending)


def test_split_leaves_spare_workers_empty():
    shares = sweep.split(PAIRS[:2], 4)
    assert sorted(len(share) for share in shares) == [0, 0, 1, 1]


def test_longest_cells_cost_most():
    assert max(PAIRS, key=sweep.cost).cell == "pair_w25_l20_f64"
    assert max(MIRRORS, key=sweep.cost).cell == "mirror_f16_s8"


@pytest.mark.parametrize("count,sizes", [(8, [8]), (9, [4, 5]), (17, [5, 6, 6]), (0, [])])
def test_batches_are_even(count, sizes):
    assert [len(batch) for batch in sweep.batches(list(range(count)), 8)] == sizes


# summary
def test_summary_of_a_passing_set():
    text, problems = sweep.summary(SWEEP / "passing", EXPECTED)
    assert problems == []
    rows = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("cap", "res"))}
    assert rows["caparray"][:6] == ["caparray", "3", "3", "3", "0", "40"]
    assert rows["resarray"][:6] == ["resarray", "2", "2", "2", "0", "35"]
    assert "Failing" not in text


def test_summary_lists_every_failing_cell():
    text, problems = sweep.summary(SWEEP / "failing", {"caparray": EXPECTED["caparray"]})
    assert problems == ["2 cells failed"]
    assert "- ``cap_s1_u4_r2`` (caparray, drc pass, lvs fail): lvs: XA is cap_mim_m3_1" in text
    assert "- ``cap_s30_u16_r8`` (caparray, drc fail, lvs pass): drc: m3.1; met3.1" in text


@pytest.mark.parametrize("case,generators,says", [
    ("short", ["caparray"], "holds 2 of the grid's 3 instances"),
    ("garbled", ["caparray"], "expected 8 fields, found 3"),
    ("failing", ["caparray", "resarray"], "resarray.csv: no such file"),
])
def test_summary_fails_on_a_bad_set(case, generators, says):
    _, problems = sweep.summary(SWEEP / case, {generator: EXPECTED[generator] for generator in generators})
    assert any(says in problem for problem in problems), problems


def test_summary_fails_on_rows_of_other_parameters():
    moved = {"caparray": [sweep.Instance("caparray", "cap_s1_u2_r1", ("size=1", "units=2", "rows=2")),
                          *EXPECTED["caparray"][1:]]}
    _, problems = sweep.summary(SWEEP / "passing", moved)
    assert any("not in the grid" in problem for problem in problems)
    assert any("holds 2 of the grid's 3" in problem for problem in problems)


@pytest.mark.parametrize("spans,seconds", [
    ([(0, 10), (5, 20), (30, 35)], 25),
    ([(30, 35), (0, 40)], 40),
    ([], 0),
])
def test_wall_time_is_the_union_of_batches(spans, seconds):
    rows = [{"started": str(start), "ended": str(end)} for start, end in spans]
    assert sweep.wall_seconds(rows) == seconds


# results
def test_results_round_trip(tmp_path):
    results = sweep.read_results(SWEEP / "failing" / "caparray.csv")
    order = [instance.cell for instance in EXPECTED["caparray"]]
    sweep.write_results(tmp_path / "caparray.csv", results, reversed(order))
    assert sweep.read_results(tmp_path / "caparray.csv") == results
    assert not (tmp_path / "caparray.csv.part").exists()


@pytest.mark.parametrize("row,says", [
    ("cap_a,size=1,maybe,pass,,1,0,1", "drc and lvs must be one of"),
    ("cap_a,size=1,fail,pass,,1,0,1", "failed with no reason"),
    ("cap_a,size=1,pass,pass,,soon,0,1", "must be numbers"),
    ("cap_a,size=1,pass,pass,,1,5,1", "negative time"),
    (",size=1,pass,pass,,1,0,1", "no cell"),
])
def test_garbled_rows_fail(tmp_path, row, says):
    path = tmp_path / "caparray.csv"
    path.write_text(",".join(sweep.FIELDS) + "\n" + row + "\n")
    with pytest.raises(sweep.SweepError, match=says):
        sweep.read_results(path)


def test_resume_runs_what_did_not_pass_with_these_parameters():
    results = sweep.read_results(SWEEP / "failing" / "caparray.csv")
    instances = list(EXPECTED["caparray"])
    assert [instance.cell for instance in sweep.to_run(instances, results)] == ["cap_s1_u4_r2", "cap_s30_u16_r8"]

    instances[0] = sweep.Instance("caparray", "cap_s1_u2_r1", ("size=1", "units=2", "rows=2"))
    assert len(sweep.to_run(instances, results)) == 3
    assert sweep.to_run(EXPECTED["caparray"], results, again=True) == EXPECTED["caparray"]


# batches without signoff
def fake_report(name, cells, failing):
    items = [{"name": cell, "status": "fail" if cell == failing else "pass", "text": "shorted"} for cell in cells]
    return {"name": name, "checks": {"drc": {"status": "pass", "items": [dict(item, status="pass") for item in items]},
                                     "lvs": {"status": "fail" if failing in cells else "pass", "items": items}}}


def test_workers_sign_off_in_own_runs_and_write_as_they_go(tmp_path, monkeypatch):
    instances = EXPECTED["caparray"] + [sweep.Instance("caparray", "cap_s1_u3_r1", ("size=1", "units=3", "rows=1"))]
    names, written = [], []
    monkeypatch.setattr(sweep, "generate", lambda instance, folder: "units: 3 is odd" if "u3" in instance.cell else None)

    def run_signoff(config, name, checks):
        names.append(name)
        listed = next(line for line in (sweep.ROOT / config).read_text().splitlines() if line.startswith("cells"))
        cells = re.findall(r'"([^"]+)"', listed)
        if "cap_s30_u16_r8" in cells:
            raise bench.BenchError("signoff run exited 2: SIGNOFF ERROR")
        return fake_report(name, cells, "cap_s1_u4_r2")

    monkeypatch.setattr(bench, "run_signoff", run_signoff)
    results = {}
    run = sweep.Sweep(tmp_path, "caparray", instances, results, batch=1, echo=lambda *args, **keys: written.append(args))
    run.run(instances, 2)

    assert sorted(set(names)) == [f"{tmp_path.name}-1", f"{tmp_path.name}-2"]
    assert len(written) == 4
    assert [(results[i.cell]["drc"], results[i.cell]["lvs"]) for i in instances] == [
        ("pass", "pass"), ("pass", "fail"), ("fail", "fail"), ("-", "-")]
    assert results["cap_s30_u16_r8"]["reason"] == "signoff run exited 2: SIGNOFF ERROR"
    assert results["cap_s1_u3_r1"]["reason"] == "generation: units: 3 is odd"
    assert sweep.read_results(tmp_path / "caparray.csv") == results
    assert (tmp_path / "reports" / "cap_s1_u4_r2.json").is_file()
    assert not (tmp_path / "reports" / "cap_s1_u2_r1.json").exists()


def test_refused_generation_gives_the_message_and_no_files(tmp_path):
    refused = sweep.Instance("caparray", "cap_s1_u3_r1", ("size=1", "units=3", "rows=1"))
    for path in sweep.outputs(tmp_path, refused.cell)[:1]:
        path.parent.mkdir(parents=True)
        path.write_text("stale")
    said = sweep.generate(refused, tmp_path)
    assert "units" in said and "odd" in said
    assert not any(path.exists() for path in sweep.outputs(tmp_path, refused.cell))

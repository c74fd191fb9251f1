import concurrent.futures
import csv
import importlib.util
import math
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest
from scipy.stats import chi2

import grid
from conftest import CASES, PAIR, ROOT, generate, subckts

SAMPLES = grid.MISMATCH_SAMPLES
LOW, HIGH = grid.MISMATCH_MIN, grid.MISMATCH_MAX
FIGURE = re.compile(r"^di_pelgrom_(\w+) = (\S+)$")
EIGHT = {**PAIR, "fingers": "8"}
MIRROR = {"device": "nfet", "w": "0.42", "l": "0.35", "fingers": "8", "ratio": "1", "outputs": "1",
          "stack": "1", "pattern": "abab", "dummies": "1", "ring": "0.41"}


class GateError(Exception):
    pass


def ci_subset():
    return [(generator, cell, point) for generator, cell, point in grid.subset()
            if generator in ("pair", "mirror")]


def figures_of(instances):
    """(bench, figure) of every pair and of every output of every mirror."""
    names = []
    for generator, cell, point in instances:
        if generator == "pair":
            names.append(("match", cell))
        else:
            names += [("mirror", f"{cell}_o{output}") for output in range(1, int(point["outputs"]) + 1)]
    return names


def sample_figures(folder, names, count=SAMPLES):
    """Every sample's Pelgrom figure of every name, from the logs of one bench's samples."""
    samples = [f"tt_sample_{number}" for number in range(1, count + 1)]
    found = sorted(path.name for path in folder.iterdir()) if folder.is_dir() else []
    if found != sorted(samples):
        raise GateError(f"{folder}: samples {found}, expected tt_sample_1 to {count}")
    figures = {name: [] for name in names}
    for sample in samples:
        log = folder / sample / "run.log"
        if not log.is_file():
            raise GateError(f"{log}: no log")
        seen = set()
        for number, line in enumerate(log.read_text().splitlines(), start=1):
            if not line.startswith("di_pelgrom_"):
                continue
            match = FIGURE.match(line)
            if not match:
                raise GateError(f"{log}:{number}: unparsed line '{line}'")
            name, text = match.groups()
            if name not in figures:
                raise GateError(f"{log}:{number}: '{name}' is not a cell of the bench")
            if name in seen:
                raise GateError(f"{log}:{number}: '{name}' printed twice")
            try:
                value = float(text)
            except ValueError:
                raise GateError(f"{log}:{number}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise GateError(f"{log}:{number}: '{name}' is {text}")
            seen.add(name)
            figures[name].append(value)
        missing = sorted(set(names) - seen)
        if missing:
            raise GateError(f"{log}: no figure for {', '.join(missing)}")
    return figures


def run_gate(config, out, names, samples=SAMPLES):
    """Runs the benches of names on the schematics; returns the sigma of each figure."""
    benches = sorted({bench for bench, _ in names})
    result = subprocess.run(["signoff", "sim", str(config), *benches, "--schematic", "--corner", "tt",
                             "--samples", str(samples), "-j", "2", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode:
        raise GateError(f"signoff sim exited with {result.returncode}: "
                        f"{result.stdout[-1500:]}{result.stderr[-500:]}")
    sigmas = {}
    for bench in benches:
        figures = sample_figures(out / "spec" / bench, [name for each, name in names if each == bench], samples)
        sigmas.update({(bench, name): float(np.std(values, ddof=1)) for name, values in figures.items()})
    return sigmas


def outside(sigmas):
    return {name: sigma for name, sigma in sigmas.items() if not LOW <= sigma <= HIGH}


def write_config(folder, instances, netlists, render=grid):
    """Decks and configuration of the gate, from render (lib/grid.py or a copy)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pair_match.sp").write_text(render.match_deck_text(instances))
    (folder / "pair_caps.sp").write_text(render.caps_deck_text(instances))
    (folder / "mirror_match.sp").write_text(render.mirror_deck_text(instances))
    config = folder / "gate.toml"
    config.write_text(render.config_text(instances, name=f"test-mismatch-{folder.name}", layout="",
                                         schematic=f"{netlists}/{{cell}}.spice", benches=str(folder),
                                         mirrors=True))
    return config


def case_netlists(folder, names):
    """Each named .subckt of the mismatch cases as its own netlist."""
    found = {**subckts(CASES / "mismatch_shared.spice"), **subckts(CASES / "mirror_shared.spice")}
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"{name}.spice").write_text(f"* {name}, test case\n{found[name]}")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("mismatch")


@pytest.fixture(scope="module")
def built(work):
    """Netlists of the CI subset's pairs and mirrors, generated here."""
    instances = ci_subset()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda item: generate(item[0], item[1], work / "cells", item[2]), instances))
    for (_, cell, _), result in zip(instances, results):
        assert result.returncode == 0, f"{cell}: {result.stderr[-2000:]}"
    return instances, work / "cells" / "netlist"


@pytest.fixture(scope="module")
def subset(work, built):
    instances, netlists = built
    config = write_config(work / "subset", instances, netlists)
    return instances, run_gate(config, work / "subset" / "out", figures_of(instances))


@pytest.fixture(scope="module")
def faults(work):
    """Hand netlists: fingers sharing one draw, and the same with mult."""
    instances = [("pair", "tshared", EIGHT), ("pair", "tmult", EIGHT),
                 ("mirror", "mshared", MIRROR), ("mirror", "mmult", MIRROR),
                 ("mirror", "mstack_shared", {**MIRROR, "stack": "2"})]
    case_netlists(work / "faults" / "netlist", [cell for _, cell, _ in instances])
    config = write_config(work / "faults", instances, work / "faults" / "netlist")
    return run_gate(config, work / "faults" / "out", figures_of(instances))


# CI subset

# Cells of the CI subset whose 16 fixed samples read outside the window although the cell is
# right, with that figure. Each is held instead over 128 samples to a window that a correct
# cell leaves once in 1,800 (0.8) and once in 19,000 (1.25); each has a miss row in
# signoff/pending. A correct cell reads below 0.504 once in 590.
FALSE_ALARMS = {}
# Cells that read so in an earlier CI subset (0.5037), held over 128 samples all the same
HELD = {"pair_pfet_w0p42_l0p35_f8_abba_d1_r5_rf0":
        {**PAIR, "device": "pfet", "fingers": "8", "pattern": "abba", "ring": "5"}}
LONG_SAMPLES, LONG_LOW, LONG_HIGH = 128, 0.8, 1.25


def test_ci_subset_reads_inside_the_window(subset):
    instances, sigmas = subset
    assert sorted(sigmas) == sorted(figures_of(instances))
    assert {bench for bench, _ in sigmas} == {"match", "mirror"}
    found = outside(sigmas)
    assert sorted(found) == sorted(FALSE_ALARMS)
    for name, sigma in FALSE_ALARMS.items():
        assert found[name] == pytest.approx(sigma, abs=1e-4)


def test_false_alarms_read_inside_over_more_samples(work, built):
    instances, netlists = built
    cells = {name for _, name in FALSE_ALARMS}
    chosen = [instance for instance in instances if instance[1] in cells]
    assert sorted(cell for _, cell, _ in chosen) == sorted(cells)
    held = [("pair", cell, params) for cell, params in HELD.items()]
    for _, cell, params in held:
        result = generate("pair", cell, work / "held", params)
        assert result.returncode == 0, result.stderr[-2000:]
        shutil.copy(work / "held" / "netlist" / f"{cell}.spice", netlists)
    config = write_config(work / "long", chosen + held, netlists)
    names = [*FALSE_ALARMS, *(("match", cell) for cell in HELD)]
    sigmas = run_gate(config, work / "long" / "out", names, LONG_SAMPLES)
    for name in names:
        assert LONG_LOW <= sigmas[name] <= LONG_HIGH, (name, sigmas[name])


def test_sigmas_agree_with_signoff_rows(subset, work):
    instances, sigmas = subset
    with (work / "subset" / "out" / "spec" / "values.csv").open(newline="") as handle:
        rows = {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}
    for generator, cell, _ in instances:
        figure = ("match", cell) if generator == "pair" else ("mirror", f"{cell}_o1")
        assert sigmas[figure] == pytest.approx(rows[f"mismatch_{cell}"], rel=1e-6)


# faults that the gate must see

def test_pair_fingers_sharing_one_draw_fail(faults):
    # eight fingers on one draw read sqrt(8) = 2.8
    assert faults[("match", "tshared")] > HIGH
    assert LOW <= faults[("match", "tmult")] <= HIGH


@pytest.mark.parametrize("cell", ["mshared_o1", "mstack_shared_o1"])
def test_mirror_fingers_sharing_one_draw_fail(faults, cell):
    assert faults[("mirror", cell)] > HIGH
    assert LOW <= faults[("mirror", "mmult_o1")] <= HIGH


def test_doubled_pelgrom_figure_fails(work, built, subset):
    """Decks of a copy of lib/grid.py with the deliberate bug tests/faults/double_pelgrom.patch, on
    the CI subset's pairs and unstacked mirrors."""
    copy = work / "doubled" / "src"
    (copy / "lib").mkdir(parents=True)
    shutil.copy(ROOT / "lib/grid.py", copy / "lib/grid.py")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/double_pelgrom.patch")],
                             cwd=copy, capture_output=True, text=True, check=False)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    spec = importlib.util.spec_from_file_location("grid_doubled", copy / "lib/grid.py")
    doubled = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(doubled)

    instances, netlists = built
    instances = [item for item in instances if item[0] == "pair" or item[2]["stack"] == "1"]
    config = write_config(work / "doubled", instances, netlists, render=doubled)
    sigmas = run_gate(config, work / "doubled" / "out", figures_of(instances))
    # one cell passes 0.54 in 29 % of draws, so twelve or more all pass once in 3 million
    assert len(sigmas) >= 12
    assert np.median(list(sigmas.values())) == pytest.approx(0.5, abs=0.1)
    failed = outside(sigmas)
    assert failed and all(sigma < LOW for sigma in failed.values())
    # same draws as the subset's run, so every pair reads exactly half
    for name, sigma in sigmas.items():
        if name[0] == "match":
            assert sigma == pytest.approx(subset[1][name] / 2, rel=1e-4)


def test_missing_netlist_fails(work):
    instances = [("pair", "tmult", EIGHT), ("pair", "absent", EIGHT)]
    case_netlists(work / "missing" / "netlist", ["tmult"])
    config = write_config(work / "missing", instances, work / "missing" / "netlist")
    with pytest.raises(GateError, match="exited with 1"):
        run_gate(config, work / "missing" / "out", figures_of(instances))


# the window and the reading of logs

def sigmas_of(values):
    return {("match", "cell"): float(np.std(values, ddof=1))}


def scaled(sigma):
    """16 values whose sample sigma is exactly sigma."""
    values = np.linspace(-1, 1, SAMPLES)
    return values * sigma / np.std(values, ddof=1)


@pytest.mark.parametrize("sigma,inside", [(HIGH * 1.001, False), (HIGH * 0.999, True),
                                          (LOW * 0.999, False), (LOW * 1.001, True), (math.nan, False)])
def test_window_edges(sigma, inside):
    assert (outside(sigmas_of(scaled(sigma))) == {}) == inside


def test_window_reports_every_cell_outside_in_either_order():
    low, high = {("match", "a"): LOW / 2}, {("match", "b"): HIGH * 2}
    assert outside({**low, **high}) == outside({**high, **low}) == {**low, **high}


def write_logs(folder, lines_of=lambda number: ["di_pelgrom_a = 1.5", "di_pelgrom_b = -0.5"]):
    for number in range(1, SAMPLES + 1):
        (folder / f"tt_sample_{number}").mkdir(parents=True)
        (folder / f"tt_sample_{number}" / "run.log").write_text(
            "\n".join(["Doing analysis at TEMP = 27", "di_pct_a = 12", *lines_of(number)]) + "\n")


def test_logs_are_read(tmp_path):
    write_logs(tmp_path, lambda number: [f"di_pelgrom_a = {number}", "di_pelgrom_b = -0.5"])
    figures = sample_figures(tmp_path, ["a", "b"])
    assert figures["a"] == list(range(1, SAMPLES + 1))
    assert figures["b"] == [-0.5] * SAMPLES


@pytest.mark.parametrize("lines,says", [
    (["di_pelgrom_a = 1.5"], "no figure for b"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b = 1.5", "di_pelgrom_a = 1.5"], "printed twice"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b = 1.5", "di_pelgrom_c = 1.5"], "not a cell"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b = 1..5"], "not a number"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b = nan"], "is nan"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b ="], "unparsed line"),
    (["di_pelgrom_a = 1.5", "di_pelgrom_b = 1 2"], "unparsed line"),
])
def test_garbled_sample_fails(tmp_path, lines, says):
    write_logs(tmp_path, lambda number: lines if number == 7 else ["di_pelgrom_a = 1", "di_pelgrom_b = 1"])
    with pytest.raises(GateError, match=says):
        sample_figures(tmp_path, ["a", "b"])


def test_missing_sample_fails(tmp_path):
    write_logs(tmp_path)
    shutil.rmtree(tmp_path / "tt_sample_16")
    with pytest.raises(GateError, match="samples"):
        sample_figures(tmp_path, ["a", "b"])


def test_extra_sample_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / f"tt_sample_{SAMPLES + 1}").mkdir()
    with pytest.raises(GateError, match="samples"):
        sample_figures(tmp_path, ["a", "b"])


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(GateError, match="no log"):
        sample_figures(tmp_path, ["a", "b"])


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(GateError, match="samples"):
        sample_figures(tmp_path / "absent", ["a"])


# odds of the window, as written

def once_in(probability):
    return round(1 / probability)


def spread_range(share):
    """Range of a 16-sample sigma over the true one that holds share of all draws."""
    ends = chi2.ppf([(1 - share) / 2, (1 + share) / 2], SAMPLES - 1)
    return tuple(math.sqrt(end / (SAMPLES - 1)) for end in ends)


def test_lower_bound_fails_as_often_as_the_upper():
    share = chi2.sf((SAMPLES - 1) * HIGH ** 2, SAMPLES - 1)
    assert round(math.sqrt(chi2.ppf(share, SAMPLES - 1) / (SAMPLES - 1)), 2) == LOW


def plain(path):
    return " ".join((ROOT / path).read_text().replace("#", " ").split())


@pytest.mark.parametrize("path", ["doc/reports/pair_match.rst", "signoff/primitives.toml", "lib/grid.py"])
def test_written_odds_hold(path):
    text = plain(path)
    above = chi2.sf((SAMPLES - 1) * HIGH ** 2, SAMPLES - 1)
    below = chi2.cdf((SAMPLES - 1) * LOW ** 2, SAMPLES - 1)
    assert set(re.findall(rf"above {HIGH} once in (\d+)", text)) == {str(once_in(above))}
    assert set(re.findall(rf"below {LOW} once in (\d+)", text)) == {str(once_in(below))}


@pytest.mark.parametrize("path", ["doc/reports/pair_match.rst", "lib/grid.py"])
def test_written_share_of_halved_cells_holds(path):
    # a Pelgrom figure twice too large: the true ratio is 0.5
    passes = chi2.sf((SAMPLES - 1) * (LOW / 0.5) ** 2, SAMPLES - 1)
    assert set(re.findall(rf"reads above {LOW} in (\d+) %", plain(path))) == {str(round(100 * passes))}


def test_written_ranges_hold():
    ranges = re.findall(r"(\d+) % range (?:of a 16-sample sigma is )?(\d\.\d+) to (\d\.\d+)",
                        plain("doc/reports/pair_match.rst"))
    assert {share for share, _, _ in ranges} == {"98", "99"}
    for share, low, high in ranges:
        assert (float(low), float(high)) == tuple(round(end, 3) for end in spread_range(int(share) / 100))


# the rows that stay in sign-off

def test_mismatch_rows_are_stretch_rows():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    mismatch = [row for name, row in rows.items() if name.startswith("mismatch_")]
    assert len(mismatch) == len([cell for generator, cell, _ in ci_subset() if generator == "pair"])
    assert all(row["stretch"] is True and "characterises the kit" in row["about"] for row in mismatch)
    assert not any(rows[name].get("stretch") for name in ("cap_drain", "cap_gate"))

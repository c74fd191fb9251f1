#!/usr/bin/env python3
"""DRC and LVS of every point of the generators' full grids, several instances side by side.

    python3 checks/sweep.py run [GENERATOR ...] [--jobs N] [--batch N] [--folder build/sweep] [--again] [--cheap-first]
    python3 checks/sweep.py summary [GENERATOR ...] [--folder build/sweep]

A cell that passed with the same parameters is not run again without --again.
"""

import argparse
import csv
import dataclasses
import json
import os
import pathlib
import shutil
import subprocess
import sys
import threading
import time
import zlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "lib"))

import bench  # noqa: E402
import grid  # noqa: E402

CHECKS = ("drc", "lvs")
FIELDS = ["cell", "parameters", "drc", "lvs", "reason", "seconds", "started", "ended"]
OUTCOMES = ("pass", "fail", "-")
FOLDER = pathlib.Path("build/sweep")
BATCH = 8
REASON_CHARACTERS = 200


class SweepError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    generator: str
    cell: str
    parameters: tuple

    @property
    def text(self):
        return " ".join(self.parameters)

    @property
    def point(self):
        return dict(word.split("=", 1) for word in self.parameters)


def grid_instances(generator):
    """Every valid point of the generator's full grid, in the grid's order."""
    if generator not in grid.GRIDS:
        raise SweepError(f"generator '{generator}' has no grid ({', '.join(grid.GRIDS)})")
    try:
        values = grid.read_grid(ROOT / grid.GRIDS[generator], grid.generator_keys(generator))
        points = grid.valid_points(generator, values)
    except grid.GridError as error:
        raise SweepError(f"{generator}: {error}") from None
    return [Instance(generator, grid.cell_name(generator, point),
                     tuple(f"{key}={value}" for key, value in point.items()))
            for point in points]


def cost(instance):
    """Rough seconds of DRC and LVS of one instance in a batch. Each cell brings a few seconds of
    its own (generation, Magic's extraction, netgen) whatever its size."""
    value = {key: float(text) for key, text in instance.point.items() if key not in grid.CHOICES}
    if instance.generator in ("pair", "mirror"):
        if instance.generator == "pair":
            gates = 2 * value["fingers"]
        else:
            gates = value["fingers"] * (1 + value["ratio"] * value["outputs"]) * value["stack"]
        gates += 2 * value["dummies"]

        # The 64-finger pairs of 20 um length took 240 and 71 s over the start-up alone, the
        # wide one with a 5 um ring (doc/reports/ci_time.rst). Stacked gates are netlisted one
        # by one, and netgen took 24 s over 1152 of them.
        strip = gates * (value["l"] + 0.6)
        body = 0.025 * strip * (1 + value["w"] / 12) + 0.02 * gates
        return 3 + body + ring_seconds(2 * (strip + value["w"] + 8), value["ring"])
    if instance.generator == "ringtest":
        return 3 + ring_seconds(2 * (value["width"] + value["height"]), value["ring"])
    if instance.generator == "resarray":
        width, height = (value["units"] + 2) * (value["w"] + 0.21), value["l"] + 5.3
        return 3 + 0.0001 * width * height + ring_seconds(2 * (width + height), value["ring"])
    if instance.generator == "caparray":
        return 3 + 0.0001 * 2 * value["units"] * (value["size"] + 1.5) ** 2
    raise SweepError(f"no cost estimate for {instance.generator}")


def ring_seconds(perimeter, width):
    """A 5 um tap ring around the largest resistor arrays doubled their DRC and LVS time, about
    2.5 ms per um2 of ring."""
    return 0.0025 * perimeter * width


def split(instances, workers):
    """Instances dealt out longest first, each to the worker with the least work so far, so the
    long cells are spread over the workers and each worker starts on its longest."""
    shares = [[] for _ in range(workers)]
    loads = [0.0] * workers

    # Cells of equal estimate, which differ in what the estimate leaves out, are taken in the
    # order of a hash of their names. In the order of their names they would go round the
    # workers in step, every r5 ring to one worker.
    order = sorted(instances, key=lambda instance: (-cost(instance), zlib.crc32(instance.cell.encode()), instance.cell))
    for instance in order:
        worker = min(range(workers), key=lambda index: (loads[index], index))
        shares[worker].append(instance)
        loads[worker] += cost(instance)
    return shares


def batches(share, size):
    """share in runs of at most size cells, as even as can be, so no cell is left to pay a
    signoff start-up alone."""
    count = -(-len(share) // size)
    return [share[index * len(share) // count:(index + 1) * len(share) // count] for index in range(count)]


# report
def failed_all(cells, reason):
    return {cell: {"drc": "fail", "lvs": "fail", "reason": reason} for cell in cells}


def outcomes(report, cells):
    """drc, lvs and a reason for each cell of a report that bench.read_report accepted. A cell's
    items are named CELL, or CELL/RULE for each DRC rule it breaks. A cell passes a check only when
    it has an item there and every one of its items passed."""
    found = {cell: {"drc": "pass", "lvs": "pass", "reason": []} for cell in cells}
    for check in CHECKS:
        section = report["checks"][check]
        items = {cell: [] for cell in cells}
        strays = []
        for item in section["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
                return failed_all(cells, f"{check}: garbled item {json.dumps(item)[:80]}")
            cell = item["name"].split("/", 1)[0]
            (items[cell] if cell in items else strays).append(item)

        # an item of no cell of ours that did not pass, such as a crashed tool, fails every cell
        stray = [item for item in strays if item["status"] != "pass"]
        if stray:
            return failed_all(cells, f"{check}: {said(stray[0])}")
        if section["status"] != "pass" and all(item["status"] == "pass" for cell in cells for item in items[cell]):
            return failed_all(cells, f"{check} is {section['status']} with no failing item")

        for cell in cells:
            bad = [item for item in items[cell] if item["status"] != "pass"]
            if not items[cell]:
                bad = [{"name": cell, "status": "missing", "text": f"no {check} item"}]
            if bad:
                found[cell][check] = "fail"
                found[cell]["reason"].append(f"{check}: " + "; ".join(said(item) for item in bad))
    return {cell: {**result, "reason": short(" | ".join(result["reason"]))} for cell, result in found.items()}


def said(item):
    rule = item["name"].partition("/")[2]
    return rule or str(item.get("text") or item["status"])


def short(text):
    text = " ".join(text.split())
    return text if len(text) <= REASON_CHARACTERS else text[:REASON_CHARACTERS - 3] + "..."


def read_outcomes(path, name, cells):
    """Each cell's outcome in the report at path; a report that can't be read fails every cell."""
    try:
        return outcomes(bench.read_report(path, name, CHECKS), cells)
    except bench.BenchError as error:
        return failed_all(cells, short(str(error)))


# results
def read_results(path):
    """cell -> row of a sweep CSV; fails on a missing or garbled file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != FIELDS:
        raise SweepError(f"{path}:1: header must be '{','.join(FIELDS)}'")
    results = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise SweepError(f"{path}:{number}: expected {len(FIELDS)} fields, found {len(row)}")
        result = dict(zip(FIELDS, row))
        problem = row_problem(result)
        if problem:
            raise SweepError(f"{path}:{number}: {problem}")
        if result["cell"] in results:
            raise SweepError(f"{path}:{number}: cell {result['cell']} given twice")
        results[result["cell"]] = result
    return results


def row_problem(result):
    if not result["cell"] or not all("=" in word for word in result["parameters"].split() or [""]):
        return "no cell or no key=value parameters"
    if result["drc"] not in OUTCOMES or result["lvs"] not in OUTCOMES:
        return f"drc and lvs must be one of {', '.join(OUTCOMES)}"
    if not passed(result) and not result["reason"].strip():
        return f"{result['cell']} failed with no reason"
    try:
        seconds, started, ended = (float(result[key]) for key in ("seconds", "started", "ended"))
    except ValueError:
        return "seconds, started and ended must be numbers"
    if seconds < 0 or ended < started:
        return "negative time"
    return None


def passed(result):
    return result["drc"] == "pass" and result["lvs"] == "pass"


def write_results(path, results, order):
    """Rows in the grid's order, replacing the file whole so a reader never sees half of it."""
    path = pathlib.Path(path)
    temporary = path.with_suffix(".csv.part")
    with temporary.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        for cell in order:
            if cell in results:
                writer.writerow(results[cell])
    os.replace(temporary, path)


def to_run(instances, results, again=False):
    """Instances still to sign off: all with again, else those without a passing row of the same
    parameters."""
    if again:
        return list(instances)
    return [instance for instance in instances
            if not (instance.cell in results and passed(results[instance.cell])
                    and results[instance.cell]["parameters"] == instance.text)]


# run
def outputs(folder, cell):
    return [folder / "gds" / f"{cell}.gds", folder / "mag" / f"{cell}.mag", folder / "mag" / f"{cell}_ring.mag",
            folder / "netlist" / f"{cell}.spice", folder / "netlist" / f"{cell}.rings"]


def generate(instance, folder):
    """Builds one instance into folder; None, or the generator's message when it refuses or fails."""
    for path in outputs(folder, instance.cell):
        path.unlink(missing_ok=True)
    result = subprocess.run(["tclsh", str(ROOT / "lib/generate.tcl"), instance.generator, instance.cell,
                             str(folder), *instance.parameters],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode:
        lines = (result.stderr + result.stdout).strip().splitlines()
        return short(lines[-1] if lines else f"generator exited {result.returncode}")
    for path in (folder / "gds" / f"{instance.cell}.gds", folder / "netlist" / f"{instance.cell}.spice"):
        if not path.is_file():
            return f"generator wrote no {path.name}"
    return None


def relative(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


class Sweep:
    """One generator's instances over the workers, the CSV rewritten after each batch."""

    def __init__(self, folder, generator, instances, results, batch, echo=print):
        self.folder = folder
        self.generator = generator
        self.order = [instance.cell for instance in instances]
        self.results = results
        self.batch = batch
        self.echo = echo
        self.lock = threading.Lock()
        self.total = 0
        self.done = 0

    def run(self, instances, workers, cheap_first=False):
        shares = [share for share in split(instances, workers) if share]
        if cheap_first:
            shares = [share[::-1] for share in shares]
        self.total = len(instances)
        threads = [threading.Thread(target=self.worker, args=(index, share), daemon=True)
                   for index, share in enumerate(shares, start=1)]
        for thread in threads:
            thread.start()
        for thread in threads:
            while thread.is_alive():
                thread.join(1)

    def worker(self, index, share):
        name = f"{self.folder.name}-{index}"
        for cells in batches(share, self.batch):
            try:
                found = self.sign_off(name, cells)
            except Exception as error:
                found = {instance.cell: {"drc": "fail", "lvs": "fail", "reason": short(f"sweep: {error!r}"),
                                         "seconds": "0", "started": "0", "ended": "0"} for instance in cells}
            self.record(name, cells, found)

    def sign_off(self, name, cells):
        started = time.time()
        found, built, seconds = {}, [], {}
        for instance in cells:
            start = time.monotonic()
            refused = generate(instance, self.folder)
            seconds[instance.cell] = time.monotonic() - start
            if refused:
                found[instance.cell] = {"drc": "-", "lvs": "-", "reason": f"generation: {refused}"}
            else:
                built.append(instance.cell)

        if built:
            start = time.monotonic()
            config = self.folder / "configs" / f"{name}.toml"
            config.parent.mkdir(parents=True, exist_ok=True)
            config.write_text(bench.config_text(name, built, relative(self.folder)))
            try:
                report = bench.run_signoff(relative(config), name, CHECKS)
            except bench.BenchError as error:
                found.update(failed_all(built, short(str(error))))
            else:
                found.update(outcomes(report, built))
                self.keep_items(report, built, found)
            share = (time.monotonic() - start) / len(built)
            for cell in built:
                seconds[cell] += share

        ended = time.time()
        for instance in cells:
            found[instance.cell].update(seconds=f"{seconds[instance.cell]:.1f}", started=f"{started:.1f}",
                                        ended=f"{ended:.1f}")
        return found

    def keep_items(self, report, cells, found):
        """The whole items of every failing cell in reports/CELL.json, since the next batch
        empties the run folder."""
        folder = self.folder / "reports"
        folder.mkdir(exist_ok=True)
        for cell in cells:
            path = folder / f"{cell}.json"
            path.unlink(missing_ok=True)
            if passed(found[cell]):
                continue
            items = {check: [item for item in report["checks"][check]["items"]
                             if isinstance(item, dict) and str(item.get("name", "")).split("/", 1)[0] == cell]
                     for check in CHECKS}
            path.write_text(json.dumps(items, indent=1) + "\n")

    def record(self, name, cells, found):
        with self.lock:
            for instance in cells:
                self.results[instance.cell] = {"cell": instance.cell, "parameters": instance.text,
                                               **found[instance.cell]}
            write_results(self.folder / f"{self.generator}.csv", self.results, self.order)
            self.done += len(cells)
            good = sum(passed(self.results[instance.cell]) for instance in cells)
            self.echo(f"{name}: {good} of {len(cells)} {self.generator} cells passed, "
                      f"{self.done} of {self.total} done", flush=True)


def hold_to_cores(count):
    """Keeps this process and every tool it starts on count cores. One signoff run works on
    two or three at once (KLayout and Magic side by side), so workers alone would not bound them."""
    cores = sorted(os.sched_getaffinity(0))
    if count < len(cores):
        os.sched_setaffinity(0, cores[:count])
    return min(count, len(cores))


def run(generators, jobs, batch, folder, again, cheap_first=False):
    missing = [tool for tool in ("tclsh", "signoff") if shutil.which(tool) is None]
    if missing:
        raise SweepError(f"not on the PATH: {' '.join(missing)}")
    folder = folder.resolve()
    for name in ("gds", "mag", "netlist"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    cores = hold_to_cores(jobs)
    status = 0
    for generator in generators:
        instances = grid_instances(generator)
        path = folder / f"{generator}.csv"
        results = {}
        if path.exists():
            try:
                results = read_results(path)
            except SweepError as error:
                if not again:
                    raise SweepError(f"{error}; mend or remove it, or run with --again") from None

        # rows of points that left the grid go
        wanted = {instance.cell: instance.text for instance in instances}
        results = {cell: row for cell, row in results.items() if wanted.get(cell) == row["parameters"]}
        pending = to_run(instances, results, again)
        print(f"sweep: {generator}, {len(instances)} instances, {len(pending)} to run on {jobs} workers "
              f"and {cores} cores", flush=True)
        phase = Sweep(folder, generator, instances, results, batch)
        write_results(path, results, phase.order)
        start = time.monotonic()
        phase.run(pending, jobs, cheap_first)
        failed = sum(not passed(results[instance.cell]) for instance in instances if instance.cell in results)
        print(f"sweep: {generator} done in {time.monotonic() - start:.0f} s, {failed} failing", flush=True)
        status |= bool(failed)
    return status


# summary
def wall_seconds(rows):
    """Length of the union of the rows' batch intervals: a generator's wall time over all runs."""
    spans = sorted((float(row["started"]), float(row["ended"])) for row in rows)
    total, reach = 0.0, None
    for start, end in spans:
        if reach is None or start > reach:
            total += end - start
            reach = end
        elif end > reach:
            total += end - reach
            reach = end
    return total


def summary(folder, expected):
    """rst table and failing cells of the CSVs in folder, against expected (generator -> its
    instances); returns the text and the problems that fail it."""
    header = ["generator", "grid", "run", "passed", "failed", "wall s", "s each"]
    rows, failing, problems = [], [], []
    for generator, instances in expected.items():
        try:
            results = read_results(folder / f"{generator}.csv")
        except SweepError as error:
            problems.append(str(error))
            rows.append([generator, str(len(instances)), "-", "-", "-", "-", "-"])
            continue
        wanted = {instance.cell: instance.text for instance in instances}
        strays = [cell for cell, result in results.items() if wanted.get(cell) != result["parameters"]]
        if strays:
            problems.append(f"{generator}.csv holds {len(strays)} rows not in the grid, first {strays[0]}")
        run_rows = [results[cell] for cell in wanted if cell in results and results[cell]["parameters"] == wanted[cell]]
        if len(run_rows) < len(instances):
            problems.append(f"{generator}.csv holds {len(run_rows)} of the grid's {len(instances)} instances")
        good = sum(passed(row) for row in run_rows)
        failing += [(generator, row) for row in run_rows if not passed(row)]
        each = sum(float(row["seconds"]) for row in run_rows) / len(run_rows) if run_rows else 0
        rows.append([generator, str(len(instances)), str(len(run_rows)), str(good), str(len(run_rows) - good),
                     f"{wall_seconds(run_rows):.0f}", f"{each:.1f}"])

    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.rjust(width) if column else text.ljust(width)
                        for column, (text, width) in enumerate(zip(row, widths))) for row in rows]
    lines.append(rule)
    if failing:
        lines += ["", "Failing cells:", ""]
        lines += [f"- ``{row['cell']}`` ({generator}, drc {row['drc']}, lvs {row['lvs']}): {row['reason']}"
                  for generator, row in failing]
        problems.append(f"{len(failing)} cells failed")
    return "\n".join(lines) + "\n", problems


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=["run", "summary"])
    parser.add_argument("generators", nargs="*", metavar="GENERATOR")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="workers, and the cores they may use (default: every core)")
    parser.add_argument("--batch", type=int, default=BATCH, help=f"cells per signoff run (default {BATCH})")
    parser.add_argument("--folder", type=pathlib.Path, default=FOLDER, help=f"build folder (default {FOLDER})")
    parser.add_argument("--again", action="store_true", help="run the cells that passed before, too")
    parser.add_argument("--cheap-first", action="store_true",
                        help="each worker takes its shortest cells first, for a sweep that will be stopped")
    args = parser.parse_intermixed_args(argv)
    generators = args.generators or list(grid.GRIDS)
    folder = args.folder if args.folder.is_absolute() else ROOT / args.folder
    try:
        if args.jobs < 1 or args.batch < 1:
            raise SweepError("--jobs and --batch must be at least 1")
        if args.command == "run":
            return run(generators, args.jobs, args.batch, folder, args.again, args.cheap_first)
        text, problems = summary(folder, {generator: grid_instances(generator) for generator in generators})
        print(text, end="")
        for problem in problems:
            print(f"sweep: {problem}", file=sys.stderr)
        return 1 if problems else 0
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

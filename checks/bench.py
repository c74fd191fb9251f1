#!/usr/bin/env python3
"""Generation and sign-off time of every primitive instance, one at a time on one core.

    python3 checks/bench.py signoff/primitives.instances

Marks (a benchmark, not a gate): generation under 2 s, DRC plus LVS under 30 s.
"""

import json
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = pathlib.Path("build/bench")
GENERATE_MARK_S = 2
SIGNOFF_MARK_S = 30


class BenchError(Exception):
    pass


def config_text(name, cells, folder):
    """A signoff configuration of the primitives' limits over cells built into folder (absolute,
    or relative to the project's root, from where signoff reads paths)."""
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return f"""include = "signoff/primitives.limits.toml"
name = "{name}"

[library]
cells = [{listed}]
layout = "{folder}/gds/{{cell}}.gds"
schematic = "{folder}/netlist/{{cell}}.spice"
"""


def read_instances(path):
    instances = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 3:
            raise BenchError(f"{path}:{number}: expected 'generator cell key=value ...'")
        instances.append((words[0], words[1], words[2:]))
    if not instances:
        raise BenchError(f"{path}: no instance")
    return instances


def check_seconds(report_path, checks=("drc", "lvs")):
    """Seconds of each named check in a signoff report; each must be there and have passed."""
    try:
        report = json.loads(pathlib.Path(report_path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{report_path}: unreadable report ({error})") from None
    seconds = {}
    for name in checks:
        check = report.get("checks", {}).get(name)
        if not isinstance(check, dict) or "seconds" not in check:
            raise BenchError(f"{report_path}: no {name} section")
        if check.get("status") != "pass":
            raise BenchError(f"{report_path}: {name} is {check.get('status')}")
        seconds[name] = float(check["seconds"])
    return seconds


def one_core():
    return ["taskset", "-c", "0"] if shutil.which("taskset") else []


def bench(generator, cell, words):
    work = WORK / cell
    shutil.rmtree(ROOT / work, ignore_errors=True)
    start = time.monotonic()
    subprocess.run([*one_core(), "tclsh", "lib/generate.tcl", generator, cell, str(work), *words],
                   cwd=ROOT, check=True, capture_output=True)
    generate_s = time.monotonic() - start
    config = ROOT / work / "bench.toml"
    config.write_text(config_text(f"bench-{cell}", [cell], work))
    # signoff cannot match a bare ring, which holds no device, so it is timed for DRC alone
    checks = ("drc",) if generator == "guardring" else ("drc", "lvs")
    subprocess.run([*one_core(), "signoff", "run", str(config.relative_to(ROOT)), "--only", ",".join(checks)],
                   cwd=ROOT, check=False, capture_output=True)
    seconds = check_seconds(ROOT / "build/signoff" / f"bench-{cell}" / "report.json", checks)
    return generate_s, seconds["drc"], seconds.get("lvs")


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        instances = read_instances(argv[0])
        print(f"{'cell':44} {'generate s':>10} {'drc s':>7} {'lvs s':>7}")
        slow = 0
        for generator, cell, words in instances:
            generate_s, drc_s, lvs_s = bench(generator, cell, words)
            marks = []
            if generate_s > GENERATE_MARK_S:
                marks.append("generation over 2 s")
            if drc_s + (lvs_s or 0) > SIGNOFF_MARK_S:
                marks.append("DRC and LVS over 30 s")
            slow += bool(marks)
            lvs_text = "-" if lvs_s is None else f"{lvs_s:.1f}"
            print(f"{cell:44} {generate_s:10.2f} {drc_s:7.1f} {lvs_text:>7} {'; '.join(marks)}")
        print(f"{len(instances)} instances, {slow} past a mark, on one core")
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

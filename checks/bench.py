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


def read_report(path, name, checks):
    """The signoff report at path, which must be the run called name and hold a section for each
    of checks."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise BenchError(f"{path}: no checks in the report")
    if report.get("name") != name:
        raise BenchError(f"{path}: report of the run {report.get('name')!r}, not {name!r}")
    for check in checks:
        section = report["checks"].get(check)
        if not isinstance(section, dict) or "status" not in section or not isinstance(section.get("items"), list):
            raise BenchError(f"{path}: no {check} section")
    return report


def run_signoff(config, name, checks, prefix=()):
    """signoff run on config, relative to the project's root, for checks alone, and the fresh
    report of the run called name. A run that signoff refuses or that ends without a verdict
    fails, and so does a report of another run."""
    if shutil.which("signoff") is None:
        raise BenchError("signoff is not on the PATH")
    path = ROOT / "build" / "signoff" / name / "report.json"

    # signoff keeps the last report when it refuses a configuration
    path.unlink(missing_ok=True)
    result = subprocess.run([*prefix, "signoff", "run", str(config), "--only", ",".join(checks)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode not in (0, 1):
        said = (result.stdout + result.stderr).strip().splitlines()
        raise BenchError(f"signoff run {config} exited {result.returncode}: "
                         f"{said[-1] if said else 'no output'}")

    report = read_report(path, name, checks)
    check_verdict(report, result.returncode)
    return report


def check_verdict(report, returncode):
    """signoff exits 1 on FAIL and 0 on PASS, OPEN and PARTIAL."""
    verdict = report.get("verdict")
    if verdict not in {0: ("PASS", "OPEN", "PARTIAL"), 1: ("FAIL",)}.get(returncode, ()):
        raise BenchError(f"report of {report.get('name')}: verdict {verdict} after exit {returncode}")


def check_seconds(report, checks=("drc", "lvs")):
    """Seconds of each named check in a signoff report; each must be there and have passed."""
    seconds = {}
    for name in checks:
        check = report.get("checks", {}).get(name)
        if not isinstance(check, dict) or "seconds" not in check:
            raise BenchError(f"report of {report.get('name')}: no {name} section")
        if check.get("status") != "pass":
            raise BenchError(f"report of {report.get('name')}: {name} is {check.get('status')}")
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
    report = run_signoff(config.relative_to(ROOT), f"bench-{cell}", checks, prefix=one_core())
    seconds = check_seconds(report, checks)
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

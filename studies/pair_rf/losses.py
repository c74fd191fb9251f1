"""Loss elements of the self-mixer's candidate sizes, from one signoff run and the port decks."""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import sys
import tomllib

# extracted may read under the schematic by this much before it counts as an error
TOLERANCE_FF = 0.5
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+) = (.*)")
CHECKS = ("drc", "lvs", "pex")
BENCH = (("rg", "r_gate_ohm"), ("rx", "r_drain_ohm"))
PORTS = (("cg", "c_ga_ff"), ("cx", "c_da_ff"), ("cs", "c_s_ff"))
PLATES = ("TA", "BA", "TB", "BB")
SUBSTRATE = "substrate"
# element: its two nodes on the A side and on the B side
MIM = (
    ("ct", ("TA", SUBSTRATE), ("TB", SUBSTRATE)),
    ("cb", ("BA", SUBSTRATE), ("BB", SUBSTRATE)),
    ("ctb", ("TA", "BA"), ("TB", "BB")),
    ("cbb", ("BA", "BB"), ("BB", "BA")),
    ("ctx", ("TA", "BB"), ("TB", "BA")),
    ("ctt", ("TA", "TB"), ("TB", "TA")),
)
COLUMNS = ("element", "device", "size", "finger_um", "corner", "value", "unit", "run")


class LossError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise LossError(f"{where}: '{text.strip()}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LossError(f"{where}: '{text.strip()}' is not a finite number")
    return value


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise LossError(f"{path}: cannot be read ({error.strerror})") from None


def figures(path, names):
    """The figures NAME = value of a log, each printed exactly once."""
    found = {}
    for line in read(path).splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LossError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    for name in names:
        if name not in found:
            raise LossError(f"{path}: no figure {name}")
    return found


def positive(value, name, path):
    if value <= 0:
        raise LossError(f"{path}: {name} = {value:g} is not positive")
    return value


def wiring(value, what, where):
    if value < -TOLERANCE_FF:
        raise LossError(f"{where}: {what} is a negative wiring capacitance, {value:.3f} fF")
    return value


def corners(config, root):
    """Corner names of a signoff configuration and the files it includes, in order."""
    names, queue = [], [pathlib.Path(config)]
    while queue:
        path = queue.pop(0)
        try:
            data = tomllib.loads(read(path))
        except tomllib.TOMLDecodeError as error:
            raise LossError(f"{path}: not TOML ({error})") from None
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise LossError(f"{path}: a [[corner]] has no name")
            names.append(corner["name"])
        include = data.get("include", [])
        queue += [pathlib.Path(root, name) for name in ([include] if isinstance(include, str) else include)]
    if not names:
        raise LossError(f"{config}: no [[corner]] in it or its includes")
    return names


def signoff_status(report, cells):
    """Fails on any cell that did not pass DRC, LVS and extraction in signoff's report."""
    try:
        checks = json.loads(read(report))["checks"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise LossError(f"{report}: not a signoff report") from None
    for cell in cells:
        for check in CHECKS:
            items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
            if len(items) != 1:
                raise LossError(f"{report}: {len(items)} {check} items for {cell}")
            if items[0].get("status") != "pass":
                raise LossError(f"{report}: {cell} failed {check} ({items[0].get('text', '')})")


def pair_rows(cell, device, size, finger, signoff, ports, corner_names, run):
    rows = []
    for element, name in BENCH:
        for corner in corner_names:
            log = pathlib.Path(signoff, "spec", f"rf_{cell}", corner, "pair_rf.log")
            value = positive(figures(log, [name])[name], name, log)
            rows.append((element, device, size, finger, corner, value, "ohm", run))
    names = [name for _, name in PORTS]
    # the wiring is the mean over the port folders (the drains 1 mV either side of the bias,
    # off the lvt models' step at Vds = 0); each folder must hold it on its own
    sums = {element: 0.0 for element, _ in PORTS}
    for folder in ports:
        extracted_log = pathlib.Path(folder, f"{cell}.ext.log")
        schematic_log = pathlib.Path(folder, f"{cell}.sch.log")
        extracted = figures(extracted_log, names)
        schematic = figures(schematic_log, names)
        for element, name in PORTS:
            positive(extracted[name], name, extracted_log)
            positive(schematic[name], name, schematic_log)
            sums[element] += wiring(extracted[name] - schematic[name], f"{element} of {cell}",
                                    f"{extracted_log} against {schematic_log}")
    for element, _ in PORTS:
        rows.append((element, device, size, finger, "tt", sums[element] / len(ports), "fF", run))
    return rows


def subckt(path, cell):
    """Lines of one .subckt with continuations joined, and its ports."""
    lines = []
    for line in read(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, ports = None, None
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            body, ports = [], words[2:]
        elif body is not None and words[:1] == [".ends"]:
            return body, ports
        elif body is not None:
            body.append(words)
    raise LossError(f"{path}: no complete .subckt {cell}")


def mim_sides(path, cell):
    """Wiring capacitance (fF) by pair of nodes, the one node outside the plates as substrate."""
    body, ports = subckt(path, cell)
    if sorted(ports) != sorted(PLATES):
        raise LossError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PLATES)}")
    found, outside = {}, set()
    for words in body:
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise LossError(f"{path}: unread line '{' '.join(words)}'")
        nodes = []
        for node in words[1:3]:
            if node not in PLATES:
                outside.add(node)
                node = SUBSTRATE
            nodes.append(node)
        key = frozenset(nodes)
        found[key] = found.get(key, 0.0) + 1e15 * number(words[3], f"{path}: {words[0]}")
    if len(outside) > 1:
        raise LossError(f"{path}: capacitors reach {' '.join(sorted(outside))}, more than one node besides the plates")
    return found


def mim_rows(cell, farads, signoff, run):
    path = pathlib.Path(signoff, "netlists", f"{cell}.spice")
    found = mim_sides(path, cell)
    rows, spreads = [], []
    for element, side_a, side_b in MIM:
        values = []
        for nodes in (side_a, side_b):
            if frozenset(nodes) not in found:
                raise LossError(f"{path}: no wiring capacitor between {nodes[0]} and {nodes[1]}")
            values.append(wiring(found[frozenset(nodes)], f"{element} ({nodes[0]} to {nodes[1]}) of {cell}", path))
        rows.append((element, "mim", farads, "", "all", sum(values) / 2, "fF", run))
        spreads.append((element, *values))
    return rows, spreads


def cell_spec(text):
    words = text.split(":")
    if words[0] == "pair" and len(words) == 5 and all(words):
        return words
    if words[0] == "mim" and len(words) == 3 and all(words):
        return words
    raise argparse.ArgumentTypeError(f"'{text}' is neither pair:CELL:DEVICE:SIZE:FINGER nor mim:CELL:C")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the study's signoff configuration")
    parser.add_argument("--signoff", required=True, help="signoff's folder of that run")
    parser.add_argument("--ports", required=True, action="append",
                        help="folder of the port decks' logs; the wiring is the mean over every one given")
    parser.add_argument("--run", required=True, help="make target and commit")
    parser.add_argument("--out", required=True, help="the table to write")
    parser.add_argument("--root", default=".", help="folder that includes are relative to")
    parser.add_argument("cells", nargs="+", type=cell_spec)
    args = parser.parse_args(argv)

    try:
        corner_names = corners(args.config, args.root)
        signoff_status(pathlib.Path(args.signoff, "report.json"), [spec[1] for spec in args.cells])
        rows = []
        for spec in args.cells:
            if spec[0] == "pair":
                _, cell, device, size, finger = spec
                rows += pair_rows(cell, device, size, finger, args.signoff, args.ports, corner_names, args.run)
            else:
                _, cell, farads = spec
                cell_rows, spreads = mim_rows(cell, farads, args.signoff, args.run)
                rows += cell_rows
                for element, side_a, side_b in spreads:
                    print(f"{cell} {element}: A {side_a:.3f} fF, B {side_b:.3f} fF, A - B {side_a - side_b:+.3f} fF")
    except LossError as error:
        print(f"losses: {error}", file=sys.stderr)
        return 1

    # written whole or not at all
    out = pathlib.Path(args.out)
    partial = out.with_name(out.name + ".partial")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        with partial.open("w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([*row[:5], f"{row[5]:.3f}", *row[6:]])
        os.replace(partial, out)
    except OSError as error:
        print(f"losses: {out}: cannot be written ({error.strerror})", file=sys.stderr)
        return 1
    print(f"{len(rows)} rows in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Second opinion on a resistor array's nominal resistance: the figure lib/resarray.tcl writes
into the netlist header against an ngspice operating point of the extracted layout at tt, 27 C.

    python3 checks/res_opinion.py SCHEMATIC EXTRACTED [SCHEMATIC EXTRACTED ...]

SCHEMATIC is the generator's build/netlist/CELL.spice, EXTRACTED Magic's extraction of the
cell's GDS (signoff extract or tests/extract.py). Exits 1 when any instance differs by more
than LIMIT or cannot be measured.
"""

import pathlib
import re
import sys

import spice

# ngspice reads a right header 0 to +0.5 % high, because it drops the body's temperature
# coefficient at 27 C (D13). One unit of the longest series array (32 units) moves the total by
# at least 1/33, which is still 2.5 % with that offset. 1 % keeps twice the offset and stays
# 1.5 % clear of one unit.
LIMIT = 0.01
DRIVE_V = 0.01
TEMP_C = 27
CORNER = "tt"

NOMINAL = re.compile(r"^\* nominal R (\S+) Ohm per unit(?:, (\S+) Ohm total)? \(tt, 27 C")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
RESULT = re.compile(r"^resistance = (\S+)\s*$")


OpinionError = spice.SpiceError


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OpinionError(f"{what}: '{text}' is not a number") from None
    if not value > 0 or value == float("inf"):
        raise OpinionError(f"{what}: {text} is not a positive resistance")
    return value


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise OpinionError(f"{path}: no such file")
    return path.read_text()


def ports(text, where):
    """Cell name and port names of the first .subckt line."""
    for line in text.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            return match.group(1), match.group(2).split()
    raise OpinionError(f"{where}: no .subckt line")


def reported(text, where="schematic"):
    """The generator's figure: (cell, R in Ohm, drive port, return port). For a series array
    that is the total from A to Z, for a separate one unit 1 from A1 to Z1."""
    cell, names = ports(text, where)
    for line in text.splitlines():
        match = NOMINAL.match(line)
        if not match:
            continue
        unit, total = match.groups()
        if "A" in names and "Z" in names:
            if total is None:
                raise OpinionError(f"{where}: series array without a total resistance")
            return cell, number(total, f"{where}: total"), "A", "Z"
        if "A1" in names and "Z1" in names:
            return cell, number(unit, f"{where}: per unit"), "A1", "Z1"
        raise OpinionError(f"{where}: ports {' '.join(names)} are neither A Z B nor A1 Z1 ... B")
    raise OpinionError(f"{where}: no '* nominal R ... Ohm per unit' line")


def deck(cell, extracted, drive, ground, kit_lib):
    """Operating point with DRIVE_V on the drive port and every other port at 0 V."""
    name, names = ports(read(extracted), str(extracted))
    if name != cell:
        raise OpinionError(f"{extracted}: holds cell {name}, not {cell}")
    for port in (drive, ground, "B"):
        if port not in names:
            raise OpinionError(f"{extracted}: no port {port} among {' '.join(names)}")
    nets = ["drive" if port == drive else "0" for port in names]
    return "\n".join([
        f"* {cell}: R from {drive} to {ground} at {CORNER}, {TEMP_C} C",
        f".lib {kit_lib} {CORNER}",
        f".include {pathlib.Path(extracted).resolve()}",
        f".temp {TEMP_C}",
        f"Vdrive drive 0 {DRIVE_V}",
        f"X1 {' '.join(nets)} {cell}",
        ".control",
        "op",
        "let resistance = v(drive) / (-i(vdrive))",
        'echo "resistance = $&resistance"',
        ".endc",
        ".end",
        ""])


def measured(output, where="ngspice"):
    """The one 'resistance = X' line of the ngspice output."""
    values = [RESULT.match(line.strip()) for line in output.splitlines()]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise OpinionError(f"{where}: expected one 'resistance = ' line, found {len(values)}")
    return number(values[0], where)


def difference(nominal, simulated):
    return (simulated - nominal) / nominal


def judge(nominal, simulated, limit=LIMIT):
    """Relative difference; raises when it is past the limit."""
    delta = difference(nominal, simulated)
    if abs(delta) > limit:
        raise OpinionError(f"ngspice {simulated:.1f} Ohm differs from the reported {nominal:.1f} Ohm "
                           f"by {100 * delta:+.2f} %, more than {100 * limit:g} %")
    return delta


def opinion(schematic, extracted, ngspice="ngspice"):
    """(cell, reported, ngspice, difference) of one instance; raises on any failure."""
    cell, nominal, drive, ground = reported(read(schematic), str(schematic))
    output = spice.run(deck(cell, extracted, drive, ground, spice.kit_library()), ngspice)
    simulated = measured(output)
    return cell, nominal, simulated, judge(nominal, simulated)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    failed = False
    print(f"{'cell':40} {'reported (Ohm)':>16} {'ngspice (Ohm)':>16} {'difference':>11}")
    for schematic, extracted in zip(argv[0::2], argv[1::2]):
        try:
            cell, nominal, simulated, delta = opinion(schematic, extracted)
        except OpinionError as error:
            print(f"res_opinion: {schematic}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{cell:40} {nominal:16.1f} {simulated:16.1f} {100 * delta:+10.3f}%")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

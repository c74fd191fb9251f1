#!/usr/bin/env python3
"""Stands in for LVS of a bare guard-ring cell, which holds no device for signoff's LVS to match.

    python3 checks/ring_net.py build/gds/CELL.gds ...

Each cell is extracted by Magic from its GDS. It passes when the extraction has no device and
exactly one net, which carries the netlist's only port (build/netlist/CELL.spice). A ring cut in
two extracts as two nets and fails.
"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACT_TCL = """\
gds read {gds}
load {cell}
select top cell
extract path {work}
extract no all
extract all
ext2spice lvs
ext2spice -o {work}/{cell}.spice
quit -noprompt
"""


class CheckError(Exception):
    pass


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(pdk_root, pdk, "libs.tech", "magic", f"{pdk}.magicrc")
    if not path.is_file():
        raise CheckError(f"no Magic set-up for kit '{pdk}' under PDK_ROOT ({path})")
    return path


def extract(gds, cell, work):
    """Runs Magic's extraction of one cell; returns the .ext text and the SPICE text."""
    gds = pathlib.Path(gds).resolve()
    if not gds.is_file():
        raise CheckError(f"{gds}: no such layout")
    script = pathlib.Path(work, "extract.tcl")
    script.write_text(EXTRACT_TCL.format(gds=gds, cell=cell, work=work))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                            cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            check=False)
    ext = pathlib.Path(work, f"{cell}.ext")
    spice = pathlib.Path(work, f"{cell}.spice")
    if result.returncode or not ext.is_file() or not spice.is_file():
        raise CheckError(f"{gds}: Magic did not extract cell {cell}")
    return ext.read_text(), spice.read_text()


def subckt_ports(netlist, cell):
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CheckError(f"{netlist}: no .subckt {cell}")


def ext_nets(text):
    """Nets of an .ext file, leaving out the empty substrate that Magic adds."""
    nets, devices = set(), 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            name = words[1].strip('"')
            if words[0] == "substrate" and "space" in words:
                continue
            nets.add(name)
        elif words[0] in ("device", "fet"):
            devices += 1
    return nets, devices


def check(gds, netlist):
    cell = pathlib.Path(gds).stem
    ports = subckt_ports(netlist, cell)
    if len(ports) != 1:
        raise CheckError(f"{netlist}: a ring has one port, found {len(ports)}")
    with tempfile.TemporaryDirectory(prefix="ring_net.") as work:
        ext, _ = extract(gds, cell, work)
    nets, devices = ext_nets(ext)
    if not re.search(r"^port\s", ext, re.MULTILINE):
        raise CheckError(f"{cell}: no port label was extracted")
    if devices:
        raise CheckError(f"{cell}: {devices} devices extracted, a ring has none")
    if nets != {ports[0]}:
        raise CheckError(f"{cell}: nets {sorted(nets)}, expected only {ports[0]}")
    return f"{cell}: one net {ports[0]}, no device"


def main(argv):
    if not argv:
        print("usage: ring_net.py CELL.gds ...", file=sys.stderr)
        return 2
    failed = 0
    for gds in argv:
        gds = pathlib.Path(gds)
        netlist = gds.parent.parent / "netlist" / f"{gds.stem}.spice"
        try:
            print(f"pass {check(gds, netlist)}")
        except (CheckError, OSError) as error:
            print(f"fail {error}")
            failed += 1
    print(f"ring_net: {len(argv) - failed} of {len(argv)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Magic's own extraction of a cell from its GDS, for tests that look at the devices."""

import os
import pathlib
import re
import subprocess

SCRIPT = """\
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

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$")


class ExtractError(Exception):
    pass


def magicrc():
    pdk = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(os.environ.get("PDK_ROOT", ""), pdk, "libs.tech", "magic", f"{pdk}.magicrc")
    if not path.is_file():
        raise ExtractError(f"no Magic set-up for kit '{pdk}' under PDK_ROOT ({path})")
    return path


def extract(gds, cell, work):
    """Runs the extraction in the folder work; returns the flat SPICE text."""
    gds = pathlib.Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"{gds}: no such layout")
    script = pathlib.Path(work, "extract.tcl")
    script.write_text(SCRIPT.format(gds=gds, cell=cell, work=work))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                            cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            check=False)
    spice = pathlib.Path(work, f"{cell}.spice")
    if result.returncode or not spice.is_file():
        raise ExtractError(f"{gds}: Magic did not extract cell {cell}")
    return spice.read_text()


def devices(spice):
    """(drain, gate, source, bulk, model, sizes) of every MOS device in the SPICE text, with
    sizes the instance's key=value numbers under lowercase keys (w, l, ad, as, ...)."""
    found = []
    for line in spice.splitlines():
        match = DEVICE.match(line)
        if match:
            drain, gate, source, bulk, model, rest = match.groups()
            sizes = {key.lower(): float(value)
                     for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", rest)}
            found.append((drain, gate, source, bulk, model, sizes))
    return found


RESISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)(.*)$")


def resistors(spice):
    """(r0, r1, sub, model, sizes) of every kit resistor in the SPICE text."""
    found = []
    for line in spice.splitlines():
        match = RESISTOR.match(line)
        if match:
            first, second, sub, model, rest = match.groups()
            sizes = {key.lower(): float(value)
                     for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", rest)}
            found.append((first, second, sub, model, sizes))
    return found

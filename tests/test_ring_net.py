import shutil
import subprocess

import pytest

import ring_net
from conftest import RING

EDIT = """\
gds read {gds}
load {cell}
snap internal
{edit}
gds write {out}
quit -noprompt
"""


def edited(out, cell, edit):
    """A copy of the cell's GDS with a Magic edit applied, beside a copy of its netlist."""
    damaged = out / "edited" / "gds"
    damaged.mkdir(parents=True)
    shutil.copytree(out / "netlist", out / "edited" / "netlist")
    script = out / "edit.tcl"
    script.write_text(EDIT.format(gds=out / f"gds/{cell}.gds", cell=cell, out=damaged / f"{cell}.gds",
                                  edit=edit))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(ring_net.magicrc()), str(script)],
                   cwd=out, capture_output=True, stdin=subprocess.DEVNULL, check=True)
    return damaged / f"{cell}.gds"


@pytest.fixture
def ring(built):
    params = {**RING, "width": "3", "height": "2"}
    return built("guardring", "ring", params)


def test_whole_ring_passes(ring):
    assert ring_net.main([str(ring / "gds/ring.gds")]) == 0


def test_stray_metal_is_a_second_net(ring, capsys):
    # 5 nm units: a met1 island inside the 3 x 2 um opening
    gds = edited(ring, "ring", "box values 200 150 260 210\npaint metal1")
    assert ring_net.main([str(gds)]) == 1
    assert "nets" in capsys.readouterr().out


def test_unlabelled_ring_fails(ring):
    gds = edited(ring, "ring", "select top cell\nerase labels")
    assert ring_net.main([str(gds)]) == 1


def test_cut_ring_is_still_one_net(ring):
    # Tap pieces meet again through the substrate, so extraction cannot see a cut ring.
    # Closure is the ring check's job (todo:r1:ring-check); this case shows the limit.
    gds = edited(ring, "ring", "box values 100 -2000 140 2000\nerase *\nbox values 400 -2000 440 2000\nerase *")
    assert ring_net.main([str(gds)]) == 0


def test_missing_layout_fails(tmp_path):
    assert ring_net.main([str(tmp_path / "gds/none.gds")]) == 1


def test_garbled_layout_fails(ring):
    (ring / "gds/ring.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert ring_net.main([str(ring / "gds/ring.gds")]) == 1


def test_netlist_with_two_ports_fails(ring):
    (ring / "netlist/ring.spice").write_text(".subckt ring B C\n.ends ring\n")
    assert ring_net.main([str(ring / "gds/ring.gds")]) == 1


def test_cell_with_devices_fails(built):
    out = built("pair", "pairdut", {"device": "nfet", "w": "0.42", "l": "0.35", "fingers": "2",
                                    "pattern": "abab", "dummies": "1", "ring": "0.41"})
    (out / "netlist/pairdut.spice").write_text(".subckt pairdut B\n.ends pairdut\n")
    assert ring_net.main([str(out / "gds/pairdut.gds")]) == 1


def test_no_arguments_is_an_error():
    assert ring_net.main([]) == 2

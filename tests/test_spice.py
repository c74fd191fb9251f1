import pytest

import spice


def test_deck_runs_on_one_thread_and_prints():
    output = spice.run("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                       "echo \"vb = $&v(b)\"\n.endc\n.end\n")
    assert "vb = 0.75" in output


def test_missing_ngspice_fails():
    with pytest.raises(spice.SpiceError, match="ngspice-nowhere is not on the PATH"):
        spice.run("* empty\n.end\n", ngspice="ngspice-nowhere")


def test_ngspice_error_fails():
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        spice.run("* bad\nV1 a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n")


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.kit_library()


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no combined models"):
        spice.kit_library()

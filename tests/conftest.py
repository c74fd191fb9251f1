import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "lib"))
sys.path.insert(0, str(ROOT / "checks"))

PAIR = {"device": "nfet", "w": "0.42", "l": "0.35", "fingers": "2", "pattern": "abab",
        "dummies": "1", "ring": "0.41", "rf": "0"}
RING = {"type": "ptap", "width": "2", "height": "2", "ring": "0.41"}


def varied(base, drop=None, **values):
    """Parameters of base without the key drop, with values changed or added."""
    params = {key: value for key, value in base.items() if key != drop}
    params.update(values)
    return params


def words(params):
    return [f"{key}={value}" for key, value in params.items()]


def generate(generator, cell, outdir, params, env=None):
    """Runs the generator; returns the completed process."""
    return subprocess.run(["tclsh", str(ROOT / "lib/generate.tcl"), generator, cell, str(outdir),
                           *words(params)],
                          capture_output=True, text=True, env=env, cwd=ROOT, check=False)


def subckts(path):
    """Each .subckt of a case file as its own netlist, by name."""
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            found[current] = []
        if current:
            found[current].append(line)
        if words[:1] == [".ends"]:
            current = None
    return {name: "\n".join(lines) + "\n" for name, lines in found.items()}


@pytest.fixture
def built(tmp_path):
    """Builds one instance into a fresh folder and returns that folder."""
    def build(generator, cell, params):
        result = generate(generator, cell, tmp_path, params)
        assert result.returncode == 0, result.stderr[-2000:]
        return tmp_path
    return build


def kit_env(**changes):
    env = dict(os.environ)
    env.update(changes)
    return env

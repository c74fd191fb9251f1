"""ngspice runs of the project's own checks: the kit's combined models and one batch run."""

import os
import pathlib
import shutil
import subprocess
import tempfile

# the kit's recommended behaviour, and one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    pass


def kit_library():
    """The kit's combined model library under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    kit = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"no combined models for kit '{kit}' under PDK_ROOT '{root}'")
    return path


def run(deck, ngspice="ngspice"):
    """Runs the deck in batch in a fresh folder and returns what ngspice printed."""
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} is not on the PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory() as work:
        pathlib.Path(work, ".spiceinit").write_text(SPICEINIT)
        pathlib.Path(work, "run.sp").write_text(deck)
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=work, env=env, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, check=False)
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return result.stdout

from conftest import ROOT

# the grid script picks the CI subset of the generators, so it stays beside them
GENERATOR_FOLDER_EXTRAS = {"grid.py"}


def test_lib_holds_the_generators_alone():
    strays = sorted(path.name for path in (ROOT / "lib").iterdir()
                    if path.is_file() and path.suffix != ".tcl" and path.name not in GENERATOR_FOLDER_EXTRAS)
    assert strays == []


def test_own_checks_live_in_checks():
    names = {path.name for path in (ROOT / "checks").glob("*.py")}
    assert {"bench.py", "cap_opinion.py", "res_opinion.py", "spice.py"} <= names

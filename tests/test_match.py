import os
import re
import subprocess

import pytest

import grid
from conftest import CASES, PAIR

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")


def run_match(tmp_path, cells):
    """Runs the generated match deck on hand netlists at tt; returns the delta_pct values."""
    instances = [("pair", cell, PAIR) for cell in cells]
    body = grid.deck_text(instances).split("\n", 1)[1]
    deck = tmp_path / "match.sp"
    deck.write_text(f"* match test\n.lib {LIBRARY} tt\n.param vdd=0.5\n.temp 27\n"
                    f".include {CASES / 'match_unequal.spice'}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, check=False)
    values = re.findall(r"^delta_pct = (\S+)", result.stdout, re.MULTILINE)
    return result, [float(value) for value in values]


def test_wider_half_reads_its_width_ratio(tmp_path):
    # Weak inversion: current scales with W, so 2.025 / 2 is 1.24 % by hand, just past the 1 % limit.
    # The model reads 1.49 %, because its effective width is narrower than drawn; the bound still
    # catches a factor of 2 or a missing factor of 100.
    _, values = run_match(tmp_path, ["tcase", "tcase_swapped", "tcase_equal"])
    hand = 200 * (2.025 - 2) / (2.025 + 2)
    assert values[0] == pytest.approx(hand, rel=0.3)
    assert values[1] == pytest.approx(values[0], rel=1e-3)
    assert values[0] > grid.MATCH_MAX_PCT
    assert values[2] < 1e-3


def test_missing_half_reads_far_off(tmp_path):
    _, values = run_match(tmp_path, ["tcase_open"])
    assert values == [pytest.approx(200)]


def test_dead_pair_gives_no_number(tmp_path):
    result, values = run_match(tmp_path, ["tcase_dead"])
    assert not values or all(value != value for value in values)

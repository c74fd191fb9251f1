import math
import re

import pytest

import grid
import spice
from conftest import CASES, PAIR

DONE = "deck_done"
PFET = {**PAIR, "device": "pfet"}
MIRROR = {"device": "nfet", "w": "2", "l": "0.35", "fingers": "2", "ratio": "1", "outputs": "1",
          "stack": "1", "pattern": "abab", "dummies": "1", "ring": "0.41"}
# weak inversion: 200 (2 - 2.025) / (2.025 + 2) by hand, and the model reads about -1.49 %
# because its effective width is narrower than drawn
WIDER_B = 200 * (2 - 2.025) / (2.025 + 2)


def run_deck(render, instances, netlist):
    """Runs a generated bench on hand netlists at tt and returns every value printed, by name.
    ngspice must exit cleanly and reach the end of the control block."""
    body = render(instances).split("\n", 1)[1]
    assert body.count("\n.endc\n") == 1
    body = body.replace("\n.endc\n", f'\necho "{DONE} = 1"\n.endc\n')
    printed = spice.run(f"* bench test\n.lib {spice.kit_library()} tt\n.param vdd=0.5\n.temp 27\n"
                        f".include {CASES / netlist}\n{body}")
    values = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", printed, re.MULTILINE):
        if value.strip():
            values.setdefault(name, []).append(float(value))
    if values.get(DONE) != [1.0]:
        raise spice.SpiceError("the deck stopped before the end of its control block")
    return values


def pairs(cells, point=PAIR):
    return run_deck(grid.match_deck_text, [("pair", cell, point) for cell in cells], "match_unequal.spice")


def mirrors(cells, point=MIRROR):
    return run_deck(grid.mirror_deck_text, [("mirror", cell, point) for cell in cells], "mirror_unequal.spice")


def caps(cells):
    return run_deck(grid.caps_deck_text, [("pair", cell, PAIR) for cell in cells], "caps_unequal.spice")


def no_number(values, name):
    return all(math.isnan(value) for value in values.get(name, []))


# the runner

def test_failed_run_fails():
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        run_deck(grid.match_deck_text, [("pair", "tcase", PAIR)], "absent.spice")


def test_unfinished_run_fails():
    def stops(instances):
        return grid.match_deck_text(instances).replace("\necho ", "\nquit\necho ", 1)
    with pytest.raises(spice.SpiceError, match="stopped before the end"):
        run_deck(stops, [("pair", "tcase", PAIR)], "match_unequal.spice")


def test_missing_kit_fails(monkeypatch):
    assert spice.kit_library().is_file()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(spice.SpiceError, match="no combined models"):
        pairs(["tcase"])


# pair match bench

@pytest.fixture(scope="module")
def nfet_pairs():
    return pairs(["tcase", "tcase_swapped", "tcase_equal", "tcase_open"])


@pytest.fixture(scope="module")
def pfet_pairs():
    return pairs(["tpcase", "tpcase_swapped"], PFET)


def test_wider_half_reads_its_width_ratio_with_sign(nfet_pairs):
    # the bound still catches a factor of 2, a lost factor of 100 or a swapped sign
    wider_b, wider_a, equal = (nfet_pairs[f"di_pct_{cell}"][0] for cell in ("tcase", "tcase_swapped", "tcase_equal"))
    assert wider_b == pytest.approx(WIDER_B, rel=0.3)
    assert wider_a == pytest.approx(-wider_b, rel=1e-3)
    assert abs(equal) < 1e-3


def test_pfet_pair_reads_the_same_sign(pfet_pairs):
    assert pfet_pairs["di_pct_tpcase"][0] == pytest.approx(WIDER_B, rel=0.5)
    assert pfet_pairs["di_pct_tpcase_swapped"][0] == pytest.approx(-pfet_pairs["di_pct_tpcase"][0], rel=1e-3)


def test_pelgrom_figure_matches_hand(nfet_pairs):
    # The deck's reference for W 0.42, L 0.35, two fingers (the point given, not the netlist):
    # sqrt(2) 29 /V 5.456 mV um / sqrt(0.294 um2) is 41.3 % with a weak-inversion gm/Id of 29 /V
    # (n = 1.33), so dI/I over it reads delta / 41.3.
    reference = nfet_pairs["di_pct_tcase"][0] / nfet_pairs["di_pelgrom_tcase"][0]
    assert reference == pytest.approx(100 * 2 ** 0.5 * 29 * 5.456e-3 / (0.42 * 0.35 * 2) ** 0.5, rel=0.1)
    assert nfet_pairs["gm_id_tcase"][0] == pytest.approx(29, rel=0.1)


def test_pfet_pelgrom_figure_matches_hand(pfet_pairs):
    # The pfet is in moderate inversion at this drive, where 1/(n UT) would be twice too large,
    # so the hand figure takes the gm/Id that the deck prints. A swapped A_VT (5.456 mV um of the
    # nfet) or a lost sqrt(2) is off by far more than the tolerance.
    gm_id = pfet_pairs["gm_id_tpcase"][0]
    reference = pfet_pairs["di_pct_tpcase"][0] / pfet_pairs["di_pelgrom_tpcase"][0]
    assert reference == pytest.approx(100 * 2 ** 0.5 * gm_id * 10.89e-3 / (0.42 * 0.35 * 2) ** 0.5, rel=1e-3)
    # studies/pair_mismatch reads 14.7 /V for one 0.42/0.35 finger at this bias
    assert gm_id == pytest.approx(14.7, rel=0.2)


def test_missing_half_reads_far_off(nfet_pairs):
    assert nfet_pairs["di_pct_tcase_open"] == [pytest.approx(200)]


@pytest.mark.parametrize("cells", [["tcase", "tcase_dead"], ["tcase_dead", "tcase"]])
def test_dead_pair_gives_no_number(cells):
    # the live pair in the same deck shows that the run itself went through
    values = pairs(cells)
    assert values["di_pct_tcase"] == [pytest.approx(WIDER_B, rel=0.3)]
    assert no_number(values, "di_pct_tcase_dead")
    assert no_number(values, "di_pelgrom_tcase_dead")


# mirror match bench

@pytest.fixture(scope="module")
def nfet_mirrors():
    points = {"tmirror": MIRROR, "tmirror_swapped": MIRROR, "tmirror_ratio": {**MIRROR, "ratio": "2"},
              "tmirror_two": {**MIRROR, "outputs": "2"}, "tmirror_stack": {**MIRROR, "stack": "2"}}
    return run_deck(grid.mirror_deck_text, [("mirror", cell, point) for cell, point in points.items()],
                    "mirror_unequal.spice")


def test_wider_output_reads_its_width_ratio_with_sign(nfet_mirrors):
    wider_o = nfet_mirrors["di_pct_tmirror_o1"][0]
    assert wider_o == pytest.approx(-WIDER_B, rel=0.3)
    assert nfet_mirrors["di_pct_tmirror_swapped_o1"][0] == pytest.approx(-wider_o, rel=1e-3)


def test_output_current_is_taken_over_the_ratio(nfet_mirrors):
    # the fingers of tmirror, with twice as many in the output
    delta = nfet_mirrors["di_pct_tmirror_ratio_o1"][0]
    assert delta == pytest.approx(nfet_mirrors["di_pct_tmirror_o1"][0], rel=1e-3)
    reference = delta / nfet_mirrors["di_pelgrom_tmirror_ratio_o1"][0]
    gm_id = nfet_mirrors["gm_id_tmirror_ratio"][0]
    assert reference == pytest.approx(100 * gm_id * 5.456e-3 * (1 / 1.4 + 1 / 2.8) ** 0.5, rel=1e-3)


def test_every_output_reads_its_own_drain(nfet_mirrors):
    assert nfet_mirrors["di_pct_tmirror_two_o1"][0] == pytest.approx(nfet_mirrors["di_pct_tmirror_o1"][0], rel=1e-3)
    assert abs(nfet_mirrors["di_pct_tmirror_two_o2"][0]) < 1e-3


def test_stack_pelgrom_figure_matches_hand(nfet_mirrors):
    # two stacks of two gates each side: an area of W s L N = 2 x 2 x 0.35 x 2 = 2.8 um2, and a
    # weak-inversion gm/Id of about 29 /V as for one gate
    gm_id = nfet_mirrors["gm_id_tmirror_stack"][0]
    delta = nfet_mirrors["di_pct_tmirror_stack_o1"][0]
    assert delta / nfet_mirrors["di_pelgrom_tmirror_stack_o1"][0] == pytest.approx(
        100 * gm_id * 5.456e-3 * (2 / 2.8) ** 0.5, rel=1e-3)
    assert gm_id == pytest.approx(29, rel=0.15)
    assert delta == pytest.approx(-WIDER_B, rel=0.3)


@pytest.mark.parametrize("cells", [["tmirror", "tmirror_dead"], ["tmirror_dead", "tmirror"]])
def test_dead_mirror_gives_no_number(cells):
    values = mirrors(cells)
    assert values["di_pct_tmirror_o1"] == [pytest.approx(-WIDER_B, rel=0.3)]
    assert no_number(values, "di_pct_tmirror_dead_o1")
    assert no_number(values, "di_pelgrom_tmirror_dead_o1")


# pair capacitance bench

@pytest.fixture(scope="module")
def pair_caps():
    return caps(["tcap", "tcap_swapped", "tcap_equal", "tcap_open"])


def test_capacitance_difference_matches_hand_in_both_orders(pair_caps):
    # 10 fF against 10.12 fF is 200 * 0.12 / 20.12 = 1.193 %, just past the 1 % limit
    hand = 200 * 0.12 / 20.12
    for name in ("cap_drain_pct", "cap_gate_pct"):
        values = pair_caps[name]
        assert values[:2] == [pytest.approx(hand, rel=1e-3)] * 2
        assert values[2] < 1e-6
        assert values[0] > grid.CAP_MAX_PCT


def test_open_port_reads_far_off(pair_caps):
    assert pair_caps["cap_drain_pct"][3] == pytest.approx(200)


@pytest.mark.parametrize("cells", [["tcap", "tcap_dead"], ["tcap_dead", "tcap"]])
def test_dead_port_gives_no_number(cells):
    # every pair prints under the same name, so only the live tcap may give a number
    values = caps(cells)["cap_gate_pct"]
    assert [value for value in values if not math.isnan(value)] == [pytest.approx(200 * 0.12 / 20.12, rel=1e-3)]

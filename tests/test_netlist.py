from conftest import CASES, PAIR, RING


def test_pair_netlist_matches_hand_written(built):
    params = {**PAIR, "device": "pfet", "w": "0.50", "l": "0.4", "fingers": "4", "pattern": "abba"}
    out = built("pair", "small", params)
    assert (out / "netlist/small.spice").read_text() == (CASES / "pair_small.spice").read_text()


def test_ring_netlist_matches_hand_written(built):
    out = built("guardring", "small", {**RING, "type": "ntap"})
    assert (out / "netlist/small.spice").read_text() == (CASES / "ring_small.spice").read_text()


def test_ring_list_names_the_drawn_ring(built):
    out = built("guardring", "small", {**RING, "width": "2", "height": "1.5", "ring": "0.5"})
    rows = [line.split() for line in (out / "netlist/small.rings").read_text().splitlines()
            if not line.startswith("#")]
    assert rows == [["ptap", "-0.5", "-0.5", "2.5", "2", "0.5"]]

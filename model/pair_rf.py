"""Hand model of the series resistance of the pair's gate and drain paths, one device, with equal
current per finger, as lib/pair.tcl draws the RF form (rf 1).

Resistances are those of the kit's Magic extraction (sky130A.tech, extract section), in Ohm per
square or per cut. Magic takes each finger's gate terminal at the middle of the finger, so the
extracted path from a poly contact to the device holds half the finger, R_sq (W/2)/L from each
end. The distributed gate of a finger contacted at both ends is R_sq W/(12 L); `finger` selects
which of the two the figure holds.
"""

import math

R_POLY = 48.2
R_M1 = 0.125
R_M2 = 0.125
R_PC = 152.0
R_DC = {"nfet": 185.0, "pfet": 585.0}   # ndc, pdc
R_MCON = 9.3
R_VIA1 = 4.5

# cut size and spacing (Magic cifoutput squares), and the via1 area's border, um
LICON = (0.17, 0.17)
MCON = (0.17, 0.19)
VIA1 = (0.15, 0.17)
VIA1_BORDER = 0.055

# RF form as lib/pair.tcl draws it, um
ROWS = 4
POLY_GAP = 0.27          # diffusion to the first poly cut
NECK_NARROW = 0.075      # poly.4: the neck keeps the finger's L this far, then widens
FLARE = 0.035            # each side
CUT_END = 0.08           # licon.8a, poly past the cuts across the finger
DIFF_ENC = 0.06          # licon.5c, contact inset at the strap ends
LI_EXT = 0.01            # mcons run this far past the diffusion
BUS_SPACE = 0.14


class HandError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
            or value <= 0:
        raise HandError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def cuts(length, size_space, border=0.0):
    """Cuts that Magic places along a contact area of this length."""
    size, space = size_space
    count = math.floor((length - 2 * border + space) / (size + space) + 1e-9)
    if count < 1:
        raise HandError(f"a contact area of {length} um holds no cut")
    return count


def gate_rows_height():
    size, space = LICON
    return ROWS * size + (ROWS - 1) * space


def gate_end(l):
    """One finger end of the RF form: its cuts, the neck to the diffusion, the mcons and via1."""
    l = _positive("l", l)
    size, space = LICON
    columns = math.floor((l - 2 * CUT_END - 0.005 + space) / (size + space) + 1e-9)
    if columns < 1:
        raise HandError(f"a finger of L {l} um holds no poly cut")
    height = gate_rows_height()
    contact = R_PC / (ROWS * columns)
    neck = R_POLY * (NECK_NARROW / l + (POLY_GAP - NECK_NARROW) / (l + 2 * FLARE))
    mcon = R_MCON / (cuts(height, MCON) * max(1, cuts(columns * size + (columns - 1) * space, MCON)))
    via = R_VIA1 / cuts(height + 0.06, VIA1, VIA1_BORDER)
    return contact + neck + mcon + via


def gate_network(w, l, fingers, finger="magic"):
    """Gate path of one device of the RF form, Ohm: both ends of every finger in parallel,
    the fingers in parallel. finger 'magic' holds the half finger that Magic extracts,
    'distributed' the finger's own W/(12 L)."""
    w = _positive("w", w)
    l = _positive("l", l)
    fingers = int(_positive("fingers", fingers))
    end = gate_end(l)
    if finger == "magic":
        one = (end + R_POLY * (w / 2) / l) / 2
    elif finger == "distributed":
        one = end / 2 + R_POLY * w / (12 * l)
    else:
        raise HandError(f"finger must be 'magic' or 'distributed', not {finger!r}")
    return one / fingers


def bus_height(w):
    return min(2.0, math.floor((w - 0.21) / 3 / 0.01 + 1e-6) * 0.01)


def drain_network(device, w, l, fingers):
    """Drain path of one device of the RF form, Ohm: every drain strap (one per two fingers)
    through its diffusion contact, mcons, met1 and via1 to the DA bus, the straps in parallel."""
    if device not in R_DC:
        raise HandError(f"device must be nfet or pfet, not {device!r}")
    w = _positive("w", w)
    _positive("l", l)
    fingers = int(_positive("fingers", fingers))
    bus = bus_height(w)
    contact = R_DC[device] / cuts(w - 2 * DIFF_ENC, LICON)
    mcon = R_MCON / cuts(w + 2 * LI_EXT, MCON)
    via = R_VIA1 / cuts(bus, VIA1, VIA1_BORDER)
    # met1 from the middle of the strap up to the DA bus, 0.26 um wide
    rise = bus / 2 + BUS_SPACE + bus / 2
    metal = R_M1 * rise / 0.26
    return (contact + mcon + via + metal) / (fingers / 2)


def lumped_over_distributed(w, l, fingers):
    """How much the extracted gate path exceeds the distributed one."""
    return gate_network(w, l, fingers, "magic") / gate_network(w, l, fingers, "distributed")


def main():
    for device, w, fingers in (("nfet", 2.5, 24), ("pfet", 2.5, 36), ("nfet", 5.0, 12), ("pfet", 5.0, 18)):
        print(f"{device} {fingers} x {w} um: gate {gate_network(w, 0.35, fingers):.2f} Ohm as extracted,"
              f" {gate_network(w, 0.35, fingers, 'distributed'):.2f} Ohm distributed;"
              f" drain {drain_network(device, w, 0.35, fingers):.2f} Ohm")


if __name__ == "__main__":
    main()

"""Writes point_tt.wave, the rf window that goes with point_tt.log: run from this folder."""

import math

FREQUENCY = 434e6
CYCLES = 12.3
STEPS = (0.06e-9, 0.035e-9, 0.1e-9, 0.05e-9)

# input half swing, X-node shares (in phase, quadrature) and gate share of the case
HALF_SWING = 0.5e-3
SHARE_X, SHARE_XQ, SHARE_G = 0.85, -0.09, 0.77
VCM, GATE_LINE = 0.159, 0.482


def main():
    stop = 0.4e-6
    time = stop - CYCLES / FREQUENCY
    lines = ["# point_tt.wave: written by point_tt_wave.py from its formula",
             " time            rfp             x               g"]
    index = 0
    while time <= stop:
        phase = 2 * math.pi * FREQUENCY * time
        rfp = HALF_SWING * math.sin(phase)
        x_node = VCM - HALF_SWING * (SHARE_X * math.sin(phase) + SHARE_XQ * math.cos(phase))
        gate = GATE_LINE + HALF_SWING * SHARE_G * math.sin(phase)
        lines.append(" ".join(f"{value: .8e}" for value in (time, rfp, x_node, gate)))
        time += STEPS[index % len(STEPS)]
        index += 1
    with open("point_tt.wave", "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

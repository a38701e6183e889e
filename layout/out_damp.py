#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# out_damp.py    gdstk layout of the drains' neutralisation and damping
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import HEAD, label, mim_cap, rect, resistor, stack, start, tap_strip, write  # noqa: E402

# ------------------------------------------------------------------------------
# Devices (um)
# ------------------------------------------------------------------------------
NEUTRAL = 6.6       # 90 fF, the core's drain-source coupling
DAMP    = 15.8      # 0.5 pF a side
RES_W   = 5.73
RES_L   = 0.51      # 100 Ohm, two in parallel; Magic refuses the body at 0.50
RES_GAP = 1.0       # between the two resistors, on the axis

# ------------------------------------------------------------------------------
# Floorplan (um), mirrored about x = 0
# ------------------------------------------------------------------------------
GAP     = 2 * RES_W + RES_GAP + 2.0   # between the damping capacitors
SPACE   = 2.0       # between the neutralisation column and its damping capacitor
LEG     = 1.0       # width of a plate's leg down to the bottom edge
PORT_Y  = -2.5      # ends of the legs and tabs, where the ports are labelled
TAP_Y   = -4.0      # top of the substrate strip

# Each output's top plate serves three capacitors, and the bottom plates of
# its neutralisation pair go to the other half's sources: the lower capacitor
# to the first segment's, the upper to the second's.
HALVES = {
    -1: ("OUTP", ("dn", "dn2")),
    +1: ("OUTN", ("dp", "dp2")),
}

start("out_damp")


def mirror(side, x0, x1):
    """The box from x0 to x1 on the left, or its mirror image on the right."""
    return (x0, x1) if side < 0 else (-x1, -x0)


def half(side, output, sources):
    # damping capacitor, inner edge at the gap
    dx0, dx1 = mirror(side, -GAP / 2 - DAMP, -GAP / 2)
    mim_cap(dx0, 0.0, DAMP, DAMP)

    # neutralisation pair in a column outside it, one above the other
    nx0, nx1 = mirror(side, -GAP / 2 - DAMP - SPACE - NEUTRAL, -GAP / 2 - DAMP - SPACE)
    top = DAMP - NEUTRAL
    mim_cap(nx0, 0.0, NEUTRAL, NEUTRAL)
    mim_cap(nx0, top, NEUTRAL, NEUTRAL)

    # top plates joined in metal 4, across the gaps between the capacitors
    centre = (nx0 + nx1) / 2
    rect("met4", centre - 1.0, NEUTRAL - 0.5, centre + 1.0, top + 0.5)
    rect("met4", min(nx1, dx1) - 0.5, 2.3, max(nx0, dx0) + 0.5, 4.3)
    middle = (dx0 + dx1) / 2
    rect("met4", middle - 1.5, PORT_Y, middle + 1.5, 0.5)
    label(output, "met4", middle, PORT_Y + 0.5)

    # lower bottom plate straight down, the upper one round the outside
    first, second = sources
    rect("met3", centre - LEG / 2, PORT_Y, centre + LEG / 2, 0.0)
    label(first, "met3", centre, PORT_Y + 0.5)
    outer = nx0 - 1.5 - LEG if side < 0 else nx1 + 1.5
    rect("met3", outer, PORT_Y, outer + LEG, top + NEUTRAL / 2)
    rect("met3", min(outer, nx0), top + NEUTRAL / 2 - LEG / 2, max(outer + LEG, nx1), top + NEUTRAL / 2 + LEG / 2)
    label(second, "met3", outer + LEG / 2, PORT_Y + 0.5)


def build(path):
    # The halves are mirror images about the resistors, so OUTP and OUTN see
    # the same capacitors and the same wiring to their plates.
    for side, (output, sources) in HALVES.items():
        half(side, output, sources)

    # one common-mode plate under both damping capacitors and the gap
    rect("met3", -GAP / 2 - DAMP - 0.14, -0.14, GAP / 2 + DAMP + 0.14, DAMP + 0.14)

    # The resistors lie under the gap, mirrored about the axis, with their
    # upper heads up on the plate and their lower heads down to the strip.
    length = RES_L + 2 * HEAD
    y0 = 1.5
    for x0 in (-RES_GAP / 2 - RES_W, RES_GAP / 2):
        low, high = resistor(x0, y0, RES_W, RES_L, False)
        stack("met1", "met3", *high)
        rect("met1", low[0], TAP_Y - 0.45, low[2], low[3])
    rect("rpm", -RES_GAP / 2 - RES_W - 0.2, y0 - 0.2, RES_GAP / 2 + RES_W + 0.2, y0 + length + 0.2)

    width = GAP / 2 + DAMP + SPACE + NEUTRAL + 1.5 + LEG
    tap_strip(-width, TAP_Y - 0.45, width, TAP_Y, "psdm", True)
    label("VSS", "met1", 0.0, TAP_Y - 0.225)
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/out_damp.gds")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# in_damp.py    gdstk layout of the gates' common-mode damping
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import HEAD, label, mim_cap, rect, resistor, stack, start, tap_strip, write  # noqa: E402

# ------------------------------------------------------------------------------
# Devices (um)
# ------------------------------------------------------------------------------
CAP     = 15.8      # 0.5 pF a side
RES_W   = 5.73
RES_L   = 1.37      # 150 Ohm
GAP     = 8.0       # between the two capacitors, where the resistor lies
TAB     = 4.0       # width of the top-plate tabs up to the gate tracks
TAB_UP  = 3.0
TAP_Y   = -3.0      # substrate strip below the plates

start("in_damp")


def build(path):
    # capacitors mirrored about the resistor, on one shared bottom plate (cmg)
    left = mim_cap(0.0, 0.0, CAP, CAP)
    right = mim_cap(CAP + GAP, 0.0, CAP, CAP)
    rect("met3", -0.14, -0.14, 2 * CAP + GAP + 0.14, CAP + 0.14)

    # top plates up to the gate tracks of the cell above
    for net, box in (("INP", left), ("INN", right)):
        cx = (box[0] + box[2]) / 2
        rect("met4", cx - TAB / 2, CAP - 1.0, cx + TAB / 2, CAP + TAB_UP)
        label(net, "met4", cx, CAP + TAB_UP - 0.5)

    # The resistor lies under the shared plate, on the axis between the
    # capacitors, so both gates see the same path to it.
    x0 = CAP + (GAP - RES_W) / 2
    length = RES_L + 2 * HEAD
    y0 = (CAP - length) / 2
    low, high = resistor(x0, y0, RES_W, RES_L, False)
    rect("rpm", x0 - 0.2, y0 - 0.2, x0 + RES_W + 0.2, y0 + length + 0.2)
    stack("met1", "met3", *high)

    # lower head down to the substrate strip on VSS
    tap_strip(-0.14, TAP_Y - 0.45, 2 * CAP + GAP + 0.14, TAP_Y, "psdm", True)
    rect("met1", low[0], TAP_Y - 0.45, low[2], low[3])
    label("VSS", "met1", CAP + GAP / 2, TAP_Y - 0.225)
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/in_damp.gds")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rep_buf.py    gdstk layout of the replica follower and clamp
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (HEAD, cuts, label, mim_cap, mos, rect, resistor, start, tap_ring,  # noqa: E402
                 tap_strip, write)

# ------------------------------------------------------------------------------
# Devices (um)
# ------------------------------------------------------------------------------
# No device is matched to another, so the row is ordered for short buses.
# name: flavour, x of the diffusion, width, length, source, drain, gate
DEVICES = {
    "xmf":  ("nfet_g5v0d10v5", 0.0,  3.0,  0.5,  "VB",  "VPA",  "X"),
    "xmcx": ("nfet_g5v0d10v5", 3.0,  4.0,  0.5,  "VSS", "X",    "hold"),
    "xmcb": ("nfet_g5v0d10v5", 6.0,  2.0,  0.5,  "VSS", "VB",   "hold"),
    "xmpg": ("nfet_g5v0d10v5", 9.0,  2.0,  0.5,  "VSS", "hold", "VDD"),
    "xmpu": ("pfet_g5v0d10v5", 14.0, 0.42, 20.0, "VPA", "hold", "VSS"),
}
RS_X    = -7.0      # 5.5 kOhm sink, left of the ring
RS_Y    = -4.5
RS_L    = 5.1
CX      = 86.6      # 15 pF on X
CVB     = 64.0      # 8 pF on VB

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# metal 2 buses above the row (drains and sources) and below it (gates)
ABOVE   = {"VSS": 5.0, "VB": 6.0, "VPA": 7.0, "X": 8.0, "hold": 9.0}
BELOW   = {"hold": -2.0, "X": -3.0, "VDD": -4.0, "VSS": -5.0}
BUS     = 0.5
RING    = (-4.0, -6.0, 40.0, 10.0)     # inner edge of the substrate ring
RISERS  = {"hold": 38.0, "X": 39.0}    # metal 1 from a gate bus up to a drain bus
WELL    = (12.5, -1.3, 36.5, 1.2)      # n-well of the pull-up, on VPA
NTAPS   = (12.9, 35.3)
CVB_AT  = (-10.0, -20.0)
CX_AT   = (-10.0, 47.0)
PORT_X  = 70.0      # right end of the VPA and VDD buses
ISLAND  = {"VB": (57.0, 60.2), "X": (62.0, 65.0), "VSS": (55.5, 58.0)}

start("rep_buf")
spans = {}   # (level, net): leftmost and rightmost x on the bus


def reach(level, net, x0, x1):
    left, right = spans.get((level, net), (x0, x1))
    spans[(level, net)] = (min(left, x0), max(right, x1))


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def to_bus(x, y_from, net, level, half=0.16):
    """Metal 1 from y_from to the net's bus, with a via 1 on it."""
    y = (ABOVE if level == "above" else BELOW)[net]
    rect("met1", x - half, min(y_from, y - 0.25), x + half, max(y_from, y + 0.25))
    via1(x, y)
    reach(level, net, x - 0.25, x + 0.25)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
def devices():
    for name, (flavour, x0, width, length, source, drain, gate) in DEVICES.items():
        sources, drains, bar, box = mos(flavour, x0, 0.0, width, length, 1, well=False)
        if width < 0.49:
            # local interconnect a little past the kit's about a short strip's one
            # licon, clear of li's minimum area
            for x in sources + drains:
                rect("li", x - 0.085, width / 2 - 0.17, x + 0.085, width / 2 + 0.17)
        to_bus(sources[0], width, source, "above")
        to_bus(drains[0], width, drain, "above")

        # gate tab down from the middle of the bar
        centre = (bar[0] + bar[2]) / 2
        half = min(0.25, (bar[2] - bar[0]) / 2)
        rect("mcon", centre - 0.085, -0.7, centre + 0.085, -0.53)
        to_bus(centre, -0.42, gate, "below", half)

    # pull-up well, tapped at both ends of its long gate
    rect("nwell", *WELL)
    for x in NTAPS:
        tap_strip(x, -0.3, x + 0.45, 0.72, "nsdm", True)
        to_bus(x + 0.225, 0.72, "VPA", "above", 0.225)

    for net, x in RISERS.items():
        rect("met1", x - 0.16, BELOW[net] - 0.25, x + 0.16, ABOVE[net] + 0.25)
        via1(x, BELOW[net])
        via1(x, ABOVE[net])
        reach("below", net, x - 0.25, x + 0.25)
        reach("above", net, x - 0.25, x + 0.25)


# ------------------------------------------------------------------------------
# Sink resistor, ring and buses
# ------------------------------------------------------------------------------
def sink():
    low, high = resistor(RS_X, RS_Y, 0.35, RS_L, False)
    top = RS_Y + RS_L + 2 * HEAD
    rect("rpm", RS_X - 0.46, RS_Y - 0.2, RS_X + 0.81, top + 0.2)
    rect("met1", low[0], low[1], RING[0], low[1] + 0.47)
    rect("met1", RS_X, high[1], RS_X + 0.35, ABOVE["VB"] + 0.4)
    via1(RS_X + 0.175, ABOVE["VB"])
    reach("above", "VB", RS_X, RS_X + 0.35)


def ring():
    x0, y0, x1, y1 = RING
    tap_ring(x0, y0, x1, y1, "psdm")
    rect("hvi", x0 - 1.05, y0 - 1.05, x1 + 1.05, y1 + 1.05)
    for net, level in (("VSS", "above"), ("VSS", "below")):
        y = (ABOVE if level == "above" else BELOW)[net]
        via1(x1 + 0.225, y)
        reach(level, net, x1, x1 + 0.45)


def buses():
    for (level, net), (left, right) in spans.items():
        y = (ABOVE if level == "above" else BELOW)[net]
        rect("met2", left, y - BUS / 2, right, y + BUS / 2)


# ------------------------------------------------------------------------------
# Capacitors over the devices
# ------------------------------------------------------------------------------
def island(net, y):
    """Metal 2 bus end up through metal 3 to a metal 4 tab."""
    x0, x1 = ISLAND[net]
    reach("above" if y > 0 else "below", net, x0, x1)
    rect("met3", x0, y - 0.4, x1, y + 0.4)
    cuts("via2", x0, y - BUS / 2, x1, y + BUS / 2)
    if net != "VSS":
        rect("met4", x0, y - 0.4, x1, y + 0.4)
        cuts("via3", x0, y - 0.4, x1, y + 0.4)


def capacitors():
    # Both bottom plates are VSS, and the devices and their metal 1 and 2
    # lie under the VB capacitor, so the block is as large as its capacitors.
    vb = mim_cap(*CVB_AT, CVB, CVB)
    x = mim_cap(*CX_AT, CX, CX)
    rect("met3", vb[0] - 0.14, vb[3], vb[0] + 5.0, x[1])

    island("VB", ABOVE["VB"])
    rect("met4", vb[2] - 0.5, ABOVE["VB"] - 0.4, ISLAND["VB"][1], ABOVE["VB"] + 0.4)
    label("VB", "met4", ISLAND["VB"][1] - 0.5, ABOVE["VB"])

    island("X", ABOVE["X"])
    x0, x1 = ISLAND["X"]
    rect("met4", x0, ABOVE["X"] - 0.4, x1, x[1] + 0.5)
    label("X", "met4", (x0 + x1) / 2, 30.0)

    island("VSS", BELOW["VSS"])
    rect("met3", vb[2], BELOW["VSS"] - 0.4, ISLAND["VSS"][1], BELOW["VSS"] + 0.4)
    label("VSS", "met3", 0.0, CVB_AT[1] + 5.0)

    for net in ("VPA",):
        reach("above", net, PORT_X - 1.0, PORT_X)
        label(net, "met2", PORT_X - 0.5, ABOVE[net])
    reach("below", "VDD", PORT_X - 1.0, PORT_X)
    label("VDD", "met2", PORT_X - 0.5, BELOW["VDD"])


def build(path):
    devices()
    sink()
    ring()
    capacitors()
    buses()
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rep_buf.gds")

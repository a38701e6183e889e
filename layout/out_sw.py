#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# out_sw.py    gdstk layout of the output balun's load switch
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (HEAD, TAP, cuts, label, mim_cap, mos, mos_group, rect, resistor, stack, start,  # noqa: E402
                 tap_ring, tap_strip, via1_column, write)

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
SW_L      = 0.5
SW_W      = 10.0
SW_FINGER = 50          # fingers a row, six rows in two columns
COLUMNS   = (1.5, 44.0)
ROWS      = (3.5, 19.1, 34.7)
BUS_LOW   = (-3.0, -1.0)    # VSS bus of a row, from the bottom of its diffusion
BUS_HIGH  = (0.3, 2.3)      # RET bus, from the top
GATE_Y    = (0.8, 1.2)      # metal 1 joining the gate spines
VSS_BUS   = (ROWS[0] + BUS_LOW[0], ROWS[0] + BUS_LOW[1])
RET_BUS   = (ROWS[-1] + SW_W + BUS_HIGH[0], ROWS[-1] + SW_W + BUS_HIGH[1])
STRIPE    = 3.0
STRIPE_PITCH = 4.0
GATE_CAP  = (92.0, 2.5)
GATE_SIDE = 45.0
RES_X     = 87.5
RES_Y     = 2.5
LOGIC_X   = 94.0
LOGIC_TOP = 12.0
BAND_Y    = 13.0
TRACK     = 0.6         # track pitch, 0.4 of metal 2 each
WIDTH     = 138.0
HEIGHT    = 48.5

# the gate track lies lowest, so its drop to the switch crosses no other track
NETS = ["gate", "hpr", "HP_EN", "hpb", "hp", "hphb", "hph", "VDD", "VPA", "VSS"]
REACH = BAND_Y + len(NETS) * TRACK

start("out_sw")
taps = {net: [] for net in NETS}
ends = {net: [] for net in NETS}   # metal 2 that meets a track without a via


def track_y(net):
    return BAND_Y + NETS.index(net) * TRACK


# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------
def switch_row(x0, y0):
    """One row with each strip's metal 2 over its own strip and half, the drains
    up to a RET bus above and the sources down to a VSS bus below the gate bar.
    Plates over the whole row gave RET 0.81 pF of wiring capacitance."""
    sources, drains, bar, diff = mos("nfet_g5v0d10v5", x0, y0, SW_W, SW_L, SW_FINGER)
    middle = y0 + SW_W / 2
    y1 = y0 + SW_W
    for x in drains:
        via1_column(x, middle + 0.24, y1 - 0.05)
        rect("met2", x - 0.16, middle + 0.14, x + 0.16, y1 + BUS_HIGH[1])
    for x in sources:
        via1_column(x, y0 + 0.05, middle - 0.24)
        rect("met2", x - 0.16, y0 + BUS_LOW[0], x + 0.16, middle - 0.14)
    for low, high, base in (BUS_LOW + (y0,), BUS_HIGH + (y1,)):
        for level in ("met2", "met3"):
            rect(level, diff[0], base + low, diff[2], base + high)
        cuts("via2", diff[0], base + low, diff[2], base + high)

    # gate bar along metal 1 to the column's spine
    rect("met1", x0 - 1.0, y0 - 0.81, bar[2], y0 - 0.42)
    cuts("mcon", bar[0], y0 - 0.78, bar[2], y0 - 0.45, 0.0)
    spine = x0 - 0.8
    rect("via1", spine - 0.075, y0 - 0.69, spine + 0.075, y0 - 0.54)
    return diff


# The six rows are the same device in two columns of three, and alternate
# metal 4 stripes tie every row's RET bus to the top one and every VSS bus
# to the bottom one, so each row sees the same short strap.
rows = [switch_row(x, y) for x in COLUMNS for y in ROWS]
for x0 in COLUMNS:
    spine = x0 - 0.8
    rect("met2", spine - 0.2, GATE_Y[0], spine + 0.2, ROWS[-1] - 0.3)
    rect("via1", spine - 0.075, GATE_Y[0] + 0.125, spine + 0.075, GATE_Y[1] - 0.125)
    left, right = x0, rows[COLUMNS.index(x0) * len(ROWS)][2]
    count = int((right - left + STRIPE_PITCH - STRIPE) / STRIPE_PITCH)
    for k in range(count):
        sx0 = left + k * STRIPE_PITCH
        sx1 = sx0 + STRIPE
        to_ret = k % 2 == 0
        low = ROWS[0] + SW_W + BUS_HIGH[0] if to_ret else VSS_BUS[0]
        high = RET_BUS[1] if to_ret else ROWS[-1] + BUS_LOW[1]
        rect("met4", sx0, low, sx1, high)
        for y0 in ROWS:
            if to_ret:
                cuts("via3", sx0, y0 + SW_W + BUS_HIGH[0], sx1, y0 + SW_W + BUS_HIGH[1])
            else:
                cuts("via3", sx0, y0 + BUS_LOW[0], sx1, y0 + BUS_LOW[1])

# substrate taps between the rows, in local interconnect out to the ring
for y0 in ROWS[:-1]:
    tap_strip(0.0, y0 + SW_W + 1.1, rows[-1][2] + 0.4, y0 + SW_W + 1.55, "psdm", False)

sw_right = rows[-1][2]
rect("met4", COLUMNS[0], VSS_BUS[0], sw_right, VSS_BUS[1])
rect("met4", COLUMNS[0], RET_BUS[0], RES_X + 0.5, RET_BUS[1])
for x in (20.0, 62.0):
    stack("met1", "met4", x, -0.45, x + 4.0, 0.0)
    rect("met4", x, -0.45, x + 4.0, VSS_BUS[1])

# ------------------------------------------------------------------------------
# Gate capacitor and RET's bias resistor
# ------------------------------------------------------------------------------
# The gate capacitor covers the drivers, which are wired in metal 1 and 2
# under it.
mim_cap(GATE_CAP[0], GATE_CAP[1], GATE_SIDE, GATE_SIDE)
x0 = GATE_CAP[0] + 20.0
rect("met3", x0, GATE_CAP[1] + GATE_SIDE, x0 + 4.0, HEIGHT + TAP)
stack("met1", "met3", x0, HEIGHT, x0 + 4.0, HEIGHT + TAP)

resistor(RES_X, RES_Y, 0.35, 10.0, False)
rect("rpm", RES_X - 0.46, RES_Y - 0.2, RES_X + 0.35 + 0.46, RES_Y + 10.0 + 2 * HEAD + 0.2)
centre = RES_X + 0.175
end = RES_Y + 10.0 + 2 * HEAD
rect("met1", centre - 0.125, RES_Y - 0.9, centre + 0.125, RES_Y + 0.5)
stack("met1", "met2", centre - 0.3, RES_Y - 0.9, centre + 0.3, RES_Y - 0.2)
rect("met1", centre - 0.125, end - 0.5, centre + 0.125, end + 0.9)
stack("met1", "met4", centre - 0.3, end + 0.2, centre + 0.3, end + 0.9)
rect("met4", centre - 0.3, end + 0.2, centre + 0.3, RET_BUS[1])

# hpr from the resistor up to its track
hpr_y = track_y("hpr")
rect("met2", centre - 0.3, RES_Y - 0.9, centre + 0.3, hpr_y + 0.4)
ends["hpr"].append(centre)

# gate from the spines to the gate capacitor and up to its track
gate_x = LOGIC_X - 1.5
rect("met1", COLUMNS[0] - 1.0, GATE_Y[0], gate_x + 0.2, GATE_Y[1])
rect("via1", gate_x - 0.075, GATE_Y[0] + 0.125, gate_x + 0.075, GATE_Y[1] - 0.125)
rect("met2", gate_x - 0.2, GATE_Y[0], gate_x + 0.2, track_y("gate") + 0.4)
ends["gate"].append(gate_x)
stack("met1", "met4", GATE_CAP[0] - 1.9, GATE_Y[0] - 0.2, GATE_CAP[0] - 0.9, GATE_Y[1] + 0.2)
rect("met4", GATE_CAP[0] - 1.9, GATE_Y[0] - 0.2, GATE_CAP[0] + 1.0, GATE_CAP[1] + 1.0)


# ------------------------------------------------------------------------------
# Buffers, level shifter and driver
# ------------------------------------------------------------------------------


# flavour, width, length, fingers, drain, gate, source
BUFFERS_P = [
    ("pfet_01v8", 1.0, 0.15, 1, "hpb", "HP_EN", "VDD"),    # xib1p
    ("pfet_01v8", 1.0, 0.15, 1, "hp", "hpb", "VDD"),       # xib2p
    ("pfet_01v8", 1.0, 0.15, 1, "hpr", "HP_EN", "VDD"),    # xirp
]
BUFFERS_N = [
    ("nfet_01v8", 0.5, 0.15, 1, "hpb", "HP_EN", "VSS"),    # xib1n
    ("nfet_01v8", 0.5, 0.15, 1, "hp", "hpb", "VSS"),       # xib2n
    ("nfet_01v8", 0.5, 0.15, 1, "hpr", "HP_EN", "VSS"),    # xirn
]
SHIFTER_N = [
    ("nfet_g5v0d10v5", 4.0, 0.5, 1, "hphb", "hp", "VSS"),   # xlsnl
    ("nfet_g5v0d10v5", 4.0, 0.5, 1, "hph", "hpb", "VSS"),   # xlsnr
    ("nfet_g5v0d10v5", 2.0, 0.5, 1, "gate", "hphb", "VSS"), # xdrn
]
SHIFTER_P = [
    ("pfet_g5v0d10v5", 0.5, 1.0, 1, "hphb", "hph", "VPA"),  # xlspl
    ("pfet_g5v0d10v5", 0.5, 1.0, 1, "hph", "hphb", "VPA"),  # xlspr
    ("pfet_g5v0d10v5", 4.0, 0.5, 1, "gate", "hphb", "VPA"), # xdrp
]

x = LOGIC_X + 1.8
x = mos_group(x, BUFFERS_P, "p", "VDD", LOGIC_TOP, REACH, taps) + 3.5
x = mos_group(x, BUFFERS_N, "n", "VSS", LOGIC_TOP, REACH, taps) + 3.5
x = mos_group(x, SHIFTER_N, "n", "VSS", LOGIC_TOP, REACH, taps) + 4.5
logic_right = mos_group(x, SHIFTER_P, "p", "VPA", LOGIC_TOP, REACH, taps)

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
for net in NETS:
    y = track_y(net)
    xs = taps[net]
    left, right = min(xs + ends[net]) - 0.3, max(xs + ends[net]) + 0.3
    if net in ("HP_EN", "VDD", "VPA", "VSS"):
        right = WIDTH + TAP
    rect("met2", left, y, right, y + 0.4)
    for x in xs:
        rect("via1", x - 0.075, y + 0.125, x + 0.075, y + 0.275)
cuts("via1", WIDTH, track_y("VSS"), WIDTH + TAP, track_y("VSS") + 0.4)

# ------------------------------------------------------------------------------
# Ring and pins
# ------------------------------------------------------------------------------
tap_ring(0.0, 0.0, WIDTH, HEIGHT, "psdm", full_metal=True)
label("VSS", "met4", 40.0, sum(VSS_BUS) / 2)
label("RET", "met4", 40.0, sum(RET_BUS) / 2)
for net in ("HP_EN", "VDD", "VPA"):
    label(net, "met2", WIDTH - 0.5, track_y(net) + 0.2)

write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/out_sw.gds")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seg_sw.py    gdstk layout of the second segment's mode switches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (TAP, cuts, label, mim_cap, mos, mos_group, rect, stack, start, tap_ring,  # noqa: E402
                 tap_strip, via1_column, write)

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
SW_L      = 0.5
SW_W      = 10.0
WIDTH     = 92.5
CENTRE    = WIDTH / 2
CHANNEL   = 2.5         # half the gap between the two inputs' rows
CAP       = (4.0, 2.0)
CAP_SIDE  = 86.0
SHUNT_Y   = 93.0
SERIES_Y  = SHUNT_Y + 13.3
BUS_LOW   = (-3.0, -1.0)
BUS_HIGH  = (0.3, 2.3)
RISER     = 2.0
HEIGHT    = SERIES_Y + SW_W + BUS_HIGH[1] + 0.5
LOGIC_X   = 4.0
# The drivers sit at the top of the capacitor, just below the switches. At
# its foot gser carried 40 fF to VSS, which raised the high-power power-up
# surge at ff_cold by 0.7 mA.
LOGIC_TOP = 72.0
BAND_Y    = 73.0
TRACK     = 0.6

# gser and gshunt lie on top, so their routes up to the switches cross no track
NETS = ["VSS", "VPA", "VDD", "VOFF", "VCAS", "VCAS2", "hph", "hphb", "HP", "hpb", "HP_EN", "gshunt", "gser"]
REACH = BAND_Y + len(NETS) * TRACK
JOG   = (REACH + 1.0, REACH + 2.0)

start("seg_sw")
taps = {net: [] for net in NETS}
ends = {net: [] for net in NETS}   # metal 2 that meets a track without a via


def track_y(net):
    return BAND_Y + NETS.index(net) * TRACK


# ------------------------------------------------------------------------------
# Series and shunt switches
# ------------------------------------------------------------------------------
def switch(x0, y0, fingers):
    """One row with each strip's metal 2 over its own strip, the drains up to a
    bus above and the sources down to a bus below the gate bar, which keeps the
    RF nets' coupling to the fingers' opposite strips down."""
    sources, drains, bar, diff = mos("nfet_g5v0d10v5", x0, y0, SW_W, SW_L, fingers)
    middle = y0 + SW_W / 2
    y1 = y0 + SW_W
    for x in drains:
        via1_column(x, middle + 0.24, y1 - 0.05)
        rect("met2", x - 0.16, middle + 0.14, x + 0.16, y1 + BUS_HIGH[1])
    for x in sources:
        via1_column(x, y0 + 0.05, middle - 0.24)
        rect("met2", x - 0.16, y0 + BUS_LOW[0], x + 0.16, middle - 0.14)
    cuts("mcon", bar[0], y0 - 0.78, bar[2], y0 - 0.45, 0.0)
    return diff


def bus(x0, x1, y0, y1):
    for level in ("met2", "met3"):
        rect(level, x0, y0, x1, y1)
    cuts("via2", x0, y0, x1, y1)


# The two inputs' switches are placed as mirror images about the centre, series
# above shunt, so INP and INN see the same parasitics.
series_p = switch(CENTRE - CHANNEL - (31 * 0.29 + 30 * SW_L), SERIES_Y, 30)
shunt_p = switch(CENTRE - CHANNEL - (21 * 0.29 + 20 * SW_L), SHUNT_Y, 20)
series_n = switch(CENTRE + CHANNEL, SERIES_Y, 30)
shunt_n = switch(CENTRE + CHANNEL, SHUNT_Y, 20)

ring_low = SHUNT_Y + BUS_LOW[0]
for series, shunt, outer, riser, top_net, mid_net in (
        (series_p, shunt_p, 0.0, series_p[0] - 1.5 - RISER, "INP", "INP2"),
        (series_n, shunt_n, WIDTH, series_n[2] + 1.5, "INN", "INN2")):
    x0, x1 = min(series[0], shunt[0]), max(series[2], shunt[2])
    bus(series[0], series[2], SERIES_Y + SW_W + BUS_HIGH[0], SERIES_Y + SW_W + BUS_HIGH[1])
    bus(min(x0, riser), max(x1, riser + RISER), SHUNT_Y + SW_W + BUS_HIGH[0], SHUNT_Y + SW_W + BUS_HIGH[1])
    rect("met3", riser, SHUNT_Y + SW_W + BUS_HIGH[0], riser + RISER, HEIGHT)
    label(top_net, "met3", (series[0] + series[2]) / 2, SERIES_Y + SW_W + 1.3)
    label(mid_net, "met3", riser + RISER / 2, HEIGHT - 0.5)

    # VSS bus below the shunt, over a substrate tap that runs out to the ring
    left, right = sorted((outer, shunt[2] if outer == 0.0 else shunt[0]))
    bus(left, right, ring_low, ring_low + 2.0)
    tap_strip(left, ring_low + 0.3, right, ring_low + 0.75, "psdm", True)
    cuts("via1", left, ring_low + 0.3, right, ring_low + 0.75)

# gate bars across the channel, series on gser and shunt on gshunt
gser_x, gshunt_x = CENTRE - 0.7, CENTRE + 0.7
for y0, first, last in ((SERIES_Y, series_p, series_n), (SHUNT_Y, shunt_p, shunt_n)):
    rect("met1", first[0] + 0.29, y0 - 0.81, last[2] - 0.29, y0 - 0.42)
rect("via1", gser_x - 0.075, SERIES_Y - 0.69, gser_x + 0.075, SERIES_Y - 0.54)

# ------------------------------------------------------------------------------
# Buffers, level shifter, drivers and common-gate switches
# ------------------------------------------------------------------------------


# flavour, width of a finger, length, fingers, drain, gate, source
BUFFERS_P = [
    ("pfet_01v8", 1.0, 0.15, 1, "hpb", "HP_EN", "VDD"),          # xib1p
    ("pfet_01v8", 1.0, 0.15, 1, "HP", "hpb", "VDD"),             # xib2p
    ("pfet_01v8", 0.42, 4.0, 1, "gshunt", "HP", "VDD"),          # xdhp
]
BUFFERS_N = [
    ("nfet_01v8", 0.5, 0.15, 1, "hpb", "HP_EN", "VSS"),          # xib1n
    ("nfet_01v8", 0.5, 0.15, 1, "HP", "hpb", "VSS"),             # xib2n
    ("nfet_01v8", 2.0, 0.15, 1, "gshunt", "HP", "VSS"),          # xdhn
]
SHIFTER_N = [
    ("nfet_g5v0d10v5", 4.0, 0.5, 1, "hphb", "HP", "VSS"),        # xlsnl
    ("nfet_g5v0d10v5", 4.0, 0.5, 1, "hph", "hpb", "VSS"),        # xlsnr
    ("nfet_g5v0d10v5", 2.0, 0.5, 1, "gser", "hphb", "VSS"),      # xdsn
    ("nfet_g5v0d10v5", 5.0, 0.5, 1, "VCAS2", "hphb", "VOFF"),    # xcgn
]
SHIFTER_P = [
    ("pfet_g5v0d10v5", 0.5, 1.0, 1, "hphb", "hph", "VPA"),       # xlspl
    ("pfet_g5v0d10v5", 0.5, 1.0, 1, "hph", "hphb", "VPA"),       # xlspr
    ("pfet_g5v0d10v5", 0.42, 18.0, 1, "gser", "hphb", "VPA"),    # xdsp
    ("pfet_g5v0d10v5", 5.0, 0.5, 2, "VCAS2", "hphb", "VCAS"),    # xcgp
]

x = LOGIC_X + 1.8
x = mos_group(x, BUFFERS_P, "p", "VDD", LOGIC_TOP, REACH, taps) + 3.5
x = mos_group(x, BUFFERS_N, "n", "VSS", LOGIC_TOP, REACH, taps) + 3.5
x = mos_group(x, SHIFTER_N, "n", "VSS", LOGIC_TOP, REACH, taps) + 4.5
logic_right = mos_group(x, SHIFTER_P, "p", "VPA", LOGIC_TOP, REACH, taps)

# ------------------------------------------------------------------------------
# Gate routes up to the switches
# ------------------------------------------------------------------------------
# gser stays on metal 2 and gshunt goes over on metal 1, so the two cross
gser_turn, gshunt_turn = logic_right + 1.5, logic_right + 2.5
rect("met2", gser_turn - 0.2, track_y("gser"), gser_turn + 0.2, JOG[0] + 0.4)
rect("met2", gser_x - 0.2, JOG[0], gser_turn + 0.2, JOG[0] + 0.4)
rect("met2", gser_x - 0.2, JOG[0], gser_x + 0.2, SERIES_Y - 0.4)
ends["gser"].append(gser_turn)
taps["gshunt"].append(gshunt_turn)
rect("met1", gshunt_turn - 0.15, track_y("gshunt"), gshunt_turn + 0.15, JOG[1] + 0.4)
rect("met1", gshunt_x - 0.15, JOG[1], gshunt_turn + 0.15, JOG[1] + 0.4)
rect("met1", gshunt_x - 0.15, JOG[1], gshunt_x + 0.15, SHUNT_Y - 0.5)

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
PINS = ("HP_EN", "HP", "VCAS", "VOFF", "VCAS2", "VDD", "VPA", "VSS")
for net in NETS:
    y = track_y(net)
    xs = taps[net]
    left, right = min(xs + ends[net]) - 0.3, max(xs + ends[net]) + 0.3
    if net in PINS:
        left = -TAP
    rect("met2", left, y, right, y + 0.4)
    for x in xs:
        rect("via1", x - 0.075, y + 0.125, x + 0.075, y + 0.275)
cuts("via1", -TAP, track_y("VSS"), 0.0, track_y("VSS") + 0.4)

# ------------------------------------------------------------------------------
# VCAS2 capacitor over the drivers
# ------------------------------------------------------------------------------
mim_cap(CAP[0], CAP[1], CAP_SIDE, CAP_SIDE)
y = track_y("VCAS2")
stack("met2", "met4", 1.0, y, 2.0, y + 0.4)
rect("met4", 1.0, y, CAP[0] + 1.0, y + 0.4)
rect("met3", 10.0, -TAP, 14.0, CAP[1])
stack("met1", "met3", 10.0, -TAP, 14.0, 0.0)

# ------------------------------------------------------------------------------
# Ring and pins
# ------------------------------------------------------------------------------
tap_ring(0.0, 0.0, WIDTH, HEIGHT, "psdm", full_metal=True)
label("VSS", "met1", CENTRE, -TAP / 2)
for net in PINS[:-1]:
    label(net, "met2", 0.5, track_y(net) + 0.2)

write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/seg_sw.gds")

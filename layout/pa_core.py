#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pa_core.py    gdstk layout of the cascode power cell
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (HEAD, STRIP, TAP, cuts, gate_bar, label, mos_row, rect, resistor, snap,  # noqa: E402
                 stack, start, tap_ring, tap_strip, via1_column, write)

# ------------------------------------------------------------------------------
# Devices and wells (um)
# ------------------------------------------------------------------------------
CS_L     = 0.18
CS_W     = 3.0
CG_L     = 0.5
CG_W     = 8.0
FINGERS  = 50       # real fingers in one A or B stripe
GAP_SIDE = 0.40     # device diffusion to its p-tap ring, left and right
GAP_LOW  = 1.30     # below, where the gate bar runs
GAP_HIGH = 0.90     # above, where the dummy gates are contacted
WELL_GAP = 0.50     # p-tap ring to the n-well hole
RING     = 2.00     # n-well ring, 0.5 of it outside the deep n-well
DNW_IN   = 1.50     # deep n-well beyond the n-well hole
SPLIT2   = 0.14     # half the gap between drain and source plates, metal 2
SPLIT3   = 0.20     # and metal 3, both wider than 3 um
BUS_LOW  = (-3.0, -1.0)   # common-gate source bus, from the bottom of the row
BUS_HIGH = (0.3, 2.8)     # common-gate drain bus, from the top of the row

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
PITCH    = 46.0     # column of a half's stripe, set by the common-gate row
R_PITCH  = 14.0     # column of the replica
ORDER    = "CDABRBADC"
SPAN     = sum(R_PITCH if half == "R" else PITCH for half in ORDER)
RIGHT    = SPAN + 2.0     # resistors start here
WIDTH    = RIGHT + 58.0   # inner edge of the guard ring at the right
TOP      = 99.2

# half: gate, body, drain, output, cascode gate
HALVES = {
    "A": ("INP",  "BP",  "dp",  "OUTP", "VCAS"),
    "B": ("INN",  "BN",  "dn",  "OUTN", "VCAS"),
    "C": ("INP2", "BP2", "dp2", "OUTP", "VCAS2"),
    "D": ("INN2", "BN2", "dn2", "OUTN", "VCAS2"),
}

# metal 4 tracks, bottom and top. Each runs from the first to the last shape
# that lands on it. Only the output tracks carry drain current, and the rest
# are narrow to keep the drain nets' capacitance down.
TRACKS = {
    "VPA":  (7.0, 8.5),     "INP":  (9.5, 10.3),    "INN":   (11.3, 12.1),
    "INP2": (13.1, 13.9),   "INN2": (14.9, 15.7),   "VB":    (16.7, 17.5),
    "BP":   (32.2, 32.8),   "BN":   (33.8, 34.4),   "BR":    (35.4, 36.0),
    "dr":   (37.0, 37.6),   "BP2":  (38.6, 39.2),   "BN2":   (40.2, 40.8),
    "dp":   (52.9, 53.5),   "dn":   (55.5, 56.1),   "dp2":   (58.1, 58.7),
    "dn2":  (60.7, 61.3),   "VCAS": (63.9, 64.7),   "VCAS2": (65.7, 66.5),
    "OUTP": (82.2, 88.2),   "OUTN": (90.2, 96.2),   "X":     (97.2, 98.0),
}
NECK     = 8.0            # metal 3 between the rows and up to the outputs
CROSS    = 3.0            # the same where it passes under the other output
VSS_BUS  = (0.0, 6.0)     # metal 3 and 4
CS_Y     = 23.95          # bottom of the common-source diffusion
CG_Y     = 70.7           # bottom of the common-gate diffusion
ZONE_Y   = 43.0           # bottom of the body resistor row

start("pa_core")
reached = {}   # net: leftmost and rightmost x of the shapes on its track


def placement():
    """Half (R for the replica), centre and width of every column from the left."""
    columns, x = [], 0.0
    for half in ORDER:
        width = R_PITCH if half == "R" else PITCH
        columns.append((half, x + width / 2, width))
        x += width
    return columns


CENTRE = placement()[ORDER.index("R")][1]


def land(net, x0, x1):
    """Cuts from x0 to x1 onto the net's track, which is stretched to reach them."""
    bottom, top = TRACKS[net]
    cuts("via3", x0, bottom, x1, top)
    left, right = reached.get(net, (x0, x1))
    reached[net] = (min(left, x0), max(right, x1))


def drop(x, y_from, net, width=0.6):
    """A metal 2 riser from a via 1 pad at y_from to the net's track, where it climbs to metal 4."""
    bottom, top = TRACKS[net]
    rect("met2", x - width / 2, min(y_from, bottom), x + width / 2, max(y_from, top))
    stack("met2", "met3", x - width / 2, bottom, x + width / 2, top)
    land(net, x - width / 2, x + width / 2)


# ------------------------------------------------------------------------------
# Taps and wells
# ------------------------------------------------------------------------------
def isolated_well(x0, y0, x1, y1):
    """p-tap ring, n-well ring and deep n-well around a device box. Returns the x of the
    p-tap sides, the x of the n-tap sides and the n-tap ring's inner box."""
    px0, py0, px1, py1 = x0 - GAP_SIDE, y0 - GAP_LOW, x1 + GAP_SIDE, y1 + GAP_HIGH
    tap_ring(px0, py0, px1, py1, "psdm")
    hx0, hy0, hx1, hy1 = px0 - TAP - WELL_GAP, py0 - TAP - WELL_GAP, px1 + TAP + WELL_GAP, py1 + TAP + WELL_GAP
    rect("nwell", hx0 - RING, hy0 - RING, hx1 + RING, hy0)
    rect("nwell", hx0 - RING, hy1, hx1 + RING, hy1 + RING)
    rect("nwell", hx0 - RING, hy0, hx0, hy1)
    rect("nwell", hx1, hy0, hx1 + RING, hy1)
    rect("dnwell", hx0 - DNW_IN, hy0 - DNW_IN, hx1 + DNW_IN, hy1 + DNW_IN)
    inset = (RING - TAP) / 2
    nbox = (hx0 - inset, hy0 - inset, hx1 + inset, hy1 + inset)
    tap_ring(*nbox, "nsdm")
    return (px0 - TAP / 2, px1 + TAP / 2), (nbox[0] - TAP / 2, nbox[2] + TAP / 2), (px0, py0, px1, py1), nbox


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
def dummy_gate(gx, y0, y1, outer, tap_x):
    """Dummy poly up to a contact, tied in local interconnect to its outer diffusion and the p-tap ring."""
    rect("poly", gx, y0 - 0.13, gx + CS_L, y1 + 0.2)
    pad = (gx - 0.15, gx + CS_L) if outer < gx else (gx, gx + CS_L + 0.15)
    centre = (pad[0] + pad[1]) / 2
    rect("poly", pad[0], y1 + 0.2, pad[1], y1 + 0.53)
    rect("licon", centre - 0.085, y1 + 0.28, centre + 0.085, y1 + 0.45)
    rect("npc", pad[0] - 0.1, y1 + 0.18, pad[1] + 0.1, y1 + 0.55)
    rect("li", outer - 0.085, y1 - 0.1, outer + 0.085, y1 + 0.53)
    rect("li", min(tap_x, centre) - 0.085, y1 + 0.2, max(tap_x, centre) + 0.085, y1 + 0.53)


# ------------------------------------------------------------------------------
# Stripes
# ------------------------------------------------------------------------------
def cs_stripe(cx, fingers, gate, body, well, well_up=False):
    """Common-source fingers D S D ... D with a dummy at each end, in their own isolated well.
    Returns the drain strips' extent for the column above."""
    roles = ["B"] + ["D", "S"] * (fingers // 2) + ["D", "B"]
    width = len(roles) * STRIP + (len(roles) - 1) * CS_L
    x0, y0 = snap(cx - width / 2), CS_Y
    y1 = y0 + CS_W
    middle = y0 + CS_W / 2
    centres, (dx0, dx1), bar, dummies = mos_row(x0, y0, CS_W, CS_L, roles)
    ptap, ntap, pbox, nbox = isolated_well(dx0, y0, dx1, y1)
    for gx, outer in dummies:
        dummy_gate(gx, y0, y1, outer, ptap[0] if outer < gx else ptap[1])

    # gate bar to the gate track
    ends = (centres[0], centres[-1])
    gate_bar(bar, y0, ends)
    for x in ends:
        drop(x, y0 - 0.46, gate)

    # sources down to the ground bus
    sources = [x for x, role in zip(centres, roles) if role == "S"]
    sx0, sx1 = sources[0] - 0.2, sources[-1] + 0.2
    rect("met2", sx0, y0 - 1.0, sx1, middle - SPLIT2)
    cuts("via2", sx0, y0 - 1.0, sx1, middle - SPLIT3)
    rect("met3", sx0, VSS_BUS[0], sx1, middle - SPLIT3)

    # drains up, as metal 2 and 3 over the upper half and beyond the well
    drains = [x for x, role in zip(centres, roles) if role == "D"]
    ex0, ex1 = drains[0] - 0.2, drains[-1] + 0.2
    rect("met2", ex0, middle + SPLIT2, ex1, nbox[3] + TAP)
    cuts("via2", ex0, middle + SPLIT3, ex1, nbox[3] + TAP)

    # body and well taps out on metal 2
    for x in ptap:
        cuts("via1", x - TAP / 2, pbox[3] - 0.6, x + TAP / 2, pbox[3] + TAP)
        drop(x, pbox[3] - 0.6, body)
    for x in ntap:
        if well_up:
            cuts("via1", x - TAP / 2, nbox[3] - 0.6, x + TAP / 2, nbox[3] + TAP)
            drop(x, nbox[3] - 0.6, well)
        else:
            cuts("via1", x - TAP / 2, nbox[1] - TAP, x + TAP / 2, nbox[1] + 0.6)
            drop(x, nbox[1] + 0.6, well)
    return ex0, ex1, nbox[3] + TAP


def cg_block(cx, fingers, gate):
    """Common-gate fingers S D S ... S on the substrate, with a source bus below and a drain bus above."""
    roles = ["S"] + ["D", "S"] * (fingers // 2)
    width = len(roles) * STRIP + (len(roles) - 1) * CG_L
    x0, y0 = snap(cx - width / 2), CG_Y
    middle = y0 + CG_W / 2
    centres, (dx0, dx1), bar, _ = mos_row(x0, y0, CG_W, CG_L, roles, high_voltage=True)
    rect("hvi", dx0 - 0.6, y0 - 1.1, dx1 + 0.6, y0 + CG_W + 0.6)

    ends = (dx0 - 0.8, dx1 + 0.8)
    gate_bar(bar, y0, ends)
    for x in ends:
        drop(x, y0 - 0.46, gate)

    sources = [x for x, role in zip(centres, roles) if role == "S"]
    drains = [x for x, role in zip(centres, roles) if role == "D"]
    sx0, sx1 = sources[0] - 0.2, sources[-1] + 0.2
    ex0, ex1 = drains[0] - 0.2, drains[-1] + 0.2
    # Each strip's metal 2 stays over its own strip and half and meets a bus
    # outside the row. Plates over the whole row gave 138 fF from drain to
    # source a side, which took the core's Rollett factor below 1 at 10 GHz.
    y1 = y0 + CG_W
    for x in sources:
        rect("met2", x - 0.16, y0 + BUS_LOW[0], x + 0.16, middle - SPLIT2)
    for x in drains:
        rect("met2", x - 0.16, middle + SPLIT2, x + 0.16, y1 + BUS_HIGH[1])
    for (low, high), base, (a, b) in ((BUS_LOW, y0, (sx0, sx1)), (BUS_HIGH, y1, (ex0, ex1))):
        rect("met2", a, base + low, b, base + high)
        rect("met3", a, base + low, b, base + high)
        cuts("via2", a, base + low, b, base + high)

    # substrate taps above the row, joined to the strips between columns, for latch-up
    if dx1 - dx0 > 10:
        left, right = snap(cx - PITCH / 2), snap(cx + PITCH / 2)
    else:
        left, right = snap(cx - R_PITCH / 2), snap(cx + R_PITCH / 2)
    tap_strip(left + TAP / 2, y0 + CG_W + 1.4, right - TAP / 2, y0 + CG_W + 1.4 + TAP, "psdm", True)


def column(cx, fingers, gate, body, well, drain, output, cascode, well_up=False):
    """One CS stripe, its CG block above, and the metal 3 necks between them and up to the output."""
    cs = cs_stripe(cx, fingers, gate, body, well, well_up)
    cg_block(cx, fingers, cascode)
    half = min(NECK, cs[1] - cs[0]) / 2
    rect("met3", cs[0], CS_Y + CS_W / 2 + SPLIT3, cs[1], cs[2])
    rect("met3", cx - half, cs[2] - 1.0, cx + half, CG_Y + BUS_LOW[1])
    land(drain, cx - half, cx + half)

    # Under another output's track the neck narrows, to keep the coupling
    # between the outputs down.
    start = CG_Y + CG_W + BUS_HIGH[0]
    bottom, top = TRACKS[output]
    under = [low for low, _ in (TRACKS["OUTP"], TRACKS["OUTN"]) if low < bottom]
    if under:
        narrow = min(CROSS, 2 * half) / 2
        rect("met3", cx - half, start, cx + half, min(under) - 0.5)
        rect("met3", cx - narrow, min(under) - 0.5, cx + narrow, bottom)
        start = bottom
    rect("met3", cx - half, start, cx + half, top)
    land(output, cx - half, cx + half)


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------
def to_track(head, net):
    """Metal up from a wide resistor head and along metal 3 to the net's track."""
    x0, y0, x1, y1 = head
    bottom, top = TRACKS[net]
    stack("met1", "met3", x0, y0, x1, y1)
    rect("met3", x0, min(y0, bottom), x1, max(y1, top))
    land(net, x0, x1)


def narrow_to_track(x, y_end, outward, net):
    """A metal 1 pad beyond the end of a 0.35 um resistor, up to metal 3 and along it to the track."""
    y0, y1 = (y_end - 0.5, y_end + 0.9) if outward > 0 else (y_end - 0.9, y_end + 0.5)
    rect("met1", x - 0.125, y0, x + 0.125, y1)
    px0, px1 = x - 0.3, x + 0.3
    py0, py1 = (y_end + 0.2, y_end + 0.9) if outward > 0 else (y_end - 0.9, y_end - 0.2)
    stack("met1", "met3", px0, py0, px1, py1)
    bottom, top = TRACKS[net]
    rect("met3", px0, min(py0, bottom), px1, max(py1, top))
    land(net, px0, px1)


def resistors():
    # gate feeds, 400 Ohm, VB to INP and INN
    low = TRACKS["VPA"][0]
    rgp = resistor(RIGHT, low, 5.73, 6.3, True)
    rgn = resistor(RIGHT + 2.6, low + 6.73, 5.73, 6.3, True)
    to_track(rgp[0], "VB")
    to_track(rgn[0], "VB")
    to_track(rgp[1], "INP")
    to_track(rgn[1], "INN")
    rect("rpm", RIGHT - 0.2, low - 0.2, RIGHT + 2.6 + 10.46 + 0.2, low + 6.73 + 5.73 + 0.2)

    # drain damping, 4 kOhm, OUTP and OUTN to VPA
    out_p, out_n = TRACKS["OUTP"][0], TRACKS["OUTN"][0]
    rdp = resistor(RIGHT, out_p, 1.41, 16.8, True)
    rdn = resistor(RIGHT, out_n, 1.41, 16.8, True)
    to_track(rdp[0], "OUTP")
    to_track(rdn[0], "OUTN")
    rect("rpm", RIGHT - 0.2, out_p - 0.2, RIGHT + 20.96 + 0.2, out_n + 2.85 + 0.2)
    vx0, vx1 = rdp[1][0], rdp[1][2]
    for head in (rdp[1], rdn[1]):
        stack("met1", "met3", *head)
    rect("met3", vx0, TRACKS["VPA"][0], vx1, rdn[1][3])
    land("VPA", vx0, vx1)

    # body resistors and the replica's 50 in series, vertical, ends out below and above
    length = 3.05 + 2 * HEAD
    chain = [RIGHT + k * 1.0 for k in range(50)]
    for k, x in enumerate(chain):
        resistor(x, ZONE_Y, 0.35, 3.05, False)
        if k < 49:
            y = ZONE_Y + length - 0.9 if k % 2 == 0 else ZONE_Y
            rect("li", x, y, chain[k + 1] + 0.35, y + 0.9)
    narrow_to_track(chain[0] + 0.175, ZONE_Y, -1, "BR")
    narrow_to_track(chain[-1] + 0.175, ZONE_Y, -1, "dr")
    body = {"BP": "dp", "BN": "dn", "BP2": "dp2", "BN2": "dn2"}
    for k, (low, high) in enumerate(body.items()):
        x = RIGHT + 51.0 + k * 1.0
        resistor(x, ZONE_Y, 0.35, 3.05, False)
        narrow_to_track(x + 0.175, ZONE_Y, -1, low)
        narrow_to_track(x + 0.175, ZONE_Y + length, 1, high)
    rect("rpm", RIGHT - 0.46, ZONE_Y - 0.2, x + 0.35 + 0.46, ZONE_Y + length + 0.2)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def guard(edges):
    """Substrate ring round the cell, strips between the columns, and the ground bus."""
    tap_ring(-1.0, 0.45, WIDTH, TOP, "psdm", full_metal=True)
    stack("met1", "met3", -1.0 - TAP, 0.0, WIDTH + TAP, 0.45)
    stack("met3", "met4", -1.0 - TAP, VSS_BUS[0], RIGHT - 1.0, VSS_BUS[1])
    label("VSS", "met3", CENTRE, sum(VSS_BUS) / 2)
    for x in edges + [RIGHT - 1.0]:
        tap_strip(x - TAP / 2, 0.45, x + TAP / 2, TOP, "psdm", True)


def tracks():
    """Every track between its first and last landing. The outputs are
    labelled at the replica, so that the halves on either side share the
    track's current and its resistance equally."""
    for net, (bottom, top) in TRACKS.items():
        left, right = reached[net]
        rect("met4", left, bottom, right, top)
        x = CENTRE if net in ("OUTP", "OUTN") else left + 0.3
        label(net, "met4", x, (bottom + top) / 2)


def build(path):
    edges = []
    for half, cx, width in placement():
        if half == "R":
            column(cx, 2, "VB", "BR", "X", "dr", "X", "VCAS", well_up=True)
        else:
            gate, body, drain, output, cascode = HALVES[half]
            column(cx, FINGERS, gate, body, "VPA", drain, output, cascode)
        edges.append(cx + width / 2)
    resistors()
    guard(edges[:-1])
    tracks()
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds")

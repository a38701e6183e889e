#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_cmp.py    gdstk layout of the trim current comparator
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (HEAD, device, draw_device, label, mim_cap, mos_width, rect, resistor, snap, start,  # noqa: E402
                 tap_strip, write)

# ------------------------------------------------------------------------------
# Rows, channels and trunks (um)
# ------------------------------------------------------------------------------
# Devices lie in rows and are wired in metal 1 and 2. Every terminal rises on
# metal 3 to a metal 4 track of its net in the channel below its row, and each
# net's tracks meet on a metal 3 trunk at the right of the block.
GAP      = 2.6      # diffusion to diffusion along a row
REACH    = 0.9      # how far a terminal's riser may sit beyond its device
TRACK    = 1.2      # metal 4 track pitch in a channel, wider than 0.8 against coupling
RISER    = 0.8      # metal 3 riser pitch in a row
TRUNK    = 1.6      # metal 3 trunk pitch at the right
TAP_LOW  = 1.6      # tap strip bottom below the diffusion
LEFT     = 2.0      # first device of every row

WELL = {"n": None, "nh": None, "p": 0.18, "ph": 0.33}
PFET = {"p", "ph"}


def res(name, width, length, first, second):
    return {"name": name, "res": True, "w": width, "l": length, "a": first, "b": second}


def extent(item):
    if item.get("res"):
        return item["l"] + 2 * HEAD
    return mos_width(item["nf"], item["l"])


def nets_of(row):
    kind, well, items = row
    found = {well}
    for item in items:
        found |= {item["a"], item["b"]} if item.get("res") else {item["d"], item["g"], item["s"]}
    return sorted(found)


def draw_resistor(item, x0, y0, terminals):
    heads = resistor(x0, y0, item["w"], item["l"], True)
    rect("rpm", x0 - 0.2, y0 - 0.2, x0 + extent(item) + 0.2, y0 + item["w"] + 0.2)
    for net, (hx0, hy0, hx1, hy1) in zip((item["a"], item["b"]), heads):
        yc = (hy0 + hy1) / 2

        def pad(xr, yc=yc):
            rect("via1", xr - 0.075, yc - 0.075, xr + 0.075, yc + 0.075)
            rect("met2", xr - 0.2, yc - 0.2, xr + 0.2, yc + 0.2)
        terminals.append((net, yc, hx0 + 0.2, hx1 - 0.2, (hx0 + hx1) / 2, pad))
    return x0 + extent(item), y0 + item["w"]


def assign(terminals):
    """A riser x for every terminal, narrowest ranges first, RISER apart."""
    taken, chosen = [], {}
    for index in sorted(range(len(terminals)), key=lambda k: terminals[k][3] - terminals[k][2]):
        net, y, lo, hi, prefer, _ = terminals[index]
        steps = int((hi - lo) / 0.05) + 1
        candidates = sorted((snap(lo + k * 0.05) for k in range(steps)), key=lambda x: abs(x - prefer))
        for x in candidates:
            if all(abs(x - other) >= RISER for other in taken):
                taken.append(x)
                chosen[index] = x
                break
        else:
            raise ValueError(f"no room for a riser of {net} between {lo:.2f} and {hi:.2f}")
    return chosen


def build_rows(rows, ports, full=(), first=(), last=()):
    """Draws the rows from the bottom, each over its own channel, and the trunks
    at the right. Returns the trunk x of every net, the rows' bands and the height."""
    # Tracks and trunks in one order: the nets in first, the others, those in
    # last, and VSS outermost, where a capacitor's bottom plate can reach it.
    def place(net):
        if net in first:
            return (False, -2, first.index(net), "")
        return (net == "VSS", last.index(net) if net in last else -1, net in ports, net)

    y = 1.0
    tracks = []      # net, y, leftmost riser
    bands = []
    right = LEFT
    for kind, well, items in rows:
        nets = sorted(nets_of((kind, well, items)), key=place)
        row_tracks = {net: y + 0.2 + k * TRACK for k, net in enumerate(nets)}
        y0 = y + len(nets) * TRACK + 2.6
        x, top, terminals = LEFT, y0, []
        for item in items:
            draw = draw_resistor if item.get("res") else draw_device
            x1, y1 = draw(item, x, y0, terminals)
            top = max(top, y1)
            x = x1 + GAP
        x_end = x - GAP

        # tap strip under the gates, and the well or thick-oxide area round the row
        ty0, ty1 = y0 - TAP_LOW, y0 - TAP_LOW + 0.45
        implant = "nsdm" if kind in PFET else "psdm"
        tap_strip(LEFT - 0.7, ty0, x_end + 0.7, ty1, implant, True)
        if WELL[kind]:
            margin = WELL[kind]
            rect("nwell", LEFT - 0.7 - margin, ty0 - margin, x_end + 0.7 + margin, top + margin)
        if kind in ("nh", "ph"):
            rect("hvi", LEFT - 1.2, ty0 - 0.5, x_end + 1.2, top + 0.7)

        def tap_pad(xr, yc=(ty0 + ty1) / 2):
            rect("via1", xr - 0.075, yc - 0.075, xr + 0.075, yc + 0.075)
            rect("met2", xr - 0.2, yc - 0.2, xr + 0.2, yc + 0.2)
        terminals.append((well, (ty0 + ty1) / 2, LEFT, x_end, LEFT + 0.5, tap_pad))

        # risers down to the channel
        spans = {}
        for index, xr in assign(terminals).items():
            net, yt, _lo, _hi, _prefer, strap = terminals[index]
            yt = snap(yt)
            strap(xr)
            yk = row_tracks[net]
            rect("via2", xr - 0.1, yt - 0.1, xr + 0.1, yt + 0.1)
            rect("met3", xr - 0.2, yk - 0.2, xr + 0.2, yt + 0.2)
            rect("via3", xr - 0.1, yk - 0.1, xr + 0.1, yk + 0.1)
            spans[net] = min(spans.get(net, xr), xr)
        for net, x_from in spans.items():
            tracks.append((net, row_tracks[net], x_from))
        bands.append((y0, top))
        right = max(right, x_end + 1.5)
        y = top + 1.4

    # Trunks at the right, ports running the block's full height. Inner nets
    # are labelled too, because the benches probe them by name and Magic
    # names only labelled nets.
    order = sorted({net for net, _, _ in tracks}, key=place)
    trunk = {net: right + 1.0 + k * TRUNK for k, net in enumerate(order)}
    height = y
    for net, yk, x_from in tracks:
        rect("met4", x_from - 0.2, yk - 0.2, trunk[net] + 0.2, yk + 0.2)
        rect("via3", trunk[net] - 0.1, yk - 0.1, trunk[net] + 0.1, yk + 0.1)
    for net in order:
        ys = [yk for name, yk, _ in tracks if name == net]
        low, high = (0.0, height) if net in ports or net in full else (min(ys), max(ys) + 0.4)
        rect("met3", trunk[net] - 0.2, low - 0.2, trunk[net] + 0.2, high + 0.2)
        label(net, "met3", trunk[net], high)
    return trunk, bands, height


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The tester mirror's diodes and outputs are split in halves, placed A B B A
# in each row, so that the pair shares a centroid along the row.
MIRROR = [
    device("xmi_a", "nfet_01v8", 10.0, 2.0, 4, "n1", "u", "VSS"),
    device("xmo_a", "nfet_01v8", 10.0, 2.0, 4, "n2", "u", "VSS"),
    device("xmo_b", "nfet_01v8", 10.0, 2.0, 4, "n2", "u", "VSS"),
    device("xmi_b", "nfet_01v8", 10.0, 2.0, 4, "n1", "u", "VSS"),
]
CASCODE = [
    device("xmic_a", "nfet_01v8", 10.0, 0.5, 4, "u", "ITRIM", "n1"),
    device("xmoc_a", "nfet_01v8", 10.0, 0.5, 4, "sense", "ITRIM", "n2"),
    device("xmoc_b", "nfet_01v8", 10.0, 0.5, 4, "sense", "ITRIM", "n2"),
    device("xmic_b", "nfet_01v8", 10.0, 0.5, 4, "u", "ITRIM", "n1"),
]
SMALL = [
    res("rcb", 1.0, 7.0, "ITRIM", "u"),
    device("xmen", "nfet_01v8", 4.0, 0.15, 1, "a", "EN", "sense"),
    device("xmoff", "nfet_01v8", 1.0, 0.15, 1, "ITRIM", "enb", "VSS"),
    device("xmrst", "nfet_01v8", 1.0, 0.15, 1, "sense", "enb", "VSS"),
    device("xn1", "nfet_01v8_lvt", 4.0, 0.15, 1, "senseb", "sense", "VSS"),
    device("xn2", "nfet_01v8", 1.0, 0.15, 1, "sensed", "senseb", "VSS"),
    device("xn4", "nfet_01v8", 1.0, 0.15, 1, "CMP", "sensed", "VSS"),
    device("xn3", "nfet_01v8", 0.42, 0.15, 1, "enb", "EN", "VSS"),
]
INPUT = [
    device("xmc", "nfet_g5v0d10v5", 5.0, 0.5, 2, "ICOPY", "VDD", "a"),
]
LOGIC = [
    device("xp1", "pfet_01v8", 0.42, 2.0, 1, "senseb", "sense", "VDD"),
    device("xp2", "pfet_01v8", 2.0, 0.15, 1, "sensed", "senseb", "VDD"),
    device("xp4", "pfet_01v8", 2.0, 0.15, 1, "CMP", "sensed", "VDD"),
    device("xp3", "pfet_01v8", 0.84, 0.15, 1, "enb", "EN", "VDD"),
]
PORTS = ["VDD", "VSS", "EN", "ICOPY", "ITRIM", "CMP"]


def build(path):
    start("trim_cmp")
    rows = [("n", "VSS", MIRROR), ("n", "VSS", CASCODE), ("n", "VSS", SMALL),
            ("nh", "VSS", INPUT), ("p", "VDD", LOGIC)]
    # EN's tracks and trunk come first, beside VDD's and sensed's, and senseb
    # and CMP last, beside VSS, so that no inverter's input lies beside its
    # output and EN lies beside neither. CMP beside EN took 13.8 fF from it,
    # and EN's rise kicked CMP, held high, to 1.99 V with ITRIM open.
    trunk, bands, height = build_rows(rows, PORTS, ["sense"], ["EN", "VDD", "sensed"], ["senseb", "CMP"])

    # sense capacitor beside the trunks, its bottom plate on the VSS trunk
    x0 = trunk["VSS"] + 1.0
    y0 = bands[0][0]
    mim_cap(x0, y0, 15.0, 15.0)
    rect("met3", trunk["VSS"] - 0.2, y0 - 0.14, x0, y0 + 15.14)
    strap = bands[0][0] + 2.0
    rect("met4", trunk["sense"] - 0.2, strap - 0.2, x0 + 1.0, strap + 0.2)
    rect("via3", trunk["sense"] - 0.1, strap - 0.1, trunk["sense"] + 0.1, strap + 0.1)
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_cmp.gds")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_dac.py    gdstk layout of the bias current DAC and VPA mirror
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import (cuts, device, draw_device, label, mos, mos_width, rect, snap, start, tap_strip,  # noqa: E402
                 via1_column, write)

# unit device of the array (um)
UNIT_W     = 1.0
UNIT_L     = 2.0
UNIT_PITCH = 3.0

# ------------------------------------------------------------------------------
# Rows, channels and trunks (um)
# ------------------------------------------------------------------------------
# Devices lie in rows and are wired in metal 1 and 2. Every terminal rises on
# metal 3 to a metal 4 track of its net in the channel below its row, and each
# net's tracks meet on a metal 3 trunk at the right of the block.
GAP      = 2.6      # diffusion to diffusion along a row
REACH    = 0.9      # how far a terminal's riser may sit beyond its device
TRACK    = 0.8      # metal 4 track pitch in a channel
RISER    = 0.8      # metal 3 riser pitch in a row
TRUNK    = 0.8      # metal 3 trunk pitch at the right
TAP_LOW  = 1.6      # tap strip bottom below the diffusion
LEFT     = 2.0      # first device of every row

WELL = {"n": None, "nh": None, "p": 0.18, "ph": 0.33}
PFET = {"p", "ph"}


def res(name, width, length, first, second):
    return {"name": name, "res": True, "w": width, "l": length, "a": first, "b": second}


def extent(item):
    if item.get("units"):
        return len(item["units"]) * UNIT_PITCH - (UNIT_PITCH - mos_width(1, UNIT_L))
    if item.get("res"):
        return item["l"] + 2 * HEAD
    return mos_width(item["nf"], item["l"])


def nets_of(row):
    kind, well, items = row
    found = {well}
    for item in items:
        if item.get("units"):
            found |= {net for net in item["units"] if net} | {item["g"], item["s"]}
        else:
            found |= {item["a"], item["b"]} if item.get("res") else {item["d"], item["g"], item["s"]}
    return sorted(found)


def draw_units(item, x0, y0, terminals):
    """Unit devices of one finger, each on its own diffusion, with one source strap
    and one gate line along the array. A slot with no net is a dummy, whose gate
    and drain are tied to its source."""
    width = mos_width(1, UNIT_L)
    y1 = y0 + UNIT_W
    x = x0
    for net in item["units"]:
        (source,), (drain,), bar, _ = mos("nfet_01v8", x, y0, UNIT_W, UNIT_L, 1)
        for strip in (source, drain):
            rect("li", strip - 0.085, y0, strip + 0.085, y1)
        if net:
            cuts("mcon", bar[0], y0 - 0.78, bar[2], y0 - 0.45, 0.03)
            rect("met1", drain - 0.16, y1, drain + 0.16, y1 + 0.85)
            rect("via1", drain - 0.075, y1 + 0.43, drain + 0.075, y1 + 0.58)

            def drain_strap(xr, drain=drain):
                rect("met2", min(drain - 0.2, xr - 0.2), y1 + 0.3, max(drain + 0.2, xr + 0.2), y1 + 0.71)
            terminals.append((net, y1 + 0.505, drain, drain + 0.4, drain, drain_strap))
        else:
            rect("li", source - 0.085, y0 - 0.78, source + 0.085, y0)
            rect("li", source - 0.085, y0 - 0.78, bar[0] + 0.2, y0 - 0.45)
            via1_column(drain, y0 + 0.05, y1 - 0.05)
        via1_column(source, y0 + 0.05, y1 - 0.05)
        x += UNIT_PITCH
    x1 = x - UNIT_PITCH + width
    # One implant over the array, because the units' own lie closer than nsdm.1 allows.
    rect("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect("met2", x0 - REACH - 0.2, y0, x1, y1)
    terminals.append((item["s"], (y0 + y1) / 2, x0 - REACH, x0 - REACH, x0 - REACH, lambda xr: None))

    def gate_line(xr):
        rect("met1", x0, y0 - 0.81, max(x1, xr + 0.2), y0 - 0.42)
        rect("via1", xr - 0.075, y0 - 0.69, xr + 0.075, y0 - 0.54)
        rect("met2", xr - 0.2, y0 - 0.81, xr + 0.2, y0 - 0.42)
    terminals.append((item["g"], y0 - 0.615, x1 + 0.4, x1 + REACH, x1 + REACH, gate_line))
    return x1, y1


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


def build_rows(rows, ports, full=()):
    """Draws the rows from the bottom, each over its own channel, and the trunks
    at the right. Returns the trunk x of every net, the rows' bands and the height."""
    y = 1.0
    tracks = []      # net, y, leftmost riser
    bands = []
    right = LEFT
    for kind, well, items in rows:
        nets = nets_of((kind, well, items))
        row_tracks = {net: y + 0.2 + k * TRACK for k, net in enumerate(nets)}
        y0 = y + len(nets) * TRACK + 2.6
        x, top, terminals = LEFT, y0, []
        for item in items:
            draw = draw_units if item.get("units") else draw_device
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
    # VSS outermost, where a capacitor's bottom plate can reach it
    order = sorted({net for net, _, _ in tracks}, key=lambda net: (net == "VSS", net in ports, net))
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
# Unit array
# ------------------------------------------------------------------------------
# Every unit that IREF drives (nfet_01v8, w = 1, l = 2) lies in three rows of
# 27 slots. Each bit, the fixed part and the reference diode take slots in
# pairs mirrored through the array's centre, so each has its centroid there,
# and the pairs are dealt out from the centre in turn so that every net is
# spread over the whole array. The LSB takes the centre slot. The fixed part's
# odd unit count is met by three units whose offsets sum to zero, and the
# half-step unit sits beside the LSB. The slots left over, and one at each end
# of every row, are dummies.
COLUMNS = 13      # either side of the centre
UNITS = {"sf": 29, "s4": 16, "s3": 8, "s2": 4, "s1": 2, "s0": 1, "IREF": 10, "sh": 1}


def unit_slots():
    slots = {}
    slots[(0, 0)] = "s0"
    slots[(1, 0)] = "sh"
    for offset in ((-1, 1), (-1, -1), (2, 0)):
        slots[offset] = "sf"
    for offset in ((-1, 0), (1, -1), (1, 1), (-2, 0)):
        slots[offset] = None
    pairs = []
    for row in (-1, 0, 1):
        for column in range(-COLUMNS, COLUMNS + 1):
            if (column, row) in slots or (-column, -row) in slots:
                continue
            if (row, column) > (0, 0):
                pairs.append((column, row))
    pairs.sort(key=lambda pair: (abs(pair[0]) + abs(pair[1]), pair[1], pair[0]))
    wanted = {net: (count - (3 if net == "sf" else 0)) // 2 for net, count in UNITS.items() if count > 1}
    dealt = {net: 0 for net in wanted}
    for column, row in pairs:
        open_nets = [net for net in wanted if dealt[net] < wanted[net]]
        if open_nets:
            net = min(open_nets, key=lambda net: ((dealt[net] + 0.5) / wanted[net], net))
            dealt[net] += 1
        else:
            net = None
        slots[(column, row)] = slots[(-column, -row)] = net
    counts = {}
    for net in slots.values():
        counts[net] = counts.get(net, 0) + 1
    for net, count in UNITS.items():
        if counts.get(net) != count:
            raise ValueError(f"{net} has {counts.get(net)} units, not {count}")
    return [[None] + [slots[(column, row)] for column in range(-COLUMNS, COLUMNS + 1)] + [None]
            for row in (-1, 0, 1)]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
SWITCHES = [
    device("xsf", "nfet_01v8", 4.0, 0.15, 1, "cs", "VDD", "sf"),
    device("xs4", "nfet_01v8", 2.0, 0.15, 1, "cs", "D4", "s4"),
    device("xs3", "nfet_01v8", 1.0, 0.15, 1, "cs", "D3", "s3"),
    device("xs2", "nfet_01v8", 1.0, 0.15, 1, "cs", "D2", "s2"),
    device("xs1", "nfet_01v8", 1.0, 0.15, 1, "cs", "D1", "s1"),
    device("xs0", "nfet_01v8", 1.0, 0.15, 1, "cs", "D0", "s0"),
    device("xsh", "nfet_01v8", 1.0, 0.15, 1, "ch", "EN", "sh"),
    device("xnm", "nfet_01v8", 1.0, 2.0, 4, "nm", "nm", "VSS"),
    device("xfs", "nfet_01v8", 1.0, 2.0, 2, "fs", "IREF", "VSS"),
    device("xmb", "nfet_01v8", 1.0, 2.0, 2, "sb", "IREF", "VSS"),
]
CASCODES_LOW = [
    device("xmc", "nfet_g5v0d10v5", 5.0, 0.5, 2, "pd", "ng", "cs"),
    device("xng", "nfet_g5v0d10v5", 1.0, 0.5, 1, "ng", "ng", "nm"),
    device("xfx", "nfet_g5v0d10v5", 1.0, 1.0, 1, "VPA", "X", "vcx"),
    device("xfc", "nfet_g5v0d10v5", 1.0, 0.5, 1, "vcx", "VDD", "fs"),
    device("xmbc", "nfet_g5v0d10v5", 1.0, 0.5, 1, "vcp", "VDD", "sb"),
    device("xmhc", "nfet_g5v0d10v5", 1.0, 0.5, 1, "ICOPY", "VDD", "ch"),
]

# The VPA mirror's outputs are split in parts of four fingers, placed
# X C X D X C X about the diode, so that X, ICOPY and the diode share a
# centroid. ICOPY's fingers are 9.875 um, which keeps its ratio at 1.975.
MIRROR = [
    device("xmpx_a", "pfet_g5v0d10v5", 10.0, 2.0, 4, "mx", "pd", "VPA"),
    device("xmpc_a", "pfet_g5v0d10v5", 9.875, 2.0, 4, "mc", "pd", "VPA"),
    device("xmpx_b", "pfet_g5v0d10v5", 10.0, 2.0, 4, "mx", "pd", "VPA"),
    device("xmpd", "pfet_g5v0d10v5", 10.0, 2.0, 4, "md", "pd", "VPA"),
    device("xmpx_c", "pfet_g5v0d10v5", 10.0, 2.0, 4, "mx", "pd", "VPA"),
    device("xmpc_b", "pfet_g5v0d10v5", 9.875, 2.0, 4, "mc", "pd", "VPA"),
    device("xmpx_d", "pfet_g5v0d10v5", 10.0, 2.0, 4, "mx", "pd", "VPA"),
]
CASCODES_HIGH = [
    device("xkx_a", "pfet_g5v0d10v5", 10.0, 1.0, 4, "X", "vcp", "mx"),
    device("xkc_a", "pfet_g5v0d10v5", 9.875, 1.0, 4, "ICOPY", "vcx", "mc"),
    device("xkx_b", "pfet_g5v0d10v5", 10.0, 1.0, 4, "X", "vcp", "mx"),
    device("xkd", "pfet_g5v0d10v5", 10.0, 1.0, 4, "pd", "vcp", "md"),
    device("xkx_c", "pfet_g5v0d10v5", 10.0, 1.0, 4, "X", "vcp", "mx"),
    device("xkc_b", "pfet_g5v0d10v5", 9.875, 1.0, 4, "ICOPY", "vcx", "mc"),
    device("xkx_d", "pfet_g5v0d10v5", 10.0, 1.0, 4, "X", "vcp", "mx"),
]
BIASES = [
    device("xpu1", "pfet_g5v0d10v5", 0.42, 20.0, 1, "pu", "VSS", "VPA"),
    device("xpu2", "pfet_g5v0d10v5", 0.42, 20.0, 1, "ng", "VSS", "pu"),
    device("xpm", "pfet_g5v0d10v5", 4.0, 2.0, 1, "ng", "pd", "VPA"),
    device("xpb", "pfet_g5v0d10v5", 1.0, 6.0, 1, "vcp", "vcp", "VPA"),
]
PORTS = ["VPA", "VDD", "VSS", "IREF", "D4", "D3", "D2", "D1", "D0", "EN", "X", "ICOPY"]


def build(path):
    start("bias_dac")
    array = [("n", "VSS", [{"name": f"units{k}", "units": slots, "g": "IREF", "s": "VSS"}])
             for k, slots in enumerate(unit_slots())]
    rows = array + [("n", "VSS", SWITCHES), ("nh", "VSS", CASCODES_LOW), ("ph", "VPA", MIRROR),
                    ("ph", "VPA", CASCODES_HIGH), ("ph", "VPA", BIASES)]
    build_rows(rows, PORTS)
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_dac.gds")

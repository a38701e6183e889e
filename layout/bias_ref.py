#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias_ref.py    gdstk layout of the constant-gm reference
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from kit import HEAD, device, draw_device, label, rect, resistor, snap, start, tap_strip, write  # noqa: E402

# ------------------------------------------------------------------------------
# Rows, channels and trunks (um)
# ------------------------------------------------------------------------------
# Devices lie in rows and are wired in metal 1 and 2. Every terminal rises on
# metal 3 to a metal 4 track of its net in the channel below its row. The
# resistor strips and the rows beside them in the lower band have their trunks
# just right of that band, and the nets that also reach the mirror rows above
# have theirs at the block's right edge.
GAP      = 2.6      # diffusion to diffusion along a row
REACH    = 0.9      # how far a terminal's riser may sit beyond its device
TRACK    = 0.8      # metal 4 track pitch in a channel
RISER    = 0.8      # metal 3 riser pitch in a row
TRUNK    = 0.8      # metal 3 trunk pitch
TAP_LOW  = 1.6      # tap strip bottom below the diffusion
CLEAR    = 2.6      # top track to the diffusion of its row
LEFT     = 2.0      # left edge of the resistors and the mirror rows

WELL = {"n": None, "nh": None, "p": 0.18, "ph": 0.33}
PFET = {"p", "ph"}


def strips(width, length, chain):
    return {"strips": True, "w": width, "l": length, "chain": chain}


def nets_of(well, items):
    found = {well}
    for item in items:
        if item.get("strips"):
            found |= {item["chain"][0], item["chain"][-1]}
        else:
            found |= {item["d"], item["g"], item["s"]}
    return found


def draw_strips(item, x0, y0, terminals):
    """Vertical strips side by side, each turned against the one before, so the
    series joins are metal 1 between neighbouring heads and only the chain's
    two ends, both at the bottom, rise to the channel."""
    chain, width = item["chain"], item["w"]
    count = len(chain) - 1
    total = item["l"] + 2 * HEAD
    heads = [resistor(x0 + k * (width + GAP), y0, width, item["l"], False) for k in range(count)]
    rect("rpm", x0 - 0.2, y0 - 0.2, x0 + count * width + (count - 1) * GAP + 0.2, y0 + total + 0.2)

    # joins, top heads after an even strip and bottom heads after an odd one
    for k in range(count - 1):
        left, right = heads[k][k % 2 == 0], heads[k + 1][k % 2 == 0]
        rect("met1", left[0], left[1], right[2], left[3])
        label(chain[k + 1], "met1", (left[2] + right[0]) / 2, (left[1] + left[3]) / 2)

    # chain ends
    for net, (hx0, hy0, hx1, hy1) in ((chain[0], heads[0][0]), (chain[-1], heads[-1][count % 2])):
        yc = (hy0 + hy1) / 2

        def pad(xr, yc=yc):
            rect("via1", xr - 0.075, yc - 0.075, xr + 0.075, yc + 0.075)
            rect("met2", xr - 0.2, yc - 0.2, xr + 0.2, yc + 0.2)
        terminals.append((net, yc, hx0 + 0.2, hx1 - 0.2, (hx0 + hx1) / 2, pad))
    return x0 + count * width + (count - 1) * GAP, y0 + total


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


def draw_row(kind, well, items, x_left, y, nets=None):
    """One row from x_left over its channel, whose bottom is y. nets orders the
    channel's tracks from the bottom (sorted when not given). Returns the row's
    tracks (net, y, leftmost riser), its top and its right end."""
    needed = nets_of(well, items)
    nets = nets or sorted(needed)
    assert needed <= set(nets), f"no track for {sorted(needed - set(nets))}"
    row_tracks = {net: y + 0.2 + k * TRACK for k, net in enumerate(nets)}
    y0 = y + len(nets) * TRACK + CLEAR
    x, top, terminals = x_left, y0, []
    for item in items:
        draw = draw_strips if item.get("strips") else draw_device
        x1, y1 = draw(item, x, y0, terminals)
        top = max(top, y1)
        x = x1 + GAP
    x_end = x - GAP

    # tap strip under the gates, and the well or thick-oxide area round the row
    ty0, ty1 = y0 - TAP_LOW, y0 - TAP_LOW + 0.45
    implant = "nsdm" if kind in PFET else "psdm"
    tap_strip(x_left - 0.7, ty0, x_end + 0.7, ty1, implant, True)
    if WELL[kind]:
        margin = WELL[kind]
        rect("nwell", x_left - 0.7 - margin, ty0 - margin, x_end + 0.7 + margin, top + margin)
    if kind in ("nh", "ph"):
        rect("hvi", x_left - 1.2, ty0 - 0.5, x_end + 1.2, top + 0.7)

    def tap_pad(xr, yc=(ty0 + ty1) / 2):
        rect("via1", xr - 0.075, yc - 0.075, xr + 0.075, yc + 0.075)
        rect("met2", xr - 0.2, yc - 0.2, xr + 0.2, yc + 0.2)
    terminals.append((well, (ty0 + ty1) / 2, x_left, x_end, x_left + 0.5, tap_pad))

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
    return [(net, row_tracks[net], x_from) for net, x_from in spans.items()], top, x_end


def trunks(tracks, x_first, order, low, high):
    """Metal 3 trunks from x_first, TRUNK apart in the order given, each from low
    to high or, where those are None, over its own tracks. Inner nets are
    labelled too, because the benches probe them by name and Magic names only
    labelled nets."""
    trunk = {net: x_first + k * TRUNK for k, net in enumerate(order)}
    for net, yk, x_from in tracks:
        if net in trunk:
            rect("met4", x_from - 0.2, yk - 0.2, trunk[net] + 0.2, yk + 0.2)
            rect("via3", trunk[net] - 0.1, yk - 0.1, trunk[net] + 0.1, yk + 0.1)
    for net in order:
        ys = [yk for name, yk, _ in tracks if name == net]
        bottom, top = (low, high) if low is not None else (min(ys), max(ys) + 0.4)
        rect("met3", trunk[net] - 0.2, bottom - 0.2, trunk[net] + 0.2, top + 0.2)
        label(net, "met3", trunk[net], top)
    return trunk[order[-1]] if order else x_first - TRUNK


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The 1:8 pair is nine devices of 20 fingers in three rows of three, xm2's
# eight round xm1 at the middle, so both have their centroid there. The rows
# carry the same nets, so their channels and pitch are equal.
def pair_row(middle):
    core = device(middle, "nfet_01v8", 5.0, 2.0, 20, "d2", "gn", "rs")
    if middle == "xm1":
        core = device("xm1", "nfet_01v8", 5.0, 2.0, 20, "gn", "gn", "VSS")
    return [device(f"{middle}_l", "nfet_01v8", 5.0, 2.0, 20, "d2", "gn", "rs"), core,
            device(f"{middle}_r", "nfet_01v8", 5.0, 2.0, 20, "d2", "gn", "rs")]


NFETS = [
    device("xm1c", "nfet_01v8", 5.0, 1.0, 8, "gc", "gc", "gn"),
    device("xm2c", "nfet_01v8", 5.0, 1.0, 8, "gp", "gc", "d2"),
    device("xnc", "nfet_01v8", 5.0, 2.0, 5, "vpc", "gn", "VSS"),
    device("xms4", "nfet_01v8", 1.0, 4.0, 2, "nb", "nb", "VSS"),
    device("xms5", "nfet_01v8", 1.0, 4.0, 1, "sb", "nb", "VSS"),
]

# The eight strips of the resistor lie together side by side, 2.6 um apart,
# so they share one gradient, and are joined in series at their heads.
RESISTORS = strips(5.73, 61.45, ["rs", "r1", "r2", "r3", "r4", "r5", "r6", "r7", "VSS"])


# The pfet mirror is three rows, each with one of xm3, xm4 and xms2 in the
# middle between two parts of xm5 (44 fingers as 8 7, 7 7, 7 8), so xm5 has
# its centroid at xm4, the diode.
def mirror_row(middle, drain, gate, left, right):
    return [device(f"xm5_{middle}l", "pfet_01v8_lvt", 5.0, 8.0, left, "ir5", "gp", "VDD"),
            device(middle, "pfet_01v8_lvt", 5.0, 8.0, 11, drain, gate, "VDD"),
            device(f"xm5_{middle}r", "pfet_01v8_lvt", 5.0, 8.0, right, "ir5", "gp", "VDD")]


PFETS = [
    device("xm5c", "pfet_01v8_lvt", 5.0, 1.0, 22, "IREF", "vpc", "ir5"),
    device("xpc", "pfet_01v8_lvt", 0.42, 4.0, 1, "vpc", "vpc", "VDD"),
    device("xms1", "pfet_01v8", 0.42, 20.0, 1, "nb", "VSS", "VDD"),
    device("xms3", "pfet_01v8", 0.42, 2.0, 1, "gc", "sb", "VDD"),
]
PORTS = ["VDD", "VSS", "IREF"]


def build(path):
    start("bias_ref")

    # Lower band: the resistor strips at the left, and beside them the pair,
    # the cascodes and the output, each row over its own channel. The strips
    # share the first pair row's channel, with rs and VSS at its bottom.
    pair_nets = ["rs", "VSS", "d2", "gn"]
    tracks, res_top, res_end = draw_row("n", "VSS", [RESISTORS], LEFT, 1.0, ["rs", "VSS"])
    column = res_end + GAP + REACH
    y, ends = 1.0, [res_end]
    for kind, well, items, nets in (("n", "VSS", pair_row("xm2a"), pair_nets),
                                    ("n", "VSS", pair_row("xm1"), pair_nets),
                                    ("n", "VSS", pair_row("xm2b"), pair_nets),
                                    ("n", "VSS", NFETS, None), ("p", "VDD", PFETS, None)):
        row_tracks, top, x_end = draw_row(kind, well, items, column, y, nets)
        tracks += row_tracks
        ends.append(x_end)
        y = top + 1.4
    y = max(y, res_top + 1.4)
    lower = {net for net, _, _ in tracks}

    # Upper band: the mirror rows, full width
    upper = []
    for row in (mirror_row("xm3", "gc", "gp", 8, 7), mirror_row("xm4", "gp", "gp", 7, 7),
                mirror_row("xms2", "sb", "gp", 7, 8)):
        row_tracks, top, x_end = draw_row("p", "VDD", row, LEFT, y, None)
        upper += row_tracks
        ends.append(x_end)
        y = top + 1.4
    height = y

    # Trunks of the lower band's own nets just right of it, below the mirror
    # rows. The rest, ports last and VSS outermost, run at the right edge, the
    # ports over the block's full height.
    own = sorted(lower - {net for net, _, _ in upper} - set(PORTS))
    last = trunks(tracks, max(ends[:6]) + 2.0, own, None, None)
    shared = sorted((lower | {net for net, _, _ in upper}) - set(own) - set(PORTS))
    edge = max(max(ends) + 2.0, last + TRUNK)
    last = trunks(tracks + upper, edge, shared, None, None)
    trunks(tracks + upper, last + TRUNK, sorted(PORTS, key=lambda net: (net == "VSS", net)), 0.0, height)
    write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias_ref.gds")

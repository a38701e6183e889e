# ------------------------------------------------------------------------------
# kit.py    SKY130 layers and device drawing shared by the layouts
# ------------------------------------------------------------------------------
import gdstk

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell":  (64, 20), "diff":   (65, 20), "tap":   (65, 44),
    "poly":   (66, 20), "licon":  (66, 44), "prmark": (66, 13), "npc":   (95, 20),
    "nsdm":   (93, 44), "psdm":   (94, 20), "hvi":    (75, 20), "hvntm": (125, 20),
    "lvtn":   (125, 44), "rpm":   (86, 20), "li":     (67, 20), "mcon":  (67, 44),
    "met1":   (68, 20), "via1":   (68, 44), "met2":   (69, 20), "via2":  (69, 44),
    "met3":   (70, 20), "capm":   (89, 44), "via3":   (70, 44), "met4":  (71, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut: size, space, enclosure
CUTS = {
    "licon": (0.17, 0.17, 0.06),
    "mcon":  (0.17, 0.19, 0.06),
    "via1":  (0.15, 0.17, 0.085),
    "via2":  (0.20, 0.20, 0.085),
    "via3":  (0.20, 0.20, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}

STRIP = 0.29    # diffusion between gates, one licon column
TAP   = 0.45    # every tap strip
HEAD  = 2.08    # poly beyond a resistor's body at each end, with its 2 um contact slot

cell = None


def start(name):
    """A new top cell, which every drawing call below adds to."""
    global cell
    cell = gdstk.Cell(name)
    return cell


def write(path):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return x0, y0, x1, y1


def label(net, layer, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(name, x0, y0, x1, y1, enclosure=None):
    """As many cuts as fit in the box at the enclosure, centred."""
    size, space, default = CUTS[name]
    margin = default if enclosure is None else enclosure
    origin, counts = [], []
    for lo, hi in ((x0, x1), (y0, y1)):
        room = hi - lo - 2 * margin
        count = int((room + space) / (size + space) + 1e-6)
        if count < 1:
            raise ValueError(f"no {name} fits in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        span = count * size + (count - 1) * space
        origin.append(snap(lo + (hi - lo - span) / 2))
        counts.append(count)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = origin[0] + i * (size + space)
            y = origin[1] + j * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(bottom, top, x0, y0, x1, y1):
    """Metal from bottom to top over one box, with full via arrays."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for level in levels:
        rect(level, x0, y0, x1, y1)
    for level in levels[1:]:
        cuts(VIA_BELOW[level], x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------
def tap_strip(x0, y0, x1, y1, implant, metal):
    rect("tap", x0, y0, x1, y1)
    rect(implant, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect("li", x0, y0, x1, y1)
    cuts("licon", x0, y0, x1, y1, 0.12)
    if metal:
        rect("met1", x0, y0, x1, y1)
        cuts("mcon", x0, y0, x1, y1, 0.08)


def tap_ring(x0, y0, x1, y1, implant, full_metal=False):
    """Tap ring whose inner edge is the box. Metal 1 is on the left and right sides, or all round."""
    t = TAP
    tap_strip(x0 - t, y0 - t, x0, y1 + t, implant, True)
    tap_strip(x1, y0 - t, x1 + t, y1 + t, implant, True)
    tap_strip(x0 + 0.05, y0 - t, x1 - 0.05, y0, implant, full_metal)
    tap_strip(x0 + 0.05, y1, x1 - 0.05, y1 + t, implant, full_metal)
    for ya, yb in ((y0 - t, y0), (y1, y1 + t)):
        rect("tap", x0, ya, x1, yb)
        rect("li", x0, ya, x1, yb)
        if full_metal:
            rect("met1", x0, ya, x1, yb)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
def contact_strip(x, y0, y1, metal, half=0.16):
    """Licon column in local interconnect, 0.16 inside its ends, and where metal is
    asked for, metal 1 of twice half in width over it with a mcon column."""
    count = int((y1 - y0 - 0.32 + 0.17) / 0.34 + 1e-6)
    if count:
        rect("li", x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08)
    else:
        # a strip too short for the margins gets one licon, with its local
        # interconnect 0.08 beyond it along the strip
        count = 1
        middle = (y0 + y1) / 2
        rect("li", x - 0.085, middle - 0.165, x + 0.085, middle + 0.165)
    start = snap((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    for j in range(count):
        rect("licon", x - 0.085, start + j * 0.34, x + 0.085, start + j * 0.34 + 0.17)
    if metal:
        rect("met1", x - half, y0, x + half, y1)
        count = int((y1 - y0 - 0.16 + 0.19) / 0.36 + 1e-6)
        start = snap((y0 + y1) / 2 - (count * 0.36 - 0.19) / 2)
        for j in range(count):
            rect("mcon", x - 0.085, start + j * 0.36, x + 0.085, start + j * 0.36 + 0.17)


def via1_column(x, y0, y1):
    count = int((y1 - y0 + 0.17) / 0.32 + 1e-6)
    start = snap((y0 + y1) / 2 - (count * 0.32 - 0.17) / 2)
    for j in range(count):
        rect("via1", x - 0.075, start + j * 0.32, x + 0.075, start + j * 0.32 + 0.15)


def mos_row(x0, y0, width, length, roles, high_voltage=False, split=0.14, implant="nsdm"):
    """Vertical fingers over one diffusion. roles names each strip: D (via 1 in the upper half),
    S (via 1 in the lower half) or B (a dummy's outer diffusion, local interconnect only).
    Real gates join a poly bar below, and the gates next to a B strip are dummies.
    The implant is nsdm for an nfet and psdm for a pfet, whose n-well the caller draws."""
    centres = [x0 + STRIP / 2 + i * (STRIP + length) for i in range(len(roles))]
    x1 = centres[-1] + STRIP / 2
    y1 = y0 + width
    middle = y0 + width / 2
    rect("diff", x0, y0, x1, y1)
    rect(implant, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    if high_voltage and implant == "nsdm":
        rect("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    for x, role in zip(centres, roles):
        contact_strip(x, y0, y1, role != "B")
        if role == "D":
            via1_column(x, middle + split + 0.1, y1 - 0.05)
        elif role == "S":
            via1_column(x, y0 + 0.05, middle - split - 0.1)

    real, dummies = [], []
    for i in range(len(roles) - 1):
        gx = centres[i] + STRIP / 2
        if "B" in (roles[i], roles[i + 1]):
            dummies.append((gx, centres[i] if roles[i] == "B" else centres[i + 1]))
        else:
            real.append(gx)
            rect("poly", gx, y0 - 0.45, gx + length, y1 + 0.13)
    bar = (real[0], real[-1] + length)
    rect("poly", bar[0], y0 - 0.78, bar[1], y0 - 0.45)
    rect("npc", bar[0] - 0.1, y0 - 0.88, bar[1] + 0.1, y0 - 0.35)
    rect("li", bar[0], y0 - 0.78, bar[1], y0 - 0.45)
    # contacts between the gates, where the bar encloses them on every side
    for left, right in zip(real, real[1:]):
        x = (left + length + right) / 2
        rect("licon", x - 0.085, y0 - 0.7, x + 0.085, y0 - 0.53)
    return centres, (x0, x1), bar, dummies


def gate_bar(bar, y0, ends):
    """Metal 1 along the gate bar, out to a via 1 at each end."""
    rect("met1", min(ends) - 0.2, y0 - 0.81, max(ends) + 0.2, y0 - 0.42)
    cuts("mcon", bar[0], y0 - 0.78, bar[1], y0 - 0.45, 0.0)
    for x in ends:
        rect("via1", x - 0.075, y0 - 0.69, x + 0.075, y0 - 0.54)


# ------------------------------------------------------------------------------
# Poly resistors
# ------------------------------------------------------------------------------
def resistor(x0, y0, width, length, horizontal):
    """res_high_po from (x0, y0), without its rpm, which the caller draws over
    a group. Returns the two metal 1 head boxes (start first)."""
    total = length + 2 * HEAD

    def box(along0, along1, across0, across1):
        if horizontal:
            return (x0 + along0, y0 + across0, x0 + along1, y0 + across1)
        return (x0 + across0, y0 + along0, x0 + across1, y0 + along1)

    rect("poly", *box(0, total, 0, width))
    rect("prmark", *box(HEAD, HEAD + length, 0, width))
    rect("psdm", *box(-0.11, total + 0.11, -0.11, width + 0.11))
    rect("npc", *box(-0.095, total + 0.095, -0.095, width + 0.095))
    slots = max(1, int((width - 0.38 + 0.52) / 0.71 + 1e-6))
    margin = (width - (slots * 0.19 + (slots - 1) * 0.52)) / 2
    heads = []
    for start in (0.0, HEAD + length):
        slot0 = 0.08 if not start else HEAD + length
        for k in range(slots):
            across = margin + k * 0.71
            rect("licon", *box(slot0, slot0 + 2.0, across, across + 0.19))
        lo, hi = (0.0, HEAD + 0.08) if not start else (HEAD + length - 0.08, total)
        rect("li", *box(lo, hi, 0, width))
        inset = 0.05 if width < 1 else 0.02
        m1 = box(lo + 0.03, hi - 0.03, inset, width - inset)
        rect("met1", *m1)
        if width < 1:
            count = int((hi - lo - 0.2 + 0.19) / 0.36 + 1e-6)
            first = (lo + hi) / 2 - (count * 0.36 - 0.19) / 2
            for j in range(count):
                rect("mcon", *box(first + j * 0.36, first + j * 0.36 + 0.17, width / 2 - 0.085, width / 2 + 0.085))
        else:
            cuts("mcon", *m1)
        heads.append(m1)
    return heads


# ------------------------------------------------------------------------------
# Transistors of every flavour
# ------------------------------------------------------------------------------
# flavour: implant, n-well enclosure of the diffusion (0 for an nfet), thick
# oxide, low threshold
FLAVOURS = {
    "nfet_01v8":       ("nsdm", 0.0,  False, False),
    "nfet_01v8_lvt":   ("nsdm", 0.0,  False, True),
    "pfet_01v8":       ("psdm", 0.18, False, False),
    "pfet_01v8_lvt":   ("psdm", 0.18, False, True),
    "nfet_g5v0d10v5":  ("nsdm", 0.0,  True,  False),
    "pfet_g5v0d10v5":  ("psdm", 0.33, True,  False),
}


def mos(flavour, x0, y0, width, length, fingers, well=True):
    """A device of fingers gates over one diffusion from (x0, y0), strips S D S ...,
    every strip contacted up to metal 1 and every gate joined by a poly bar below
    with a local interconnect contact row. A p-type device gets its own n-well box
    unless well is False, where the caller draws one well over a group. Returns the
    strip centres (sources first from the left, drains), the bar's box in local
    interconnect and the diffusion box."""
    implant, enclosure, thick, low = FLAVOURS[flavour]
    roles = ["S"] + ["D", "S"] * (fingers // 2) + (["D"] if fingers % 2 else [])
    centres = [x0 + STRIP / 2 + i * (STRIP + length) for i in range(len(roles))]
    x1 = centres[-1] + STRIP / 2
    y1 = y0 + width
    rect("diff", x0, y0, x1, y1)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if thick:
        rect("hvi", x0 - 0.6, y0 - 1.1, x1 + 0.6, y1 + 0.6)
        if implant == "nsdm":
            rect("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)
    if enclosure and well:
        rect("nwell", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    # metal 1 strips 0.14 apart where the gate is short
    half = min(0.16, snap((STRIP + length - 0.14) / 2 - 0.0025))
    for x in centres:
        contact_strip(x, y0, y1, True, half)

    gates = [centres[i] + STRIP / 2 for i in range(len(roles) - 1)]
    for gx in gates:
        rect("poly", gx, y0 - 0.45, gx + length, y1 + 0.13)
    bar = (gates[0], y0 - 0.78, gates[-1] + length, y0 - 0.45)
    if low:
        rect("lvtn", x0 - 0.18, bar[1] - 0.18, x1 + 0.18, y1 + 0.31)
    rect("poly", *bar)
    rect("npc", bar[0] - 0.1, bar[1] - 0.1, bar[2] + 0.1, bar[3] + 0.1)
    rect("li", *bar)
    count = int((bar[2] - bar[0] - 0.1 + 0.17) / 0.34 + 1e-6)
    first = (bar[0] + bar[2]) / 2 - (count * 0.34 - 0.17) / 2
    for k in range(count):
        rect("licon", first + k * 0.34, y0 - 0.7, first + k * 0.34 + 0.17, y0 - 0.53)
    sources = [x for x, role in zip(centres, roles) if role == "S"]
    drains = [x for x, role in zip(centres, roles) if role == "D"]
    return sources, drains, bar, (x0, y0, x1, y1)


def mos_width(fingers, length):
    """Diffusion length along x of a device drawn by mos."""
    return (fingers + 1) * STRIP + fingers * length


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
def mim_cap(x0, y0, width, length, pitch=2.0):
    """cap_mim_m3_1 of width by length from (x0, y0). The bottom plate is metal 3,
    0.14 beyond the capm on every side, and the top plate metal 4 over a grid of
    via 3 at the pitch given. Returns the capm box."""
    box = rect("capm", x0, y0, x0 + width, y0 + length)
    rect("met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    rect("met4", *box)
    columns = max(1, int((width - 0.48) / pitch) + 1)
    rows = max(1, int((length - 0.48) / pitch) + 1)
    left = x0 + (width - (columns - 1) * pitch - 0.2) / 2
    bottom = y0 + (length - (rows - 1) * pitch - 0.2) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            rect("via3", x, y, x + 0.2, y + 0.2)
    return box


def mos_up(flavour, x0, top, width, length, fingers, reach, well=True):
    """A device drawn by mos with the top of its diffusion at top, the metal 1 of
    every strip carried up to reach, and its gate on a metal 1 column 0.45 left
    of the diffusion, from a poly contact beside the bar up to reach. The caller
    joins the columns to metal 2 tracks above the device with via 1. Each strip's
    local interconnect covers the whole diffusion. Returns the x of the source
    columns, the drain columns and the gate column, and the diffusion box."""
    y0 = top - width
    sources, drains, bar, box = mos(flavour, x0, y0, width, length, fingers, well)
    half = min(0.16, snap((STRIP + length - 0.14) / 2 - 0.0025))
    for x in sources + drains:
        # local interconnect over the whole strip, above a narrow strip's minimum area
        rect("li", x - 0.085, y0, x + 0.085, top)
        rect("met1", x - half, top - 0.1, x + half, reach)

    gate = x0 - 0.45
    rect("poly", x0 - 0.8, y0 - 0.78, bar[2], y0 - 0.45)
    rect("npc", x0 - 0.9, y0 - 0.88, bar[2] + 0.1, y0 - 0.35)
    rect("licon", gate - 0.085, y0 - 0.7, gate + 0.085, y0 - 0.53)
    rect("li", gate - 0.165, y0 - 0.78, bar[2], y0 - 0.45)
    rect("mcon", gate - 0.085, y0 - 0.7, gate + 0.085, y0 - 0.53)
    rect("met1", gate - 0.15, y0 - 0.81, gate + 0.15, reach)
    if FLAVOURS[flavour][2]:
        rect("hvi", x0 - 1.2, y0 - 1.1, box[2] + 0.6, top + 0.6)
    return sources, drains, [gate], box


def mos_group(x, devices, kind, body, top, reach, taps):
    """Devices drawn by mos_up side by side from x with their tops at top, a tap
    strip below them on the body net and, for a p-type group, one n-well over
    them. devices holds (flavour, finger width, length, fingers, drain, gate,
    source), and taps collects each net's metal 1 columns. Returns the right
    end of the last diffusion."""
    thick = "g5v0d10v5" in devices[0][0]
    deepest = max(device[1] for device in devices)
    tap_top = top - deepest - 2.0
    first = x
    for flavour, width, length, fingers, drain, gate_net, source in devices:
        sources, drains, gates, diff = mos_up(flavour, x, top, width, length, fingers, reach, well=False)
        taps[source] += sources
        taps[drain] += drains
        taps[gate_net] += gates
        x = diff[2] + (1.6 if thick else 1.3)
    last = x - (1.6 if thick else 1.3)
    tap_strip(first - 1.4, tap_top - TAP, last + 0.2, tap_top, "nsdm" if kind == "p" else "psdm", True)
    rect("met1", first - 1.35, tap_top - TAP, first - 1.05, reach)
    taps[body].append(first - 1.2)
    if kind == "p":
        margin = 0.5 if thick else 0.2
        well = (first - 1.4 - margin, tap_top - TAP - margin, last + 0.2 + margin, top + margin)
        rect("nwell", *well)
        if thick:
            rect("hvi", well[0] - 0.7, well[1] - 0.7, well[2] + 0.7, well[3] + 0.7)
    elif thick:
        rect("hvi", first - 1.2, top - deepest - 1.1, last + 0.6, top + 0.6)
    return last


# ------------------------------------------------------------------------------
# Strapped transistors
# ------------------------------------------------------------------------------
def device(name, flavour, width, length, fingers, drain, gate, source):
    """One device for draw_device, sized as in the schematic."""
    return {"name": name, "flavour": flavour, "w": width, "l": length, "nf": fingers,
            "d": drain, "g": gate, "s": source}


def draw_device(item, x0, y0, terminals, reach=0.9):
    """A device from a device() entry, with its sources on a metal 2 strap over
    the diffusion, its drains on one above it and its gate bar in metal 1 below.
    Each terminal is appended to terminals as (net, strap y, leftmost and
    rightmost riser x, default riser x, strap drawing function of the riser's x),
    for the block's own wiring. reach is how far a riser may sit beyond the
    device. Returns the diffusion's upper right corner."""
    sources, drains, bar, box = mos(item["flavour"], x0, y0, item["w"], item["l"], item["nf"], well=False)
    x1, y1 = box[2], box[3]
    half = min(0.16, snap((STRIP + item["l"] - 0.14) / 2 - 0.0025))

    # local interconnect over each whole strip, above a narrow strip's minimum area
    for x in sources + drains:
        rect("li", x - 0.085, y0, x + 0.085, y1)

    # sources on a metal 2 strap over the diffusion
    for x in sources:
        via1_column(x, y0 + 0.05, y1 - 0.05)

    def source_strap(xr):
        rect("met2", min(sources[0] - 0.2, xr - 0.2), y0, max(sources[-1] + 0.2, xr + 0.2), y1)
    terminals.append((item["s"], (y0 + y1) / 2, x0 - reach, sources[-1], x0 - reach, source_strap))

    # drains up past the diffusion to a strap above it
    for x in drains:
        rect("met1", x - half, y1, x + half, y1 + 0.85)
        rect("via1", x - 0.075, y1 + 0.43, x + 0.075, y1 + 0.58)

    def drain_strap(xr):
        rect("met2", min(drains[0] - 0.2, xr - 0.2), y1 + 0.3, max(drains[-1] + 0.2, xr + 0.2), y1 + 0.71)
    terminals.append((item["d"], y1 + 0.505, drains[0], x1 + reach, x1 + reach, drain_strap))

    # gate bar, widened under a short single gate so that it takes a contact
    bx0, bx1 = bar[0], bar[2]
    if bx1 - bx0 < 0.5:
        centre = (bx0 + bx1) / 2
        bx0, bx1 = centre - 0.3, centre + 0.3
        rect("poly", bx0, y0 - 0.78, bx1, y0 - 0.45)
        rect("li", bx0, y0 - 0.78, bx1, y0 - 0.45)
        rect("npc", bx0 - 0.1, y0 - 0.88, bx1 + 0.1, y0 - 0.35)
        rect("licon", centre - 0.085, y0 - 0.7, centre + 0.085, y0 - 0.53)
    cuts("mcon", bx0, y0 - 0.78, bx1, y0 - 0.45, 0.03)

    def gate_strap(xr):
        rect("met1", min(bx0, xr - 0.2), y0 - 0.81, max(bx1, xr + 0.2), y0 - 0.42)
        rect("via1", xr - 0.075, y0 - 0.69, xr + 0.075, y0 - 0.54)
        rect("met2", xr - 0.2, y0 - 0.81, xr + 0.2, y0 - 0.42)
    terminals.append((item["g"], y0 - 0.615, x0 - reach, x1 + reach, (bx0 + bx1) / 2, gate_strap))
    return x1, y1

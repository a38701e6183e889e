#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# straps.py    resistance and current density of pa_core's straps
# ------------------------------------------------------------------------------
import argparse
import importlib.util
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Kit figures
# ------------------------------------------------------------------------------
# Typical sheet resistance (Ohm/sq) and resistance of one cut (Ohm), from the
# extract section of the kit's Magic technology file for sky130A. licon is the
# n+ diffusion contact (ndc, mvndc).
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}
CUT   = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# Electromigration limits at Tj = 90 C, from the LAYER sections of the kit's
# technology LEF for sky130_fd_sc_hd (nominal): mA per um of width, average
# and RMS, for metal, and average mA per cut for vias. The kit gives none for
# li or licon.
EM_TEMP  = 90.0
EM_METAL = {"met1": (2.8, 6.1), "met2": (2.8, 6.1), "met3": (6.8, 14.9), "met4": (6.8, 14.9)}
EM_CUT   = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
BOLTZMANN = 8.617e-5    # eV/K


class StrapError(Exception):
    pass


def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def spread(sheet, height, length, feed):
    """A bus of the given height and length fed at its middle over the width
    feed, and tapped evenly along its length. Mean resistance to the taps."""
    side = max(length - feed, 0) / 2
    return sheet / height * 2 * side ** 3 / (3 * length ** 2)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, path, layout):
        if not Path(path).is_file():
            raise StrapError(f"{path} is missing, run make layout first")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        found = {}
        for polygon in cell.polygons:
            found.setdefault((polygon.layer, polygon.datatype), []).append(np.ravel(polygon.bounding_box()))
        self.boxes = {name: np.array(found.get(number, np.zeros((0, 4)))) for name, number in layout.LAYERS.items()}
        self.labels = {label.text: label.origin for label in cell.labels}
        self.via1 = layout.CUTS["via1"][0]

    def centres(self, layer, x0, y0, x1, y1):
        boxes = self.boxes[layer]
        middle = np.column_stack(((boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2))
        inside = (middle[:, 0] > x0) & (middle[:, 0] < x1) & (middle[:, 1] > y0) & (middle[:, 1] < y1)
        return middle[inside]

    def count(self, layer, *box):
        found = len(self.centres(layer, *box))
        if not found:
            raise StrapError(f"no {layer} in {box}")
        return found

    def shape(self, layer, x, y, widest=False):
        """The smallest shape on the layer that holds the point, or the widest."""
        boxes = self.boxes[layer]
        inside = (boxes[:, 0] <= x) & (boxes[:, 2] >= x) & (boxes[:, 1] <= y) & (boxes[:, 3] >= y)
        if not inside.any():
            raise StrapError(f"nothing on {layer} at {x:.2f}, {y:.2f}")
        held = boxes[inside]
        if widest:
            return held[np.argmax(held[:, 2] - held[:, 0])]
        return held[np.argmin((held[:, 2] - held[:, 0]) * (held[:, 3] - held[:, 1]))]

    def along(self, layer, x, y0, y1, step=0.05):
        """A vertical strap through x from y0 to y1: its resistance, from the
        width at each step, and its narrowest width."""
        widths = [self.shape(layer, x, y)[2] - self.shape(layer, x, y)[0] for y in np.arange(y0 + step / 2, y1, step)]
        return sum(SHEET[layer] * step / width for width in widths), min(widths)


# ------------------------------------------------------------------------------
# Finger strips
# ------------------------------------------------------------------------------
def strips(drawing, x, y):
    """Strips of the row whose diffusion holds (x, y): centre and role, S with
    its via 1 in the lower half, D in the upper half. Dummy strips are skipped."""
    diffusion = drawing.shape("diff", x, y)
    x0, y0, x1, y1 = diffusion
    middle = (y0 + y1) / 2
    found = []
    for column in sorted(set(np.round(drawing.centres("licon", x0, y0, x1, y1)[:, 0], 3))):
        vias = drawing.centres("via1", column - 0.1, y0, column + 0.1, y1)
        if len(vias):
            found.append((column, "S" if vias[:, 1].mean() < middle else "D"))
    return found, diffusion


def strip(drawing, x, y0, y1, feed=None):
    """One strip from its diffusion to the metal 2 above its via 1: resistance,
    and the counts and widths that carry its current. feed is the y where its
    own metal 2 meets a bus, or None where the via 1 lands on a plate."""
    box = (x - 0.1, y0, x + 0.1, y1)
    licons = drawing.centres("licon", *box)
    mcons = drawing.count("mcon", *box)
    vias = drawing.centres("via1", *box)[:, 1]
    pitch = np.diff(np.sort(licons[:, 1])).mean()
    middle = (y0 + y1) / 2
    li = drawing.shape("li", x, middle)
    metal1 = drawing.shape("met1", x, middle)
    low, high = vias.min() - drawing.via1 / 2, vias.max() + drawing.via1 / 2
    length, free = y1 - y0, max(y1 - high, low - y0)

    # Contacts and vias in parallel. Local interconnect carries a contact's
    # current half a pitch to the mcon beside it. Metal 1 is fed evenly along
    # the strip and carries the part beyond the via 1 to them.
    parts = {
        "licon": CUT["licon"] / len(licons),
        "li":    SHEET["li"] * pitch / 2 / (li[2] - li[0]) / len(licons),
        "mcon":  CUT["mcon"] / mcons,
        "met1":  SHEET["met1"] / (metal1[2] - metal1[0]) * free ** 3 / (3 * length ** 2),
        "via1":  CUT["via1"] / len(vias),
    }
    widths = {"met1": metal1[2] - metal1[0], "mcon": mcons, "via1": len(vias)}
    if feed is not None:
        metal2 = drawing.shape("met2", x, (low + high) / 2)
        near = low if feed < low else high
        parts["met2"] = SHEET["met2"] / (metal2[2] - metal2[0]) * (abs(feed - near) + (high - low) / 3)
        widths["met2"] = metal2[2] - metal2[0]
    return parts, widths


def row(drawing, x, y, role, feed=None):
    """The strips of one role in parallel: resistance, and the narrowest
    widths and fewest cuts of a strip."""
    found, (x0, y0, x1, y1) = strips(drawing, x, y)
    measured = [strip(drawing, column, y0, y1, feed) for column, kind in found if kind == role]
    if not measured:
        raise StrapError(f"no {role} strips in the row at {x:.2f}, {y:.2f}")
    resistance = 1 / sum(1 / sum(parts.values()) for parts, _ in measured)
    widths = {key: min(w[key] for _, w in measured) for key in measured[0][1]}
    return resistance, widths


# ------------------------------------------------------------------------------
# Paths of one column
# ------------------------------------------------------------------------------
def column(drawing, layout, cx, output):
    """Resistance of every path of one column, and each strap with its layer,
    its width (or cuts) and its share of the column's current."""
    L = layout
    paths, straps = {}, []
    finger = 2 / L.FINGERS
    cs_middle = L.CS_Y + L.CS_W / 2
    cg_middle = L.CG_Y + L.CG_W / 2
    sheet23 = parallel(SHEET["met2"], SHEET["met3"])

    # common-source sources, plate and strap down to the ground bus
    r, widths = row(drawing, cx, cs_middle, "S")
    plate2 = drawing.shape("met2", cx, L.CS_Y + 0.5)
    vias2 = drawing.count("via2", *plate2)
    strap = drawing.shape("met3", cx, L.VSS_BUS[1] + 1.0)
    width = strap[2] - strap[0]
    plate = SHEET["met3"] / width * ((plate2[1] - L.VSS_BUS[1]) + (strap[3] - plate2[1]) / 3)
    paths["CS source strips"] = r
    paths["CS source plate and strap"] = CUT["via2"] / vias2 + plate
    straps += strip_straps("CS source strip", widths, finger)
    straps += [("CS source plate", "via2", vias2, 1.0), ("CS source strap", "met3", width, 1.0)]

    # common-source drains, plate and neck up to the common-gate source bus
    r, widths = row(drawing, cx, cs_middle, "D")
    plate2 = drawing.shape("met2", cx, L.CS_Y + L.CS_W - 0.1)
    plate3 = drawing.shape("met3", cx, L.CS_Y + L.CS_W - 0.1)
    vias2 = drawing.count("via2", *plate2)
    bus = drawing.shape("met3", cx, L.CG_Y + sum(L.BUS_LOW) / 2, widest=True)
    neck, narrowest = drawing.along("met3", cx, plate3[3], bus[1])
    paths["CS drain strips"] = r
    paths["CS drain plate and neck"] = (CUT["via2"] / vias2 + neck
                                        + spread(sheet23, plate3[3] - plate3[1], plate3[2] - plate3[0], narrowest))
    straps += strip_straps("CS drain strip", widths, finger)
    straps += [("CS drain plate", "via2", vias2, 1.0), ("CS drain neck", "met3", narrowest, 1.0)]

    # common-gate source bus and strips
    vias2 = drawing.count("via2", *bus)
    height, length = bus[3] - bus[1], bus[2] - bus[0]
    r, widths = row(drawing, cx, cg_middle, "S", feed=bus[3])
    paths["CG source bus and strips"] = CUT["via2"] / vias2 + spread(sheet23, height, length, narrowest) + r
    straps += bus_straps("CG source bus", height) + [("CG source bus", "via2", vias2, 1.0)]
    straps += strip_straps("CG source strip", widths, finger)

    # common-gate drain strips and bus
    bus = drawing.shape("met3", cx, L.CG_Y + L.CG_W + sum(L.BUS_HIGH) / 2, widest=True)
    vias2 = drawing.count("via2", *bus)
    height, length = bus[3] - bus[1], bus[2] - bus[0]
    foot = drawing.shape("met3", cx, bus[3] + 0.1)
    r, widths = row(drawing, cx, cg_middle, "D", feed=bus[1])
    paths["CG drain strips and bus"] = (r + CUT["via2"] / vias2
                                        + spread(sheet23, height, length, foot[2] - foot[0]))
    straps += strip_straps("CG drain strip", widths, finger)
    straps += bus_straps("CG drain bus", height) + [("CG drain bus", "via2", vias2, 1.0)]

    # neck up to the output track, which takes the current over its height
    bottom, top = L.TRACKS[output]
    neck, narrowest = drawing.along("met3", cx, bus[3], bottom)
    landing = drawing.shape("met3", cx, (bottom + top) / 2)
    vias3 = drawing.count("via3", landing[0], bottom, landing[2], top)
    paths["output neck"] = neck + SHEET["met3"] * (top - bottom) / 3 / (landing[2] - landing[0]) + CUT["via3"] / vias3
    straps += [("output neck", "met3", narrowest, 1.0), ("output landing", "via3", vias3, 1.0)]
    return paths, straps


def strip_straps(name, widths, share):
    return [(name, layer, width, share) for layer, width in widths.items()]


def bus_straps(name, height):
    """Each half of a bus of metal 2 and 3 carries half the current, shared
    between the layers by their conductance."""
    upper = SHEET["met2"] / (SHEET["met2"] + SHEET["met3"])
    return [(name, "met3", height, upper / 2), (name, "met2", height, (1 - upper) / 2)]


# ------------------------------------------------------------------------------
# Shared straps
# ------------------------------------------------------------------------------
def shared(points, label, per_um):
    """Drop from each point to the label along a strap, with the currents of
    every point. points: (x, current). Returns the drops and the largest
    current in any piece of the strap."""
    drops, largest = [], 0.0
    for x, _ in points:
        side = sorted((abs(px - label), current) for px, current in points if (px - label) * (x - label) > 0)
        reach, drop, last = abs(x - label), 0.0, 0.0
        for distance, _ in side:
            if distance > reach:
                break
            beyond = sum(current for d, current in side if d >= distance)
            drop += per_um * (distance - last) * beyond
            last = distance
        drops.append(drop)
        largest = max([largest] + [sum(current for _, current in side)])
    return drops, largest


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def currents(text):
    dc, rms, peak = (float(value) for value in text.split(","))
    return {"dc": dc, "rms": rms, "peak": peak}


def load_layout():
    spec = importlib.util.spec_from_file_location("pa_core_layout", ROOT / "layout" / "pa_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    parser = argparse.ArgumentParser(description="Resistance and current density of pa_core's straps")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / "pa_core.gds"))
    parser.add_argument("--standard", type=currents, default=currents("20,35,65"),
                        help="DC, RMS and peak mA of each drain with one segment on")
    parser.add_argument("--high", type=currents, default=currents("40,70,130"),
                        help="the same with both segments on")
    parser.add_argument("--temp", type=float, default=105.0, help="junction temperature, C")
    parser.add_argument("--ea", type=float, default=0.9, help="activation energy for the derating, eV")
    parser.add_argument("--exponent", type=float, default=2.0, help="current exponent for the derating")
    args = parser.parse_args()

    layout = load_layout()
    drawing = Drawing(args.gds, layout)
    derate = math.exp(args.ea / (args.exponent * BOLTZMANN)
                      * (1 / (args.temp + 273.15) - 1 / (EM_TEMP + 273.15)))
    modes = {"standard": (args.standard, "AB"), "high": (args.high, "ABCD")}
    columns = [(half, cx) for half, cx, _ in layout.placement() if half != "R"]

    # paths of every half, each the two columns in parallel
    inner, straps = {}, {}
    for half in "ABCD":
        output = layout.HALVES[half][3]
        found = [column(drawing, layout, cx, output) for name, cx in columns if name == half]
        inner[half] = {path: 1 / sum(1 / paths[path] for paths, _ in found) for path in found[0][0]}
        straps[half] = found[0][1]

    # shared straps, with the current of every column in each mode
    vss = drawing.labels["VSS"]
    height = layout.VSS_BUS[1] - layout.VSS_BUS[0]
    per_um = 1 / (height / SHEET["met3"] + height / SHEET["met4"])
    track = {net: SHEET["met4"] / (layout.TRACKS[net][1] - layout.TRACKS[net][0]) for net in ("OUTP", "OUTN")}
    outer, largest = {}, {}
    for mode, (drain, halves) in modes.items():
        for kind in ("dc", "rms"):
            per_half = drain[kind] / (len(halves) // 2)
            flowing = [(half, cx, per_half / 2 if half in halves else 0.0) for half, cx in columns]
            drops, top = shared([(cx, i) for _, cx, i in flowing], vss[0], per_um)
            largest[mode, "VSS bus", kind] = top
            result = {half: [] for half in halves}
            for (half, _, _), drop in zip(flowing, drops):
                if half in halves:
                    result[half].append(("VSS bus", drop))
            for net in ("OUTP", "OUTN"):
                on_net = [(half, cx, i) for half, cx, i in flowing if layout.HALVES[half][3] == net]
                drops, top = shared([(cx, i) for _, cx, i in on_net], drawing.labels[net][0], track[net])
                largest[mode, net + " track", kind] = top
                for (half, _, _), drop in zip(on_net, drops):
                    if half in halves:
                        result[half].append(("output track", drop))
            if kind == "dc":
                for half, drops in result.items():
                    for path in ("VSS bus", "output track"):
                        values = [drop for name, drop in drops if name == path]
                        outer[mode, half, path] = sum(values) / len(values) / per_half

    # resistance table
    print(f"Path resistance of each half (Ohm), from {args.gds}")
    print(f"{'path':<30s}" + "".join(f"{half:>9s}" for half in "ABCD"))
    for path in inner["A"]:
        print(f"{path:<30s}" + "".join(f"{inner[half][path]:9.4f}" for half in "ABCD"))
    for mode, (drain, halves) in modes.items():
        for path in ("VSS bus", "output track"):
            print(f"{path + ', ' + mode:<30s}" + "".join(
                f"{outer[mode, half, path]:9.4f}" if half in halves else f"{'':9s}" for half in "ABCD"))
    print()
    print(f"{'series, each half':<30s}" + "".join(f"{half:>9s}" for half in "ABCD")
          + f"{'OUTP':>9s}{'OUTN':>9s}{'peak mV':>9s}")
    for mode, (drain, halves) in modes.items():
        total = {half: sum(inner[half].values()) + outer[mode, half, "VSS bus"] + outer[mode, half, "output track"]
                 for half in halves}
        pins = [1 / sum(1 / total[half] for half in halves if layout.HALVES[half][3] == net) for net in ("OUTP", "OUTN")]
        print(f"{mode:<30s}" + "".join(f"{total[half]:9.4f}" if half in total else f"{'':9s}" for half in "ABCD")
              + "".join(f"{pin:9.4f}" for pin in pins) + f"{max(pins) * drain['peak']:9.1f}")

    # current density
    rows = []
    per_column = {kind: max(drain[kind] / (len(halves) // 2) / 2 for drain, halves in modes.values())
                  for kind in ("dc", "rms")}
    for half in "ABCD":
        for name, layer, width, share in straps[half]:
            entry = (name, layer, "either", round(width, 3), per_column["dc"] * share, per_column["rms"] * share)
            if entry not in rows:
                rows.append(entry)
    for mode in modes:
        dc, rms = largest[mode, "VSS bus", "dc"], largest[mode, "VSS bus", "rms"]
        rows += [("VSS bus", layer, mode, height, dc / 2, rms / 2) for layer in ("met3", "met4")]
        for net in ("OUTP", "OUTN"):
            bottom, top = layout.TRACKS[net]
            rows.append((net + " track", "met4", mode, top - bottom,
                         largest[mode, net + " track", "dc"], largest[mode, net + " track", "rms"]))

    print()
    print(f"Current density against the kit's rule at {args.temp:g} C, derated by {derate:.3f} from {EM_TEMP:g} C")
    print(f"{'strap':<18s}{'layer':<6s}{'mode':<9s}{'width':>7s}{'DC':>7s}{'RMS':>7s}"
          f"{'DC/um':>8s}{'RMS/um':>8s}{'rule DC':>9s}{'RMS':>7s}{'use':>6s}")
    worst = 0.0
    for name, layer, mode, width, dc, rms in rows:
        if layer in EM_METAL:
            limit_dc, limit_rms = (value * derate for value in EM_METAL[layer])
            use = max(dc / width / limit_dc, rms / width / limit_rms)
            print(f"{name:<18s}{layer:<6s}{mode:<9s}{width:7.2f}{dc:7.2f}{rms:7.2f}"
                  f"{dc / width:8.2f}{rms / width:8.2f}{limit_dc:9.2f}{limit_rms:7.2f}{use:6.0%}")
        else:
            limit_dc = EM_CUT[layer] * derate
            use = dc / width / limit_dc
            print(f"{name:<18s}{layer:<6s}{mode:<9s}{width:7.0f}{dc:7.2f}{rms:7.2f}"
                  f"{dc / width:8.3f}{'':8s}{limit_dc:9.3f}{'':7s}{use:6.0%}")
        worst = max(worst, use)
    print(f"\nworst use of the rule: {worst:.0%}")
    return 0 if worst <= 1.0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StrapError as error:
        sys.exit(f"straps: {error}")

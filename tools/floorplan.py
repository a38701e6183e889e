#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# floorplan.py    macro floorplan PNG from the drawn blocks
# ------------------------------------------------------------------------------
"""Usage: $PYTHON_EXE tools/floorplan.py GDS_FOLDER PNG

Places every drawn block's GDS as the SoC sees the macro and writes a PNG with
each block's outline and name and the macro's pins on its edge. The trim
logic is a routed block that the flow builds and nobody keeps, so it is shown
as the outline of its die from flow/config.mk. The PNG is generated: rerun
`make floorplan` after a layout changes rather than editing it."""

import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_png import LAYERS, label  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GAP = 6.0       # between blocks, room for their routes
EDGE = 8.0      # from the outermost block to the macro's edge
PITCH = 30.0    # least distance between two pins that face one block

# Blocks round the power cell. The rows run from the cell's left end to the
# right, the input row under its input tracks and the output row over its
# output tracks. The bias columns stand at its left, nearest first, each
# stacked from the bottom of the input row.
BELOW   = ["in_damp", "seg_sw"]
ABOVE   = ["out_damp", "out_sw", "cas_div"]
COLUMNS = [["rep_buf", "bias_dac"], ["trim_cmp", "bias_ref"]]

# macro pins: edge, pin, and the block whose middle it faces (None: spread
# evenly along the edge with the others)
PINS = [
    ("bottom", "INP", "in_damp"), ("bottom", "INN", "in_damp"), ("bottom", "VPA", "pa_core"),
    ("bottom", "VSS", "pa_core"),
    ("top", "OUTP", "out_damp"), ("top", "OUTN", "out_damp"), ("top", "RET", "out_sw"),
    ("top", "VPA", "cas_div"), ("top", "VSS", "cas_div"),
    ("left", "VDD", None), ("left", "ITRIM", None), ("left", "HP_EN", None), ("left", "CLK", None),
    ("left", "RST_N", None), ("left", "TRIM_EN", None), ("left", "CODE_IN4", None),
    ("left", "CODE_IN3", None), ("left", "CODE_IN2", None), ("left", "CODE_IN1", None),
    ("left", "CODE_IN0", None), ("left", "CODE4", None), ("left", "CODE3", None),
    ("left", "CODE2", None), ("left", "CODE1", None), ("left", "CODE0", None),
    ("left", "DONE", None), ("left", "SAT", None),
]
OUTLINE, NAMES, PIN = (1000, 0), (1001, 0), (1002, 0)
WIDTH, HEIGHT = 1600, 760


class FloorplanError(Exception):
    pass


def logic_die():
    """Width and height of the trim logic's die, from the flow's settings."""
    text = (ROOT / "flow/config.mk").read_text()
    found = re.search(r"DIE_AREA\s*=\s*([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", text)
    if not found:
        raise FloorplanError("flow/config.mk gives no DIE_AREA")
    x0, y0, x1, y1 = map(float, found.groups())
    return x1 - x0, y1 - y0


def load(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    if not path.exists():
        raise FloorplanError(f"{path} is missing; run make layout")
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{path} has no cell {name}")
    return cell


def place(top, cell, x, y):
    """An instance whose drawn box starts at (x, y). Returns the placed box."""
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    return db.DBox(x, y, x + box.width(), y + box.height())


def build(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wigeon_macro_floorplan")
    placed = {"pa_core": place(top, load(layout, folder, "pa_core"), 0.0, 0.0)}
    height = placed["pa_core"].height()
    cells = {name: load(layout, folder, name) for name in BELOW + ABOVE + sum(COLUMNS, [])}

    for names, below in ((BELOW, True), (ABOVE, False)):
        x = 0.0
        for name in names:
            box = cells[name].dbbox()
            y = -GAP - box.height() if below else height + GAP
            placed[name] = place(top, cells[name], x, y)
            x += box.width() + GAP

    bottom = min(placed[name].bottom for name in BELOW)
    right = -GAP
    for names in COLUMNS:
        width = max(cells[name].dbbox().width() for name in names)
        y = bottom
        for name in names:
            box = cells[name].dbbox()
            placed[name] = place(top, cells[name], right - box.width(), y)
            y += box.height() + GAP
        right -= width + GAP

    # trim logic on top of the outer column, beside the logic pins
    logic_w, logic_h = logic_die()
    left = right + GAP
    placed["trim_sar"] = db.DBox(left, y, left + logic_w, y + logic_h)

    outline = db.DBox()
    for box in placed.values():
        outline += box
    outline = outline.enlarged(EDGE, EDGE)
    return layout, top, placed, outline


def annotate(layout, top, placed, outline):
    lines, names, pins_layer = (layout.layer(*pair) for pair in (OUTLINE, NAMES, PIN))
    for name, box in placed.items():
        for edge in (db.DBox(box.left, box.bottom, box.right, box.bottom + 0.8),
                     db.DBox(box.left, box.top - 0.8, box.right, box.top),
                     db.DBox(box.left, box.bottom, box.left + 0.8, box.top),
                     db.DBox(box.right - 0.8, box.bottom, box.right, box.top)):
            top.shapes(lines).insert(edge)
        top.shapes(names).insert(db.DText(name, db.DTrans(box.left + 1.0, box.top + 0.8)))
    for edge in (db.DBox(outline.left, outline.bottom, outline.right, outline.bottom + 1.5),
                 db.DBox(outline.left, outline.top - 1.5, outline.right, outline.top),
                 db.DBox(outline.left, outline.bottom, outline.left + 1.5, outline.top),
                 db.DBox(outline.right - 1.5, outline.bottom, outline.right, outline.top)):
        top.shapes(lines).insert(edge)

    for side in ("bottom", "top", "left"):
        pins = [(pin, block) for edge, pin, block in PINS if edge == side]
        spread = [pin for pin, block in pins if block is None]
        facing = {}
        for pin, block in pins:
            facing.setdefault(block, []).append(pin)
        for pin, block in pins:
            if block is None:
                along = outline.bottom + outline.height() * (spread.index(pin) + 1) / (len(spread) + 1)
            else:
                box, group = placed[block], facing[block]
                pitch = max(PITCH, box.width() / (len(group) + 1))
                along = box.center().x + pitch * (group.index(pin) - (len(group) - 1) / 2)
            if side == "left":
                spot, text = db.DPoint(outline.left, along), db.DTrans(outline.left - 34.0, along - 2.0)
            else:
                y = outline.bottom if side == "bottom" else outline.top
                spot = db.DPoint(along, y)
                text = db.DTrans(along - 6.0, y - 12.0 if side == "bottom" else y + 5.0)
            top.shapes(pins_layer).insert(db.DBox(spot.x - 2.0, spot.y - 2.0, spot.x + 2.0, spot.y + 2.0))
            top.shapes(pins_layer).insert(db.DText(pin, text))


def render(layout, top, outline, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "5.0")
    index = view.show_layout(layout, True)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    entries = [(pair, colour, stipple) for pair, _, colour, stipple in LAYERS]
    entries += [(OUTLINE, 0x000000, 0), (NAMES, 0x000000, 0), (PIN, 0xd62728, 0)]
    for (number, datatype), colour, stipple in entries:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(outline.left - 60.0, outline.bottom - 25.0, outline.right + 10.0, outline.top + 25.0))
    view.save_image_with_options(png, WIDTH, HEIGHT, 1, 2, 0, db.DBox(), False)
    label(png, {"Software": "tools/floorplan.py", "Source": "build/gds/*.gds"})


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    layout, top, placed, outline = build(sys.argv[1])
    annotate(layout, top, placed, outline)
    render(layout, top, outline, sys.argv[2])
    print(f"floorplan: macro {outline.width():.1f} um by {outline.height():.1f} um "
          f"({outline.width() * outline.height():,.0f} um2), {sys.argv[2]}")
    for name, box in placed.items():
        print(f"floorplan: {name:10s} {box.width():7.1f} x {box.height():6.1f} um at "
              f"({box.left:.1f}, {box.bottom:.1f})")


if __name__ == "__main__":
    try:
        main()
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py    PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------
# The PNG that this writes is generated. Rerun `make layout-png` after a
# change to the layout rather than editing it.
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer: name, fill colour, stipple (0 solid, 1 empty), drawn bottom first
LAYERS = [
    ((64, 18), "dnwell", 0x8c6bb1, 1),
    ((64, 20), "nwell",  0x9ecae1, 1),
    ((75, 20), "hvi",    0xfdae6b, 1),
    ((65, 20), "diff",   0x31a354, 0),
    ((65, 44), "tap",    0x74c476, 0),
    ((66, 20), "poly",   0xe31a1c, 0),
    ((86, 20), "rpm",    0xfb9a99, 1),
    ((67, 20), "li",     0x6a51a3, 0),
    ((68, 20), "met1",   0x3182bd, 0),
    ((69, 20), "met2",   0xde2d26, 0),
    ((70, 20), "met3",   0x31a354, 0),
    ((89, 44), "capm",   0xbcbddc, 1),
    ((71, 20), "met4",   0x756bb1, 0),
]
WIDTH, HEIGHT = 1600, 480


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.0")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), name, colour, stipple in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    # scale bar of 20 um below the cell, on a layer of its own in memory only
    top = view.cellview(index).cell
    box = top.dbbox()
    scale = layout.layer(1000, 0)
    left, bottom = box.left, box.bottom - 4.0
    top.shapes(scale).insert(db.DBox(left, bottom, left + 20.0, bottom + 1.0))
    top.shapes(scale).insert(db.DText("20 um", db.DTrans(left + 22.0, bottom)))
    props = lay.LayerPropertiesNode()
    props.source = "1000/0@1"
    props.fill_color = props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "3.0")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 1, 2, 0, db.DBox(), False)
    label(png, {"Software": "tools/layout_png.py", "Source": Path(gds).name})


def label(png, entries):
    """Adds tEXt chunks ahead of the PNG's IEND chunk."""
    data = Path(png).read_bytes()
    chunks = b""
    for key, text in entries.items():
        body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    Path(png).write_bytes(data[:end] + chunks + data[end:])


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])

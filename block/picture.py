# ======================================================================
# picture.py
# KLayout batch: PNG of a block's or cell's GDS
# ======================================================================
"""Render the top cell of a GDS to a PNG: the merged GDS of dcs_block, or a cell's GDS.

Run with a Python that has the klayout module ($PYTHON_EXE):

    python block/picture.py build/block/dcs_block.gds doc/block.png
    python block/picture.py build/extracted/dcs_cdcal_buf_1.gds doc/datasheets/dcs_cdcal_buf_1.png dcs_cdcal_buf_1

TOP, the third argument, names the cell drawn; dcs_block by default.
"""

import os
import sys

import klayout.lay as lay

# ---- Settings ----------------------------------------------------------

TOP = "dcs_block"
WIDTH_PIXELS = 1200
SIZE_LIMIT_BYTES = 300_000

# Layers drawn, bottom first: (layer, datatype, name, colour, stipple)
LAYERS = [
    (64, 20, "nwell", 0x9f9f9f, 1),
    (65, 20, "diff",  0x2ca02c, 2),
    (66, 20, "poly",  0xd62728, 2),
    (66, 44, "licon", 0x000000, 0),
    (67, 20, "li1",   0x8c564b, 3),
    (67, 44, "mcon",  0x000000, 0),
    (68, 20, "met1",  0x1f77b4, 4),
    (69, 20, "met2",  0xe377c2, 5),
    (70, 20, "met3",  0x17becf, 6),
    (71, 20, "met4",  0xbcbd22, 7),
    (68, 44, "via",   0x000000, 0),
    (69, 44, "via2",  0x000000, 0),
    (70, 44, "via3",  0x000000, 0),
]


def render(gds_path, png_path, top_name=TOP):
    """Write png_path; returns the list of problems found (empty when clean)."""
    if not os.path.isfile(gds_path):
        return ["missing input %s" % gds_path]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds_path, True)
    top = view.cellview(index).layout().cell(top_name)
    if top is None:
        return ["%s holds no cell %s" % (gds_path, top_name)]
    view.active_cellview().cell = top
    view.clear_layers()
    for layer, datatype, name, colour, stipple in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = "%d/%d@%d" % (layer, datatype, index + 1)
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height_pixels = max(1, int(WIDTH_PIXELS * box.height() / box.width()))
    view.save_image(png_path, WIDTH_PIXELS, height_pixels)

    size = os.path.getsize(png_path)
    if size > SIZE_LIMIT_BYTES:
        return ["%s is %d bytes, over %d" % (png_path, size, SIZE_LIMIT_BYTES)]
    return []


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: picture.py GDS PNG [TOP]", file=sys.stderr)
        return 2
    problems = render(*argv[1:])
    for problem in problems:
        print("picture: %s" % problem, file=sys.stderr)
    if problems:
        return 1
    print("picture: wrote %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ======================================================================
# merge_gds.py
# KLayout batch: routed DEF and cell GDS into one GDS
# ======================================================================
"""Merge the routed DEF of a block with the GDS of its cells.

Run with a Python that has the klayout module ($PYTHON_EXE):

    python block/merge_gds.py --def build/block/dcs_block.def \
        --lef TECH.tlef build/lef/*.lef --gds build/gds/*.gds \
        --top dcs_block --out build/block/dcs_block.gds

Every top pin of the DEF comes out as metal on the layer's drawing and pin
datatypes, with its name as text on the pin datatype, which Magic reads as
a port label.
"""

import argparse
import os
import sys
import tempfile

import klayout.db as db

# ---- Layers ------------------------------------------------------------

# sky130 GDS numbers: (drawing, pin) datatypes of each routing layer, and
# the cut layers
ROUTING = {
    "li1":  (67, 20, 16),
    "met1": (68, 20, 16),
    "met2": (69, 20, 16),
    "met3": (70, 20, 16),
    "met4": (71, 20, 16),
    "met5": (72, 20, 16),
}
CUTS = {
    "mcon": (67, 44),
    "via":  (68, 44),
    "via2": (69, 44),
    "via3": (70, 44),
    "via4": (71, 44),
}
BOUNDARY = (235, 4)

WIRE_PURPOSES = "NET,SPNET,VIA,FILL"


def map_text():
    """The LEF/DEF map file that routes DEF objects to sky130 GDS layers."""
    lines = ["DIEAREA ALL %d %d" % BOUNDARY]
    for name, (layer, drawing, pin) in ROUTING.items():
        lines.append("%s %s %d %d" % (name, WIRE_PURPOSES, layer, drawing))
        lines.append("%s PIN %d %d" % (name, layer, pin))
        lines.append("NAME %s/PIN %d %d" % (name, layer, pin))
    for name, (layer, datatype) in CUTS.items():
        lines.append("%s %s %d %d" % (name, WIRE_PURPOSES, layer, datatype))
    return "\n".join(lines) + "\n"


# ---- Merge -------------------------------------------------------------

def merge(def_path, lef_paths, gds_paths, top_name, out_path):
    """Write out_path; returns the list of problems found (empty when clean)."""
    problems = []
    for path in [def_path, *lef_paths, *gds_paths]:
        if not os.path.isfile(path):
            problems.append("missing input %s" % path)
    if problems:
        return problems

    with tempfile.NamedTemporaryFile("w", suffix=".map", delete=False) as handle:
        handle.write(map_text())
        map_path = handle.name

    try:
        options = db.LoadLayoutOptions()
        config = options.lefdef_config
        config.map_file = map_path
        # KLayout takes relative LEF paths from the DEF's folder
        config.lef_files = [os.path.abspath(path) for path in lef_paths]
        config.read_lef_with_def = False
        config.produce_pins = True
        config.produce_labels = True
        layout = db.Layout()
        layout.read(def_path, options)
    finally:
        os.unlink(map_path)

    top = layout.cell(top_name)
    if top is None:
        return ["the DEF holds no cell %s" % top_name]

    # A macro missing from the LEF comes in as an empty dummy, whose flipped
    # instances KLayout places off their rows
    macros = set()
    for path in lef_paths:
        with open(path) as handle:
            macros.update(line.split()[1] for line in handle
                          if line.startswith("MACRO ") and len(line.split()) > 1)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            if cell.name not in macros:
                problems.append("cell %s has no LEF macro" % cell.name)
    if problems:
        return problems

    # Cell contents come from the GDS, not from the LEF abstracts
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
    for path in gds_paths:
        layout.read(path)

    # Pin shapes also on the drawing datatype, so the metal is whole
    for name, (layer, drawing, pin) in ROUTING.items():
        source = layout.find_layer(layer, pin)
        if source is None:
            continue
        target = layout.layer(layer, drawing)
        for shape in top.shapes(source).each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            top.shapes(target).insert(shape)

    result = db.Layout()
    result.dbu = layout.dbu
    merged = result.create_cell(top_name)
    merged.copy_tree(top)

    for cell in result.each_cell():
        if cell.is_empty():
            problems.append("cell %s has no GDS" % cell.name)
        elif cell.name != top_name and cell.parent_cells() == 0:
            problems.append("cell %s is an orphan" % cell.name)

    if not problems:
        result.write(out_path)
    return problems


def labels(gds_path, top_name):
    """(text, layer, datatype) of every text in the top cell of gds_path."""
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell(top_name)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, info.layer, info.datatype))
    return sorted(found)


# ---- Command line ------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pins", nargs="*", default=[],
                        help="top pins that must come out labelled")
    arguments = parser.parse_args(argv)

    problems = merge(arguments.def_path, arguments.lef, arguments.gds,
                     arguments.top, arguments.out)
    if not problems:
        texts = {text for text, layer, datatype in labels(arguments.out, arguments.top)
                 if datatype == 16}
        for pin in arguments.pins:
            if pin not in texts:
                problems.append("top pin %s has no label" % pin)
    for problem in problems:
        print("merge_gds: %s" % problem, file=sys.stderr)
    if problems:
        if os.path.exists(arguments.out):
            os.unlink(arguments.out)
        return 1
    print("merge_gds: wrote %s" % arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# plot.py    doc/layout.png from the cells in build/gds
# ==============================================================================
# Run with  klayout -zz -r layout/plot.py  after make layout.
# Cells are drawn side by side in the order of CELLS, each under its name.

import os

import pya

CELLS   = ["decap", "trim_array", "lna_core"]
SOURCE  = "build/gds"
TARGET  = "doc/layout.png"
LAYERS  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP     = 20.0
SIZE    = (1400, 560)


def sheet():
    """One layout holding a copy of every cell, placed left to right."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sheet")
    names = []
    x = 0.0
    for name in CELLS:
        path = os.path.join(SOURCE, name + ".gds")
        if not os.path.exists(path):
            raise RuntimeError("%s is missing; run make layout first" % path)
        source = pya.Layout()
        source.read(path)
        copy = layout.create_cell(name)
        copy.copy_tree(source.cell(name))
        box = copy.dbbox()
        top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        names.append((name, x + box.width() / 2, box.height() + 6))
        x += box.width() + GAP
    return layout, top, names


def main():
    layout, top, names = sheet()
    view = pya.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.cellview(index).cell = top
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for name, x, y in names:
        note = pya.Annotation()
        note.p1 = note.p2 = pya.DPoint(x, y)
        note.fmt = name
        note.style = pya.Annotation.StyleLine
        note.outline = pya.Annotation.OutlineDiag
        view.insert_annotation(note)
    # room above the tallest cell for its name
    box = top.dbbox()
    view.zoom_box(pya.DBox(box.left - 5, box.bottom - 5, box.right + 5, box.top + 14))
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    view.save_image(TARGET, SIZE[0], SIZE[1])
    print("wrote %s" % TARGET)


main()

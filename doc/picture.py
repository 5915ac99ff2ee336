"""Draws built cells side by side from their GDS: python3 doc/picture.py BUILD OUT.png CELL..."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(235, 4), (81, 4)}


def main(build, out, cells):
    build = pathlib.Path(build)
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("row")
    x = 0.0
    for name in cells:
        part = db.Layout()
        part.read(str(build / "gds" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
        x += part.top_cell().dbbox_per_layer(part.find_layer(235, 4)).width()

    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    # labels large enough to read, so that pins and storage nodes are marked
    view.set_config("default-text-size", "0.4")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "false")
    view.set_config("grid-visible", "false")
    view.zoom_box(db.DBox(-0.4, -0.4, x + 0.4, 5.5))
    view.save_image(str(out), round(240 * (x + 0.8)), 1300)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: python3 doc/picture.py BUILD OUT.png CELL...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])

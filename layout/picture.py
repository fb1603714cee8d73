#!/usr/bin/env python3
"""Writes a PNG of the drawn cells side by side: python3 layout/picture.py A.gds B.gds OUT.png"""

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")


def main(argv):
    if len(argv) < 3:
        print("usage: picture.py CELL.gds [CELL.gds ...] OUT.png", file=sys.stderr)
        return 2
    *sources, target = argv[1:]
    if not os.path.isfile(LAYER_PROPERTIES):
        print(f"error: {LAYER_PROPERTIES} is missing", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 2.0
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.gds")
        layout.write(path)
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(target, 700, 1100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The drawn core cells side by side, as a PNG for the documentation.

Run under the kit's Python: $PYTHON_EXE layout/picture.py GDSDIR OUT.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["ring_vi", "ring_stage", "d2s", "latch"]
GAP = 3000
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds_dir, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core_cells")
    x = 0
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(gds_dir, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + GAP
    combined = os.path.join(gds_dir, "core_cells.gds")
    layout.write(combined)

    view = lay.LayoutView()
    view.load_layout(combined)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(out, 1600, 640)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

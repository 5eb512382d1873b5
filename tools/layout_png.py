"""Picture of the drawn core, the ota and cmfb cells side by side, for the documentation.

Run by KLayout: klayout -zz -r tools/layout_png.py -rd out=doc/ota_core_layout.png
"""

import pya

CELLS = ("build/layout/ota.gds", "build/layout/cmfb.gds")
SPACE = 10.0  # um between the cells
WIDTH = 900  # pixels


def main(out):
    layout = pya.Layout()
    top = layout.create_cell("ota_core")
    x = 0.0
    for path in CELLS:
        part = pya.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = pya.DTrans(x - box.left, -box.top)
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + SPACE

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "ota_core"
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    view.save_image(out, WIDTH, height)


main(out)  # noqa: F821 (set by klayout -rd)

# ----------------------------------------------------------------------------
# snapshot.py    PNG of each drawn receiver cell
# ----------------------------------------------------------------------------

import os

import pya

CELLS      = ["rx_core", "rx_frontend", "rx_schmitt", "rx_stretch", "rx_latch"]
FIGURE     = ("rx_core", "doc/plots/rx_core_layout.png", 700)
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

source = globals().get("gds", "build/layout/rx_core.gds")
target = globals().get("folder", "build/layout")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
layout = view.cellview(0).layout()


def snapshot(name, path, width):
    cell = layout.cell(name)
    if cell is None:
        return
    view.select_cell(cell.cell_index(), 0)
    view.zoom_fit()
    box = cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(path, width, height)


for name in CELLS:
    snapshot(name, os.path.join(target, f"{name}.png"), 1200)

# datasheet figure, kept small
snapshot(*FIGURE)

# ----------------------------------------------------------------------------
# snapshot.py    PNG of each drawn receiver cell
# ----------------------------------------------------------------------------

import os

import pya

CELLS = ["rx_frontend", "rx_stretch", "rx_latch"]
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

for name in CELLS:
    cell = layout.cell(name)
    if cell is None:
        continue
    view.select_cell(cell.cell_index(), 0)
    view.zoom_fit()
    box = cell.dbbox()
    width = 1200
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(os.path.join(target, f"{name}.png"), width, height)

# ---------------------------------------------------------------------------
# plot.py  PNG of the drawn core, run by klayout
# ---------------------------------------------------------------------------
import os

import pya

gds = os.environ["LNA_GDS"]
png = os.environ["LNA_PNG"]
width = int(os.environ.get("LNA_PNG_WIDTH", "1400"))
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()) + 20)
view.save_image(png, width, height)

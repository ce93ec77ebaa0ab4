# ----------------------------------------------------------------------------
# snapshot.py  PNG view of the drawn divider
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/div2_iq.gds", "doc/div2_iq_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(target, 1200, round(1200 * box.height() / box.width()))

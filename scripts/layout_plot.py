#!/usr/bin/env python3
# JONRA layout plot: the drawn core from build/gds/jonra_core.gds, in the kit's layer colours
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}: run make layout")

# load the core with every level of hierarchy shown
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# fit the whole cell into an image of its own aspect
box = view.active_cellview().layout().top_cell().dbbox()
width = 1600
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(out, width, height)
print(f"wrote {out}: {box.width():.1f} x {box.height():.1f} um")

#!/usr/bin/env python3
# ==============================================================================
# plot_core.py  ·  picture of the drawn core for the datasheet
# ==============================================================================

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png"
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1000, int(1000 * box.height() / box.width()) + 20)
print(f"{png}: {os.path.getsize(png) // 1024} kB")

"""Renders build/gds/ring_amplifier.gds to doc/ring_amplifier_layout.png (run after make layout)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring_amplifier.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ring_amplifier_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()))

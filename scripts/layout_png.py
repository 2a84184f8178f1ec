#!/usr/bin/env python3
"""A PNG of a drawn block in the kit's layer colours (pya.LayoutView, no window).

    klayout -zz -rd gds=IN -rd png=OUT [-rd width=PX] -r scripts/layout_png.py

`make layout-png` makes docs/img/integ1_layout.png from build/gds/gailad_integ1.gds.
"""
import os

import pya

gds = globals().get("gds") or "build/gds/gailad_integ1.gds"
png = globals().get("png") or "docs/img/integ1_layout.png"
width = int(globals().get("width") or 900)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).cell.dbbox()
height = int(round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print("%s: %d x %d px" % (png, width, height))

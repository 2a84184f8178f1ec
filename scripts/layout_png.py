#!/usr/bin/env python3
"""A PNG of a drawn block, with the kit's layer colours: klayout -zz -rd gds=IN -rd png=OUT -r scripts/layout_png.py

Makes docs/img/integ1_layout.png from build/gds/gailad_integ1.gds (`make layout-png`).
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
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print("%s: %d x %d px" % (png, width, height))

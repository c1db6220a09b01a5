"""Render the GDS of mixer_core that signoff run wrote to doc/mixer_core.png.

Run from the project's root: $PYTHON_EXE doc/scripts/render_layout.py [GDS] [PNG]
Uses KLayout's Python module and the kit's layer colours; the drawing layers up to TopMetal2 are
shown, fill, implant and marker layers hidden so that the floorplan reads.
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mixer_core/cells/mixer_core/layout.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/mixer_core.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# GDS layer/datatype of what is shown: Activ, GatPoly, NWell, Metal1..5, TopMetal1/2, MIM
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")

"""Generates docs/ring_layout.png: KLayout's LayoutView drawing of build/gds/ring.gds with the kit's
layer colours (run $PYTHON_EXE layout/ring.py first, then $PYTHON_EXE layout/png.py from the project
root). Optional arguments OUT.png X0 Y0 X1 Y1 (um) draw a window instead, for checking a detail."""
import os
import sys
import klayout.db as db
import klayout.lay as lay

GDS, OUT = "build/gds/ring.gds", "docs/ring_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOW = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

out = sys.argv[1] if len(sys.argv) > 1 else OUT
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():                      # only wells, diffusion, poly, metals and the MIM
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in SHOW
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if len(sys.argv) >= 6:
    x0, y0, x1, y1 = (float(v) for v in sys.argv[2:6])
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    view.save_image(out, 1400, int(1400 * (y1 - y0) / (x1 - x0)))
else:
    view.zoom_fit()
    view.save_image(out, 900, 720)
print(out, os.path.getsize(out), "bytes")

# Drawn core picture
# Run as: klayout -zz -r layout/picture.py -rd gds=build/layout/column.gds -rd png=doc/figures/column_layout.png

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HEIGHT = 900

# Load the layout with the kit's layer colours
for name in ("gds", "png"):
    if name not in globals():
        raise SystemExit(f"picture.py: -rd {name}=... is missing")
if not os.path.exists(gds):
    raise SystemExit(f"picture.py: {gds} does not exist; run make layout first")
print(f"picture: {gds} -> {png}", flush=True)
view = pya.LayoutView()
view.load_layout(gds, True)
if not view.load_layer_props(LAYERS):
    raise SystemExit(f"picture.py: cannot read the kit's layer properties {LAYERS}")

# Show every level of the hierarchy and fit the top cell
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# Size the picture to the cell, at most 900 pixels high
box = view.active_cellview().cell.dbbox()
width = max(200, min(900, round(HEIGHT * box.width() / box.height())))
view.zoom_fit()
view.save_image(png, width, HEIGHT)
print(f"picture: wrote {png}", flush=True)

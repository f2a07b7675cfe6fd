"""Ring layout picture from the drawn GDS."""

# Run from the project's root after `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plots/ring_layout.py
# Add -rd gds=FILE -rd png=FILE to draw another cell.

import os

import pya

source = globals().get("gds", "build/gds/ring.gds")
target = globals().get("png", "doc/plots/ring_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# check the inputs first
for path in (source, properties):
    if not os.path.isfile(path):
        raise SystemExit(f"ring_layout: {path} is missing")

# show the layers up to TopMetal1 with the kit's colours
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# write a picture whose width follows the cell's aspect
box = view.active_cellview().cell.dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
print(f"ring_layout: wrote {target} ({width} x {height}) from {source}, cell {view.active_cellview().cell.name}")

# ----------------------------------------------------------------------
# plot_core.py    PNG of the drawn core for the datasheet
# ----------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/pheref_core.gds"
PNG = "doc/pheref_core.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900

# Optional window in um for close-ups: x0 y0 x1 y1 and an output file.
window = [float(value) for value in sys.argv[1:5]] if len(sys.argv) > 5 else None
output = sys.argv[5] if window else PNG

if not os.path.exists(GDS):
    sys.exit(f"plot_core: {GDS} is missing, run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false" if window is None else "true")
view.load_layout(GDS, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()
box = db.DBox(*window) if window else view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(output, WIDTH, height)
print(f"plot_core: wrote {output}, {WIDTH} x {height} px")

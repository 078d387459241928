# Draws doc/CELL.png from build/layout/CELL.gds with the kit's layer colours (CELL from the environment).
import os
import pya

CELL = os.environ.get("CELL", "pixel_array")
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cell = view.active_cellview().layout().top_cell().dbbox()
if CELL == "pixel_array":
    view.zoom_box(pya.DBox(cell.left, cell.bottom, cell.right, cell.bottom + 2.1 * 20.0).enlarged(1.0, 1.0))
    view.save_image(PNG, 600, 930)
else:
    box = cell.enlarged(1.0, 1.0)
    height = 930
    view.zoom_box(box)
    view.save_image(PNG, max(200, round(height * box.width() / box.height())), height)
print("wrote", PNG)

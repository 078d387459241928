# Draws doc/pixel_array.png from build/layout/pixel_array.gds with the kit's layer colours.
import os
import pya

GDS = "build/layout/pixel_array.gds"
PNG = "doc/pixel_array.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cell = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(pya.DBox(cell.left, cell.bottom, cell.right, cell.bottom + 2.1 * 20.0).enlarged(1.0, 1.0))
view.save_image(PNG, 600, 930)
print("wrote", PNG)

# Draws doc/BLOCK.png from build/layout/BLOCK.gds with the kit's layer colours (-rd block=buffer).
import os
import pya

BLOCK = globals().get("block", "pixel_array")
GDS = f"build/layout/{BLOCK}.gds"
PNG = f"doc/{BLOCK}.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# the array's two bottom pixels; the buffer's transistors, Rz and the end of Cc; the other blocks whole,
# the column turned on its side with the array on the right
VIEW = {"pixel_array": (lambda b: (b.bottom, b.bottom + 2.1 * 20.0), 600, 930),
        "buffer": (lambda b: (b.top - 152.0, b.top), 300, 1900),
        "cds": (lambda b: (b.bottom, b.top), 200, 1000),
        "col_load": (lambda b: (b.bottom, b.top), 300, 930),
        "bias": (lambda b: (b.bottom, b.top), 300, 1100),
        "tref_sw": (lambda b: (b.bottom, b.top), 300, 500),
        "ls": (lambda b: (b.bottom, b.top), 930, 320),
        "column": (lambda b: (b.bottom, b.top), 2400, 70)}
TURNED = ("column",)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
cv = view.active_cellview()
source = cv.layout().top_cell()
cell = source.dbbox()
span, width, height = VIEW[BLOCK]
bottom, top = span(cell)
box = pya.DBox(cell.left, bottom, cell.right, top)
if BLOCK in TURNED:
    turned = cv.layout().create_cell(BLOCK + "_turned")
    turned.insert(pya.DCellInstArray(source.cell_index(), pya.DCplxTrans(1, 270, False, 0, 0)))
    cv.cell = turned
    view.max_hier()
    view.set_config("text-visible", "false")         # a hundred port names would hide the column
    box = pya.DBox(bottom, -cell.right, top, -cell.left)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(PNG, width, height)
print("wrote", PNG)

# kiecol layout: the kit's layers and PCells, and a cell drawn in boxes, instances and via stacks.
import pya

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
          "TGO": (44, 0), "PolyRes": (128, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0),
          "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
          "TM1": (126, 0)}
MET = ["M1", "M2", "M3", "M4", "M5"]
VIA = ["V1", "V2", "V3", "V4"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}
pcells = {}


def pcell(name, **p):
    """One variant cell a parameter set, so that an array reuses one cell a size."""
    key = (name, tuple(sorted(p.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})
    return pcells[key]


def g(v):
    return round(v / 0.005) * 0.005


class Cell:
    def __init__(self, name):
        self.c = ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.c.shapes(LI[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))

    def put(self, cell, x, y, rot=0, mirror=False):
        self.c.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rot, mirror, g(x), g(y))))

    def via(self, x, y, lo, hi, pad=0.4):
        """Vias from metal lo to hi (1..5) at (x, y), square pads on every metal between."""
        for m in range(lo, hi + 1):
            self.box(MET[m - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for m in range(lo, hi):
            self.box(VIA[m - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

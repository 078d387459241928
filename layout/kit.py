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


class Mos:
    """One MOS PCell, dev = (PCell, W, L, fingers), at Activ origin (x, y). Even strips (A) join at a
    bottom bar, odd strips (B) at a top bar above the gate bar; gates join in poly with one contact on
    side 'L' or 'R'."""

    def __init__(self, cell, dev, x, y, side="L"):
        kind, w, l, ng = dev
        c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        act = max((s.dbbox() for s in c.shapes(LI["Activ"]).each()), key=lambda b: b.area())
        self.aw, self.ah = act.width(), act.height()
        strips = sorted((s.dbbox() for s in c.shapes(LI["M1"]).each()), key=lambda b: b.left)
        gates = sorted((s.dbbox() for s in c.shapes(LI["GatPoly"]).each()), key=lambda b: b.left)
        cell.put(c, x, y)
        self.x, self.y, self.bbox = x, y, c.dbbox().moved(pya.DVector(x, y))
        sx = [(x + b.left, x + b.right) for b in strips]
        top, bot = y + self.ah, y
        self.top, self.bot, self.sx = top, bot, sx
        # gate bar and contact
        xc = x - 0.40 if side == "L" else x + self.aw + 0.40
        gl, gr = min(x + gates[0].left, xc - 0.15), max(x + gates[-1].right, xc + 0.15)
        cell.box("GatPoly", gl, top + 0.10, gr, top + 0.50)
        cell.box("Cont", xc - 0.08, top + 0.22, xc + 0.08, top + 0.38)
        cell.box("M1", xc - 0.15, top + 0.15, xc + 0.15, top + 0.45)
        self.g = (xc, top + 0.30)
        # A strips down to the bottom bar, B strips up to the top bar
        a, b = sx[0::2], sx[1::2]
        for x1, x2 in a:
            cell.box("M1", x1, bot - 0.55, x2, bot)
        cell.box("M1", a[0][0], bot - 0.55, a[-1][1], bot - 0.30)
        for x1, x2 in b:
            cell.box("M1", x1, top, x2, top + 1.0)
        cell.box("M1", b[0][0], top + 0.75, b[-1][1], top + 1.0)
        self.a = ((a[0][0] + a[-1][1]) / 2, bot - 0.425)
        self.b = ((b[0][0] + b[-1][1]) / 2, top + 0.875)
        self.a_span = (a[0][0], a[-1][1])
        self.b_span = (b[0][0], b[-1][1])


class Dev:
    """One single-finger MOS PCell, dev = (PCell, W, L), at Activ origin (x, y): its Activ box, gate
    poly span and left and right Metal1 strips."""

    def __init__(self, cell, dev, x, y):
        kind, w, l = dev
        c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
        cell.put(c, x, y)
        a = max((s.dbbox() for s in c.shapes(LI["Activ"]).each()), key=lambda b: b.area())
        p = max((s.dbbox() for s in c.shapes(LI["GatPoly"]).each()), key=lambda b: b.area())
        s = sorted((s.dbbox() for s in c.shapes(LI["M1"]).each()), key=lambda b: b.left)
        self.bot, self.top, self.right = y, y + a.height(), x + a.width()
        self.poly = (x + p.left, x + p.right)
        self.left_strip = (x + s[0].left, x + s[0].right)
        self.right_strip = (x + s[-1].left, x + s[-1].right)


def contact(c, xc, yc, *join):
    """Gate contact at (xc, yc) on a 0.3 um pad, with a poly box join = (x1, y1, x2, y2) to its gate."""
    c.box("GatPoly", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    c.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    c.box("M1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    if join:
        c.box("GatPoly", *join)

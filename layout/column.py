# kiecol column: the drawn blocks stacked along the column and the wires between them.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell, g, ly  # noqa: E402

BUILD = "build/layout"
OUT = os.environ.get("GDS", f"{BUILD}/column.gds")
GAP = 5.0       # between blocks, for the jogs

# tracks along the column (x, um), chosen from each block's metal use
VSS = 0.9       # Metal4 on the left edge, over the holds' bottom-plate via stacks
OUTN = 2.8      # Metal4 down OUTP's buffer, left of its Cc plate's inner field
OUTN_HOLD = 8.8  # Metal3 through the holds, the line of OUTN's own inn trunk
IBP = 10.4      # Metal4 between the buffers' inn and tail trunks, Metal3 through the holds
COL = 13.6      # Metal4 between tail and inp trunks of OUTN's buffer
SHR, SHS = 17.0, 18.2   # Metal4, over no trunk of OUTN's buffer
VDD = 22.0      # Metal4 beside OUTN's buffer's out trunk
HOLD_IN = 15.2  # HR and HS on Metal4 to the buffers' inp trunks
STRAP = 375.0   # buffer's own y of the Metal5 strap from out to inn (unity gain)

# buffer ports in its own frame (layout/buffer.py)
BUF = {"inp": 15.2, "inn": 8.8, "out": 23.0, "vss": 1.5, "ibp_y": 393.1, "vdd": (20.0, 394.2)}
# hold lanes (layout/cds.py) at the end that faces OUTN's buffer once turned over
LANE = {"col": 20.9, "vdd": 21.55, "shr": 22.2, "shs": 22.85}
HOLD_PIN = {"hr": (1.9, 26.865), "hs": (1.9, 90.145)}
# column load (layout/col_load.py)
LOAD = {"col": 22.85, "ibn": 22.3, "vss": 0.35, "vdd": (20.4, 70.35)}

MLAYER = {1: "M1", 2: "M2", 3: "M3", 4: "M4", 5: "M5"}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}


def block(name):
    """A drawn block as a cell of this layout. Its labels are dropped, because the two buffers'
    inp, inn and out would name different nets alike; the column labels its own ports."""
    src = pya.Layout()
    src.read(f"{BUILD}/{name}.gds")
    c = ly.create_cell(name)
    c.copy_tree(src.top_cell())
    for li in ly.layer_indexes():
        texts = [s for s in c.shapes(li).each() if s.is_text()]
        for s in texts:
            c.shapes(li).erase(s)
    return c


class Column(Cell):
    def vline(self, m, x, y1, y2, w=0.3):
        """A line from y1 to y2, half its width beyond each end, so that corners close."""
        self.box(MLAYER[m], x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def hline(self, m, y, x1, x2, w=0.3):
        self.box(MLAYER[m], min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def label(self, name, m, x, y):
        self.c.shapes(ly.layer(*TEXT[MLAYER[m]])).insert(pya.DText(name, pya.DTrans(g(x), g(y))))


def main():
    top = Column("column")
    cells = {n: block(n) for n in ("buffer", "cds", "col_load", "pixel_array")}
    height = {n: c.dbbox().height() for n, c in cells.items()}

    # placement from the bottom: OUTP's buffer, the holds and OUTN's buffer turned over, the load
    yp = 0.0
    top.put(cells["buffer"], 0, yp)
    yh = yp + height["buffer"] + GAP                  # holds' lower edge
    yht = yh + height["cds"]
    top.put(cells["cds"], 0, yht, mirror=True)        # HR's branch first from the array
    yn = yht + GAP                                    # OUTN's buffer's lower (transistor) edge
    ynt = yn + height["buffer"]
    top.put(cells["buffer"], 0, ynt, mirror=True)     # Cc first from the array
    yl = ynt + GAP
    ylt = yl + height["col_load"]
    top.put(cells["col_load"], 0, yl)

    def bp(y):                                        # OUTP's buffer's own y to the column's
        return yp + y

    def bn(y):                                        # OUTN's buffer, turned over
        return ynt - y

    def hd(y):                                        # the holds, turned over
        return yht - y

    # each buffer at unity gain: out to inn by a Metal5 strap over the input pair
    for f in (bp, bn):
        for x in (BUF["inn"], BUF["out"]):
            top.via(x, f(STRAP), 3, 5)
        top.hline(5, f(STRAP), BUF["inn"], BUF["out"], w=0.4)

    # vss: one Metal4 line from the load to the column's foot, tied to every block on the way
    top.vline(4, VSS, 0.3, yl - 1.8, w=0.6)
    top.vline(2, LOAD["vss"], yl - 2.0, yl, w=0.4)
    top.hline(2, yl - 1.8, LOAD["vss"], VSS, w=0.4)
    top.via(VSS, yl - 1.8, 2, 4)
    for edge, toward in ((yn, -1), (yp + height["buffer"], 1)):   # the buffers' vss trunks
        yv = edge + 0.8 * toward
        top.vline(3, BUF["vss"], min(edge, yv - 0.3), max(edge, yv + 0.3), w=1.0)
        top.via(BUF["vss"], yv, 3, 4)
        top.hline(4, yv, VSS - 0.3, BUF["vss"] + 0.2, w=0.4)

    # vdd: the load's rail, down past OUTN's buffer to the holds' lane, then into OUTP's buffer
    xl, yr = LOAD["vdd"]
    top.via(xl, yl + yr, 1, 4)
    top.hline(4, yl + yr, xl, VDD)
    top.vline(4, VDD, yn - 1.6 - 0.7 * 3, yl + yr + 0.15)
    xv, yv = BUF["vdd"]
    top.via(xv, bn(yv), 3, 4)
    top.hline(4, bn(yv), xv, VDD)
    top.vline(2, LANE["vdd"], bp(yv), yh, w=0.4)
    top.hline(2, bp(yv), xv, LANE["vdd"], w=0.4)

    # col: the load's trunk, left on Metal3 below it, down OUTN's buffer to the holds' lane
    top.vline(3, LOAD["col"], yl - 1.0, yl, w=0.2)
    top.hline(3, yl - 1.0, COL, LOAD["col"])
    top.via(COL, yl - 1.0, 3, 4)

    # Below OUTN's buffer each line down to its hold lane: Metal4 from above, a Metal3 jog, Metal2 below.
    for i, (name, x) in enumerate((("col", COL), ("shr", SHR), ("shs", SHS), ("vdd", VDD))):
        y = yn - 1.6 - 0.7 * i
        if name != "vdd":
            top.vline(4, x, y, yl - 1.0 if name == "col" else ylt)
        top.via(x, y, 3, 4)
        top.hline(3, y, min(x, LANE[name]), max(x, LANE[name]), w=0.4)
        top.via(LANE[name], y, 2, 3)
        top.vline(2, LANE[name], yht, y, w=0.4)

    # ibp: Metal4 over the load and OUTN's buffer, Metal3 through the holds, to each buffer's ibp line
    top.vline(4, IBP, bn(BUF["ibp_y"]), ylt)
    top.via(IBP, bn(BUF["ibp_y"]), 2, 4)
    top.vline(4, IBP, yht + 0.6, bn(BUF["ibp_y"]))
    top.via(IBP, yht + 0.6, 3, 4)
    top.vline(3, IBP, yh - 1.2, yht + 0.6)
    top.via(IBP, yh - 1.2, 3, 4)
    top.vline(4, IBP, bp(BUF["ibp_y"]), yh - 1.2)
    top.via(IBP, bp(BUF["ibp_y"]), 2, 4)

    # HR up to OUTN's buffer, HS down to OUTP's: from each hold's via stack on Metal4 to the inp trunk
    for pin, edge, yv in (("hr", yn, yn - 0.5), ("hs", yp + height["buffer"], yh - 0.6)):
        x0, y0 = HOLD_PIN[pin]
        top.hline(4, hd(y0), x0, HOLD_IN)
        top.vline(4, HOLD_IN, min(hd(y0), yv), max(hd(y0), yv))
        top.via(HOLD_IN, yv, 3, 4)
        top.vline(3, HOLD_IN, min(edge, yv), max(edge, yv), w=0.4)

    # OUTN: its buffer's inn trunk on through the holds, then Metal4 down to the column's foot
    yo = yh - 1.8
    top.vline(3, OUTN_HOLD, yo, yn, w=0.4)
    top.via(OUTN_HOLD, yo, 3, 4)
    top.hline(4, yo, OUTN, OUTN_HOLD)
    top.vline(4, OUTN, 0.15, yo)

    # the array above the periphery; the bias, TREF switch and level shifters are not drawn yet
    ya = ylt + GAP + 20.0 + GAP + 80.0 + GAP + 120.0 + GAP + 0.8
    top.put(cells["pixel_array"], 0, ya)

    # ports
    top.label("outp", 5, 12.0, yp + 0.3)
    top.label("outn", 4, OUTN, 0.3)
    top.label("vss", 4, VSS, 0.3)
    top.label("vdd", 2, LANE["vdd"], yh + 0.3)
    for i in range(8):
        top.label(f"pd{i}", 1, 3.03, ya + 9.6 + 20.0 * i)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"column: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

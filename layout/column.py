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
OUTN = 2.8      # Metal4 down OUTP's buffer, clear of its vss trunk
OUTN_HOLD = 8.8  # Metal3 through the holds, the line of OUTN's own inn trunk
IBP = 10.4      # Metal4 between the buffers' inn and tail trunks, Metal3 through the holds
COL = 13.6      # Metal4 between tail and inp trunks of OUTN's buffer
SHR, SHS = 17.0, 19.4   # Metal4, over no trunk of OUTN's buffer, 2.4 um apart
VDD = 22.0      # Metal4 beside OUTN's buffer's out trunk
STRAP = 375.0   # buffer's own y of the Metal5 strap from out to inn (unity gain)

# buffer ports in its own frame (layout/buffer.py)
BUF = {"inp": 15.2, "inn": 8.8, "out": 23.0, "vss": 1.5, "ibp_y": 393.1, "vdd": (20.0, 394.2)}
# hold lanes (layout/cds.py) at the end that faces OUTN's buffer once turned over
LANE = {"col": 20.9, "vdd": 21.55, "shr": 22.2, "shs": 22.85}
HOLD_PIN = {"hr": (1.9, 26.865), "hs": (1.9, 90.145)}
# column load (layout/col_load.py)
LOAD = {"col": 22.85, "ibn": 22.3, "vss": 0.35, "vdd": (20.4, 70.35)}

# the upper blocks' x offsets, so that every block stays inside the array's box
X_TREF, X_BIAS, X_LS = 11.0, -0.1, -0.15
GAP_TREF = 8.0          # between the TREF switch and the bias: eight jog levels
GAP_LS = 7.0            # between the bias and the level shifters: six jog levels
# Metal4 tracks through the bias, over none of its Metal3 trunks
TREF_B, COL_B = 7.2, 8.6
SW = {"bhold": 15.0, "tstep_hb": 16.4, "shr": SHR, "shs": 20.0, "tstep": 21.0}
# level shifter rows from the bias up: the four that feed the periphery, then each row's select and reset
ROWS = ["tstep", "bhold", "shs", "shr"] + [f"{n}{i}" for i in range(8) for n in ("sel", "rst")]
# row lines on Metal5 over the array's right half, where its Metal4 is free; select lines start at 14 um
# and reset lines at 16.87 um on Metal3, so the select lines take the left tracks, the first 0.5 um clear of VBP
ROW_X = {f"sel{i}": 17.0 + 0.42 * i for i in range(8)}
ROW_X.update({f"rst{i}": 20.36 + 0.42 * i for i in range(8)})
ROW_Y = {"sel": 13.475, "rst": 12.35}    # the row lines' y in a pixel (layout/pixel_array.py)

MLAYER = {1: "M1", 2: "M2", 3: "M3", 4: "M4", 5: "M5"}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25)}


def block(name):
    """A drawn block as a cell of this layout, and its port labels by name. The labels are dropped from the
    cell, because the two buffers' inp, inn and out would name different nets alike; the column labels its
    own ports."""
    src = pya.Layout()
    src.read(f"{BUILD}/{name}.gds")
    c = ly.create_cell(name)
    c.copy_tree(src.top_cell())
    ports = {}
    for li in ly.layer_indexes():
        texts = [s for s in c.shapes(li).each() if s.is_text()]
        for s in texts:
            ports[s.text_string] = (s.dtext.x, s.dtext.y)
            c.shapes(li).erase(s)
    return c, ports


class Column(Cell):
    def vline(self, m, x, y1, y2, w=0.3):
        """A line from y1 to y2, half its width beyond each end, so that corners close."""
        self.box(MLAYER[m], x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def hline(self, m, y, x1, x2, w=0.3):
        self.box(MLAYER[m], min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def via1(self, x, y, hi):
        """Via1 onto a Metal1 strip or rail of a block, no Metal1 pad, then vias up to Metal hi."""
        self.box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.via(x, y, 2, hi)

    def via45(self, x, y):
        """Via4 under a 0.2 um Metal5 row line that encloses it, on a Metal4 pad."""
        self.box("M4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, name, m, x, y):
        self.c.shapes(ly.layer(*TEXT[MLAYER[m]])).insert(pya.DText(name, pya.DTrans(g(x), g(y))))


def main():
    top = Column("column")
    blocks = {n: block(n) for n in ("buffer", "cds", "col_load", "tref_sw", "bias", "ls", "pixel_array")}
    cells = {n: c for n, (c, _) in blocks.items()}
    port = {n: p for n, (_, p) in blocks.items()}
    height = {n: c.dbbox().height() for n, c in cells.items()}

    # placement from the foot: OUTP's buffer, the holds and OUTN's buffer turned over, the load, the TREF
    # switch, the bias, the level shifters and the array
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
    yt = ylt + GAP + 0.3                              # TREF switch's origin; its oxide reaches 0.3 below
    yb = yt + cells["tref_sw"].dbbox().top + GAP_TREF    # bias's lower edge
    ybt = yb + height["bias"]
    pitch = 2 * port["ls"]["vss"][1]                  # the level shifter's supply labels sit mid-row
    ys = ybt + GAP_LS + 0.3                           # first level shifter row
    yst = ys + len(ROWS) * pitch                      # last row's upper edge
    ya = yst + 0.3 + 3.0 + 0.8                        # the array's origin; its oxide reaches 0.8 below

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

    # vss: one Metal4 line from the bias to the column's foot, tied to every block on the way
    top.vline(4, VSS, 0.3, yb + 0.5, w=0.6)
    top.vline(2, LOAD["vss"], yl - 2.0, yl, w=0.4)
    top.hline(2, yl - 1.8, LOAD["vss"], VSS, w=0.4)
    top.via(VSS, yl - 1.8, 2, 4)
    for edge, toward in ((yn, -1), (yp + height["buffer"], 1)):   # the buffers' vss trunks
        yv = edge + 0.8 * toward
        top.vline(3, BUF["vss"], min(edge, yv - 0.3), max(edge, yv + 0.3), w=1.0)
        top.via(BUF["vss"], yv, 3, 4)
        top.hline(4, yv, VSS - 0.3, BUF["vss"] + 0.2, w=0.4)

    # vdd: from the bias past the load's rail and OUTN's buffer to the holds' lane, then into OUTP's buffer
    xl, yr = LOAD["vdd"]
    top.via(xl, yl + yr, 1, 4)
    top.hline(4, yl + yr, xl, VDD)
    top.vline(4, VDD, yn - 1.6 - 0.7 * 3, yb + 0.5)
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
            top.vline(4, x, y, yl - 1.0 if name == "col" else yb - 5.7 if name == "shs" else ybt + 2.6)
        top.via(x, y, 3, 4)
        top.hline(3, y, min(x, LANE[name]), max(x, LANE[name]), w=0.4)
        top.via(LANE[name], y, 2, 3)
        top.vline(2, LANE[name], yht, y, w=0.4)

    # ibp: Metal4 over the load and OUTN's buffer, Metal3 through the holds, to each buffer's ibp line
    top.vline(4, IBP, bn(BUF["ibp_y"]), yb - 3.6)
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
        top.hline(4, hd(y0), x0, BUF["inp"])
        top.vline(4, BUF["inp"], hd(y0), yv)
        top.via(BUF["inp"], yv, 3, 4)
        top.vline(3, BUF["inp"], edge, yv, w=0.4)

    # OUTN: its buffer's inn trunk on through the holds, then Metal4 down to the column's foot
    yo = yh - 1.8
    top.vline(3, OUTN_HOLD, yo, yn, w=0.4)
    top.via(OUTN_HOLD, yo, 3, 4)
    top.hline(4, yo, OUTN, OUTN_HOLD)
    top.vline(4, OUTN, 0.15, yo)

    # the upper blocks: TREF switch, bias, level shifters, array
    top.put(cells["tref_sw"], X_TREF, yt)
    top.put(cells["bias"], X_BIAS, yb)
    for i in range(len(ROWS)):
        top.put(cells["ls"], X_LS, ys + pitch * (i + i % 2), mirror=bool(i % 2))
    top.put(cells["pixel_array"], 0, ya)

    def tr(name):                                     # a TREF switch port
        x, y = port["tref_sw"][name]
        return X_TREF + x, yt + y

    def bi(name):                                     # a bias port's x
        return X_BIAS + port["bias"][name][0]

    def ls(row, name, y=None):                        # a level shifter port in a row, at its own y or y
        x, y0 = port["ls"][name]
        y = y0 if y is None else y
        return X_LS + x, ys + pitch * row + (pitch - y if row % 2 else y)

    def ar(name):                                     # an array line's x
        return port["pixel_array"][name][0]

    # Below the bias, one jog level each: bhold, ibn, col, tref, ibp, tstep_hb, tstep, shs.
    level = {n: yb - 0.8 - 0.7 * i for i, n in enumerate(("bhold", "ibn", "col", "tref", "ibp", "tstep_hb",
                                                          "tstep", "shs"))}
    y = level["bhold"]                                # bhold_h into the bias's lower edge
    top.vline(4, SW["bhold"], y, ybt + 1.2)
    top.via(SW["bhold"], y, 2, 4)
    top.hline(2, y, bi("bhold"), SW["bhold"])
    top.via(bi("bhold"), y, 2, 3)
    top.vline(3, bi("bhold"), y, yb)
    y = level["ibn"]                                  # ibn to the load's trunk
    top.vline(3, bi("ibn"), y, yb)
    top.via(bi("ibn"), y, 2, 3)
    top.hline(2, y, bi("ibn"), LOAD["ibn"])
    top.via(LOAD["ibn"], y, 2, 3)
    top.vline(3, LOAD["ibn"], ylt, y, w=0.2)       # 0.2 um as the load's trunks, clear of col's vias
    y = level["col"]                                  # col from the load's trunk
    top.vline(3, LOAD["col"], ylt, y, w=0.2)
    top.via(LOAD["col"], y, 2, 3)
    top.hline(2, y, COL_B, LOAD["col"])
    top.via(COL_B, y, 2, 4)
    top.vline(4, COL_B, y, ybt + 4.0)
    y = level["tref"]                                 # tref up from the switch
    xt, yp0 = tr("tref")
    top.via1(xt, yp0, 3)
    top.vline(3, xt, yp0, y)
    top.via(xt, y, 3, 4)
    top.hline(4, y, TREF_B, xt)
    top.vline(4, TREF_B, y, ybt + 4.7)
    y = level["ibp"]                                  # ibp from the bias down to the buffers
    top.vline(3, bi("ibp"), y, yb)
    top.via(bi("ibp"), y, 2, 3)
    top.hline(2, y, bi("ibp"), IBP)
    top.via(IBP, y, 2, 4)
    for name, pin in (("tstep_hb", "tstepb"), ("tstep", "tstep")):   # the switch's gates
        y = level[name]
        top.vline(4, SW[name], y, ybt + 1.2 + 0.7 * list(SW).index(name))
        top.via(SW[name], y, 2, 4)
        xg, yg = tr(pin)
        top.hline(2, y, xg, SW[name])
        top.via(xg, y, 2, 3)
        top.vline(3, xg, yg, y)
        top.via1(xg, yg, 3)
    y = level["shs"]
    top.vline(4, SW["shs"], y, ybt + 3.3)
    top.hline(4, y, SHS, SW["shs"])

    # supplies of the bias and the TREF switch
    top.via(X_BIAS + port["bias"]["vss"][0] + 0.15, yb + 0.5, 3, 4)
    xd = X_BIAS + port["bias"]["vdd"][0]
    top.via(xd, yb + 0.5, 3, 4)
    top.hline(4, yb + 0.5, VDD, xd)
    xs, y0 = tr("vss")
    top.via1(xs, y0, 2)
    top.hline(2, y0, VSS, xs)
    top.via(VSS, y0, 2, 4)
    xs, y0 = tr("vdd")
    top.via1(xs, y0, 2)
    top.hline(2, y0, xs, VDD - 0.6)
    top.via(VDD - 0.6, y0, 2, 4)
    top.hline(4, y0, VDD - 0.6, VDD)

    # Between the bias and the level shifters: the array's biases cross on Metal2 jogs, col and tref change
    # layer, the level shifters' lines to the periphery come down from Metal5, and the supplies join.
    xv, xd = X_BIAS + port["bias"]["vss"][0], X_BIAS + port["bias"]["vdd"][0]
    xsl, xdl = X_LS + port["ls"]["vss"][0], X_LS + port["ls"]["vdd"][0]
    top.box("M3", xv - 0.25, ybt, xv + 0.25, ybt + 0.75)
    top.box("M3", xd - 0.25, ybt, xd + 0.25, ybt + 0.75)
    top.box("M2", xsl - 0.2, ybt + 0.25, xsl + 0.2, ys)
    top.box("M2", xdl - 0.2, ybt + 0.25, xdl + 0.2, ys)
    for x in ((xv - 0.25 + xsl + 0.2) / 2, (xd + 0.25 + xdl - 0.2) / 2):
        top.box("V2", x - 0.095, ybt + 0.405, x + 0.095, ybt + 0.595)
    top.via(SW["bhold"], ybt + 1.2, 4, 5)
    for i, (name, sw) in enumerate((("vcp", "tstep_hb"), ("vcn", "shr"), ("vs", "shs")), 1):
        y = ybt + 1.2 + 0.7 * i
        top.vline(3, bi(name), ybt, y)
        top.via(bi(name), y, 2, 3)
        top.hline(2, y, bi(name), ar(name))
        top.via(ar(name), y, 2, 3)
        top.vline(3, ar(name), y, yst + 1.0)
        top.via(SW[sw], y, 4, 5)
    y = ybt + 4.0
    top.via(COL_B, y, 3, 4)
    top.hline(3, y, COL_B, ar("col"))
    top.vline(3, ar("col"), y, yst + 1.0)
    top.via(SW["tstep"], y, 4, 5)
    y = ybt + 4.7
    top.via(TREF_B, y, 4, 5)
    top.hline(5, y, TREF_B, ar("tref"), w=0.4)
    top.vline(5, ar("tref"), y, ya, w=0.8)

    # Level shifter outputs: the periphery's four down on Metal5, the row lines up on Metal5 to their rows.
    # The out strip is 0.21 um wide at its label: a 0.29 um pad centred on it keeps 0.2 um from the next Metal1.
    for row, name in enumerate(ROWS):
        xo, yo = ls(row, "out")
        xo -= 0.025
        top.box("M1", xo - 0.145, yo - 0.15, xo + 0.145, yo + 0.15)
        top.via1(xo, yo, 4)
        top.label(name, 1, *ls(row, "in"))
        if name in SW:
            top.hline(4, yo, xo, SW[name])
            top.via(SW[name], yo, 4, 5)
            top.vline(5, SW[name], ybt + 1.2 + 0.7 * list(SW).index(name), yo)
            continue
        x = ROW_X[name]
        top.hline(4, yo, xo, x)
        top.via45(x, yo)
        yr = ya + ROW_Y[name[:3]] + 20.0 * int(name[3])
        top.box("M5", x - 0.1, yo - 0.15, x + 0.1, yr + 0.15)
        top.via(x, yr, 3, 4)
        top.box("V4", x - 0.095, yr - 0.095, x + 0.095, yr + 0.095)
    xo, yo = ls(0, "outb", 1.0)                         # tstep_hb from the first row's inverse output, below out
    top.box("M1", xo - 0.15, yo - 0.15, xo + 0.15, yo + 0.15)
    top.via1(xo, yo, 4)
    top.hline(4, yo, xo, SW["tstep_hb"])
    top.via(SW["tstep_hb"], yo, 4, 5)
    top.vline(5, SW["tstep_hb"], ybt + 1.2 + 0.7, yo)

    # Above the level shifters: the biases and col up into the array's Metal2 lines, vdd across on Metal2,
    # vss across on Metal4 to the array's right edge. VBP, which is held, passes the level shifters on the
    # left edge, away from the row lines, and crosses on Metal4 to its line.
    y = yst + 1.0
    for name in ("vs", "vcn", "col", "vcp"):
        top.via(ar(name), y, 2, 3)
        top.vline(2, ar(name), y, ya, w=0.4)
    top.vline(2, xdl, yst, y, w=0.4)
    top.hline(2, y, ar("vdd"), xdl, w=0.4)
    top.vline(2, ar("vdd"), y, ya, w=0.4)
    y = yst + 1.8
    top.vline(2, xsl, yst, y, w=0.4)
    top.via(xsl, y, 2, 4)
    top.hline(4, y, xsl, ar("vss"), w=0.4)
    top.via(ar("vss"), y, 2, 4)
    top.vline(2, ar("vss"), y, ya, w=0.4)
    y = yst + 2.6
    top.vline(3, bi("vbp"), ybt, y)
    top.via(bi("vbp"), y, 3, 4)
    top.hline(4, y, bi("vbp"), ar("vbp"))
    top.via(ar("vbp"), y, 2, 4)
    top.vline(2, ar("vbp"), y, ya, w=0.4)

    # ports
    top.label("outp", 5, 12.0, yp + 0.3)
    top.label("outn", 4, OUTN, 0.3)
    top.label("vss", 4, VSS, 0.3)
    top.label("vdd", 2, LANE["vdd"], yh + 0.3)
    top.label("vddd", 2, X_LS + port["ls"]["vddd"][0], ys + 3.0)
    top.label("vs", 3, ar("vs"), ys + 3.0)
    top.label("ibias", 3, bi("ibias"), yb + 0.2)
    top.label("trefh", 1, *tr("trefh"))
    top.label("trefl", 1, *tr("trefl"))
    for i in range(8):
        top.label(f"pd{i}", 1, 3.03, ya + 9.6 + 20.0 * i)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"column: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

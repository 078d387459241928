# kiecol buffer: the column buffer at the column's pitch, drawn from the kit's PCells.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell as KitCell, g, ly, pcell  # noqa: E402

OUT = os.environ.get("GDS", "build/layout/buffer.gds")
CC = (21.0, 253.0)   # Cc, cmim w x l (design/buffer.spice)
RZ = (1.0, 10.0)     # Rz, rppd w x l


class Cell(KitCell):
    def hline(self, layer, y, x1, x2, w=0.3):
        self.box(layer, x1, y - w / 2, x2, y + w / 2)

    def vline(self, layer, x, y1, y2, w=0.3):
        self.box(layer, x - w / 2, y1, x + w / 2, y2)


def fingers(cell, kind, fw, l, n, x, y, snets, gnets, lines, side=1, goff=0.0):
    """A row of n fingers (fw um each) at Activ origin (x, y), gates above (side 1) or below (-1).
    Strip k and gate j reach the Metal2 lines named snets[k] and gnets[j], at y = lines[name], by
    Metal1 and a Via1. Each gate has its own contact, goff off its centre. Returns each line's pad x."""
    c = pcell(kind, w=f"{fw * n:g}u", l=f"{l:g}u", ng=n)
    cell.put(c, x, y)
    strips = sorted((s.dbbox() for s in c.shapes(ly.layer(8, 0)).each()), key=lambda b: b.left)
    gates = sorted((s.dbbox() for s in c.shapes(ly.layer(5, 0)).each() if s.dbbox().height() > fw),
                   key=lambda b: b.left)
    edge_s, edge_g = (y, y + fw) if side > 0 else (y + fw, y)
    pads = {}
    for b, net in zip(strips, snets):
        xs, yl = x + b.center().x, lines[net]
        cell.box("M1", xs - 0.08, yl, xs + 0.08, edge_s)
        cell.via(xs, yl, 1, 2, pad=0.3)
        pads.setdefault(net, []).append(xs)
    for b, net in zip(gates, gnets):
        xg, yl = x + b.center().x + goff, lines[net]
        cell.box("GatPoly", x + b.left, edge_g, x + b.right, edge_g + 0.55 * side)
        cell.box("Cont", xg - 0.08, edge_g + 0.30 * side, xg + 0.08, edge_g + 0.46 * side)
        cell.box("M1", xg - 0.15, edge_g + 0.23 * side, xg + 0.15, edge_g + 0.53 * side)
        cell.box("M1", xg - 0.08, edge_g + 0.4 * side, xg + 0.08, yl)
        cell.via(xg, yl, 1, 2, pad=0.3)
        pads.setdefault(net, []).append(xg)
    return pads


def span(cell, pads, at, extra=()):
    """Metal2 lines through their pads (and any extra x), at y = at[name]."""
    for name, xs in pads.items():
        xs = list(xs) + [x for n, x in extra if n == name]
        cell.hline("M2", at[name], min(xs) - 0.15, max(xs) + 0.15)


def main():
    top = Cell("buffer")

    # Cc: bottom plate (Metal5) on out, top plate (TopMetal1) on cz, both reached past its far end
    cx, cy = 1.5, 0.6
    top.put(pcell("cmim", w=f"{CC[0]:g}u", l=f"{CC[1]:g}u"), cx, cy)
    yplate = cy + CC[1] + 0.6
    ycz = yplate + 1.1
    top.put(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), 4.0, ycz)
    top.box("TM1", 3.0, cy + CC[1] - 1.5, 5.0, ycz + 0.82)
    xo = 21.0
    top.box("M5", xo - 0.5, yplate - 0.2, xo + 0.5, ycz + 0.4)
    top.put(pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), xo, ycz)
    for m in ("M3", "M4"):                                 # the stacks' islands to minimum area
        top.box(m, 3.6, ycz - 0.4, 4.4, ycz + 0.4)
    top.box("M4", xo - 0.4, ycz - 0.4, xo + 0.4, ycz + 0.4)

    # Rz upright beside M6: its far head on cz, its near head on d2
    yr = ycz + 2.7
    top.put(pcell("rppd", w=f"{RZ[0]:g}u", l=f"{RZ[1]:g}u", b="0"), 3.5, yr)
    top.via(4.0, yr - 0.28, 1, 2, pad=0.3)
    top.vline("M2", 4.0, ycz - 0.3, yr - 0.13, w=0.4)
    yrd = yr + RZ[1] + 0.28
    top.via(4.0, yrd, 1, 2, pad=0.3)

    # M6: sources vss, drains out, gates d2; a substrate tie beside it
    y6 = yr + 1.0
    at = {"vss": y6 - 1.6, "out": y6 - 1.0, "d2": y6 + 13.0}
    p6 = fingers(top, "nmosHV", 12, 0.5, 8, 13.0, y6, ["vss", "out"] * 4 + ["vss"], ["d2"] * 8, at)
    span(top, p6, at, [("vss", 11.3), ("out", xo), ("d2", 3.85), ("d2", 21.8)])
    top.box("TGO", 12.5, y6 - 0.6, 20.8, y6 + 12.6)
    top.put(pcell("ptap1", w="1u", l="4u"), 10.8, y6 + 3.0)
    top.via(11.3, y6 + 4.5, 1, 3)
    top.vline("M2", 11.3, at["vss"], y6 + 4.5, w=0.4)
    top.vline("M2", xo, ycz, at["out"], w=0.4)
    top.vline("M2", 4.0, yrd, at["d2"], w=0.4)
    yd2 = at["d2"]

    # mirror M3 M4, drawn along x and turned upright: A A B B B B A A between dummies, sources on vss
    mc = Cell("mirror")
    mat = {"vss": -1.0, "d1": -1.6, "d2": -2.2, "gd1": 15.0, "gvss": 15.6}
    pm = fingers(mc, "nmosHV", 14, 7, 10, 0, 0,
                 ["vss", "vss", "d1", "vss", "d2", "vss", "d2", "vss", "d1", "vss", "vss"],
                 ["gvss"] + ["gd1"] * 8 + ["gvss"], mat)
    span(mc, pm, mat)
    xm, ym = 19.6, yd2 + 3.0
    top.put(mc.c, xm, ym, rot=90)
    ymt = ym + 74.1                                      # far end of the mirror's Activ

    def mx(name):                                        # a mirror line's x in the buffer
        return xm - mat[name]

    def my(name, k):                                     # y of the k-th pad on a mirror line
        return ym + pm[name][k]

    top.vline("M2", mx("d2"), yd2 - 0.15, my("d2", 0), w=0.3)   # d2 down to M6's gates
    ys = ym + 5.0                                        # vss: both lines to the trunk at x 1.5
    top.via(mx("vss"), ys, 2, 3, pad=0.3)
    top.hline("M3", ys, 1.5, mx("vss"), w=0.4)
    top.hline("M2", my("gvss", 0), 1.5, mx("gvss"))
    top.via(1.5, my("gvss", 0), 2, 3)
    yj = ym + 25.0                                       # d1: gate line to drain line
    top.via(mx("gd1"), yj, 2, 3, pad=0.3)
    top.via(mx("d1"), yj, 2, 3, pad=0.3)
    top.hline("M3", yj, mx("gd1"), mx("d1"), w=0.4)
    top.put(pcell("ptap1", w="1u", l="70u"), 1.0, ym + 1.0)
    for k in range(3):
        top.via(1.5, ym + 5.0 + 30.0 * k, 1, 3)

    # input pair: two rows of ten 10 um fingers in a well on the tail, dummies at the ends;
    # row 1 A A B B B B A A, row 2 its complement, so M1 and M2 share one centroid
    x0 = 2.57
    y1 = ymt + 5.9
    y2 = y1 + 13.2
    at = {"tail": y1 - 1.0, "d1": y1 - 1.6, "d2": y1 - 2.2,
          "inn": y1 + 11.0, "inp": y1 + 11.6, "gtail": y1 + 12.2}
    at2 = {"tail": y2 + 11.0, "d1": y2 + 11.6, "d2": y2 + 12.2, "inn": at["inn"], "inp": at["inp"],
           "gtail": at["gtail"]}
    strips = ["tail", "tail", "d1", "tail", "d2", "tail", "d2", "tail", "d1", "tail", "tail"]
    fingers(top, "pmosHV", 10, 1.5, 10, x0, y1, strips,
            ["gtail"] + ["inn"] * 2 + ["inp"] * 4 + ["inn"] * 2 + ["gtail"], at, side=1, goff=-0.4)
    fingers(top, "pmosHV", 10, 1.5, 10, x0, y2, [{"d1": "d2", "d2": "d1"}.get(n, n) for n in strips],
            ["gtail"] + ["inp"] * 2 + ["inn"] * 4 + ["inp"] * 2 + ["gtail"], at2, side=-1, goff=0.4)
    for y in list(at.values()) + [at2["tail"], at2["d1"], at2["d2"]]:
        top.hline("M2", y, 2.0, 22.1)
    xt = x0 + 1.09                                       # n-taps on the tail, below and above the rows
    for yt, yl in ((y1 - 3.8, at["tail"]), (y2 + 12.8, at2["tail"])):
        top.put(pcell("ntap1", w="18u", l="1u"), 3.0, yt)
        top.vline("M1", xt, yt + 0.5, yl, w=0.16)
        top.via(xt, yl, 1, 2, pad=0.3)
    top.box("NWell", 1.95, y1 - 4.42, 22.05, y2 + 14.42)

    # M5 and M7 in a well on vdd, an n-tap above
    y3 = y2 + 18.9
    at3 = {"vdd": y3 - 1.0, "tail": y3 - 1.6, "out": y3 - 2.2, "ibp": y3 + 6.0}
    p5 = fingers(top, "pmosHV", 4, 2, 2, 3.0, y3, ["vdd", "tail", "vdd"], ["ibp"] * 2, at3)
    p7 = fingers(top, "pmosHV", 5, 2, 2, 13.0, y3, ["vdd", "out", "vdd"], ["ibp"] * 2, at3)
    pads = {k: p5.get(k, []) + p7.get(k, []) for k in at3}
    span(top, pads, at3, [("vdd", 20.0), ("tail", 12.0), ("out", 23.0)])
    yv = y3 + 6.6
    top.put(pcell("ntap1", w="18u", l="1u"), 3.0, yv)
    top.via(20.0, yv + 0.5, 1, 3)
    top.vline("M3", 20.0, at3["vdd"], yv + 0.5, w=0.4)
    top.via(20.0, at3["vdd"], 2, 3, pad=0.3)
    top.box("NWell", 1.95, y3 - 2.6, 22.05, yv + 1.62)
    ytop = yv + 1.9
    top.box("TGO", 0.5, ym - 1.5, 23.5, ytop)

    # trunks on Metal3 along the column, with their Via2s
    trunks = {
        "vss": (1.5, y6 + 4.5, ytop, [], 1.0),
        "d1": (mx("gd1"), yj, at2["d1"], [at["d1"], at2["d1"]], 0.4),
        "d2": (21.8, my("d2", -1), at2["d2"], [my("d2", -1), at["d2"], at2["d2"]], 0.4),
        "tail": (12.0, at["tail"], at3["tail"], [at["tail"], at["gtail"], at2["tail"], at3["tail"]], 0.4),
        "inn": (8.8, at["inn"], ytop, [at["inn"]], 0.4),
        "inp": (15.2, at["inp"], ytop, [at["inp"]], 0.4),
        "out": (23.0, ycz, at3["out"], [at3["out"]], 0.6),
    }
    for name, (x, ya, yb, vias, w) in trunks.items():
        top.vline("M3", x, ya - 0.2, yb + 0.2 if yb < ytop else yb, w=w)
        for y in vias:
            top.via(x, y, 2, 3, pad=0.3)
    top.hline("M3", ycz, xo, 23.0, w=0.61)
    top.hline("M3", y6 + 4.5, 1.5, 11.3, w=0.4)          # M6's tie to the vss trunk

    # ports
    text = {"inp": (15.2, ytop - 0.3, 30), "inn": (8.8, ytop - 0.3, 30), "out": (23.0, ycz + 20, 30),
            "ibp": (10.0, at3["ibp"], 10), "vdd": (10.0, at3["vdd"], 10), "vss": (1.5, ytop - 0.5, 30)}
    for name, (x, y, layer) in text.items():
        top.c.shapes(ly.layer(layer, 25)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"buffer: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

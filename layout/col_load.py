# kiecol col_load: the cascoded sink in common-centroid rows with end dummies, its bias above.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LI, Cell, Mos, g, ly, pcell  # noqa: E402

# device sizes (design/col_load.spice): PCell, W, L, fingers; M1, M3, Mc1 and Mc3 as two halves each
DEV = {
    "M": ("nmosHV", 12, 2, 2),      # half of M1 or M3
    "Mc": ("nmosHV", 16, 2, 2),     # half of Mc1 or Mc3
    "Md": ("nmosHV", 6, 2, 1),      # dummy beside M
    "Mcd": ("nmosHV", 8, 2, 1),     # dummy beside Mc
    "M6": ("nmosHV", 6, 2, 1),
    "M5": ("nmosHV", 1, 2, 1),
    "M7": ("pmosHV", 2, 4, 1),
    "M8": ("pmosHV", 2, 4, 1),
}
OUT = os.environ.get("GDS", "build/layout/col_load.gds")


X0 = 1.4                    # first device's Activ
GAP = 1.3                   # between devices: room for a gate contact
XVSS = 0.35                 # vss line (Metal2) along the left edge
# vertical lines (Metal3) on the right, one a net that crosses rows
TRUNK = {"n1": 21.2, "n3": 21.75, "ibn": 22.3, "col": 22.85, "vcn": 23.4}
RIGHT = 20.9                # rails end here


def row(top, y, devices, rail="vss"):
    """One row of devices at Activ bottom y: a rail with taps below, straps for the A (source) nets
    between rail and devices, straps for the B (drain) and gate nets above. devices: (key, x, side,
    a_net, b_net, gate_net), nets "vss" on a dummy. Returns the row's top edge."""
    drawn = [(Mos(top, DEV[key], x, y, side), a, b, gn) for key, x, side, a, b, gn in devices]
    ah = max(m.ah for m, *_ in drawn)
    low = [n for n in dict.fromkeys(a for _, a, _, _ in drawn) if n not in ("vss", "vdd")]
    high = [n for n in dict.fromkeys(n for _, _, b, gn in drawn for n in (b, gn)) if n != "vss"]
    ylow = {n: y - 1.25 - 0.6 * i for i, n in enumerate(low)}
    yhigh = {n: y + ah + 1.5 + 0.6 * i for i, n in enumerate(high)}
    yrail = y - 1.25 - 0.6 * len(low) - 0.3
    # rail and its taps
    top.box("M1", XVSS - 0.25, yrail - 1.0, RIGHT, yrail)
    tap = "ptap1" if rail == "vss" else "ntap1"
    top.put(pcell(tap, w="18u", l="1u"), 1.5, yrail - 1.0)
    if rail == "vss":
        top.via(XVSS, yrail - 0.5, 1, 2)
    for m, a, b, gn in drawn:
        if a in ("vss", "vdd") and b == "vss":
            # dummy: gate, source and drain on one Metal1 ring to the rail
            xo = m.g[0]
            top.box("M1", xo - 0.15, yrail - 0.1, xo + 0.15, m.b[1] + 0.125)
            top.box("M1", min(xo - 0.15, m.a_span[0]), m.a[1] - 0.125, max(xo + 0.15, m.a_span[1]), m.a[1] + 0.125)
            top.box("M1", min(xo - 0.15, m.b_span[0]), m.b[1] - 0.125, max(xo + 0.15, m.b_span[1]), m.b[1] + 0.125)
            continue
        if a == rail:
            top.box("M1", m.a_span[0], yrail - 0.1, m.a_span[1], m.a[1])
        else:
            top.box("M1", m.a[0] - 0.15, ylow[a], m.a[0] + 0.15, m.a[1])
            top.via(m.a[0], ylow[a], 1, 2)
        top.box("M1", m.b[0] - 0.15, m.b[1], m.b[0] + 0.15, yhigh[b])
        top.via(m.b[0], yhigh[b], 1, 2)
        top.box("M1", m.g[0] - 0.15, m.g[1], m.g[0] + 0.15, yhigh[gn])
        top.via(m.g[0], yhigh[gn], 1, 2)
    # straps, each to its trunk
    for n, ys in list(ylow.items()) + list(yhigh.items()):
        xs = [m.a[0] for m, a, _, _ in drawn if a == n] + [m.b[0] for m, _, b, _ in drawn if b == n] \
            + [m.g[0] for m, _, _, gn in drawn if gn == n]
        x2 = TRUNK[n] if n in TRUNK else max(xs)
        top.box("M2", min(xs) - 0.2, ys - 0.15, x2 + 0.2, ys + 0.15)
        if n in TRUNK:
            top.via(x2, ys, 2, 3)
    return y + ah + 1.5 + 0.6 * len(high), dict(yhigh, rail=yrail - 0.5)


def pair_row(top, y, key, dummy, left, right):
    """Dummy, left half, right half, dummy; left and right are (a_net, b_net, gate_net)."""
    kind, w, l, ng = DEV[dummy]
    dw = max((s.dbbox() for s in pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng).shapes(LI["Activ"]).each()),
             key=lambda b: b.area()).width()
    kind, w, l, ng = DEV[key]
    mw = max((s.dbbox() for s in pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng).shapes(LI["Activ"]).each()),
             key=lambda b: b.area()).width()
    x1 = X0 + dw + GAP
    x2 = x1 + mw + GAP
    x3 = x2 + mw + 0.8          # the right dummy's gate contact is on its far side
    return row(top, y, [(dummy, X0, "L", "vss", "vss", "vss"), (key, x1, "L", *left),
                        (key, x2, "L", *right), (dummy, x3, "R", "vss", "vss", "vss")])


def main():
    top = Cell("col_load")
    # M1 and M3 crossed over two rows, then Mc1 and Mc3 likewise: each pair shares one centroid
    m1, m3 = ("vss", "n1", "ibn"), ("vss", "n3", "ibn")
    mc1, mc3 = ("n1", "col", "vcn"), ("n3", "ibn", "vcn")
    y = 3.5
    ytop, _ = pair_row(top, y, "M", "Md", m1, m3)
    ytop, _ = pair_row(top, ytop + 3.0, "M", "Md", m3, m1)
    ytop, _ = pair_row(top, ytop + 4.2, "Mc", "Mcd", mc1, mc3)
    ytop, _ = pair_row(top, ytop + 4.2, "Mc", "Mcd", mc3, mc1)
    # cascode bias: M6 and M5, then M7 and M8 in one NWell over their n-taps
    ytop, y5 = row(top, ytop + 3.0, [("M6", X0, "L", "vss", "p1", "ibn"), ("M5", X0 + 2.68 + 2.0, "L", "vss", "vcn", "vcn")])
    yp = ytop + 4.0
    x7 = X0 + 1.0
    x8 = x7 + 4.68 + 2.0
    ytop, y7 = row(top, yp, [("M7", x7, "L", "vdd", "p1", "p1"), ("M8", x8, "L", "vdd", "vcn", "p1")], rail="vdd")
    top.box("NWell", XVSS - 0.6, yp - 3.6, x8 + 4.68 + 0.62, yp + 2.62)
    top.box("NWell", XVSS - 0.6, yp - 3.6, RIGHT + 0.6, yp - 0.9)
    # p1 between the two bias rows, Metal3 at the left
    xp = X0 + 0.4
    top.box("M2", xp - 0.2, y5["p1"] - 0.15, X0 + 3.0, y5["p1"] + 0.15)
    top.box("M2", xp - 0.2, y7["p1"] - 0.15, x7, y7["p1"] + 0.15)
    top.via(xp, y5["p1"], 2, 3)
    top.via(xp, y7["p1"], 2, 3)
    top.box("M3", xp - 0.15, y5["p1"], xp + 0.15, y7["p1"])
    height = ytop + 0.5
    for x in TRUNK.values():
        top.box("M3", x - 0.1, 0, x + 0.1, height)
    top.box("M2", XVSS - 0.2, 0, XVSS + 0.2, yp - 4.0)
    top.box("TGO", 0.6, 0, RIGHT, height)    # one thick-oxide region over every device
    text = {"col": (30, 25, TRUNK["col"], 0.3), "ibn": (30, 25, TRUNK["ibn"], 0.3),
            "vss": (10, 25, XVSS, 0.3), "vdd": (8, 25, RIGHT - 0.5, y7["rail"])}
    for name, (layer, dt, x, y) in text.items():
        top.c.shapes(ly.layer(layer, dt)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"col_load: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

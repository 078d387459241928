# kiecol tref_sw: the two TREF transmission gates side by side, NMOS below and PMOS above.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell, Dev, contact, g, ly, pcell  # noqa: E402

# device sizes (design/tref_sw.spice): PCell, W, L
DEV = {"MN": ("nmosHV", 1.5, 0.45), "MP": ("pmosHV", 4, 0.4)}
OUT = os.environ.get("GDS", "build/layout/tref_sw.gds")

YN = 0.96       # NMOS Activ bottom: room for the gate runs above the vss rail
YP = 3.70       # PMOS Activ bottom: NWell 0.62 um past the NMOS and 0.62 um round the PMOS
XH, XL = 1.5, 3.23      # Activ left edge of the rest (TREFH) and step (TREFL) gates


def main():
    c = Cell("tref_sw")
    nh, ph = Dev(c, DEV["MN"], XH, YN), Dev(c, DEV["MP"], XH, YP)
    nl, pl = Dev(c, DEV["MN"], XL, YN), Dev(c, DEV["MP"], XL, YP)

    # rest gate: TREFH on the left strips, TREF on the right; step gate: TREF on the left, TREFL on the right
    for n, p in ((nh, ph), (nl, pl)):
        for (n1, n2), (p1, p2) in ((n.left_strip, p.left_strip), (n.right_strip, p.right_strip)):
            c.box("M1", min(n1, p1), n.top, max(n2, p2), p.bot)
    c.box("M1", nh.right_strip[0], nh.top, nl.left_strip[1], ph.bot)

    # gate runs: NMOS gates below the NMOS, PMOS gates above the PMOS in two levels
    # TSTEP (MPH, MNL) leaves on the right and TSTEPB (MNH, MPL) on the left, so the two cross above.
    ylow, y1, y2 = YN - 0.33, ph.top + 0.33, ph.top + 0.81
    xb, xs = XH - 0.35, nl.right + 0.32            # tstepb and tstep lines
    xnh, xnl = sum(nh.poly) / 2, sum(nl.poly) / 2
    xph, xpl = sum(ph.poly) / 2, sum(pl.poly) / 2
    contact(c, xnh, ylow, nh.poly[0], ylow, nh.poly[1], YN)
    contact(c, xnl, ylow, nl.poly[0], ylow, nl.poly[1], YN)
    contact(c, xph, y1, ph.poly[0], ph.top, ph.poly[1], y1)
    contact(c, xpl, y2, pl.poly[0], pl.top, pl.poly[1], y2)
    c.box("M1", xb - 0.15, ylow - 0.15, xnh + 0.15, ylow + 0.15)
    c.box("M1", xnl - 0.15, ylow - 0.15, xs + 0.15, ylow + 0.15)
    c.box("M1", xph - 0.15, y1 - 0.15, xs + 0.15, y1 + 0.15)
    c.box("M1", xb - 0.15, y2 - 0.15, xpl + 0.15, y2 + 0.15)
    c.box("M1", xb - 0.15, ylow - 0.15, xb + 0.15, y2 + 0.15)
    c.box("M1", xs - 0.15, ylow - 0.15, xs + 0.15, y1 + 0.15)

    # vss rail on a substrate tie, vdd rail on an n-tie in the well
    x1, x2 = xb - 0.4, xs + 0.4
    c.box("M1", x1, 0, x2, 0.3)
    c.put(pcell("ptap1", w="3u", l="0.3u"), XH, 0)
    yt = y2 + 0.33
    c.box("M1", x1, yt, x2, yt + 0.3)
    c.box("Activ", XH, yt, pl.right, yt + 0.3)
    n = int((pl.right - XH - 0.14 + 0.18) // 0.36)
    x0 = (XH + pl.right) / 2 - (n * 0.36 - 0.18) / 2
    for i in range(n):
        c.box("Cont", x0 + i * 0.36, yt + 0.07, x0 + i * 0.36 + 0.16, yt + 0.23)
    c.box("NWell", XH - 0.62, YP - 0.62, pl.right + 0.62, yt + 0.92)
    c.box("pSD", XH - 0.18, YP - 0.4, pl.right + 0.18, ph.top + 0.4)     # one implant over both PMOS (pSD.b)
    c.box("TGO", x1, -0.3, x2, yt + 0.92)

    # port labels on Metal1
    ym = (nh.top + ph.bot) / 2
    text = {"trefh": (sum(nh.left_strip) / 2, ym), "tref": ((nh.right_strip[0] + nl.left_strip[1]) / 2, ym),
            "trefl": (sum(nl.right_strip) / 2, ym), "tstepb": (xb, ym), "tstep": (xs, ym),
            "vss": ((x1 + x2) / 2, 0.15), "vdd": ((x1 + x2) / 2, yt + 0.15)}
    for name, (x, y) in text.items():
        c.c.shapes(ly.layer(8, 25)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = c.c.dbbox()
    print(f"tref_sw: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

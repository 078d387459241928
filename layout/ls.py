# kiecol ls: one level shifter as a row cell that tiles along the column, flipped on every other row.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell, Dev, contact, g, ly, pcell  # noqa: E402

# device sizes (design/ls.spice): PCell, W, L
DEV = {
    "MNI": ("nmos", 0.5, 0.13),
    "MPI": ("pmos", 1, 0.13),
    "MN1": ("nmosHV", 2, 0.45),
    "MN2": ("nmosHV", 2, 0.45),
    "MP1": ("pmosHV", 0.3, 2),
    "MP2": ("pmosHV", 0.3, 2),
    "MNO": ("nmosHV", 1, 0.45),
    "MPO": ("pmosHV", 2, 0.4),
    "MNB": ("nmosHV", 1, 0.45),
    "MPB": ("pmosHV", 2, 0.4),
}
OUT = os.environ.get("GDS", "build/layout/ls.gds")

WIDTH = 24.0    # column pitch
# The well steps down over the output inverters, whose NMOS are half as wide as MN1 and MN2.
YN = 0.60       # NMOS Activ bottom: 0.40 um from the substrate tie's pSD (pSD.j1)
YP = YN + 3.24  # MPI, MP1, MP2 Activ bottom: NWell 0.62 um past the 2 um NMOS and 0.62 um round the PMOS
YO = YN + 2.24  # MPO, MPB Activ bottom: as YP past the 1 um NMOS
H = YO + 2.58   # row pitch: the n-tie 0.03 um past the 2 um PMOS's pSD (pSD.d1)
XA, XB, XC, XD, XE = 2.0, 7.1, 10.38, 12.8, 14.55  # NMOS Activ left edge of each column
XSTEP = XC + 1.13 + 0.62                           # the well's step, 0.62 um past MN2 and MP2
XSS, XDDD, XDD = 0.35, 1.0, 23.65                  # vertical Metal2 supply lines


def column(c, n, p):
    """One poly column from an NMOS gate to the PMOS gate above it."""
    c.box("GatPoly", max(n.poly[0], p.poly[0]), n.top, min(n.poly[1], p.poly[1]), p.bot - 0.1)


def main():
    c = Cell("ls")

    # devices: NMOS row on the vss rail, PMOS row under the vdd and vddd rails
    mni, mpi = Dev(c, DEV["MNI"], XA, YN), Dev(c, DEV["MPI"], XA, YP)
    mn1, mn2 = Dev(c, DEV["MN1"], XB, YN), Dev(c, DEV["MN2"], XC, YN)
    # MP1 and MP2 sit left of their NMOS so that the drain strips line up
    mp1 = Dev(c, DEV["MP1"], XB - 1.55, YP)
    mp2 = Dev(c, DEV["MP2"], XC - 1.55, YP)
    mno, mpo = Dev(c, DEV["MNO"], XD, YN), Dev(c, DEV["MPO"], XD, YO)
    mnb, mpb = Dev(c, DEV["MNB"], XE, YN), Dev(c, DEV["MPB"], XE, YO)

    # rails, ties and vias centred on the edges, where the flipped neighbour draws the same shapes
    c.box("M1", 0.15, -0.15, WIDTH - 0.15, 0.15)                  # vss
    c.box("M1", 0.8, H - 0.15, 3.1, H + 0.15)                     # vddd
    c.box("M1", 5.3, H - 0.15, WIDTH - 0.15, H + 0.15)            # vdd
    for x in (XSS, XDDD, XDD):
        c.box("M2", x - 0.2, 0, x + 0.2, H)
    c.via(XSS, 0, 1, 2, pad=0.3)
    c.via(XDDD, H, 1, 2, pad=0.3)
    c.via(XDD, H, 1, 2, pad=0.3)
    c.put(pcell("ptap1", w="10.8u", l="0.3u"), 5.3, -0.15)
    for x1, x2 in ((XA, XA + 0.81), (5.6, mpb.right - 0.05)):
        c.box("Activ", x1, H - 0.15, x2, H + 0.15)
        n = int((x2 - x1 - 0.14 + 0.18) // 0.36)
        x0 = (x1 + x2) / 2 - (n * 0.36 - 0.18) / 2
        for i in range(n):
            c.box("Cont", x0 + i * 0.36, H - 0.08, x0 + i * 0.36 + 0.16, H + 0.08)

    # wells and thick oxide, past the edges into the flipped neighbour's own
    c.box("NWell", XA - 0.31, YP - 0.31, XA + 1.12, H + 0.46)     # vddd: 1.8 um of PWell to the vdd well (NW.b1)
    c.box("NWell", XB - 1.55 - 0.62, YP - 0.62, XSTEP, H + 0.77)
    c.box("NWell", XSTEP, YO - 0.62, mpb.right + 0.62, H + 0.77)
    # one implant over each group of PMOS (pSD.b)
    c.box("pSD", XB - 1.55 - 0.18, YP - 0.4, mp2.right + 0.18, mp2.top + 0.4)
    c.box("pSD", XD - 0.18, YO - 0.4, mpb.right + 0.18, mpb.top + 0.4)
    c.box("TGO", 4.7, -0.45, 16.6, H + 0.77)                     # the input inverter stays thin-oxide

    # sources to the rails: MNI and MPI on their right strips, the rest on their left strips
    for d in (mn1, mn2, mno, mnb):
        c.box("M1", d.left_strip[0], 0, d.left_strip[1], d.bot)
    c.box("M1", mni.right_strip[0], 0, mni.right_strip[1], mni.bot)
    for d in (mp1, mp2, mpo, mpb):
        c.box("M1", d.left_strip[0], d.top, d.left_strip[1], H)
    c.box("M1", mpi.right_strip[0], mpi.top, mpi.right_strip[1], H)

    # drains: each NMOS strip up to its PMOS strip
    c.box("M1", mni.left_strip[0], mni.top, mni.left_strip[1], mpi.bot)                          # inb
    for n, p in ((mn1, mp1), (mn2, mp2), (mno, mpo), (mnb, mpb)):                                  # n1 n2 out outb
        c.box("M1", min(n.right_strip[0], p.right_strip[0]), n.top, max(n.right_strip[1], p.right_strip[1]), p.bot)

    # input inverter's gate, then in along Metal1 to MN1's gate
    yin = YN + 2.35
    column(c, mni, mpi)
    contact(c, XA + 0.70, yin, mni.poly[0], yin - 0.15, XA + 0.70, yin + 0.15)
    contact(c, XB + 0.53, yin, mn1.poly[0], mn1.top, mn1.poly[1], yin + 0.15)
    c.box("M1", XA + 0.55, yin - 0.15, XB + 0.68, yin + 0.15)

    # inb on Metal2 to MN2's gate
    contact(c, XC + 0.53, yin, mn2.poly[0], mn2.top, mn2.poly[1], yin + 0.15)
    c.via(XA + 0.15, yin, 1, 2, pad=0.3)
    c.via(XC + 0.53, yin, 1, 2, pad=0.3)
    c.box("M2", XA, yin - 0.15, XC + 0.68, yin + 0.15)

    # output inverters' gates: one poly column each, contact on the left
    yn1, yn2 = YN + 1.55, YP - 0.24
    column(c, mno, mpo)
    column(c, mnb, mpb)
    contact(c, XD - 0.20, yn1, XD - 0.20, yn1 - 0.15, mno.poly[1], yn1 + 0.15)
    contact(c, XE - 0.30, yn1, XE - 0.30, yn1 - 0.15, mnb.poly[1], yn1 + 0.15)

    # n2 on Metal2: MP1's gate below it, MN2's drain, then down beside MPO to MNB and MPB's gate
    contact(c, XB - 0.45, yn2)
    xd2 = (mn2.right_strip[0] + mn2.right_strip[1]) / 2
    for x in (XB - 0.45, xd2, XE - 0.30):
        c.via(x, yn2, 1, 2, pad=0.3)
    c.box("M2", XB - 0.60, yn2 - 0.15, XE - 0.15, yn2 + 0.15)
    c.box("M1", XE - 0.45, yn1 - 0.15, XE - 0.15, yn2 + 0.15)

    # n1 on Metal2: MN1's drain to MNO and MPO's gate, then up the gap to MP2's gate above it
    xd1 = (mn1.right_strip[0] + mn1.right_strip[1]) / 2
    for x in (xd1, XD - 0.20):
        c.via(x, yn1, 1, 2, pad=0.3)
    c.box("M2", xd1 - 0.15, yn1 - 0.15, XD - 0.05, yn1 + 0.15)
    yg2 = YP + 0.66
    contact(c, XC + 0.10, yg2, XC - 0.05, mp2.top, XC + 0.25, yg2)
    c.box("M1", XC - 0.05, yg2 - 0.15, XD - 0.30, yg2 + 0.15)
    c.box("M1", XD - 0.60, yn1 - 0.15, XD - 0.30, yg2 + 0.15)

    # port labels
    text = {"in": (8, XA + 3.0, yin), "out": (8, mno.right_strip[0] + 0.08, YN + 1.6),
            "outb": (8, mnb.right_strip[0] + 0.08, YN + 1.6),
            "vss": (10, XSS, H / 2), "vddd": (10, XDDD, H / 2), "vdd": (10, XDD, H / 2)}
    for name, (layer, x, y) in text.items():
        c.c.shapes(ly.layer(layer, 25)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = c.c.dbbox()
    print(f"ls: row pitch {H:.2f} um, drawn {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

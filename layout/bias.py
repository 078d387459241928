# kiecol bias: the bias block at the column pitch, its PMOS under Cibp, the NMOS mirrors upright, Chold on top.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LI, Cell, g, ly, pcell  # noqa: E402

OUT = os.environ.get("GDS", "build/layout/bias.gds")

# device sizes (design/bias.spice): PCell, W, L, fingers
MN0 = ("nmosHV", 4, 4, 1)
MN1 = ("nmosHV", 3.15, 4, 1)
MN2 = ("nmosHV", 1.75, 4, 1)
MN3 = ("nmosHV", 3.93, 4, 1)
MN2C = ("nmosHV", 8, 4, 1)
MN1R = ("nmosHV", 1.6, 7.2, 1)
MP0 = ("pmosHV", 4, 2, 1)
MP1 = ("pmosHV", 3.2, 2, 1)
MP2 = ("pmosHV", 1.6, 2, 1)
MP4C = ("pmosHV", 16, 1.6, 2)
MP4R = ("pmosHV", 1, 1.6, 1)
MP3C = ("pmosHV", 12, 0.8, 2)
MP3R = ("pmosHV", 6, 0.8, 1)
MHS = ("pmosHV", 0.6, 0.4, 1)
MHD = ("pmosHV", 0.3, 0.4, 1)
MHIP = ("pmosHV", 0.3, 0.4, 1)
MHIN = ("nmosHV", 0.3, 0.45, 1)
CIBP = (21, 31.615)
CHOLD = (18.2, 18.2)

# rails and trunks on Metal3 along the column; ibias and vbp share a track at different heights
RAIL = {"vss": 0.45, "vdd": 23.55}
X = {"ibias": 1.25, "vbp": 1.25, "nbp": 2.05, "vcp": 2.85, "ibp": 3.65, "bholdb": 4.45,
     "nx4": 10.2, "ibn": 11.2, "nr4": 12.0, "nr1": 14.0, "vcn": 18.2, "vs": 19.0, "bhold": 21.4}
BOTTOM = ("ibias", "ibp", "bhold", "ibn")
TOP = ("vbp", "vcp", "vcn", "vs")


def mos(c, dev, x, y, strips, gate, sd_at, g_at):
    """One PCell at Activ origin (x, y): each strip down to its net's line, each gate up to its line through
    its own contact. A gate of None is tied to the first strip (a dummy). Returns (net, line y, x) pads."""
    kind, w, l, ng = dev
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    c.put(cell, x, y)
    top = y + w / ng
    m1 = sorted((s.dbbox() for s in cell.shapes(LI["M1"]).each()), key=lambda b: b.left)
    gates = sorted((s.dbbox() for s in cell.shapes(LI["GatPoly"]).each()), key=lambda b: b.left)
    pads = []
    for b, net in zip(m1, strips):
        xs, yl = x + b.center().x, sd_at[net]
        c.box("M1", xs - 0.08, yl, xs + 0.08, y + 0.1)
        c.via(xs, yl, 1, 2, pad=0.3)
        pads.append((net, yl, xs))
    for b in gates:
        xg = x + b.center().x
        c.box("GatPoly", x + b.left, top, x + b.right, top + 0.55)
        c.box("Cont", xg - 0.08, top + 0.30, xg + 0.08, top + 0.46)
        c.box("M1", xg - 0.15, top + 0.23, xg + 0.15, top + 0.53)
        if gate is None:
            s = m1[0]
            c.box("M1", x + s.left, top - 0.2, x + s.right, top + 0.53)
            c.box("M1", x + s.left, top + 0.23, xg, top + 0.53)
        else:
            yl = g_at[gate]
            c.box("M1", xg - 0.08, top + 0.4, xg + 0.08, yl)
            c.via(xg, yl, 1, 2, pad=0.3)
            pads.append((gate, yl, xg))
    return pads


def across(x, devices, gap=0.8):
    """x of each device's Activ, side by side from x with gap between them."""
    xs = []
    for dev in devices:
        kind, w, l, ng = dev
        cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        xs.append(x)
        x += max((s.dbbox() for s in cell.shapes(LI["Activ"]).each()), key=lambda b: b.area()).width() + gap
    return xs, x - gap


def row(c, y, devices, below, above, pitch=0.6):
    """Devices (dev, x, strips, gate) with Activ bottoms at y, source and drain lines below (nearest first),
    gate lines above the tallest."""
    wmax = max(dev[1] / dev[3] for dev, *_ in devices)
    sd_at = {n: y - 0.5 - pitch * i for i, n in enumerate(below)}
    g_at = {n: y + wmax + 0.9 + pitch * i for i, n in enumerate(above)}
    pads = []
    for dev, x, strips, gate in devices:
        pads += mos(c, dev, x, y, strips, gate, sd_at, g_at)
    return pads


def lines(c, pads, taps):
    """Metal2 lines through the pads, each out to its net's trunk or rail with a Via2 there."""
    found = {}
    for net, yl, x in pads:
        found.setdefault((net, yl), []).append(x)
    for (net, yl), xs in found.items():
        xt = RAIL.get(net, X.get(net))
        if xt is not None:
            xs.append(xt)
            c.via(xt, yl, 2, 3)
            taps.setdefault(net, []).append(yl)
        c.box("M2", min(xs) - 0.15, yl - 0.15, max(xs) + 0.15, yl + 0.15)


def stack_pads(c, x, y, m4=True):
    """Metal3 and Metal4 pads on a via stack's islands, which are under the minimum area alone."""
    c.box("M3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    if m4:
        c.box("M4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def main():
    top = Cell("bias")
    taps = {}

    # Cibp, its bottom plate to the vdd rail, its top plate reached above it
    # The PMOS group sits under Cibp: the plate is vdd, and every net below it is a PMOS node referred to vdd.
    xc, yc = 2.1, 1.0
    top.put(pcell("cmim", w=f"{CIBP[0]}u", l=f"{CIBP[1]}u"), xc, yc)
    for y in (5.0, 16.8, 28.6):
        top.put(pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), xc + CIBP[0] + 0.3, y)
        stack_pads(top, xc + CIBP[0] + 0.3, y)
    yv = yc + CIBP[1] + 1.2
    top.put(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), X["ibp"], yv)
    stack_pads(top, X["ibp"], yv)
    top.box("TM1", X["ibp"] - 0.82, yv - 4.2, X["ibp"] + 0.82, yv + 0.82)
    taps["ibp"] = [yv]

    # PMOS group in one NWell, three rows by length, dummies at the row ends, n-taps below and above
    dummy = ["vdd", "vdd"], None
    rows = [(4.1, [(("pmosHV", 3.2, 2, 1), *dummy), (MP1, ["vdd", "ibn"], "ibp"), (MP0, ["vdd", "ibp"], "ibp"),
                   (MP2, ["vdd", "vcn"], "ibp"), (("pmosHV", 1.6, 2, 1), *dummy)],
             ["ibp", "ibn", "vcn", "vdd"], ["ibp"]),
            (11.3, [(("pmosHV", 8, 1.6, 1), *dummy), (MP4C, ["vdd", "nx4", "vdd"], "nbp"),
                    (MP4R, ["vdd", "nr4"], "vcp"), (("pmosHV", 1, 1.6, 1), *dummy)],
             ["nx4", "nr4", "vdd"], ["nbp", "vcp"]),
            (24.3, [(("pmosHV", 6, 0.8, 1), *dummy), (MP3C, ["nx4", "nbp", "nx4"], "vcp"),
                    (MP3R, ["nr4", "vcp"], "vcp"), (("pmosHV", 6, 0.8, 1), *dummy)],
             ["vcp", "nbp", "nx4", "nr4", "vdd"], ["vcp"])]
    pads = []
    for y, devices, below, above in rows:
        xs, _ = across(5.2, [d[0] for d in devices])
        pads += row(top, y, [(d[0], x, d[1], d[2]) for d, x in zip(devices, xs)], below, above)
    lines(top, pads, taps)
    for y in (0.4, 31.8):
        top.put(pcell("ntap1", w="17u", l="1u"), 5.0, y)
        top.box("M1", 21.9, y + 0.03, RAIL["vdd"] + 0.2, y + 0.97)
        top.via(RAIL["vdd"], y + 0.5, 1, 3)
    top.box("NWell", 4.5, 0.15, 22.5, 33.05)
    top.box("TGO", 4.5, 2.0, 22.5, 31.35)

    # NMOS mirrors in one row turned upright, dummies at Mn3's size at both ends, the reference in the middle
    ymir = 37.3
    mirror = Cell("mirror")
    devices = [(MN3, ["vss", "vss"], None), (MN2, ["vss", "vcp"], "ibias"), (MN1, ["vss", "nbp"], "ibias"),
               (MN0, ["vss", "ibias"], "ibias"), (MN3, ["vss", "ibp"], "ibias"), (MN3, ["vss", "vss"], None)]
    xs, length = across(0, [d[0] for d in devices], gap=0.6)
    pm = row(mirror, 0, [(d[0], x, d[1], d[2]) for d, x in zip(devices, xs)],
             ["ibp", "vcp", "nbp", "ibias", "vss"], ["ibias"], pitch=0.8)
    xm = X["ibp"] + 0.5
    top.put(mirror.c, xm, ymir + length, rot=270)
    ylo, yhi = ymir - 0.7, ymir + length + 0.85
    for yl in sorted({yl for _, yl, _ in pm}):
        top.box("M2", xm + yl - 0.15, ylo, xm + yl + 0.15, yhi)
    for net in ("ibias", "nbp", "vcp", "ibp"):
        top.via(X[net], ylo + 0.2, 2, 3)
        taps.setdefault(net, []).append(ylo + 0.2)
    for y in (ylo + 0.2, ymir + length / 2, yhi - 0.2):
        top.via(RAIL["vss"], y, 2, 3)
    xg = xm + MN0[1] + 0.9                                # the gate line, tied to the diode's drain line
    yj = yhi - 0.15
    top.box("M1", X["ibias"] - 0.15, yj - 0.15, xg + 0.15, yj + 0.15)
    top.via(X["ibias"], yj, 1, 2, pad=0.3)
    top.via(xg, yj, 1, 2, pad=0.3)
    # substrate tie below the mirror, to the vss rail under the trunks
    top.put(pcell("ptap1", w="22u", l="1u"), 0.9, 35.3)
    top.box("M1", RAIL["vss"] - 0.2, 35.33, 1.3, 36.27)
    top.via(RAIL["vss"], 35.8, 1, 3)
    top.box("TGO", xm - 0.65, ymir - 0.55, 23.0, yhi - 0.2)

    # VCN stack beside the mirror
    pads = row(top, 39.0, [(MN2C, 10.5, ["nr1", "vcn"], "vcn")], ["nr1", "vcn"], ["vcn"])
    pads += row(top, 50.0, [(MN1R, 10.5, ["vs", "nr1"], "vcn")], ["nr1", "vs"], ["vcn"])
    lines(top, pads, taps)

    # Chold, and beside it the hold switch, its dummy and the BHOLD inverter
    xh, yh = 4.7, 70.1
    top.put(pcell("cmim", w=f"{CHOLD[0]}u", l=f"{CHOLD[1]}u"), xh, yh)
    for y in (72.0, 75.0, 81.0, 86.0):
        top.put(pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), xh + CHOLD[0] + 0.3, y)
        stack_pads(top, xh + CHOLD[0] + 0.3, y)
    yt = yh + CHOLD[1] + 1.2
    xt = 6.0
    top.put(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), xt, yt)
    stack_pads(top, xt, yt)
    top.box("TM1", xt - 0.82, yt - 4.2, xt + 0.82, yt + 0.82)
    top.box("M2", X["vbp"] - 0.2, yt - 0.2, xt, yt + 0.2)
    top.via(X["vbp"], yt, 2, 3)
    taps["vbp"] = [yt]
    top.put(pcell("ptap1", w="2u", l="1u"), 1.0, 69.6)
    top.box("M1", RAIL["vss"] - 0.2, 69.63, 1.1, 70.57)
    top.via(RAIL["vss"], 70.1, 1, 3)
    pads = row(top, 72.2, [(MHIN, 1.6, ["vss", "bholdb"], "bhold")], ["bholdb", "vss"], ["bhold"])
    top.put(pcell("ntap1", w="2u", l="1u"), 1.0, 75.0)
    # The inverter's PMOS sits between dummy and switch, and VBP leaves on the left, BHOLD on the right,
    # so that no VBP wire runs beside or across a BHOLD wire.
    pads += row(top, 77.0, [(MHD, 1.6, ["vbp", "vbp"], "bholdb")], ["vbp"], ["bholdb"])
    pads += row(top, 79.9, [(MHIP, 1.6, ["vdd", "bholdb"], "bhold")], ["bholdb", "vdd"], ["bhold"])
    pads += row(top, 82.8, [(MHS, 1.6, ["vbp", "nbp"], "bhold")], ["vbp", "nbp"], ["bhold"])
    lines(top, pads, taps)
    # n-tap to Mhip's vdd line
    top.box("M1", 1.0, 75.5, 1.16, 78.8)
    top.via(1.08, 78.8, 1, 2, pad=0.3)
    top.box("M2", 0.93, 78.65, 1.75, 78.95)
    top.box("NWell", 0.75, 74.75, 3.35, 84.1)
    top.box("TGO", 1.0, 71.5, 3.4, 73.5)
    top.box("TGO", 0.9, 76.35, 3.4, 84.4)

    # trunks and rails
    height = yt + 1.1
    for net in BOTTOM:
        taps[net].append(0.0)
    for net in TOP:
        taps[net].append(height)
    for net, ys in taps.items():
        if net in RAIL:
            continue
        top.box("M3", X[net] - 0.15, max(0.0, min(ys) - 0.2), X[net] + 0.15, min(height, max(ys) + 0.2))
    for x in RAIL.values():
        top.box("M3", x - 0.25, 0.0, x + 0.25, height)

    # ports
    text = {n: (X[n], 0.2) for n in BOTTOM}
    text.update({n: (X[n], height - 0.2) for n in TOP})
    text.update({n: (x, height / 2) for n, x in RAIL.items()})
    for name, (x, y) in text.items():
        top.c.shapes(ly.layer(30, 25)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"bias: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

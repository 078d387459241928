# kiecol cds: the two hold branches stacked along the column, sizes read from design/cds.spice.
import math
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import LI, Cell, g, ly, pcell  # noqa: E402

SCHEMATIC = "design/cds.spice"
OUT = os.environ.get("GDS", "build/layout/cds.gds")
LMAX = 21.0     # longest rppd stripe: 29 stripes of the 602 um resistor fit beside the lane


def um(text):
    return float(text.rstrip("u"))


def sizes():
    """w, l of each device line of the schematic, by instance name."""
    found = {}
    for line in open(SCHEMATIC):
        m = re.match(r"(X\w+)\s.*?\s(sg13_hv_nmos|rppd|cap_cmim)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if m:
            found[m.group(1)] = (um(m.group(3)), um(m.group(4)))
    return found


def rppd(w, length):
    """One bent rppd PCell of an odd stripe count whose drawn length (PolyRes area / w) is length."""
    stripes = max(1, math.ceil(length / LMAX))
    stripes += 1 - stripes % 2
    drawn = lambda c: sum(s.dbbox().area() for s in c.shapes(LI["PolyRes"]).each()) / w
    l = length / stripes
    for _ in range(4):
        c = pcell("rppd", w=f"{w}u", l=f"{g(l):.3f}u", b=stripes - 1)
        l += (length - drawn(c)) / stripes
    c = pcell("rppd", w=f"{w}u", l=f"{g(l):.3f}u", b=stripes - 1)
    return c, drawn(c), stripes


# lane of vertical Metal2 lines right of the resistor, under the caps' bottom plates; vdd keeps col off the clocks.
# The two select lines cross between the branches, so that each branch has its own at "own".
LANE = {"col": 20.9, "vdd": 21.55, "own": 22.2, "other": 22.85}
XVSS = 0.9      # vss line under the caps' left margin, where their bottom plates are tied


def branch(name, sw, res, cap):
    """Switch, bent resistor and hold cap, bottom to top, with room above for the select lines' crossing."""
    b = Cell(name)
    # substrate ties and vss rail
    b.box("M1", 0.6, 0.1, 20.4, 1.1)
    for x in (1.6, 5.6, 9.6, 13.6, 17.6):
        b.put(pcell("ptap1", w="1u", l="1u"), x, 0.1)
    b.via(XVSS, 0.6, 1, 2)
    # resistor, mirrored so that it starts at the lower right beside the switch
    rc, drawn, stripes = rppd(*res)
    xr, yr = 20.1, 4.2
    b.put(rc, xr, yr, rot=180, mirror=True)
    t = pya.DCplxTrans(1, 180, True, g(xr), g(yr))
    pins = sorted((t * s.dbbox() for s in rc.shapes(ly.layer(8, 2)).each()), key=lambda p: p.bottom)
    start, end = pins
    # switch below the resistor's start: A strip (drain) up to it, B strip (source) to col
    mos = pcell("nmosHV", w=f"{sw[0]}u", l=f"{sw[1]}u", ng=1)
    strips = sorted((s.dbbox() for s in mos.shapes(LI["M1"]).each()), key=lambda s: s.left)
    act = max((s.dbbox() for s in mos.shapes(LI["Activ"]).each()), key=lambda s: s.area())
    gate = max((s.dbbox() for s in mos.shapes(LI["GatPoly"]).each()), key=lambda s: s.area())
    xs = start.center().x - strips[0].center().x
    ys = 2.1
    b.put(mos, xs, ys)
    b.box("M1", xs + strips[0].left, ys + act.top - 0.1, xs + strips[0].right, start.bottom + 0.1)
    b.box("M1", start.left, start.bottom, start.right, start.top)
    ysrc = ys + act.height() / 2
    b.box("M1", xs + strips[1].left, ysrc - 0.13, LANE["col"], ysrc + 0.13)
    b.via(LANE["col"], ysrc, 1, 2)
    # gate contact below the channel, its Metal1 stub to the branch's own select line
    xg, yg = xs + gate.center().x, ys - 0.45
    b.box("GatPoly", xs + gate.left, yg - 0.2, xs + gate.right, ys + gate.bottom + 0.01)
    b.box("Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
    b.box("M1", xg - 0.15, yg - 0.15, LANE["own"] + 0.2, yg + 0.15)
    b.via(LANE["own"], yg, 1, 2)
    # top plate: resistor end to a via stack below the cap, TopMetal1 strip up into the plate
    yv = end.top + 1.2
    xv = 1.9
    b.box("M1", xv - 0.35, end.bottom, end.right, end.top)
    b.box("M1", xv - 0.35, end.bottom, xv + 0.35, yv + 0.31)
    b.put(pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1"), xv, yv)
    cw, cl = cap
    xc, yc = 1.2, yv + 1.2
    b.put(pcell("cmim", w=f"{cw}u", l=f"{cl}u"), xc, yc)
    b.c.shapes(ly.layer(126, 0)).insert(pya.DBox(g(xv - 0.82), g(yv - 0.82), g(xv + 0.82), g(yc + 3.0)))
    # bottom plate to the vss line, three via stacks in its left margin
    for y in (yc + 2.0, yc + cl / 2, yc + cl - 2.0):
        b.put(pcell("via_stack", b_layer="Metal2", t_layer="Metal5"), XVSS, y)
    height = yc + cl + 0.6 + 3.0
    return b, (xv, yv), height, drawn, stripes


def main():
    s = sizes()
    top = Cell("cds")
    parts = {}
    for side, names in (("r", ("XMswr", "XRr", "XCr")), ("s", ("XMsws", "XRs", "XCs"))):
        key = tuple(s[n] for n in names)
        if key not in parts:
            parts[key] = branch(f"branch_{len(parts)}", *key)
        parts[side] = parts[key]
    pitch = max(parts["r"][2], parts["s"][2])
    height = 2 * pitch
    text = {}
    for i, side in enumerate("rs"):
        b, (xv, yv), _, drawn, stripes = parts[side]
        top.put(b.c, 0, i * pitch)
        text["h" + side] = (xv, i * pitch + yv)
        print(f"branch {side}: rppd {stripes} stripes, drawn l = {drawn:.3f} um")
    # lane lines; shr and shs change tracks between the branches, shr on Metal3, shs on Metal4
    own, other = LANE["own"], LANE["other"]
    ya, y0, yb = pitch - 2.5, pitch - 1.5, pitch - 0.5
    for name in ("col", "vdd"):
        top.box("M2", LANE[name] - 0.2, 0, LANE[name] + 0.2, height)
    top.box("M2", own - 0.2, 0, own + 0.2, y0 + 0.2)          # shr
    top.box("M2", other - 0.2, y0 - 0.2, other + 0.2, height)
    top.box("M3", own - 0.2, y0 - 0.2, other + 0.2, y0 + 0.2)
    top.box("M2", other - 0.2, 0, other + 0.2, ya + 0.2)      # shs
    top.box("M4", other - 0.2, ya - 0.2, other + 0.2, yb + 0.2)
    top.box("M4", own - 0.2, yb - 0.2, other + 0.2, yb + 0.2)
    top.box("M2", own - 0.2, yb - 0.2, own + 0.2, height)
    for x, y, hi in ((own, y0, 3), (other, y0, 3), (other, ya, 4), (own, yb, 4)):
        for m in range(2, hi):
            top.box(f"V{m}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for m in range(2, hi + 1):
            top.box(f"M{m}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    text.update({"shr": (own, 0.3), "shs": (other, 0.3), "col": (LANE["col"], 0.3), "vdd": (LANE["vdd"], 0.3)})
    top.box("M2", XVSS - 0.3, 0, XVSS + 0.3, height)
    text["vss"] = (XVSS, 0.3)
    for name, (x, y) in text.items():
        top.c.shapes(ly.layer(10, 25)).insert(pya.DText(name, pya.DTrans(g(x), g(y))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.c.dbbox()
    print(f"cds: {box.width():.2f} x {box.height():.2f} um -> {OUT}")


main()

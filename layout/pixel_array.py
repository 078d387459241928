# kiecol pixel_array: eight CTIA pixels at one pitch, drawn from the kit's PCells.
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Cell as KitCell, Mos, g, ly, pcell  # noqa: E402

# device sizes (design/ctia.spice, design/pixel.spice): PCell, W, L, fingers
DEV = {
    "M1": ("nmosHV", 16, 0.6, 2),
    "M2": ("nmosHV", 8, 1.4, 2),
    "M3": ("pmosHV", 12, 0.8, 2),
    "M4": ("pmosHV", 16, 1.6, 2),
    "Msf": ("nmosHV", 10, 0.6, 2),
    "Msel": ("nmosHV", 2, 0.45, 1),
    "Mrst": ("nmosHV", 0.6, 0.45, 1),
    "Mdum": ("nmosHV", 0.3, 0.45, 1),
    "Mn": ("nmosHV", 0.3, 0.45, 1),  # inverters
    "Mp": ("pmosHV", 0.3, 0.4, 1),
}
CF = (2.475, 2.48)   # Cf cap_cmim w, l (design/ctia.spice): trimmed for its wiring
CT = (2.505, 2.505)  # Ct cap_cmim w, l
GAP = 0.6       # via stack's Metal5 island to either bottom plate
PITCH = 20.0    # pixel pitch (target); grows if the devices need more
NPIX = 8
OUT = os.environ.get("GDS", "build/layout/pixel_array.gds")


class Cell(KitCell):
    def wire(self, layer, pts, w):
        """Manhattan wire through pts, width w."""
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            self.box(layer, min(x1, x2) - w / 2, min(y1, y2) - w / 2, max(x1, x2) + w / 2, max(y1, y2) + w / 2)


def strips(key):
    """Metal1 source/drain strips of a device's PCell, left to right."""
    kind, w, l, ng = DEV[key]
    c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    return sorted((s.dbbox() for s in c.shapes(ly.layer(8, 0)).each()), key=lambda b: b.left)


def act(key):
    """Activ box of a device's PCell."""
    kind, w, l, ng = DEV[key]
    c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    return max((s.dbbox() for s in c.shapes(ly.layer(1, 0)).each()), key=lambda b: b.area())


def inverter(p, x, y):
    """PMOS at (x, y), NMOS 2.2 above on one vertical gate; drains on the left strip, sources right."""
    mp = pcell("pmosHV", w="0.3u", l="0.4u", ng=1)
    mn = pcell("nmosHV", w="0.3u", l="0.45u", ng=1)
    p.put(mp, x, y)
    p.put(mn, x, y + 2.2)
    p.box("GatPoly", x + 0.34, y + 0.4, x + 0.74, y + 2.1)
    p.box("Cont", x + 0.46, y + 1.17, x + 0.62, y + 1.33)
    p.box("M1", x + 0.41, y + 1.07, x + 0.80, y + 1.43)       # input pad
    p.box("M1", x + 0.07, y, x + 0.23, y + 2.5)               # drains
    p.box("M1", x + 0.85, y - 0.6, x + 1.01, y + 0.3)         # PMOS source to vdd rail
    p.box("M1", x + 0.90, y + 2.2, x + 1.06, y + 3.1)         # NMOS source to vss rail
    return (x + 0.62, y + 1.25), (x + 0.15, y + 0.62)          # input, output take-off


def pixel():
    p = Cell("pixel")
    yb = 1.3                                      # bottom band: Activ bottom
    xr = 1.4                                      # reset switch column
    ah = {k: DEV[k][1] / DEV[k][3] for k in DEV}  # finger widths
    # reset switch and its dummy, stacked; the dummy's top bar level with M1's gate pad
    yr = yb + ah["M1"] - 2.775
    mrst = Mos(p, DEV["Mrst"], xr, yr)                 # A out, B in, gate rsti
    mdum = Mos(p, DEV["Mdum"], xr, yr + 1.9)           # A and B in, gate rstb
    p.box("M1", xr + 0.07, yr + 1.35, xr + 1.06, yr + 1.6)
    p.box("M1", xr + 0.90, yr + 1.35, xr + 1.06, yr + 1.9)
    # amplifier: M1 M2 NMOS, M3 M4 PMOS in one NWell
    m1 = Mos(p, DEV["M1"], xr + 2.03, yb)              # A n1, B vs, gate in
    m2 = Mos(p, DEV["M2"], m1.x + m1.aw + 1.8, yb)     # A n1, B out, gate vcn
    m3 = Mos(p, DEV["M3"], m2.x + m2.aw + 1.6, yb)     # A n3, B out, gate vcp
    m4 = Mos(p, DEV["M4"], m3.x + m3.aw + 1.0, yb)     # A n3, B vdd, gate vbp
    p.box("M1", m1.sx[0][0], yb - 0.55, m2.sx[-1][1], yb - 0.30)   # n1
    p.box("M1", m3.sx[0][0], yb - 0.55, m4.sx[-1][1], yb - 0.30)   # n3
    gx, gy = m1.g
    p.box("M1", xr + 0.9, gy - 0.125, gx, gy + 0.125)               # dummy to M1 gate
    xvs = m1.x + m1.aw + 0.35                   # VS line beside M1, not over its gate
    p.box("M1", m1.b[0], m1.b[1] - 0.125, xvs + 0.2, m1.b[1] + 0.125)
    # input node: Cf and Ct side by side, the via stack to TopMetal1 in the gap between them
    # The strip crosses each plate's Metal5 margin once, necked to TopMetal1's minimum width.
    xs = 0.1 + CF[0] + 1.2 + 0.35 + GAP           # via stack: Metal5 island GAP from both bottom plates
    p.via(gx, gy, 1, 2, pad=0.3)
    p.wire("M2", [(gx, gy), (xs, gy)], 0.3)
    p.put(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), xs, gy)
    cf_x = xs - 0.35 - GAP - CF[0] - 1.2          # Cf bottom plate, left edge
    ct_x = xs + 0.35 + GAP
    p.put(pcell("cmim", w=f"{CF[0]}u", l=f"{CF[1]}u"), cf_x + 0.6, gy - CF[1] / 2)
    p.put(pcell("cmim", w=f"{CT[0]}u", l=f"{CT[1]}u"), ct_x + 0.6, gy - CT[1] / 2)
    p.box("TM1", cf_x + 0.6 + CF[0] / 2, gy - 0.82, ct_x + 0.6 + CT[0] / 2, gy + 0.82)
    xtref = ct_x + 0.6 + CT[0] + 0.4              # TREF line along Ct's far edge, away from the input
    p.box("M5", xtref - 0.4, 0, xtref + 0.4, PITCH)
    # out: M4 trunk above the caps, drops to each out terminal
    # The reset switch's drop runs up the left edge, clear of the reset pair's input strips, and
    # takes Cf's bottom plate at its far corner.
    yout = gy + max(CF[1], CT[1]) / 2 + 0.6 + 1.5
    ta = (mrst.a[0] + 0.1, mrst.a[1])
    xo = 0.55
    p.via(*ta, 1, 4)
    p.wire("M4", [ta, (xo, ta[1]), (xo, yout)], 0.4)
    p.via(xo, gy - CF[1] / 2 - 0.3, 4, 5)
    p.via(*m2.b, 1, 4)
    p.wire("M4", [m2.b, (m2.b[0], yout)], 0.4)
    p.via(*m3.b, 1, 4)
    p.wire("M4", [m3.b, (m2.b[0], m3.b[1])], 0.4)  # below the inverters' rising outputs
    # top band: follower and select
    yt = m1.b[1] + 1.0                           # above M1's VS bar and its via
    sb = strips("Msel")[1::2]
    xcol = m2.b[0] + 0.8                          # COL over M2, clear of its out via
    msel = Mos(p, DEV["Msel"], xcol - (sb[0].left + sb[-1].right) / 2, yt)  # A ns, B col, gate sel
    msf = Mos(p, DEV["Msf"], m2.x - 0.35 - act("Msf").width(), yt)  # A ns, B vdd, gate out
    p.box("M1", msf.sx[0][0], yt - 0.55, msel.sx[0][1], yt - 0.30)  # ns
    p.via(*msf.g, 1, 4)
    p.wire("M4", [(xo, yout), (m2.b[0], yout)], 0.4)
    p.wire("M4", [(msf.g[0], yout), msf.g], 0.4)
    # inverters over M3 M4: rst -> a -> rsta -> b -> rsti -> c -> rstb
    yp = yb + ah["M4"] + 1.8
    xc = m3.x + 0.3
    ic, oc = inverter(p, xc, yp)
    ib, ob = inverter(p, xc + 1.6, yp)
    ia, oa = inverter(p, xc + 3.2, yp)
    for (xi, yi), (xo, _) in ((ic, ob), (ib, oa)):
        p.box("M1", xi, yi - 0.13, xo + 0.08, yi + 0.13)
    xvdd = m4.b[0]
    p.box("NWell", m3.x - 0.98, yb - 0.62, m4.x + m4.aw + 0.62, yp + 1.02)
    p.box("pSD", xc - 0.18, yp - 0.4, xc + 3.2 + 1.26, yp + 0.7)
    xnt = xvdd + 0.8
    p.put(pcell("ntap1", w="1u", l="1u"), xnt, yp - 0.6)
    p.box("M1", xc + 0.85, yp - 0.6, xnt + 0.5, yp - 0.35)          # vdd rail
    p.box("M1", xvdd - 0.2, m4.b[1], xvdd + 0.2, yp - 0.35)
    W = m4.x + m4.aw + 0.62 + 0.62 + 1.0 + 0.3
    xvss = W - 0.5
    p.box("M1", xc + 0.9, yp + 2.85, W, yp + 3.1)                    # vss rail
    p.put(pcell("ptap1", w="1u", l="1u"), W - 1.15, yp + 2.4)
    # bottom vss rail with substrate ties
    p.box("M1", 0, -0.2, W, 0.3)
    p.put(pcell("ptap1", w="1u", l="1u"), 0.2, -0.45)
    p.put(pcell("ptap1", w="1u", l="1u"), W - 1.15, -0.45)
    # reset nets to the switch and dummy gates, on M4 then M2 down the left edge
    y_b = msf.b[1] + 0.8                          # above the follower
    y_i = y_b + 0.65
    p.via(*oc, 1, 4)
    p.via(*ob, 1, 4)
    p.wire("M4", [oc, (oc[0], y_b), (1.0, y_b)], 0.3)
    p.wire("M4", [ob, (ob[0], y_i), (0.35, y_i)], 0.3)
    p.via(1.0, y_b, 2, 4)
    p.via(0.35, y_i, 2, 4)
    p.via(*mdum.g, 1, 2, pad=0.3)
    p.wire("M2", [(1.0, y_b), mdum.g], 0.3)
    p.via(0.35, mrst.g[1], 1, 2, pad=0.3)
    p.wire("M2", [(0.35, y_i), (0.35, mrst.g[1])], 0.3)
    p.box("M1", 0.2, mrst.g[1] - 0.15, mrst.g[0], mrst.g[1] + 0.15)
    # row lines from the right edge (M3), away from the input
    p.via(*msel.g, 1, 3)
    p.wire("M3", [msel.g, (W, msel.g[1])], 0.3)
    p.via(*ia, 1, 3)
    p.wire("M3", [ia, (W, ia[1])], 0.3)
    # vertical lines (M2) through the array, and their vias
    lines = {"vs": xvs, "col": msel.b[0], "vcn": m2.g[0], "vcp": m3.g[0], "vbp": m4.g[0],
             "vdd": xvdd, "vss": xvss}
    for x in lines.values():
        p.box("M2", x - 0.2, 0, x + 0.2, PITCH)
    for pt in ((xvs, m1.b[1]), msel.b, m2.g, m3.g, m4.g, m4.b, 
               (xvss, 0.05), (xvss, yp + 2.975)):
        p.via(*pt, 1, 2)
    xsf = lines["vcn"] + 0.61                     # follower drain to vdd beside VCN, strap on M3
    p.box("M1", xsf - 0.2, msf.b[1] - 0.125, msf.b[0], msf.b[1] + 0.125)
    p.via(xsf, msf.b[1], 1, 3)
    p.via(xvdd, msf.b[1], 2, 3)
    p.wire("M3", [(xsf, msf.b[1]), (xvdd, msf.b[1])], 0.3)
    p.box("TGO", -0.3, -0.8, W + 0.3, PITCH - 0.8)  # one thick-oxide region over the pixel
    pins = {"pd": m1.g, "sel": (W - 0.15, msel.g[1]), "rst": (W - 0.15, ia[1]), "tref": (xtref, 0.5)}
    pins.update({k: (x, 0.5) for k, x in lines.items()})
    return p, W, pins


def main():
    pix, W, pins = pixel()
    top = Cell("pixel_array")
    for i in range(NPIX):
        top.put(pix.c, 0, i * PITCH)
    text = {"pd": (8, 25), "sel": (30, 25), "rst": (30, 25), "tref": (67, 25)}
    for name, (x, y) in pins.items():
        layer = ly.layer(*text.get(name, (10, 25)))
        for i in range(NPIX) if name in ("pd", "sel", "rst") else [0]:
            label = f"{name}{i}" if name in ("pd", "sel", "rst") else name
            top.c.shapes(layer).insert(pya.DText(label, pya.DTrans(g(x), g(y + i * PITCH))))
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    # the input node's devices alone, for layout/input_wiring.py
    ref = pya.Layout()
    ref.dbu = 0.001
    rc = ref.create_cell("input_devices")
    kind, w, l, ng = DEV["M1"]
    for i, (name, p) in enumerate((("cmim", {"w": f"{CF[0]}u", "l": f"{CF[1]}u"}),
                                   ("cmim", {"w": f"{CT[0]}u", "l": f"{CT[1]}u"}))
                                  + ((kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}),)):
        c = ref.create_cell(name, "SG13_dev", p)
        rc.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(i * 20.0, 0)))
    for i, key, labels in ((3, "Mrst", ("rst_in", "rst_out")), (4, "Mdum", ("dum_a", "dum_b"))):
        kind, w, l, ng = DEV[key]
        c = ref.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        rc.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(i * 20.0, 0)))
        strips = sorted((s.dbbox() for s in c.shapes(ref.layer(8, 0)).each()), key=lambda b: b.left)
        for name, b in zip(labels, strips):
            rc.shapes(ref.layer(8, 25)).insert(pya.DText(name, pya.DTrans(i * 20.0 + b.center().x, 0.1)))
    ref.write(os.path.join(os.path.dirname(OUT), "input_devices.gds"))
    print(f"pixel_array: {NPIX} pixels, pitch {PITCH} um, {W:.2f} x {NPIX * PITCH:.2f} um -> {OUT}")


main()

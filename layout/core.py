#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# device sizes of rgc.sp and comb1.sp, w over all nf fingers
M1 = dict(model="nfet_lvt", w=64, l=0.15, nf=16)    # xm1, common gate, in its own p-well tied to in
M2 = dict(model="nfet_lvt", w=64, l=0.15, nf=16)    # xm2, booster
MP = dict(model="pfet", w=120, l=0.35, nf=36)       # xmp, booster current source
D1 = dict(model="nfet_lvt", w=32, l=0.15, nf=8)     # xd1, booster load, in its own p-well tied to mid
D2 = dict(model="nfet_lvt", w=32, l=0.15, nf=8)     # xd2
MC = dict(model="nfet", w=80, l=0.5, nf=8)          # xmc, sink cascode
MS = dict(model="nfet", w=80, l=1.0, nf=8)          # xms, sink
RD = dict(w=4, l=4.1)                               # xrd, sink degeneration
M3 = dict(model="pfet_lvt", w=240, l=0.35, nf=24)   # xm3 of each comb1
MC3 = dict(model="pfet", w=160, l=0.35, nf=16)      # xmc3, the cascode under m3
R1 = dict(w=2, l=5.53)                              # one of the four units of r1
RS = dict(w=4, l=1.15)                              # one of the four units of rs
CS = dict(w=22, l=22)                               # xcs, mim capacitor from src to vss
ROW2 = 11.8                                         # least height of the row of xd2 and xmp

LAYERS = {"nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
          "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
          "capm": (89, 44)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]
WIDE = {"li": 0.17, "m1": 0.26, "m2": 0.26, "m3": 0.4, "m4": 0.4}   # default wire widths

SD = 0.36      # width of a source or drain stripe between gates
GB = 0.30      # gap from the diffusion to the poly bar that joins the gates
TAPW = 0.41    # width of a tap stripe with one row of contacts


def g5(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


class Pen:
    """Draws into one cell through a transformation, so that a block can be placed mirrored."""

    def __init__(self, layout, cell, trans=None):
        self.layout, self.cell, self.t = layout, cell, trans or db.DCplxTrans()

    def at(self, dx=0.0, dy=0.0, mx=False, my=False):
        """A pen whose origin is (dx, dy) here, mirrored in x (x -> -x) and/or in y."""
        m = db.DCplxTrans(1, 180 if mx else 0, mx != my, 0, 0) if (mx or my) else db.DCplxTrans()
        return Pen(self.layout, self.cell, self.t * db.DCplxTrans(1, 0, False, dx, dy) * m)

    def box(self, layer, x0, y0, x1, y1):
        b = self.t * db.DBox(g5(min(x0, x1)), g5(min(y0, y1)), g5(max(x0, x1)), g5(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(b)

    def label(self, metal, text, x, y):
        p = self.t * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(p.x, p.y)))


def cuts(pen, layer, x0, y0, x1, y1, size, pitch):
    """An array of square cuts, centred in the box, as many as fit."""
    nx, ny = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1), max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx, sy = g5((x0 + x1 - (nx - 1) * pitch - size) / 2), g5((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            pen.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def contacts(pen, x0, y0, x1, y1, m1=True, metal=None):
    """licon, li, mcon and m1 over a diffusion or poly box that is at least 0.41 by 0.41. metal, where given, is
    the box that li and m1 cover instead (it must hold the cuts with their margins)."""
    cuts(pen, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.34)
    mx0, my0, mx1, my1 = metal or (x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    pen.box("li", mx0, my0, mx1, my1)
    if m1:
        cuts(pen, "mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.36)
        pen.box("m1", mx0, my0, mx1, my1)


# Vias: cut, lower pad, upper pad. Pads keep the enclosures and the minimum areas.
VIAS = {("li", "m1"): ("mcon", 0.17, (0.0, 0.0), (0.03, 0.06)),
        ("m1", "m2"): ("via1", 0.15, (0.055, 0.095), (0.055, 0.095)),
        ("m2", "m3"): ("via2", 0.20, (0.04, 0.085), (0.15, 0.15)),
        ("m3", "m4"): ("via3", 0.20, (0.15, 0.15), (0.15, 0.15))}


def via(pen, x, y, lo, hi, n=1):
    """Vias from metal lo up to metal hi at (x, y); n cuts side by side in x at each level."""
    i = METALS.index(lo)
    for a, b in zip(METALS[i:METALS.index(hi)], METALS[i + 1:METALS.index(hi) + 1]):
        cut, s, (ex, ey), (fx, fy) = VIAS[(a, b)]
        pitch = s + (0.19 if cut == "mcon" else 0.17 if cut == "via1" else 0.2)
        w = (n - 1) * pitch + s
        for k in range(n):
            cx = x - w / 2 + k * pitch
            pen.box(cut, cx, y - s / 2, cx + s, y + s / 2)
        if a != "li":
            pen.box(a, x - w / 2 - ex, y - s / 2 - ey, x + w / 2 + ex, y + s / 2 + ey)
        else:
            pen.box(a, x - w / 2, y - s / 2 - 0.09, x + w / 2, y + s / 2 + 0.09)
        pen.box(b, x - w / 2 - fx, y - s / 2 - fy, x + w / 2 + fx, y + s / 2 + fy)
        # pads of at least the minimum area
        if b in ("m3", "m4"):
            pen.box(b, x - max(w / 2 + fx, 0.25), y - 0.25, x + max(w / 2 + fx, 0.25), y + 0.25)


def wire(pen, metal, points, width=None):
    """A Manhattan path through points, each segment a box extended by half the width at its ends."""
    h = (width or WIDE[metal]) / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        pen.box(metal, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def tap(pen, x0, y0, x1, y1, kind, m1=True, metal=None):
    """A substrate or well tap: kind "p" (p+ in the p-well or substrate) or "n" (n+ in an n-well)."""
    pen.box("tap", x0, y0, x1, y1)
    pen.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    contacts(pen, x0, y0, x1, y1, m1, metal)


def ring(pen, x0, y0, x1, y1, kind, w=TAPW):
    """A closed tap ring whose outer edge is the box, with li and m1 closed over it too."""
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    metal = [(x0 + 0.04, y0 + 0.04, x1 - 0.04, y0 + w - 0.04), (x0 + 0.04, y1 - w + 0.04, x1 - 0.04, y1 - 0.04),
             (x0 + 0.04, y0 + 0.04, x0 + w - 0.04, y1 - 0.04), (x1 - w + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)]
    for bx, mb in zip(sides, metal):
        pen.box("tap", *bx)
        pen.box("psdm" if kind == "p" else "nsdm", bx[0] - 0.125, bx[1] - 0.125, bx[2] + 0.125, bx[3] + 0.125)
        contacts(pen, *bx, metal=mb)


def mos_width(d):
    return d["nf"] * d["l"] + (d["nf"] + 1) * SD


def stripe(pen, c, y, w):
    """licon, li and mcon of one source or drain stripe centred at x = c over a diffusion from y to y + w.
    Returns the bottom and top of the m1 that covers its mcons."""
    n = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    ly0 = g5(y + (w - (n - 1) * 0.34 - 0.17) / 2)
    li0, li1 = ly0 - 0.08, ly0 + (n - 1) * 0.34 + 0.25
    nm = int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1
    my0 = g5((li0 + li1 - (nm - 1) * 0.36 - 0.17) / 2)
    for k in range(n):
        pen.box("licon", c - 0.085, ly0 + k * 0.34, c + 0.085, ly0 + k * 0.34 + 0.17)
    pen.box("li", c - 0.085, li0, c + 0.085, li1)
    for k in range(nm):
        pen.box("mcon", c - 0.085, my0 + k * 0.36, c + 0.085, my0 + k * 0.36 + 0.17)
    return my0 - 0.06, my0 + (nm - 1) * 0.36 + 0.23


def mos(pen, x, y, d, gate="left", diode=False, s="b", dr="t"):
    """A multi-finger MOS with its gates joined by a poly bar above the diffusion.

    Diffusion from (x, y), nf fingers of w/nf. Even stripes are sources, odd ones drains. Each set of stripes
    runs in m1 to its own m2 bus: "b" below the diffusion, "t" above the poly bar, "t2" above that. The gate pad
    (li, mcon, m1 and a via to m2) sits on the bar beyond the diffusion on the side `gate`. diode joins the drain
    bus and the gate pad in m2. Returns the boxes and points that routes need, in the pen's coordinates.
    """
    w, l, nf = g5(d["w"] / d["nf"]), d["l"], d["nf"]
    W = mos_width(d)
    p = d["model"].startswith("pfet")
    xc = [x + SD / 2 + i * (SD + l) for i in range(nf + 1)]
    pen.box("diff", x, y, x + W, y + w)
    pen.box("psdm" if p else "nsdm", x - 0.125, y - 0.125, x + W + 0.125, y + w + 0.125)
    if d["model"].endswith("lvt"):
        pen.box("lvtn", x - 0.18, y - 0.18, x + W + 0.18, y + w + 0.18)
    yb0, yb1 = y + w + GB, y + w + GB + 0.33          # poly bar
    for j in range(nf):
        x0 = x + SD + j * (SD + l)
        pen.box("poly", x0, y - 0.13, x0 + l, yb1)
    gx = x - 0.6 if gate == "left" else x + W + 0.6  # centre of the gate pad
    bx0, bx1 = (gx - 0.3, x + W - SD) if gate == "left" else (x + SD, gx + 0.3)
    pen.box("poly", bx0, yb0, bx1, yb1)
    cuts(pen, "licon", bx0 + 0.08, yb0 + 0.08, bx1 - 0.08, yb1 - 0.08, 0.17, 0.34)
    pen.box("npc", bx0 - 0.05, yb0 - 0.02, bx1 + 0.05, yb1 + 0.02)
    pen.box("li", bx0, yb0 + 0.08, bx1, yb1 - 0.08)
    gy = (yb0 + yb1) / 2
    pen.box("li", gx - 0.3, yb0, gx + 0.3, yb1)
    via(pen, gx, gy, "li", "m2")
    level = {"b": y - 0.45, "t": yb1 + 0.45, "t2": yb1 + 0.95}
    bus = {}
    for i, c in enumerate(xc):
        bot, top = stripe(pen, c, y, w)
        yy = level[s if i % 2 == 0 else dr]
        pen.box("m1", c - 0.13, min(yy - 0.17, bot), c + 0.13, max(yy + 0.17, top))
        via(pen, c, yy, "m1", "m2")
    for key, first, pos in (("s", 0, s), ("d", 1, dr)):
        ends = xc[first::2]
        bus[key] = (ends[0] - 0.13, level[pos] - 0.17, ends[-1] + 0.13, level[pos] + 0.17)
        pen.box("m2", *bus[key])
    if diode:
        wire(pen, "m2", [(gx, gy), (gx, level[dr]), (xc[1], level[dr])], 0.34)
    lo, hi = min(level[s], level[dr]), max(level[s], level[dr], yb1)
    return dict(diff=(x, y, x + W, y + w), s=bus["s"], d=bus["d"], g=(gx, gy), ys=level[s], yd=level[dr], xc=xc,
                box=(min(x, gx - 0.3), min(lo - 0.17, y - 0.13), max(x + W, gx + 0.3), hi + 0.17))


def res_row(pen, x, y, d, count, pitch):
    """count res_high_po units side by side, bodies vertical from y to y + l, left edge of the first at x.

    Each unit is its poly stripe of width w, with a head of 2.08 um at each end holding 0.19 x 2.0 contact slots.
    rpm, psdm, npc and the resistor marker cover the whole row. Returns [(x centre, y of bottom pad, y of top pad)]
    where the pads are the m1 over each head.
    """
    w, l = d["w"], d["l"]
    H = 2.08
    x1 = x + (count - 1) * pitch + w
    pen.box("rpm", x - 0.2, y - H - 0.2, x1 + 0.2, y + l + H + 0.2)
    pen.box("psdm", x - 0.11, y - H - 0.11, x1 + 0.11, y + l + H + 0.11)
    pen.box("npc", x - 0.095, y - H - 0.095, x1 + 0.095, y + l + H + 0.095)
    pen.box("polyres", x, y, x1, y + l)
    out = []
    for k in range(count):
        a = x + k * pitch
        pen.box("poly", a, y - H, a + w, y + l + H)
        ns = int((w - 0.16 - 0.19) / 0.71 + 1e-6) + 1
        s0 = a + (w - (ns - 1) * 0.71 - 0.19) / 2
        for y0 in (y - H + 0.08, y + l):
            for j in range(ns):
                pen.box("licon", s0 + j * 0.71, y0, s0 + j * 0.71 + 0.19, y0 + 2.0)
            pen.box("li", a, y0 - 0.08, a + w, y0 + 2.08)
            cuts(pen, "mcon", a + 0.1, y0 + 0.1, a + w - 0.1, y0 + 1.9, 0.17, 0.36)
            pen.box("m1", a + 0.03, y0 - 0.0, a + w - 0.03, y0 + 2.0)
        out.append((a + w / 2, y - H / 2 - 0.0, y + l + H / 2))
    return out


def pocket(pen, x0, y0, x1, y1, splits=()):
    """Deep n-well over (x0, y0, x1, y1) with its n-well ring and n-taps (vdd), so that the p-well inside is
    isolated. splits are x positions of n-well walls that cut it into several p-wells. Returns the p-well boxes."""
    pen.box("dnwell", x0, y0, x1, y1)
    o, i = 0.4, 1.03
    walls = [(x0 - o, y0 - o, x0 + i, y1 + o), (x1 - i, y0 - o, x1 + o, y1 + o),
             (x0 - o, y0 - o, x1 + o, y0 + i), (x0 - o, y1 - i, x1 + o, y1 + o)]
    walls += [(s - 0.715, y0, s + 0.715, y1) for s in splits]
    for b in walls:
        pen.box("nwell", *b)
    m = (o + i - TAPW) / 2 - o    # n-tap in the middle of each wall
    ring(pen, x0 + m, y0 + m, x1 - m, y1 - m, "n")
    for s in splits:
        b = (s - TAPW / 2, y0 + m + TAPW, s + TAPW / 2, y1 - m - TAPW)
        pen.box("tap", *b)
        pen.box("nsdm", b[0] - 0.125, b[1] - 0.125, b[2] + 0.125, b[3] + 0.125)
        contacts(pen, *b, metal=(b[0] + 0.04, y0 + m + 0.04, b[2] - 0.04, y1 - m - 0.04))
    edges = [x0 + i] + [v for s in splits for v in (s - 0.715, s + 0.715)] + [x1 - i]
    return [(a, y0 + i, b, y1 - i) for a, b in zip(edges[::2], edges[1::2])]


def ymirror(c, r):
    """Map a result of mos() drawn with pen.at(0, 2c, my=True) into the parent's coordinates."""
    f = lambda y: 2 * c - y
    out = dict(r)
    for k in ("diff", "s", "d", "box"):
        x0, y0, x1, y1 = r[k]
        out[k] = (x0, f(y1), x1, f(y0))
    out["g"] = (r["g"][0], f(r["g"][1]))
    out["ys"], out["yd"] = f(r["ys"]), f(r["yd"])
    return out


def fw(d):
    """Finger width."""
    return g5(d["w"] / d["nf"])


def rgc_plan():
    """Positions inside one rgc block, from the device sizes. x = 0 is the outer edge, y = 0 the band's side."""
    p = {}
    # row 3: xrd, xms, xmc and the booster m2 over a vss tap
    p["xs"] = 0.9 + RD["w"] + 0.8
    p["xm"] = p["xs"] + mos_width(MS) + 0.66
    p["x2"] = p["xm"] + mos_width(MC) + 1.0
    p["r3top"] = 1.5 + max(fw(MS), fw(MC), fw(M2)) + 0.63 + 0.95 + 0.17
    # row 2: xd2 and the booster's current source xmp in its n-well
    p["t2"] = p["r3top"] + 0.75
    p["y2"] = p["r3top"] + 2.35
    p["nw0"] = 1.6 + mos_width(D2) + 0.41
    p["xp"] = p["nw0"] + 1.3
    # row 1: a deep n-well holding the p-wells of xd1 and m1
    # row 2 keeps the height that xmp had with 10 um fingers, because the x routes to the centre strip are placed for it
    p["dy0"] = p["y2"] + max(fw(MP) + 1.8, fw(D2) + 1.5, ROW2)
    p["w1"] = 1.0 + mos_width(D1) + 0.56
    p["w2"] = 1.0 + mos_width(M1) + 0.48
    p["dy1"] = p["dy0"] + 2.06 + max(1.35 + fw(M1) + 1.21 + 0.18, 1.13 + fw(D1) + 1.25 + 0.2)
    right = max(p["x2"] + mos_width(M2) + 0.9 + 0.58, p["xp"] + mos_width(MP) + 0.4)
    p["dx1"] = right - 1.4                      # the deep n-well's right edge; m1's input line runs over it
    p["dx0"] = p["dx1"] - (2 * 1.03 + 1.43 + p["w1"] + p["w2"])
    p["W"] = right
    assert p["dx0"] > 0.6, "the deep n-well and its ring no longer fit inside the block"
    return p


PLAN = rgc_plan()
RGC_W = PLAN["W"]   # width of one rgc block; its left edge faces the outer edge, its right edge the centre strip


def rgc(pen):
    """One RGC channel, as for rgc1: the centre strip lies to the right (+x), the bias band below (y < 0) and the
    outer edge above and to the left. Returns the points that the top level joins, in the pen's coordinates."""
    p = PLAN
    # row 3: sink stack, degeneration and the booster m2, over a vss tap along the bottom that joins the substrate ring
    xin = p["dx1"]
    tap(pen, -0.2, 0.2, xin, 0.61, "p")
    rd = res_row(pen, 0.9, 3.4, RD, 1, 0)[0]                 # bottom head deg, top head vss
    ms = mos(pen, p["xs"], 1.5, MS, gate="left")              # s deg (below), d sink (above)
    mc = mos(pen, p["xm"], 1.5, MC, gate="right", s="t", dr="t2")  # s sink (above), d in (above that)
    m2 = mos(pen, p["x2"], 1.5, M2, gate="right")             # s vss, d boost, g in
    for c in m2["xc"][0::2]:
        pen.box("m1", c - 0.13, 0.405, c + 0.13, m2["ys"])
    jx = p["xm"] - 0.33
    wire(pen, "m2", [(ms["d"][2], ms["yd"]), (jx, ms["yd"]), (jx, mc["ys"]), (mc["s"][0], mc["ys"])], 0.34)  # sink
    via(pen, rd[0], 1.7, "m1", "m2")
    wire(pen, "m2", [(rd[0], 1.7), (rd[0], ms["ys"]), (ms["s"][0], ms["ys"])], 0.3)  # deg
    t2 = p["t2"] + 0.205
    wire(pen, "m1", [(0.45, 0.4), (0.45, t2)], 0.3)                                  # vss up the left edge
    wire(pen, "m1", [(0.45, rd[2]), (1.2, rd[2])], 0.3)
    # row 2: xd2 and the booster's current source xmp
    y2 = p["y2"]
    tap(pen, -0.2, p["t2"], xin, p["t2"] + 0.41, "p")
    d2 = mos(pen, 1.6, y2, D2, gate="left", diode=True)          # s vss, d and g mid
    mp = mos(pen, p["xp"], y2, MP, gate="left", s="t2", dr="t")  # s vdd (to the ring above), d boost
    for c in d2["xc"][0::2]:   # sources down to the vss tap
        pen.box("m1", c - 0.13, t2, c + 0.13, d2["ys"])
    # xmp's n-well runs on to the block's edge, where it joins the strip's
    pen.box("nwell", p["nw0"], y2 - 0.6, p["W"], p["dy0"] - 0.2)
    # row 1: deep n-well with the p-wells of xd1 (left, body mid) and m1 (right, body in)
    dy0, dy1, dx0, dx1 = p["dy0"], p["dy1"], p["dx0"], p["dx1"]
    split = dx0 + 1.03 + p["w1"] + 0.715
    (p1x0, p1y0, p1x1, p1y1), (p2x0, p2y0, p2x1, p2y1) = pocket(pen, dx0, dy0, dx1, dy1, [split])
    # xd1: body tap below its source bus, both mid
    b = p1y0 + 1.13
    tap(pen, p1x0 + 0.15, b - 1.0, p1x1 - 0.15, b - 0.59, "p")
    d1 = mos(pen, p1x0 + 1.0, b, D1, gate="left", diode=True)
    for c in d1["xc"][0::2]:
        pen.box("m1", c - 0.13, b - 0.8, c + 0.13, d1["ys"])
    # m1, mirrored so that its source (in) is on top, next to its body tap, and its drain bus below
    a = p2y0 + 1.35
    c0 = a + fw(M1) / 2
    m1 = ymirror(c0, mos(pen.at(0, 2 * c0, my=True), p2x0 + 1.0, a, M1, gate="left"))
    yt = a + fw(M1) + 0.8
    tap(pen, p2x0 + 0.15, yt, p2x1 - 0.15, yt + 0.41, "p")
    for c in m1["xc"][0::2]:
        pen.box("m1", c - 0.13, m1["ys"], c + 0.13, yt + 0.2)
    # xmp sources up to the n-tap of the ring (vdd) where the ring lies above them
    for c in mp["xc"][0::2]:
        if dx0 + 0.5 < c < dx1 - 0.5:
            pen.box("m1", c - 0.13, mp["ys"], c + 0.13, dy0 + 0.3)
    # routes
    wire(pen, "m2", [(mc["d"][2], mc["yd"]), (xin, mc["yd"])], 0.34)                    # in: xmc drain
    wire(pen, "m2", [(m2["g"][0], m2["g"][1]), (xin, m2["g"][1])], 0.3)                # in: m2 gate
    wire(pen, "m2", [(m1["s"][2], m1["ys"]), (xin, m1["ys"])], 0.34)                    # in: m1 source
    wire(pen, "m3", [(xin, m2["g"][1]), (xin, m1["ys"])], 0.4)
    for yy in (mc["yd"], m2["g"][1], m1["ys"]):
        via(pen, xin, yy, "m2", "m3")
    # boost: m2 drain up to xmp's drain bus, then on to xd1 drain
    xb = m2["xc"][1] + 0.26
    assert mp["d"][0] < xb < mp["d"][2], "m2's boost line no longer lands on xmp's drain bus"
    wire(pen, "m3", [(xb, m2["yd"]), (xb, mp["yd"])], 0.4)
    via(pen, xb, m2["yd"], "m2", "m3")
    via(pen, xb, mp["yd"], "m2", "m3")
    xb1 = d1["xc"][-2]
    wire(pen, "m3", [(xb1, mp["yd"]), (xb1, d1["yd"])], 0.4)
    via(pen, xb1, mp["yd"], "m2", "m3")
    via(pen, xb1, d1["yd"], "m2", "m3")
    # mid: xd2 drain and gate to xd1 source and body, in m2 across xmp's drain stripes, then m3
    xm = p["xp"] + 0.95
    ym = g5(min((d2["yd"] + mp["g"][1]) / 2, y2 + fw(MP) - 0.3))   # over xmp's diffusion, clear of its gate pad
    wire(pen, "m2", [(d2["xc"][-2], d2["yd"]), (d2["xc"][-2], ym), (xm, ym)], 0.3)
    wire(pen, "m3", [(xm, ym), (xm, d1["ys"])], 0.4)
    via(pen, xm, ym, "m2", "m3")
    wire(pen, "m2", [(d1["s"][0], d1["ys"]), (xm, d1["ys"])], 0.34)
    via(pen, xm, d1["ys"], "m2", "m3")
    # bias lines: m3 from each gate pad down into the band
    for g in (ms["g"], mc["g"], mp["g"]):
        via(pen, g[0], g[1], "m2", "m3")
    ring_y = dy1 - 0.315     # centre of the top side of the deep n-well's n-tap ring
    return dict(x=(m1["d"][2], m1["yd"]), nsink=ms["g"], ncas=mc["g"], pboost=mp["g"], gate=m1["g"],
                inp=(xin, m1["ys"]), boost=(xb, (m2["yd"] + mp["yd"]) / 2), mid=(xm, ym),
                vdd=[(x, ring_y) for x in frange(dx0 + 1.5, dx1 - 1.0, 4.0)], top=dy1 + 0.4)


def frange(a, b, step):
    out = []
    while a <= b + 1e-9:
        out.append(g5(a))
        a += step
    return out


def islands(fingers):
    """Runs of one letter, at most two fingers long: [letter, number of fingers]."""
    out = []
    for f in fingers:
        if out and out[-1][0] == f and out[-1][1] < 2:
            out[-1][1] += 1
        else:
            out.append([f, 1])
    return out


def row_width(d, fingers):
    return sum(n * d["l"] + (n + 1) * SD for _, n in islands(fingers)) + 0.34 * (len(islands(fingers)) - 1)


def finger_row(pen, x, y, d, fingers, nets, down, up):
    """A row of the fingers of two devices, one letter of `fingers` each (A or B), in that order.

    Two neighbouring fingers of the same device share a diffusion island (source, finger, drain, finger, source); a
    finger alone at an end of the row has its own (source, finger, drain). Islands are 0.34 apart. nets gives each
    letter its (source, drain, gate). Sources and drains run down in m1 to m2 buses below the row, at the levels in
    down; each gate finger has its own contact and runs up in m1 to its bus above the row, at the levels in up.
    Returns the row's extent in x.
    """
    w, l = fw(d), d["l"]
    x1 = x + row_width(d, fingers)
    pen.box("psdm", x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
    if d["model"].endswith("lvt"):
        pen.box("lvtn", x - 0.18, y - 0.18, x1 + 0.18, y + w + 0.18)
    pen.box("npc", x, y + w + 0.28, x1, y + w + 0.65)
    x0 = x
    for k, (unit, n) in enumerate(islands(fingers)):
        pen.box("diff", x0, y, x0 + n * l + (n + 1) * SD, y + w)
        s, dr, g = nets[unit]
        for i, net in enumerate((s, dr, s)[:n + 1]):
            c = x0 + SD / 2 + i * (SD + l)
            top = stripe(pen, c, y, w)[1]
            pen.box("m1", c - 0.13, down[net] - 0.17, c + 0.13, top)
            via(pen, c, down[net], "m1", "m2")
        for f in range(n):
            fx = x0 + SD + f * (SD + l)
            c = fx + l / 2
            pen.box("poly", fx, y - 0.13, fx + l, y + w + 0.63)
            pen.box("licon", c - 0.085, y + w + 0.38, c + 0.085, y + w + 0.55)
            pen.box("li", c - 0.165, y + w + 0.3, c + 0.165, y + w + 0.63)
            pen.box("mcon", c - 0.085, y + w + 0.38, c + 0.085, y + w + 0.55)
            pen.box("m1", c - 0.13, y + w + 0.32, c + 0.13, up[g] + 0.17)
            via(pen, c, up[g], "m1", "m2")
        x0 += n * l + (n + 1) * SD + 0.34
    for level in list(down.values()) + list(up.values()):
        pen.box("m2", x, level - 0.17, x1, level + 0.17)
    return x, x1


def mim(pen, x0, y0, d, cover_top):
    """A MIM capacitor with its capm from (x0, y0). The metal 3 plate is 0.14 larger; via3 on a 2 um grid and one m4
    cover, which stops at cover_top, contact the top plate. Returns the m4 cover."""
    x1, y1 = x0 + d["w"], y0 + d["l"]
    pen.box("capm", x0, y0, x1, y1)
    pen.box("m3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    cover = (x0 + 0.14, y0 + 0.14, x1 - 0.14, min(y1 - 0.14, cover_top))
    pen.box("m4", *cover)
    cuts(pen, "via3", cover[0] + 0.1, cover[1] + 0.1, cover[2] - 0.1, cover[3] - 0.1, 0.2, 2.0)
    return cover


HB = 2.0       # half height of the bias band between the upper and the lower blocks
BUS = {"nsink": 1.6, "ncas": 0.8, "pcas": 0.0, "pboost": -0.8}   # bias buses (m4) in the band
R1P, RSP = R1["w"] + 0.6, RS["w"] + 0.5             # pitches of the resistor units
FINGERS = "ABBA" * (M3["nf"] // 4)                  # the fingers of the upper M3 row, half of each pair's
CASCODE = "ABBA" * (MC3["nf"] // 4)                 # and of the upper cascode row
assert M3["nf"] % 4 == 0 and MC3["nf"] % 4 == 0, "each row holds nf/2 fingers of each pair in ABBA groups"
M3W, MC3W = row_width(M3, FINGERS), row_width(MC3, CASCODE)
YC = 1.05                     # the cascode rows reach from YC to YC + fw, their gate bus (pcas) on y = 0
Y3 = YC + fw(MC3) + 4.4       # bottom of the diffusion of the upper M3 row
M3TOP = Y3 + fw(M3) + 1.75    # top of the upper M3 row's gate buses
RY = M3TOP + 0.85 + 2.08      # bottom of the R1 bodies
RS_TOP = -(M3TOP + 0.85)      # top of the upper Rs row
CY = Y3 + 1.2                 # inner edge of each Cs capm, which other metal 3 must keep 1.34 um from
# source and drain buses of the rows, in an order that gives each net of one pair the same neighbours as its
# counterpart of the other
CASCODE_BUS = {"d3a": YC + fw(MC3) + 0.45, "ia": YC + fw(MC3) + 0.95, "ib": YC + fw(MC3) + 1.45,
               "d3b": YC + fw(MC3) + 1.95}
M3_BUS = {"d3a": Y3 - 0.45, "srca": Y3 - 0.95, "srcb": Y3 - 1.45, "d3b": Y3 - 1.95}
GATE_BUS = {"xa": Y3 + fw(M3) + 1.08, "xb": Y3 + fw(M3) + 1.58}
LINKS = {"srca": -6.6, "srcb": 6.6, "d3a": -4.4, "d3b": 4.4, "ia": -2.2, "ib": 2.2}   # m3 across the band
TRACK = (12.65, 13.55, 14.45)  # m3 lines at both sides of the strip, clear of the Cs plates
HALF = max(10 * R1P - 0.6, 6 * RSP - 0.5, M3W + 1.6) / 2
VDDX = max(HALF + 0.6 + TAPW / 2, TRACK[2] + 0.75)   # vdd lines of the strip, over its n-taps
SW = 2 * (VDDX + 0.745)       # width of the centre strip
assert TRACK[0] - 0.25 - CS["w"] / 2 >= 1.34, "the side tracks must keep 1.34 um from the Cs plates"


def draw_core(layout):
    top = layout.create_cell("core")
    pen = Pen(layout, top)
    X0 = SW / 2 + RGC_W
    place = {1: pen.at(-X0, HB), 3: pen.at(X0, HB, mx=True), 4: pen.at(-X0, -HB, my=True), 2: pen.at(X0, -HB, mx=True, my=True)}
    g = lambda p, xy: p.t * db.DPoint(*xy)
    gl = lambda p, xy: (g(p, xy).x, g(p, xy).y)
    flip = pen.at(0, 0, my=True)
    r = {k: rgc(p) for k, p in place.items()}
    y1 = g(place[1], r[1]["x"]).y
    rs_bottom = RS_TOP - 2 * (2 * 2.08 + RS["l"]) - 0.4
    topn = max(HB + r[1]["top"], -rs_bottom + 0.4, CY + CS["l"] + 1.0)   # outer edge of the n-wells
    ytop = HB + PLAN["dy1"] - 0.315  # the top n-taps of the deep n-wells, under the vdd rails

    # bias band: one m4 bus for each line, each channel's gate line drops into it in m3
    xs = []
    for k, p in place.items():
        for name in ("nsink", "ncas", "pboost"):
            q, yb = g(p, r[k][name]), BUS[name]
            wire(pen, "m3", [(q.x, q.y), (q.x, yb)], 0.4)
            via(pen, q.x, yb, "m3", "m4")
            xs.append(q.x)
    for name, yb in BUS.items():
        wire(pen, "m4", [(min(xs), yb), (max(xs), yb)], 0.5)
        pen.label("m4", name, max(xs), yb)

    # cascodes: two rows mirrored about the band, their gates toward it on one pcas bus (m2) under the m4 bus
    cascode = {"A": ("d3a", "ia", "pcas"), "B": ("d3b", "ib", "pcas")}
    down = {net: -level for net, level in CASCODE_BUS.items()}
    for p, fingers in ((flip, CASCODE), (pen, CASCODE.translate(str.maketrans("AB", "BA")))):
        finger_row(p, -MC3W / 2, -(YC + fw(MC3)), MC3, fingers, cascode, down, {"pcas": -YC + 1.05})
    for xx in (-8.8, 0.0, 8.8):
        via(pen, xx, 0.0, "m2", "m4")

    # M3: two rows mirrored about the band, fingers interleaved ABBA about one centre
    m3 = {"A": ("srca", "d3a", "xa"), "B": ("srcb", "d3b", "xb")}
    finger_row(pen, -M3W / 2, Y3, M3, FINGERS, m3, M3_BUS, GATE_BUS)
    finger_row(flip, -M3W / 2, Y3, M3, FINGERS.translate(str.maketrans("AB", "BA")), m3, M3_BUS, GATE_BUS)

    # links across the band in the middle of the strip
    for net, xx in LINKS.items():
        levels = [v for v in (M3_BUS.get(net), CASCODE_BUS.get(net)) if v is not None]
        wire(pen, "m3", [(xx, -max(levels)), (xx, max(levels))], 0.4)
        for level in levels:
            for sgn in (1, -1):
                via(pen, xx, sgn * level, "m2", "m3")
        if len(levels) == 2 and abs(levels[0] - levels[1]) < 0.6:   # neighbouring buses of one net
            for sgn in (1, -1):
                pen.box("m2", xx - 0.14, sgn * min(levels), xx + 0.14, sgn * max(levels))
    pen.label("m3", "ia", LINKS["ia"], 0.4)
    pen.label("m3", "ib", LINKS["ib"], 0.4)

    # R1: ten units in a row, D A B B A A B B A D; each pair vdd - unit - link - unit - x, links at the top
    r1 = res_row(pen, -(10 * R1P - 0.6) / 2, RY, R1, 10, R1P)
    hb0, ht0 = RY - 2.0, RY + R1["l"]          # bottom edges of the bottom and the top heads' m1
    e = R1["w"] / 2 - 0.1
    bridge = lambda a, b, y0, y1_: pen.box("m1", r1[a][0] + e, y0, r1[b][0] - e, y1_)
    for a, b in ((0, 1), (1, 2), (7, 8), (8, 9), (4, 5)):
        bridge(a, b, hb0 + 0.2, hb0 + 1.8)       # vdd bottoms; xa bottoms of 4 and 5
    for a, b in ((2, 3), (6, 7)):
        bridge(a, b, ht0 + 0.2, ht0 + 1.8)       # links of b
    for a, b in ((1, 4), (5, 8)):                # links of a, in m2 over the b heads
        via(pen, r1[a][0], r1[a][2], "m1", "m2")
        via(pen, r1[b][0], r1[b][2], "m1", "m2")
        wire(pen, "m2", [(r1[a][0], r1[a][2]), (r1[b][0], r1[b][2])], 0.34)
    yra, yrb = hb0 + 1.5, hb0 + 0.5              # x of each pair, in m2 out to its side track
    via(pen, 0, yra, "m1", "m2")
    wire(pen, "m2", [(0, yra), (-TRACK[0], yra)], 0.3)
    for k in (3, 6):
        via(pen, r1[k][0], yrb, "m1", "m2")
    wire(pen, "m2", [(r1[3][0], yrb), (TRACK[1], yrb)], 0.3)

    # Rs: two rows of six, D A B B A D; each column a pair vdd - lower unit - link - upper unit - src
    rx0 = -(6 * RSP - 0.5) / 2
    rsy = RS_TOP - 2.08 - RS["l"]
    up_ = res_row(pen, rx0, rsy, RS, 6, RSP)
    qy = rsy - 2.08 - 0.4 - 2.08 - RS["l"]
    res_row(pen, rx0, qy, RS, 6, RSP)
    for layer, m in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        pen.box(layer, rx0 - m, qy + RS["l"] + 2.0, -rx0 + m, rsy - 2.0)
    for c in range(6):   # links between the rows
        xx = up_[c][0]
        pen.box("m1", xx - 1.5, qy + RS["l"] + 1.0, xx + 1.5, rsy - 1.0)
    e = RS["w"] / 2 - 0.1
    pen.box("m1", up_[2][0] + e, RS_TOP - 1.8, up_[3][0] - e, RS_TOP - 0.2)           # srcb
    via(pen, 0, RS_TOP - 0.6, "m1", "m2")
    wire(pen, "m2", [(0, RS_TOP - 0.6), (TRACK[2], RS_TOP - 0.6)], 0.3)
    for c in (1, 4):
        via(pen, up_[c][0], RS_TOP - 1.5, "m1", "m2")
    wire(pen, "m2", [(-TRACK[2], RS_TOP - 1.5), (up_[4][0], RS_TOP - 1.5)], 0.3)       # srca
    pen.box("m1", rx0 + 0.03, qy - 1.8, -rx0 - 0.03, qy - 0.2)                         # vdd bottoms
    for c in (0, 5):    # dummies: every head to vdd
        pen.box("m1", up_[c][0] - e - 0.05, qy - 2.0, up_[c][0] + e + 0.05, RS_TOP)

    # side tracks (m3): x of each pair, alike for its two channels, and src down to Rs
    # xa runs on the inner track, from rgc1 down past both gate buses and from rgc2 up to the lower one; xb
    # likewise on the next track, from rgc3 and rgc4
    xa, xb = GATE_BUS["xa"], GATE_BUS["xb"]
    tracks = [(-TRACK[0], y1, -xa, [xa, yra, -xa]), (TRACK[0], -y1, -xa, [-xa]),
              (TRACK[1], y1, -xb, [xb, yrb, -xb]), (-TRACK[1], -y1, -xb, [-xb]),
              (-TRACK[2], -M3_BUS["srca"], RS_TOP - 1.5, [-M3_BUS["srca"], RS_TOP - 1.5]),
              (TRACK[2], -M3_BUS["srcb"], RS_TOP - 0.6, [-M3_BUS["srcb"], RS_TOP - 0.6])]
    for xx, ya, yb, stops in tracks:
        wire(pen, "m3", [(xx, ya), (xx, yb)], 0.4)
        for yy in stops:
            via(pen, xx, yy, "m2", "m3")
    wire(pen, "m2", [(-M3W / 2, xb), (TRACK[1] + 0.2, xb)], 0.34)
    wire(pen, "m2", [(-TRACK[1] - 0.2, -xb), (TRACK[1] + 0.2, -xb)], 0.34)
    wire(pen, "m2", [(-TRACK[2] - 0.2, -M3_BUS["srca"]), (0, -M3_BUS["srca"])], 0.34)
    wire(pen, "m2", [(0, -M3_BUS["srcb"]), (TRACK[2] + 0.2, -M3_BUS["srcb"])], 0.34)
    pen.label("m3", "xa", -TRACK[0], 0.4)
    pen.label("m3", "xb", TRACK[1], 0.4)

    # channel ports, and the x routes: m4 from m1's drain bus to the side track of the pair
    for k, p in place.items():
        pen.label("m3", f"in{k}", *gl(p, r[k]["inp"]))
        pen.label("m3", f"boost{k}", *gl(p, r[k]["boost"]))
        pen.label("m2", f"gate{k}", *gl(p, r[k]["gate"]))
        xd, yd = r[k]["x"]
        via(p, xd - 0.3, yd, "m2", "m4")
        q = g(p, (xd - 0.3, yd))
        end = {1: -TRACK[0], 2: TRACK[0], 3: TRACK[1], 4: -TRACK[1]}[k]
        wire(pen, "m4", [(q.x, q.y), (end, q.y)], 0.4)
        via(pen, end, q.y, "m3", "m4")

    # Cs of comb1a over the upper half, of comb1b over the lower one; m4 from the top plate to the src link,
    # and the plate on to the substrate ring (vss)
    ring_y = topn + 0.405
    for p, net, sgn in ((pen, "srca", 1), (pen.at(0, 0, mx=True, my=True), "srcb", -1)):
        cover = mim(p, -CS["w"] / 2, CY, CS, ytop - 1.0)
        xx = sgn * LINKS[net]
        via(p, xx, M3_BUS[net], "m3", "m4")
        wire(p, "m4", [(xx, M3_BUS[net]), (xx, cover[1] + 0.2)], 0.6)
        p.box("m3", -CS["w"] / 2 - 0.14, CY + CS["l"], CS["w"] / 2 + 0.14, ring_y + 0.25)
        for xx in frange(-CS["w"] / 2 + 0.5, CS["w"] / 2 - 0.5, 1.5):
            via(p, xx, ring_y, "m1", "m3")

    # the strip's n-well joins the n-well rings of the four deep n-wells; n-taps and vdd lines at both sides
    nwx = SW / 2 + RGC_W - PLAN["dx1"] - 0.4
    pen.box("nwell", -(VDDX + 0.5), -topn, VDDX + 0.5, topn)
    for sgn in (1, -1):
        pen.box("nwell", -nwx, sgn * (HB + 1.9), nwx, sgn * topn)
    for xx in (VDDX, -VDDX):
        tap(pen, xx - TAPW / 2, -(topn - 2.1), xx + TAPW / 2, topn - 2.1, "n")
    # an n-tap across each bus zone keeps the middle of the rows within 15 um of a tap; li only, under the stripes
    for sgn in (1, -1):
        yy = sgn * (M3_BUS["d3b"] + CASCODE_BUS["d3b"]) / 2
        x0 = VDDX - TAPW / 2
        tap(pen, -x0, yy - TAPW / 2, x0, yy + TAPW / 2, "n", False, (-VDDX, yy - 0.165, VDDX, yy + 0.165))
        wire(pen, "m3", [(xx, -ytop), (xx, ytop)], 0.4)
        for yy in frange(-(topn - 3.0), topn - 3.0, 6.0):
            via(pen, xx, yy, "m1", "m3")
    # vdd of the R1 row and the dummies, in m1 to the taps
    for yy in (hb0 + 0.2, ht0 + 0.2):
        pen.box("m1", -VDDX, yy, r1[0][0], yy + 1.6)
        pen.box("m1", r1[9][0], yy, VDDX, yy + 1.6)
    for yy in (RS_TOP - 1.8, qy - 1.8, rsy - 1.8):
        pen.box("m1", -VDDX, yy, up_[0][0], yy + 1.6)
        pen.box("m1", up_[5][0], yy, VDDX, yy + 1.6)

    # vdd rails (m4) over the n-tap rings of the deep n-wells, and the substrate ring (vss)
    for sgn in (1, -1):
        wire(pen, "m4", [(-X0, sgn * ytop), (X0, sgn * ytop)], 1.0)
        for xx in (VDDX, -VDDX):
            via(pen, xx, sgn * ytop, "m3", "m4")
        for k in ((1, 3) if sgn > 0 else (4, 2)):
            for xy in r[k]["vdd"]:
                via(pen, *gl(place[k], xy), "m1", "m4")
    pen.label("m4", "vdd", 0, ytop)
    ring(pen, -X0 - 0.61, -(topn + 0.61), X0 + 0.61, topn + 0.61, "p")
    for p in place.values():
        for yy in (0.405, PLAN["t2"] + 0.205):
            q0, q1 = g(p, (-0.4, yy)), g(p, (0.6, yy))
            wire(pen, "m1", [(q0.x, q0.y), (q1.x, q1.y)], 0.33)
            wire(pen, "li", [(q0.x, q0.y), (q1.x, q1.y)], 0.33)
    pen.label("m1", "vss", -X0 - 0.4, 0)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

"""Drawing functions for the sky130 leaves: MOS with fingers, res_high_po units, MIM and MOS capacitors, taps,
rings, vias and wires. Each leaf's script (layout/core.py and the others) holds only its placement and routes."""
import os
import sys

import klayout.db as db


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


def finger_row(pen, x, y, d, fingers, nets, down, up, implant="psdm"):
    """A row of the fingers of two devices, one letter of `fingers` each (A or B), in that order.

    Two neighbouring fingers of the same device share a diffusion island (source, finger, drain, finger, source); a
    finger alone at an end of the row has its own (source, finger, drain). Islands are 0.34 apart. nets gives each
    letter its (source, drain, gate). Sources and drains run down in m1 to m2 buses below the row, at the levels in
    down; each gate finger has its own contact and runs up in m1 to its bus above the row, at the levels in up.
    implant is "psdm" for a pfet row and "nsdm" for an nfet row. Returns the row's extent in x.
    """
    w, l = fw(d), d["l"]
    x1 = x + row_width(d, fingers)
    pen.box(implant, x - 0.125, y - 0.125, x1 + 0.125, y + w + 0.125)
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


def moscap(pen, x, y, d, gate="left"):
    """A MOS capacitor: mos() with its sources and drains joined on one m2 bus below the diffusion, which goes to the
    rail that the line is referred to (vss for an nfet, vdd for a pfet in its n-well); the gate is the line."""
    return mos(pen, x, y, d, gate=gate, s="b", dr="b")

def dummy(pen, x, y, d):
    """A dummy finger on its own island, as a one-finger island of finger_row, with its source, drain and gate
    joined in metal 1 over the island. The caller draws the implants. Returns the metal 1 box."""
    w, l = fw(d), d["l"]
    pen.box("diff", x, y, x + l + 2 * SD, y + w)
    pen.box("poly", x + SD, y - 0.13, x + SD + l, y + w + 0.63)
    c = x + SD + l / 2
    pen.box("licon", c - 0.085, y + w + 0.38, c + 0.085, y + w + 0.55)
    pen.box("li", c - 0.165, y + w + 0.3, c + 0.165, y + w + 0.63)
    pen.box("mcon", c - 0.085, y + w + 0.38, c + 0.085, y + w + 0.55)
    for s in (x + SD / 2, x + 1.5 * SD + l):
        stripe(pen, s, y, w)
    plate = (x + 0.05, y, x + l + 2 * SD - 0.05, y + w + 0.63)
    pen.box("m1", *plate)
    return plate


def write_gds(draw, name):
    """Draw one leaf with draw(layout) and write it to the path on the command line, or build/gds/NAME.gds."""
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{name}.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"wrote {out}")

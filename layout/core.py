#!/usr/bin/env python3
import klayout.db as db

from devices import *   # noqa: F401,F403  the drawing functions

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
    write_gds(draw_core, "core")


if __name__ == "__main__":
    main()

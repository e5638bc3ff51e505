#!/usr/bin/env python3
from devices import *   # noqa: F401,F403  the drawing functions

# device sizes of restore.sp: model, l, and the width of each finger as drawn
PA = dict(model="nfet", l=2, w=2.0)          # xpa, x side of the error pair, two fingers of 1.0
PB = dict(model="nfet", l=2, w=2.14)         # xpb, rx side, 7 % wider, two fingers of 1.07
TAIL = dict(model="nfet", l=4, w=1)          # xtd and xtt
LOAD = dict(model="pfet_lvt", l=4, w=4)      # xla, xlc, xlb, xld
TP = dict(model="pfet_lvt", l=2, w=2)        # xtp
FP = dict(model="pfet_lvt", l=20, w=0.5)     # xfp
NM = dict(model="nfet", l=16, w=2)           # xna and xnc
FL = dict(model="nfet", l=1, w=1)            # xfc and xfl
SINK = dict(model="nfet", l=1, w=16)         # xsa, xsb and xfs, drawn in four fingers of 4 um
CI = dict(w=18, l=18)                        # xci, top plate on ctl
HEAD = 0.63                                  # gate contact beyond the diffusion
BUS = 0.5                                    # pitch of the metal 2 buses
EDGE = 21.6                                  # right end of the taps, past the loads' last stripe
# gate contacts along the long gates, placed clear of the lines that cross those rows
NM_CONTACT, XLB_CONTACT, XLA_CONTACT = 12.0, 10.9, 15.0


def strip(pen, x, yc, model, l, nets, heads, widths, at=None):
    """One diffusion of len(heads) fingers from x, centred on yc, with a stripe of contacts between them.

    l is the fingers' length, or a list of one length for each. heads gives the side ("u" or "d") of each finger's
    gate contact and widths each finger's width, so that one diffusion can hold fingers of two widths about one
    centre line. at moves a finger's contact along a long gate. Returns the stripes as (x, net, m1 bottom, m1 top)
    and the contacts as (x, m1 bottom, m1 top).
    """
    n = len(heads)
    ls = l if isinstance(l, list) else [l] * n
    xs = [x + SD / 2]
    for length in ls:
        xs.append(xs[-1] + SD + length)
    x1 = xs[-1] + SD / 2
    top = max(widths) / 2
    # where two widths meet, the narrower finger keeps 0.1 um of the stripe, so that no poly runs beside wider
    # diffusion (poly.4)
    for i, w in enumerate(widths):
        x0, x1_ = xs[i] - SD / 2, xs[i + 1] + SD / 2
        if i > 0 and widths[i - 1] != w:
            x0 = x0 + 0.1 if widths[i - 1] < w else x0 + SD - 0.1
        if i < n - 1 and widths[i + 1] != w:
            x1_ = x1_ - 0.1 if widths[i + 1] < w else x1_ - SD + 0.1
        pen.box("diff", x0, yc - w / 2, x1_, yc + w / 2)
    pen.box("psdm" if model.startswith("pfet") else "nsdm", x - 0.125, yc - top - 0.125, x1 + 0.125, yc + top + 0.125)
    if model.endswith("lvt"):
        pen.box("lvtn", x - 0.18, yc - top - 0.18, x1 + 0.18, yc + top + 0.18)
    stripes = []
    for i, c in enumerate(xs):
        w = min(widths[max(i - 1, 0)], widths[min(i, n - 1)])
        bottom, up = stripe(pen, c, yc - w / 2, w)
        stripes.append((c, nets[i], bottom, up))
    gates = []
    for k, (side, w) in enumerate(zip(heads, widths)):
        fx, l = xs[k] + SD / 2, ls[k]
        c = (at or {}).get(k, fx + l / 2)
        s = 1 if side == "u" else -1
        edge = yc + s * w / 2
        y = lambda d: edge + s * d
        pen.box("poly", fx, y(HEAD) if s < 0 else yc - w / 2 - 0.13, fx + l, y(HEAD) if s > 0 else yc + w / 2 + 0.13)
        pen.box("licon", c - 0.085, y(0.38), c + 0.085, y(0.55))
        pen.box("mcon", c - 0.085, y(0.38), c + 0.085, y(0.55))
        pen.box("li", c - 0.165, y(0.3), c + 0.165, y(HEAD))
        pen.box("npc", max(fx, c - 0.4), y(0.28), min(fx + l, c + 0.4), y(0.65))
        gates.append((c, min(y(0.32), y(0.61)), max(y(0.32), y(0.61))))
    return stripes, gates


def implant(pen, kind, x0, x1, yc, w):
    """One implant over a row of diffusions, which are closer than the implant's own spacing."""
    pen.box(kind, x0 - 0.125, yc - w / 2 - 0.125, x1 + 0.125, yc + w / 2 + 0.125)


def drop(pen, c, bottom, top, level):
    """Metal 1 from a stripe or a gate contact to a bus, and the via onto it."""
    pen.box("m1", c - 0.13, min(bottom, level - 0.16), c + 0.13, max(top, level + 0.16))
    via(pen, c, level, "m1", "m2")


def bus(pen, x0, x1, level):
    pen.box("m2", min(x0, x1) - 0.13, level - 0.17, max(x0, x1) + 0.13, level + 0.17)


def rise(pen, c, y0, y1):
    """A metal 1 line over gates and buses, between two rows."""
    pen.box("m1", c - 0.13, min(y0, y1), c + 0.13, max(y0, y1))


def draw_restore(layout):
    top = layout.create_cell("restore")
    pen = Pen(layout, top)

    # sinks xsa, xsb and the floor's copy xfs
    finger = SINK["w"] / 4
    island = 4 * SINK["l"] + 5 * SD + 0.34
    tap(pen, 0.0, 0.0, 0.8 + 3 * island, 0.41, "p")
    ys = 0.81 + finger / 2
    s1, s2 = ys + finger / 2 + 1.08, ys + finger / 2 + 1.08 + BUS
    sinks = {}
    for k, (name, drain) in enumerate((("xsa", "ina"), ("xsb", "inb"), ("xfs", "fs"))):
        stripes, gates = strip(pen, 0.8 + k * island, ys, "nfet", SINK["l"], ["vss", drain] * 2 + ["vss"], "uuuu",
                               [finger] * 4)
        for c, net, bottom, up in stripes:
            if net == "vss":
                pen.box("m1", c - 0.13, 0.2, c + 0.13, up)
            else:
                drop(pen, c, bottom, up, s1)
        for c, bottom, up in gates:
            drop(pen, c, bottom, up, s2 if drain != "fs" else s1)
        if drain == "fs":
            bus(pen, gates[0][0], gates[-1][0], s1)
        else:
            bus(pen, stripes[1][0], stripes[3][0], s1)
        sinks[name] = stripes, gates
    implant(pen, "nsdm", 0.8, 0.46 + 3 * island, ys, finger)
    bus(pen, sinks["xsa"][1][0][0], sinks["xsb"][1][-1][0], s2)
    pen.label("m2", "ina", sinks["xsa"][0][1][0], s1)
    pen.label("m2", "inb", sinks["xsb"][0][1][0], s1)
    pen.label("m2", "gate", sinks["xsa"][1][0][0], s2)

    # error pair, A B B A about db, with dummies on vss
    p3, p2, p1 = s2 + BUS, s2 + 2 * BUS, s2 + 3 * BUS
    yp = p1 + 0.45 + PB["w"] / 4
    a1, a2, a3 = yp + PB["w"] / 4 + 0.45, yp + PB["w"] / 4 + 0.45 + BUS, yp + PB["w"] / 4 + 0.45 + 2 * BUS
    wa, wb = PA["w"] / 2, PB["w"] / 2
    dummy = 2 * SD + PA["l"] + 0.34
    xp = 0.8 + dummy
    pair, gates = strip(pen, xp, yp, "nfet", PA["l"], ["da", "tail", "db", "tail", "da"], "duud", [wa, wb, wb, wa])
    for x in (0.8, xp + 4 * PA["l"] + 5 * SD + 0.34):
        ends, (g,) = strip(pen, x, yp, "nfet", PA["l"], ["vss", "vss"], "d", [wa])
        for c, _, bottom, up in ends:
            drop(pen, c, bottom, up, p3)
        drop(pen, g[0], g[1], g[2], p3)
        bus(pen, ends[0][0], ends[1][0], p3)
    for c, net, bottom, up in pair:
        if net == "tail":
            drop(pen, c, bottom, up, p1)
        elif net == "da":
            drop(pen, c, bottom, up, a1)
        else:
            drop(pen, c, bottom, up, a3)
    for (c, bottom, up), net in zip(gates, ("x", "rx", "rx", "x")):
        drop(pen, c, bottom, up, p2 if net == "x" else a2)
    bus(pen, pair[0][0], pair[4][0], a1)
    bus(pen, gates[1][0], gates[2][0], a2)
    bus(pen, 0.0, gates[3][0], p2)
    pen.label("m2", "x", 0.0, p2)
    xda, xdb, xrx = pair[4][0], pair[2][0], gates[2][0]

    # dummies down to the sinks' sources
    left = 0.8 + SD / 2
    pen.box("m1", left - 0.13, 0.2, left + 0.13, p3)
    xright = sinks["xfs"][0][2][0]
    pen.box("m1", xright - 0.13, 0.2, xright + 0.13, p3)
    via(pen, xright, p3, "m1", "m2")

    # floor: xfc over xfs's drain, then xfl
    xfc = sinks["xfs"][0][3][0] - SD / 2
    (fs, fg), (gc,) = strip(pen, xfc, yp, "nfet", FL["l"], ["fs", "fg"], "u", [FL["w"]])
    xfl = xfc + FL["l"] + 2 * SD + 0.34
    (fv, fctl), (gl,) = strip(pen, xfl, yp, "nfet", FL["l"], ["vdd", "ctl"], "u", [FL["w"]])
    pen.box("m1", fs[0] - 0.13, s1, fs[0] + 0.13, fs[3])
    implant(pen, "nsdm", 0.8, xfl + FL["l"] + 2 * SD, yp, 2 * wb)
    drop(pen, fg[0], fg[2], fg[3], a1)
    drop(pen, gl[0], gl[1], gl[2], a1)
    drop(pen, gc[0], gc[1], gc[2], a1)
    bus(pen, gc[0], gl[0], a1)
    xfg, xvdd = gc[0], fv[0]

    # tail and nfet mirror: xtt and xnc below, xtd and xna above
    ym0 = a3 + 0.17 + 0.3 + NM["w"] / 2
    mid = ym0 + NM["w"] / 2 + 1.08
    ym1 = mid + 1.08 + NM["w"] / 2
    lengths, widths = [TAIL["l"], NM["l"]], [TAIL["w"], NM["w"]]
    low, lowg = strip(pen, 0.12, ym0, "nfet", lengths, ["tail", "vss", "ctl"], "uu", widths, at={1: NM_CONTACT})
    high, highg = strip(pen, 0.12, ym1, "nfet", lengths, ["tin", "vss", "dn"], "dd", widths, at={1: NM_CONTACT})
    for c, bottom, up in lowg + highg:
        drop(pen, c, bottom, up, mid)
    bus(pen, high[0][0], lowg[0][0], mid)
    drop(pen, high[0][0], high[0][2], high[0][3], mid)
    drop(pen, high[2][0], high[2][2], high[2][3], mid)
    rise(pen, low[0][0], p1 - 0.16, low[0][3])
    via(pen, low[0][0], p1, "m1", "m2")
    bus(pen, low[0][0], pair[3][0], p1)
    xvss = low[1][0]
    rise(pen, xvss, low[1][2], high[1][3])

    # substrate tap over the mirror, li only so that the lines to the loads cross it in metal 1
    yt = ym1 + NM["w"] / 2 + 0.35
    tap(pen, 0.0, yt, EDGE, yt + TAPW, "p", False, (0.0, yt + 0.04, EDGE, yt + TAPW - 0.04))
    rise(pen, xvss, high[1][3], yt + TAPW / 2)
    via(pen, xvss, yt + TAPW / 2, "li", "m1")

    # xfp, its gate on the rx line
    nw0 = yt + TAPW + 0.5
    yf = nw0 + 0.6 + FP["w"] / 2
    (fvdd, ffg), (fgate,) = strip(pen, 0.6, yf, "pfet_lvt", FP["l"], ["vdd", "fg"], "d", [FP["w"]], at={0: xrx})
    lf = yf - FP["w"] / 2 - 0.45
    drop(pen, ffg[0], ffg[2], ffg[3], lf)
    bus(pen, xfg, ffg[0], lf)
    rise(pen, xfg, a1, lf)
    via(pen, xfg, lf, "m1", "m2")

    # n-tap between xfp and the loads, li only again
    yn = yf + FP["w"] / 2 + 0.35
    yw = yn + TAPW + 0.35 + LOAD["w"] / 2
    tap(pen, 0.0, yn, EDGE, yn + TAPW, "n", False, (0.0, yn + 0.04, EDGE, yn + TAPW - 0.04))
    ync = yn + TAPW / 2

    # loads: xtp, xld with xlb, xla with xlc
    (tin, tvdd), (tgate,) = strip(pen, 0.12, yw, "pfet_lvt", TP["l"], ["tin", "vdd"], "u", [TP["w"]])
    xb = 0.12 + TP["l"] + 2 * SD + 0.34
    db_side, db_gates = strip(pen, xb, yw, "pfet_lvt", LOAD["l"], ["dn", "vdd", "db"], "uu", [LOAD["w"]] * 2,
                              at={1: XLB_CONTACT})
    xa = xb + 2 * LOAD["l"] + 3 * SD + 0.34
    da_side, da_gates = strip(pen, xa, yw, "pfet_lvt", LOAD["l"], ["da", "vdd", "ctl"], "uu", [LOAD["w"]] * 2,
                              at={0: XLA_CONTACT})
    implant(pen, "psdm", 0.12, xa + 2 * LOAD["l"] + 3 * SD, yw, LOAD["w"])
    u1, u2 = yw + LOAD["w"] / 2 + 1.08, yw + LOAD["w"] / 2 + 1.08 + BUS

    # vdd
    for c in (fvdd[0], tvdd[0], db_side[1][0], da_side[1][0], xvdd):
        via(pen, c, ync, "li", "m1")
    pen.box("m1", fvdd[0] - 0.13, fvdd[2], fvdd[0] + 0.13, ync)
    for stripe_ in (tvdd, db_side[1], da_side[1]):
        pen.box("m1", stripe_[0] - 0.13, ync, stripe_[0] + 0.13, stripe_[3])
    rise(pen, xvdd, fv[2], ync)
    pen.label("m1", "vdd", fvdd[0], ync)

    # tin and dn down to the mirrors
    rise(pen, tin[0], high[0][3], tin[3])
    rise(pen, db_side[0][0], mid, db_side[0][3])
    via(pen, db_side[0][0], mid, "m1", "m2")
    bus(pen, db_side[0][0], high[2][0], mid)

    # da and db
    for c, bottom, up in db_gates + da_gates:
        drop(pen, c, bottom, up, u1)
    drop(pen, db_side[2][0], db_side[2][2], db_side[2][3], u1)
    drop(pen, da_side[0][0], da_side[0][2], da_side[0][3], u1)
    for c, level in ((xdb, a3), (xda, a1)):
        rise(pen, c, level, u1)
        via(pen, c, u1, "m1", "m2")
    bus(pen, db_gates[0][0], db_side[2][0], u1)
    bus(pen, da_side[0][0], da_gates[1][0], u1)

    # rx through xfp's gate to xtp
    drop(pen, tgate[0], tgate[1], tgate[2], u2)
    rise(pen, xrx, a2, u2)
    via(pen, xrx, u2, "m1", "m2")
    bus(pen, tgate[0], xrx, u2)
    pen.label("m2", "rx", tgate[0], u2)

    pen.box("nwell", -0.3, nw0, EDGE + 0.4, yw + LOAD["w"] / 2 + 0.4)

    # ctl in metal 3 at the right edge
    xc = da_side[2][0]
    for (c, _, bottom, up), y in ((fctl, yp), (low[2], ym0), (da_side[2], yw)):
        rise(pen, c, bottom, up)
        via(pen, c, y, "m1", "m3")
        wire(pen, "m3", [(c, y), (xc, y)], 0.5)
    wire(pen, "m3", [(xc, yp), (xc, yw)], 0.4)
    pen.label("m3", "ctl", xc, yp)

    # integrator over the mirrors and the loads, its metal 3 plate on vss
    cy1 = u2 + 0.17
    cover = mim(pen, 0.6, cy1 - CI["l"], CI, cy1)
    # no via2 may lie under the capm (capm.8), so the plate reaches vss through a tab along its left side
    pen.box("m3", -0.5, p3 - 0.25, 0.6 - 0.04, ym0 + 0.3)
    for y in (p3, ym0):
        via(pen, -0.2, y, "m2", "m3")
    bus(pen, -0.2, left, p3)
    via(pen, xvss, ym0, "m1", "m2")
    bus(pen, -0.2, xvss, ym0)
    wire(pen, "m4", [(cover[2] - 0.5, yw), (xc, yw)], 0.6)
    via(pen, xc, yw, "m3", "m4")
    pen.label("m1", "vss", 0.2, 0.2)
    return top


def main():
    write_gds(draw_restore, "restore")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import klayout.db as db

from devices import *   # noqa: F401,F403  the drawing functions

# device sizes of balun.sp, w over all nf fingers
PAIR = dict(model="nfet_lvt", w=80, l=0.5, nf=8)    # xmp, xmn
TAIL = dict(model="nfet", w=176, l=0.5, nf=16)      # xmt
# each resistor is two units in parallel at the schematic's length, since units in series would each add a head's
# resistance
DEG = dict(w=6, l=15.7)                             # one of the two units of xrp or xrn
LOAD = dict(w=3, l=33.8)                            # one of the two units of xlp or xln
DEGP, LOADP = DEG["w"] + 0.6, LOAD["w"] + 0.6       # pitches of the resistor units
H = 2.08                                            # length of a resistor head
FINGERS = "ABBA" * (PAIR["nf"] // 2)
assert PAIR["nf"] % 2 == 0, "the pair's row holds its fingers in ABBA groups"
PAIR_NETS = {"A": ("sp", "outp", "inp"), "B": ("sn", "outn", "inn")}

# the pair and the tail share one row, drawn upside down below Y0, so that their source and drain buses face
# the loads; in the row's own coordinates y grows downward from Y0
YD = 2.2                                            # top of the row's diffusion, below Y0
BUSES = {"sp": YD - 0.45, "outp": YD - 0.95, "outn": YD - 1.45, "sn": YD - 1.95}
GATES = {"inp": YD + fw(PAIR) + 1.08, "inn": YD + fw(PAIR) + 1.58}
YT = 0.7                                            # top of the tail's diffusion, below Y0

RING = TAPW
EDGE = RING + 0.65                    # from the outer edge to a resistor's poly, for the psdm spacing to the ring
XD, YDEG = EDGE, EDGE + H             # left edge and bottom of the degeneration row's bodies
XP = 1.4                              # left edge of the pair's row, with its dummy, clear of the output drops
XL = EDGE                             # left end of the load units' heads
DEG_TOP = YDEG + DEG["l"] + 2.0       # top of the degeneration row's upper heads in metal 1
Y0 = DEG_TOP + 0.3 + GATES["inn"] + 0.17
YL = Y0 + 0.5                         # bottom of the load row
W = XD + 6 * DEGP - 0.6 + EDGE
HT = YL + 6 * LOADP - 0.6 + EDGE


class NfetPen(Pen):
    """finger_row draws a pfet row's implant; this pen draws it as an nfet's."""

    def box(self, layer, x0, y0, x1, y1):
        super().box("nsdm" if layer == "psdm" else layer, x0, y0, x1, y1)


def draw_balun(layout):
    top = layout.create_cell("balun")
    pen = Pen(layout, top)
    ring(pen, 0, 0, W, HT, "p")
    pen.label("m1", "vss", W / 2, RING / 2)

    # pair and tail, one row upside down below Y0
    row = NfetPen(layout, top, db.DCplxTrans(1, 0, True, 0, Y0))
    g = lambda y: Y0 - y                 # row y to the cell's
    x0 = XP + PAIR["l"] + 2 * SD + 0.34
    x0, x1 = finger_row(row, x0, YD, PAIR, FINGERS, PAIR_NETS, BUSES, GATES)
    left = dummy(row, XP, YD, PAIR)
    right = dummy(row, x1 + 0.34, YD, PAIR)
    xr = right[2] + 0.05                                           # right edge of the row with its dummies
    row.box("nsdm", XP - 0.125, YD - 0.125, xr + 0.125, YD + fw(PAIR) + 0.125)
    row.box("lvtn", XP - 0.18, YD - 0.18, xr + 0.18, YD + fw(PAIR) + 0.18)
    row.box("npc", XP, YD + fw(PAIR) + 0.28, xr, YD + fw(PAIR) + 0.65)
    row.box("m1", 0.04, left[1], left[0], left[3])                 # left dummy to the ring
    tx = xr + 0.4                                                  # a tap between the pair and the tail
    tap(Pen(layout, top, row.t), tx, YD, tx + TAPW, YD + fw(PAIR), "p")
    xt = tx + TAPW + 0.4
    mt = mos(row, xt, YT, TAIL, gate="right")                      # s vss (toward Y0), d tail, g ntail
    row.box("m1", right[2], right[1], xt + 0.31, YT + fw(TAIL) - 0.3)   # right dummy, tap and first tail source
    wire(row, "m2", [(mt["s"][2], mt["ys"]), (W - RING / 2, mt["ys"])], 0.34)
    via(row, W - RING / 2, mt["ys"], "m1", "m2")
    pen.label("m2", "ntail", mt["g"][0], g(mt["g"][1]))
    pen.label("m2", "inp", x0 + 1.0, g(GATES["inp"]))
    pen.label("m2", "inn", x0 + 1.0, g(GATES["inn"]))

    # loads: six units on their side, D A B B A D upward, outputs at the left heads and vdd at the right ones
    loads = Pen(layout, top, db.DCplxTrans(1, 90, True, XL, YL))
    units = res_row(loads, 0, H, LOAD, 6, LOADP)
    ly = [YL + u[0] for u in units]                                # centre of each unit
    e = LOAD["w"] / 2 - 0.1
    right_head = XL + H + LOAD["l"]
    pen.box("m1", right_head, YL + 0.03, right_head + 2.0, YL + 6 * LOADP - 0.63)   # vdd over every right head
    for k in (0, 5):                                               # dummies: both heads on vdd
        pen.box("m1", XL + 0.08, ly[k] - e - 0.05, right_head + 1.0, ly[k] + e + 0.05)
    pen.label("m1", "vdd", right_head + 1.0, ly[2])

    # outputs: alike, metal 3 from the heads down to the row's buses, each the same length
    # both drops land left of the row, where the bus of sn does not reach, so that the drop of outp crosses only
    # the bus of outn
    drops = {"outp": (XL + 1.25, (1, 4)), "outn": (XL + 0.45, (2, 3))}
    assert drops["outp"][0] + 0.25 < x0, "an output drop crosses the bus of sn"
    reach = max(ly[k] - g(BUSES[net]) for net, (_, ks) in drops.items() for k in ks)
    for net, (xx, ks) in drops.items():
        yb = g(BUSES[net])
        row.box("m2", xx - 0.2, BUSES[net] - 0.17, x0, BUSES[net] + 0.17)
        wire(pen, "m3", [(xx, yb), (xx, yb + reach)], 0.4)
        via(pen, xx, yb, "m2", "m3")
        for k in ks:
            via(pen, xx, ly[k], "m1", "m3")
        pen.label("m3", net, xx, yb + reach / 2)

    # degeneration: six units, D A B B A D; sp and sn at the upper heads, tail at the lower ones
    deg = res_row(pen, XD, YDEG, DEG, 6, DEGP)
    cx = [u[0] for u in deg]
    e = DEG["w"] / 2 - 0.1
    lo, hi = YDEG - 2.0, YDEG + DEG["l"]                           # bottoms of the lower and the upper heads' m1
    pen.box("m1", cx[1] - e, lo, cx[4] + e, lo + 2.0)              # tail
    pen.box("m1", cx[2] + e, hi, cx[3] - e, hi + 2.0)              # sn
    for k in (0, 5):                                               # dummies: both heads on vss
        pen.box("m1", cx[k] - e - 0.05, 0.2, cx[k] + e + 0.05, hi + 2.0)
    ysp, ysn = hi + 0.25, hi + 1.75
    for k in (1, 4):
        via(pen, cx[k], ysp, "m1", "m2")
    wire(pen, "m2", [(cx[1], ysp), (cx[4], ysp)], 0.3)             # sp across the sn heads

    # sp and sn: metal 3 up across the pair to its source buses, both the same length
    mid = (x0 + x1) / 2
    xsp, xsn = mid - 1.0, mid + 1.0
    via(pen, cx[2], ysn, "m1", "m2")
    wire(pen, "m2", [(xsn, ysn), (cx[2], ysn)], 0.3)
    for net, xx, yy in (("sp", xsp, ysp), ("sn", xsn, ysn)):
        wire(pen, "m3", [(xx, yy), (xx, g(BUSES[net]))], 0.4)
        via(pen, xx, yy, "m2", "m3")
        via(pen, xx, g(BUSES[net]), "m2", "m3")

    # tail: metal 3 from the lower heads, between the last two units, up to the tail's drain bus
    xtl = (cx[4] + cx[5]) / 2
    via(pen, cx[4] + e - 0.2, lo + 1.0, "m1", "m2")
    wire(pen, "m2", [(cx[4] + e - 0.2, lo + 1.0), (xtl, lo + 1.0)], 0.3)
    wire(pen, "m3", [(xtl, lo + 1.0), (xtl, g(mt["yd"]))], 0.4)
    via(pen, xtl, lo + 1.0, "m2", "m3")
    via(pen, xtl, g(mt["yd"]), "m2", "m3")
    return top


def main():
    write_gds(draw_balun, "balun")


if __name__ == "__main__":
    main()

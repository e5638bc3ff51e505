#!/usr/bin/env python3
from devices import *   # noqa: F401,F403  the drawing functions

MC = dict(model="pfet", w=1000, l=0.18, nf=20)   # xmc of clamp.sp, w over all nf fingers
VIA1_PITCH = 0.32


def draw_clamp(layout):
    top = layout.create_cell("clamp")
    pen = Pen(layout, top)

    # one row of 20 fingers, sources (in) down and drains (ret) up past the gate bar
    # few and long, because the whole circuit simulates every finger of the four clamps as a device of its own; the
    # clamp's own row judges its current with the drop in the 11 um of metal 2 across the row
    m = mos(pen, 0, 0, MC, gate="left", s="b", dr="t")
    W, w = mos_width(MC), fw(MC)

    # n-tap ring on in inside the n-well, p-tap ring on vss outside it
    # the ring is vss and not ret, because two nets that both tap the substrate are one net to the extraction
    # the bottom side of the n-tap ring lies under the source pads of mos(), so the sources tie the body
    nt = (-1.56, -0.68, W + 0.68, m["yd"] + 0.17 + 0.1 + 0.41)
    nw = (nt[0] - 0.18, nt[1] - 0.18, nt[2] + 0.18, nt[3] + 0.18)
    pt = (nw[0] - 0.54, nw[1] - 0.54, nw[2] + 0.54, nw[3] + 0.54)
    ring(pen, *nt, "n")
    pen.box("nwell", *nw)
    ring(pen, *pt, "p")

    # metal 2 sheets, 0.28 apart as wide metal needs: in over the lower half of the row and out past the bottom
    # edge, ret over the upper half, the gate bar and the n-tap ring. Each carries 20 mA across the row's width,
    # and each stripe reaches its sheet through via1s along its own half.
    half = g5(w / 2)
    pen.box("m2", 0, pt[1], W, half - 0.14)
    pen.box("m2", 0, half + 0.14, W, nw[3])
    for i, c in enumerate(m["xc"]):
        y0, y1 = (0.25, half - 0.2) if i % 2 == 0 else (half + 0.2, w - 0.25)
        cuts(pen, "via1", c - 0.075, y0, c + 0.075, y1, 0.15, VIA1_PITCH)

    # gate line out over the rings in metal 3
    gx, gy = m["g"]
    via(pen, gx, gy, "m2", "m3")
    wire(pen, "m3", [(gx, gy), (pt[0] + 0.2, gy)], 0.5)

    pen.label("m2", "in", W / 2, pt[1] + 0.2)
    pen.label("m2", "ret", W / 2, nw[3] - 0.2)
    pen.label("m1", "vss", W / 2, pt[3] - 0.2)
    pen.label("m3", "vclamp", pt[0] + 0.2, gy)
    return top


def main():
    write_gds(draw_clamp, "clamp")


if __name__ == "__main__":
    main()

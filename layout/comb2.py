#!/usr/bin/env python3
import klayout.db as db

from devices import *   # noqa: F401,F403  the drawing functions

# device sizes of comb2.sp, w over all nf fingers
RW = dict(w=1, l=40)                                 # rwa and rwb, res_generic_m1 routes from each first combiner
R4 = dict(w=2, l=6.77)                               # xr4, one res_high_po unit
MK = dict(model="nfet", w=20, l=0.15, nf=4)          # xmk, keeper
MET1RES = (68, 13)                                   # the kit's metal 1 resistor marker


def turned(pen, x, y, angle):
    """A pen whose origin is (x, y) here, turned by angle degrees counter-clockwise."""
    return Pen(pen.layout, pen.cell, pen.t * db.DCplxTrans(1, angle, False, x, y))


def point(pen, xy):
    q = pen.t * db.DPoint(*xy)
    return q.x, q.y


def draw_comb2(layout):
    top = layout.create_cell("comb2")
    pen = Pen(layout, top)

    # rwa and rwb: straight metal 1 strips under the marker, ia and ib at the left, joined on sum at the right
    yb = RW["w"] + 0.5
    for y0 in (0.0, yb):
        pen.box("m1", -1.0, y0, RW["l"] + 1.0, y0 + RW["w"])
    top.shapes(layout.layer(*MET1RES)).insert(db.DBox(0, 0, RW["l"], yb + RW["w"]))
    pen.box("m1", RW["l"], 0, RW["l"] + 1.0, yb + RW["w"])
    bar = (RW["l"] + 0.5, yb - 0.25)
    via(pen, *bar, "m1", "m2")

    # the keeper, turned so that its sources (sum) face R4 and its drain bus (vdd) lies on the right edge
    kx, ky = RW["l"] + 1.0 - (fw(MK) + 1.25), yb + RW["w"] + 3.1
    keeper = turned(pen, kx, ky, -90)
    mk = mos(keeper, 0, 0, MK, gate="left", s="b", dr="t")

    # R4 along x, its sum head next to the keeper's sources and its vss head toward the left
    rx, ry = kx - 3.7, ky - mos_width(MK) / 2 - R4["w"] / 2
    along = turned(pen, rx, ry, 90)
    r4 = res_row(along, 0, 0, R4, 1, 0)[0]
    head_sum, head_vss = point(along, (r4[0], r4[1])), point(along, (r4[0], r4[2]))

    # p-tap along the top, on vss
    ty = ky + 1.45
    tap(pen, head_vss[0] - 1.0, ty, RW["l"] + 1.0, ty + TAPW, "p")
    pen.box("m1", head_vss[0] - 0.95, head_vss[1], head_vss[0] + 0.95, ty + TAPW - 0.04)

    # sum: R4's head, the keeper's source bus and the strips' join, in metal 2
    source_x = kx - 0.45
    via(pen, *head_sum, "m1", "m2")
    wire(pen, "m2", [head_sum, (source_x, head_sum[1])], 0.34)
    wire(pen, "m2", [(source_x, ky - mos_width(MK)), (source_x, bar[1]), bar], 0.34)

    pen.label("m1", "ia", -0.5, RW["w"] / 2)
    pen.label("m1", "ib", -0.5, yb + RW["w"] / 2)
    pen.label("m2", "sum", *bar)
    pen.label("m2", "vkeep", *point(keeper, mk["g"]))
    pen.label("m2", "vdd", *point(keeper, ((mk["d"][0] + mk["d"][2]) / 2, mk["yd"])))
    pen.label("m1", "vss", RW["l"], ty + TAPW / 2)
    return top


def main():
    write_gds(draw_comb2, "comb2")


if __name__ == "__main__":
    main()

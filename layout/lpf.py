#!/usr/bin/env python3
from devices import *   # noqa: F401,F403  the drawing functions

# device sizes of lpf.sp
R = dict(w=0.35, l=1009.8)   # xr
C = dict(w=63, l=63)         # xc, top plate on out, metal 3 plate on bot
# xr in straight units joined in series, since lvs adds up a string of resistors but may not measure a bent one
UNITS = 18
UNIT = dict(w=R["w"], l=g5(R["l"] / UNITS))
PITCH = R["w"] + 0.6
assert abs(UNITS * UNIT["l"] - R["l"]) < 1e-6, "units must sum to xr's l"

RY = (C["l"] - UNIT["l"]) / 2        # bottom of the bodies, under the plate
RX = 1.0
PORT_Y = -1.9                        # in and out below the plate
EDGE = 1.34                          # other metal 3 keeps this far from the plate


def draw_lpf(layout):
    top = layout.create_cell("lpf")
    pen = Pen(layout, top)

    # resistor units under the plate, joined end to end in metal 1
    units = res_row(pen, RX, RY, UNIT, UNITS, PITCH)
    e = R["w"] / 2 - 0.03
    for k in range(UNITS - 1):
        x0, x1 = units[k][0] - e, units[k + 1][0] + e
        if k % 2 == 0:
            pen.box("m1", x0, RY + UNIT["l"], x1, RY + UNIT["l"] + 2.0)
        else:
            pen.box("m1", x0, RY - 2.08 + 0.08, x1, RY - 0.08)

    # capacitor
    cover = mim(pen, 0, 0, C, C["l"])
    pen.label("m3", "bot", C["w"] / 2, C["l"] / 2)
    pen.label("m4", "out", C["w"] / 2, C["l"] / 2)

    # in and out, and out up to the top plate
    for name, (xx, yy, _) in (("in", units[0]), ("out", units[-1])):
        via(pen, xx, yy, "m1", "m2")
        wire(pen, "m2", [(xx, yy), (xx, PORT_Y)], 0.3)
        pen.label("m2", name, xx, PORT_Y)
    xo = units[-1][0]
    via(pen, xo, PORT_Y, "m2", "m4")
    wire(pen, "m4", [(xo, PORT_Y), (xo, cover[1] + 1.0)], 1.0)
    assert PORT_Y + 0.25 < -0.14 - EDGE, "out's metal 3 pad is too near the plate"

    # substrate ring, also the resistor's body
    ring(pen, -1.2, PORT_Y - 1.2, C["w"] + 1.2, C["l"] + 1.2, "p")
    pen.label("m1", "vss", -1.0, C["l"] / 2)
    return top


def main():
    write_gds(draw_lpf, "lpf")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
from devices import *   # noqa: F401,F403  the drawing functions

# device sizes of bias.sp, w over all nf fingers; rows of unit devices give the w of one unit
REF_N = dict(model="nfet", w=4, l=2, nf=1)           # unit of xmr1 (one) and xmr2 (four)
REF_P = dict(model="pfet_lvt", w=10, l=2, nf=1)      # unit of xmp1, xmp2, xmpa (four), xmpt (two), xmcm and xmcp (four)
SN = dict(model="nfet", w=4, l=0.5, nf=1)            # xsn, xmnc
SI = dict(model="nfet", w=1, l=1, nf=1)              # xsi
SP = dict(model="pfet", w=1, l=8, nf=1)              # xsp
TAIL = dict(model="nfet", w=8, l=0.5, nf=1)          # finger of xmta and xmna (two each)
SMALL = dict(model="nfet", w=2, l=0.5, nf=1)         # xmot, xnq3, xnk3
MKD = dict(model="nfet", w=1, l=0.15, nf=1)          # xmkd
BOOST = dict(model="pfet", w=3.335, l=0.35, nf=1)    # finger of xmpb (three) and xmsp (two)
MPK = dict(model="pfet_lvt", w=1, l=20, nf=1)        # xmpk
MCS = dict(model="nfet", w=8, l=1, nf=1)             # xmcs
MCD = dict(model="nfet", w=1.5, l=1, nf=1)           # xmcd
MSR = dict(model="nfet", w=20, l=1, nf=2)            # xmsr
MCR = dict(model="nfet", w=20, l=0.5, nf=2)          # xmcr
M1R = dict(model="nfet_lvt", w=16, l=0.15, nf=4)     # xm1r, in its own p-well on rin
D1R = dict(model="nfet_lvt", w=8, l=0.15, nf=2)      # xd1r, in its own p-well on rmid, and xd2r
MRC = dict(model="pfet", w=250, l=0.18, nf=25)       # xmrc, in its own n-well on rin
M3R = dict(model="pfet_lvt", w=60, l=0.35, nf=6)     # xm3r
C3R = dict(model="pfet", w=40, l=0.35, nf=4)         # xc3r
MPC = dict(model="pfet", w=1.4, l=0.35, nf=1)        # xmpc
PAIR = dict(model="nfet_lvt", w=2, l=1, nf=1)        # finger of xmoa and xmob (two each)
LOAD = dict(model="pfet_lvt", w=2, l=2, nf=1)        # finger of xmla and xmlb (two each)
FOLLOW = dict(model="pfet", w=1, l=0.15, nf=1)       # xmpf, xmcl, in their own n-well on ctop


def stripes(x, d, fingers):
    """(x, letter, role) of each source and drain stripe of a finger_row from x."""
    out, x0 = [], x
    for unit, n in islands(fingers):
        out += [(x0 + SD / 2 + i * (SD + d["l"]), unit, "sd"[i % 2]) for i in range(n + 1)]
        x0 += n * d["l"] + (n + 1) * SD + 0.34
    return out


def levels(y, names, up=None):
    """Bus levels 0.5 apart: below a diffusion from y, or above one whose top is up."""
    if up is None:
        return {name: y - 0.45 - 0.5 * k for k, name in enumerate(names)}
    return {name: up + 1.08 + 0.5 * k for k, name in enumerate(names)}


class Drawing:
    """The pen and the pins of one block, by name: a box of metal 2 for each bus and gate pad, of metal 1 for each
    head or tap that a route reaches."""

    def __init__(self, pen):
        self.pen, self.pins = pen, {}

    def pin(self, name, box, metal="m2"):
        self.pins[name] = (box, metal)

    def row(self, name, x, y, d, fingers, nets, down, up, rail, tap_top):
        """A row of unit fingers by finger_row with a dummy at each end. Sources on the rail and both dummies
        drop in metal 1 to the tap below. Each other bus is the pin name.net, or name.net.up above the row.
        Returns the right end of the row."""
        pen, w, l = self.pen, fw(d), d["l"]
        implant = "nsdm" if d["model"].startswith("nfet") else "psdm"
        first = x + l + 2 * SD + 0.34
        down_levels = levels(y, down)
        up_levels = levels(y, up, y + w)
        x0, x1 = finger_row(pen, first, y, d, fingers, nets, down_levels, up_levels, implant)
        ends = [dummy(pen, x, y, d), dummy(pen, x1 + 0.34, y, d)]
        right = ends[1][2] + 0.05
        pen.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
        if d["model"].endswith("lvt"):
            pen.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
        pen.box("npc", x, y + w + 0.28, right, y + w + 0.65)
        for plate in ends:
            pen.box("m1", plate[0], tap_top, plate[2], plate[1])
        for c, unit, role in stripes(first, d, fingers):
            if role == "s" and nets[unit][0] == rail:
                pen.box("m1", c - 0.13, tap_top, c + 0.13, down_levels[rail])
        for side, found in (("", down_levels), (".up", up_levels)):
            for net, level in found.items():
                if net != rail:
                    self.pin(f"{name}.{net}{side}", (x0, level - 0.17, x1, level + 0.17))
        return right

    def single(self, name, x, y, d, nets, rail=None, tap_top=None, gate="left", diode=False):
        """One device by mos(), source bus below and drain bus above; nets are (source, drain, gate). Sources on
        the rail drop in metal 1 to the tap below. The buses and the gate pad are the pins name.s, name.d and
        name.g. Returns mos()'s result."""
        m = mos(self.pen, x, y, d, gate=gate, diode=diode)
        if nets[0] == rail:
            for c in m["xc"][0::2]:
                self.pen.box("m1", c - 0.13, tap_top, c + 0.13, m["ys"])
        else:
            self.pin(name + ".s", m["s"])
        self.pin(name + ".d", m["d"])
        gx, gy = m["g"]
        self.pin(name + ".g", (gx - 0.13, gy - 0.17, gx + 0.13, gy + 0.17))
        return m

    def strip(self, kind, x0, x1, y, name=None):
        """A tap strip, p in the substrate or n in an n-well, its metal 1 the pin name where one is given."""
        tap(self.pen, x0, y, x1, y + TAPW, kind)
        # metal 1 a little taller than the tap, so that a via's pad on it makes no step
        box = (x0 + 0.04, y - 0.02, x1 - 0.04, y + TAPW + 0.02)
        self.pen.box("m1", *box)
        if name:
            self.pin(name, box, "m1")

    def at(self, name, x=None):
        """A point on a pin, at its centre or at x, which must lie on it."""
        (x0, y0, x1, y1), metal = self.pins[name]
        if x is None:
            x = (x0 + x1) / 2
        assert x0 - 1e-6 <= x <= x1 + 1e-6, f"{name} does not reach x = {x}"
        return g5(x), g5((y0 + y1) / 2), metal

    def drop(self, point, to):
        """Metal 3 from a pin up or down to a metal 4 line at height to."""
        x, y, metal = point
        if metal == "m4":
            via(self.pen, x, y, "m3", "m4")
        elif metal != "m3":
            via(self.pen, x, y, metal, "m3")
        # a short drop is as wide as the via pads, so that no notch is left between them
        wire(self.pen, "m3", [(x, y), (x, to)], 0.5 if abs(to - y) < 0.8 else 0.3)
        via(self.pen, x, to, "m3", "m4")

    def link(self, y, *points):
        """A metal 4 line at height y, with a metal 3 drop from each point to it."""
        xs = [p[0] for p in points]
        wire(self.pen, "m4", [(min(xs), y), (max(xs), y)], 0.3)
        for p in points:
            self.drop(p, y)

    def riser(self, x, *points):
        """A metal 3 line at x through the points (x, y, metal), each joined to it by a via."""
        ys = sorted(p[1] for p in points)
        wire(self.pen, "m3", [(x, ys[0]), (x, ys[-1])], 0.3)
        for a, b in zip(ys, ys[1:]):
            if b - a < 0.8:
                wire(self.pen, "m3", [(x, a), (x, b)], 0.5)
        for px, py, metal in points:
            assert abs(px - x) < 1e-6
            if metal == "m4":
                via(self.pen, x, py, "m3", "m4")
            elif metal != "m3":
                via(self.pen, x, py, metal, "m3")


GAP = 0.7          # between the footprints of neighbouring devices
LIFT = 1.3         # from the bottom of a tap strip to a diffusion with one bus below it


def width(d):
    return mos_width(d) + 0.9      # with the gate pad


def singles(dr, x, y, parts, rail_net, rail, top):
    """Single devices side by side from x, each (name, size, nets, diode), on one rail. Appends the top of each to
    top and returns the x past the last."""
    for name, d, nets, diode in parts:
        dr.single(name, x + 0.9, y, d, nets, rail_net, rail, diode=diode)
        x += width(d) + GAP
        top.append(y + fw(d) + 1.25)
    return x


def devices(dr, x0, y0):
    """The transistors, in bands from y0 up. Returns the top of the last band and the right end of the widest."""
    pen = dr.pen
    right = []

    # band 1: reference, start-up and the tail mirror, on the substrate
    ty, top = y0, []
    rail = ty + 0.2
    x = x0
    y = ty + LIFT + 1.5
    x = dr.row("ref", x, y, REF_N, "SSRSS", {"S": ("rsrc", "refa", "ngate"), "R": ("vss", "ngate", "ngate")},
               ["vss", "ngate", "refa", "rsrc"], ["ngate"], "vss", rail) + GAP
    top.append(y + fw(REF_N) + 1.25)
    y = ty + LIFT
    x = singles(dr, x, y, (("xsn", SN, ("vss", "kick", "ngate"), False), ("xsi", SI, ("ngate", "refa", "kick"), False)),
                           "vss", rail, top)
    y = ty + LIFT + 1.0
    x = dr.row("tail", x, y, TAIL, "TNNT", {"T": ("vss", "ntd", "ntd"), "N": ("vss", "pbd", "ntd")},
               ["vss", "ntd", "pbd"], ["ntd"], "vss", rail) + GAP
    top.append(y + fw(TAIL) + 1.25)
    y = ty + LIFT
    x = singles(dr, x, y, (("xmnc", SN, ("vss", "vcd", "ntd"), False), ("xmot", SMALL, ("vss", "otail", "ntd"), False),
                           ("xnq3", SMALL, ("vss", "pck", "ntd"), False), ("xmkd", MKD, ("d6", "vkd", "vkd"), True),
                           ("xd2r", D1R, ("vss", "rmid", "rmid"), True)), "vss", rail, top)
    dr.strip("p", x0, x, ty, "band1")
    right.append(x)

    # band 2: the error pair, the cascode gate's sink copy and diode, and the replica's sink and cascode beside
    # the pocket of xm1r and xd1r, on the substrate
    ty = max(top) + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row("pair", x, y, PAIR, "ABBA", {"A": ("otail", "oa", "d8"), "B": ("otail", "loopa", "rtap")},
               ["otail", "oa", "loopa"], ["d8", "rtap"], None, rail) + GAP
    top.append(y + fw(PAIR) + 1.75)
    y = ty + LIFT
    x = singles(dr, x, y, (("xnk3", SMALL, ("pck", "pcd", "ncas"), False), ("xmcd", MCD, ("cfoot", "ncd", "ncd"), True),
                           ("xmcs", MCS, ("cdeg", "cmir", "loopb"), False), ("xmsr", MSR, ("rdeg", "rsink", "loopb"), False),
                           ("xmcr", MCR, ("rsink", "rin", "ncas"), False)), "vss", rail, top)
    dr.strip("p", x0, x, ty, "band2")
    well = max(top) + 0.3              # bottom of the n-well of bands 3 and 4, which joins the pocket's ring
    x = replica_pocket(dr, x + 0.6, well + 0.2)
    right.append(x)

    # band 3: the reference's pfet mirror and the keeper copy, in the n-well on vdd
    ty = well + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 2.0
    x = dr.row("mirror", x, y, REF_P, "ATPAAQTA", {"A": ("vdd", "ntd", "refa"), "T": ("vdd", "ctop", "refa"),
                                                  "P": ("vdd", "ngate", "refb"), "Q": ("vdd", "refa", "refa")},
               ["vdd", "ntd", "ctop", "ngate", "refa"], ["refa", "refb"], "vdd", rail) + GAP
    top.append(y + fw(REF_P) + 1.75)
    y = ty + LIFT
    dr.single("xmpk", x + 0.9, y, MPK, ("vdd", "vkd", "refa"), "vdd", rail)
    x += width(MPK) + GAP
    top.append(y + fw(MPK) + 1.25)
    dr.strip("n", x0, x, ty, "band3")
    right.append(x)

    # band 4: the cascode gate's mirror, the booster load copy, and the copies of m3 and its cascode
    ty = max(top) + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row("cm", x, y, REF_P, "MCCMMCCM", {"M": ("vdd", "cmir", "cmir"), "C": ("vdd", "ncd", "cmir")},
               ["vdd", "cmir", "ncd"], ["cmir"], "vdd", rail) + GAP
    top.append(y + fw(REF_P) + 1.25)
    x = dr.row("boost", x, y, BOOST, "BSBSB", {"B": ("vdd", "pbd", "pbd"), "S": ("vdd", "rgate", "pbd")},
               ["vdd", "pbd", "rgate"], ["pbd"], "vdd", rail) + GAP
    top.append(y + fw(BOOST) + 1.25)
    y = ty + LIFT
    x = singles(dr, x, y, (("xmpc", MPC, ("pbs", "pcd", "pcd"), True), ("xc3r", C3R, ("r3d", "rsum", "pcas"), False),
                           ("xm3r", M3R, ("rsrc3", "r3d", "rx"), False)), "vdd", rail, top)
    dr.strip("n", x0, x, ty, "band4")
    right.append(x)
    pen.box("nwell", x0 - 0.6, well, max(right[2:]) + 0.2, max(top) + 0.3)

    # band 5: the error amplifier's load and the start-up pull-up on vdd, the clamp copy in its own n-well on rin,
    # and the clamp gate's follower and copy in their own n-well on ctop
    ty = max(top) + 0.3 + 1.7
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row("load", x, y, LOAD, "ABBA", {"A": ("vdd", "oa", "oa"), "B": ("vdd", "loopa", "oa")},
               ["vdd", "oa", "loopa"], ["oa"], "vdd", rail) + GAP
    top.append(y + fw(LOAD) + 1.25)
    y = ty + LIFT
    dr.single("xsp", x + 0.9, y, SP, ("vdd", "kick", "vss"), "vdd", rail)
    x += width(SP) + GAP
    top.append(y + fw(SP) + 1.25)
    dr.strip("n", x0, x, ty, "band5")
    pen.box("nwell", x0 - 0.6, ty - 0.3, x + 0.2, max(top) + 0.3)
    for well_net, parts in (("rin", [("xmrc", MRC, ("rin", "vss", "vclamp"), False)]),
                            ("ctop", [("xmpf", FOLLOW, ("ctop", "vss", "rin"), False),
                                      ("xmcl", FOLLOW, ("ctop", "vcd", "vcd"), True)])):
        x += 2.2
        start = x
        x = singles(dr, x, y, parts, well_net, rail, top)
        dr.strip("n", start, x, ty, well_net + "_well")
        pen.box("nwell", start - 0.6, ty - 0.3, x + 0.2, max(top) + 0.3)
    right.append(x)
    return max(top) + 0.3, max(right)


def replica_pocket(dr, x, ring_top):
    """Deep n-well with the p-wells of xd1r (left, body rmid) and xm1r (right, body rin), drawn as the core draws
    xd1 and m1. x is the left end of its n-well ring and ring_top the top of that ring. Returns the right end."""
    pen = dr.pen
    w1 = 1.0 + mos_width(D1R) + 0.56
    w2 = 1.0 + mos_width(M1R) + 0.48
    dx0 = x + 0.4
    dx1 = dx0 + 2 * 1.03 + 1.43 + w1 + w2
    dy1 = ring_top - 0.4
    dy0 = dy1 - 2.06 - max(1.35 + fw(M1R) + 1.21 + 0.18, 1.13 + fw(D1R) + 1.25 + 0.2)
    split = dx0 + 1.03 + w1 + 0.715
    (p1x0, p1y0, p1x1, _), (p2x0, p2y0, p2x1, _) = pocket(pen, dx0, dy0, dx1, dy1, [split])

    # xd1r: body tap below its source bus, both rmid
    b = p1y0 + 1.13
    tap(pen, p1x0 + 0.15, b - 1.0, p1x1 - 0.15, b - 0.59, "p")
    d1 = mos(pen, p1x0 + 1.0, b, D1R, gate="left", diode=True)
    for c in d1["xc"][0::2]:
        pen.box("m1", c - 0.13, b - 0.8, c + 0.13, d1["ys"])
    dr.pin("xd1r.s", d1["s"])
    dr.pin("xd1r.d", d1["d"])

    # xm1r, mirrored so that its source (rin) is on top, next to its body tap, and its drain bus below
    a = p2y0 + 1.35
    c0 = a + fw(M1R) / 2
    m1 = ymirror(c0, mos(pen.at(0, 2 * c0, my=True), p2x0 + 1.0, a, M1R, gate="left"))
    yt = a + fw(M1R) + 0.8
    tap(pen, p2x0 + 0.15, yt, p2x1 - 0.15, yt + 0.41, "p")
    for c in m1["xc"][0::2]:
        pen.box("m1", c - 0.13, m1["ys"], c + 0.13, yt + 0.2)
    dr.pin("xm1r.s", m1["s"])
    dr.pin("xm1r.d", m1["d"])
    gx, gy = m1["g"]
    dr.pin("xm1r.g", (gx - 0.13, gy - 0.17, gx + 0.13, gy + 0.17))

    # the n-tap ring on vdd
    m = (0.4 + 1.03 - TAPW) / 2 - 0.4
    dr.pin("pocket", (dx0 + m + 0.04, dy0 + m + 0.04, dx1 - m - 0.04, dy0 + m + TAPW - 0.04), "m1")
    return dx1 + 0.4


H = 2.08           # length of a resistor head


def string(dr, name, x, y, d, nodes, pins, rail):
    """Units of d in series, side by side from x with bodies from y up, joined alternately at their bottom and top
    heads in metal 1. nodes are the nets along the string, from the first unit's bottom head on, and those in pins
    are the pins name.net. A dummy with both heads on the rail closes each end, and an end node on the rail runs
    on to its dummy. The dummies' heads are the pins name.left, name.left.top, name.right and name.right.top.
    Returns the right end."""
    pen, w = dr.pen, d["w"]
    pitch = w + 0.6
    n = len(nodes) - 1
    units = res_row(pen, x, y, d, n + 2, pitch)
    heads = {"b": (y - 2.0, y), "t": (y + d["l"], y + d["l"] + 2.0)}
    edge = lambda unit: (unit[0] - w / 2 + 0.03, unit[0] + w / 2 - 0.03)
    for side, unit in (("left", units[0]), ("right", units[-1])):
        x0, x1 = edge(unit)
        pen.box("m1", x0, y - 2.0, x1, y + d["l"] + 2.0)
        dr.pin(f"{name}.{side}", (x0, y - 2.0, x1, y), "m1")
        dr.pin(f"{name}.{side}.top", (x0, y + d["l"], x1, y + d["l"] + 2.0), "m1")
    for k, net in enumerate(nodes):
        # node k joins unit k and unit k + 1 (counting the dummy as 0), at the top for odd k
        y0, y1 = heads["t" if k % 2 else "b"]
        a = units[max(k, 1)]
        b = units[min(k + 1, n)]
        if net == rail and k in (0, n):
            a, b = (units[0], b) if k == 0 else (a, units[-1])
        pen.box("m1", edge(a)[0], y0, edge(b)[1], y1)
        if net in pins:
            dr.pin(f"{name}.{net}", (edge(a)[0], y0, edge(b)[1], y1), "m1")
    return x + (n + 1) * pitch + w


# resistor sizes of bias.sp
DIV = dict(w=1, l=29.6)           # each unit of the supply divider
RB = dict(w=1, l=25.9)            # xrb
RDEG = dict(w=1, l=12.8)          # xrcs and xrc
RT = dict(w=1, l=23.2)            # xrt
RD = dict(w=4, l=4.1)             # each of xrd1 to xrd4
R1R = dict(w=2, l=5.53)           # each of xr1r1 to xr1r8
RSR = dict(w=4, l=1.15)           # each of xrs1 to xrs4
R4R = dict(w=2, l=6.77)           # each of xr4r1 to xr4r8
SPLIT = 1.6        # between two resistor rows, head to head


def resistors(dr, x0, y0):
    """The divider and the replica's resistors, in rows from y0 up. Returns the top and the right end."""
    pen, y, right = dr.pen, y0 + H, []

    # replica of the sink degeneration
    right.append(string(dr, "rd", x0, y, RD, ["rdeg", "rdeg2", "rdeg3", "rdeg4", "vss"], {"rdeg", "vss"}, "vss"))
    y += RD["l"] + 2 * H + SPLIT

    # replica of r4, tapped at 7/8
    right.append(string(dr, "r4", x0, y, R4R, ["rsum", "rtap", "r4n2", "r4n3", "r4n4", "r4n5", "r4n6", "r4n7", "vss"],
                        {"rsum", "rtap", "vss"}, "vss"))
    y += R4R["l"] + 2 * H + SPLIT

    # replicas of rs and r1 over an n-well on vdd, as in the core
    well = y - H - 0.6
    right.append(string(dr, "rs", x0, y, RSR, ["vdd", "rs1", "rs2", "rs3", "rsrc3"], {"vdd", "rsrc3"}, "vdd"))
    y += RSR["l"] + 2 * H + SPLIT
    right.append(string(dr, "r1", x0, y, R1R, ["vdd", "r1n1", "r1n2", "r1n3", "r1n4", "r1n5", "r1n6", "r1n7", "rx"],
                        {"vdd", "rx"}, "vdd"))
    y += R1R["l"] + H
    dr.strip("n", x0, max(right[-2:]), y + 0.6, "rwell")
    pen.box("nwell", x0 - 0.6, well, max(right[-2:]) + 0.6, y + 0.6 + TAPW + 0.3)
    y += 0.6 + TAPW + 0.3 + 1.5 + H

    # supply divider, fourteen units from vdd down to vss
    right.append(string(dr, "div", x0, y, DIV, ["vdd"] + [f"d{k}" for k in range(13, 0, -1)] + ["vss"],
                        {"vdd", "d9", "d8", "d6", "vss"}, "vss"))

    y += DIV["l"] + H
    return y, max(right)


def loose_resistors(dr, x, y):
    """The cascode gate's two degeneration copies, side by side between dummies, then xrb and xrt, from x with
    bodies from y up. The dummies, the top heads of the copies and the top of xrb are one piece of metal 1 on vss.
    Returns the right end."""
    pen, w = dr.pen, RDEG["w"]
    units = res_row(pen, x, y, RDEG, 4, w + 0.6)
    for a in (units[0], units[3]):
        pen.box("m1", a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y + RDEG["l"] + 2.0)
    pen.box("m1", units[0][0] - w / 2 + 0.03, y + RDEG["l"], units[3][0] + w / 2 - 0.03, y + RDEG["l"] + 2.0)
    dr.pin("loose.vss", (units[3][0] - w / 2 + 0.03, y - 2.0, units[3][0] + w / 2 - 0.03, y), "m1")
    for a, net in zip(units[1:3], ("cdeg", "cfoot")):
        dr.pin(f"loose.{net}", (a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y), "m1")
    x = units[3][0] + w / 2 + 1.4
    for name, d in (("xrb", RB), ("xrt", RT)):
        res_row(pen, x, y, d, 1, 0)
        dr.pin(name + ".b", (x + 0.03, y - 2.0, x + d["w"] - 0.03, y), "m1")
        dr.pin(name + ".t", (x + 0.03, y + d["l"], x + d["w"] - 0.03, y + d["l"] + 2.0), "m1")
        x += d["w"] + 1.4
    # top of xrb down the gap beside it to the dummy's top head
    gap = units[3][0] + w / 2 + 0.5
    pen.box("m1", gap, y + RDEG["l"], gap + 0.4, y + RB["l"] + 2.0)
    pen.box("m1", units[3][0], y + RDEG["l"], gap + 0.4, y + RDEG["l"] + 2.0)
    pen.box("m1", gap, y + RB["l"], units[3][0] + w / 2 + 1.4 + 0.03, y + RB["l"] + 2.0)
    return x - 1.4


# filters: each capacitor a mos gate with a mim over it
GATE_CAP = dict(model="nfet", w=68, l=16.36, nf=4)          # xcs, xcf, xck
GATE_CAP_LVT = dict(model="nfet_lvt", w=68, l=16.36, nf=4)  # xct, xcl
GATE_CAP_P = dict(model="pfet", w=68, l=16.36, nf=4)        # xcp, in an n-well on vdd
LPFB_CAP = dict(model="nfet", w=80, l=16.36, nf=4)          # xcb
LOOP_CAP = dict(model="nfet", w=36, l=16.36, nf=2)           # xcc
MIM = dict(w=64, l=16)                                   # xctm and the others
LPFB_MIM = dict(w=64, l=19)                              # xcbm
LOOP_MIM = dict(w=31, l=16)                              # xccm
PLATE_SPACE = 1.2                                        # from a mim's metal 3 plate to other metal 3 (capm.2b)
# the filter resistors in straight units of the column's height, three in series for each
FILTER_UNIT = dict(w=0.5, l=153.665)                     # a third of xft, xfs, xfc, xfp, xfk and xfl
LPFB_UNIT = dict(w=0.5, l=126.665)                       # a third of xfb
RTB = dict(w=1, l=97.7)                                  # xrtb, whole
assert abs(3 * FILTER_UNIT["l"] - 461) < 0.01 and abs(3 * LPFB_UNIT["l"] - 380) < 0.01
THIN = 0.8                                               # pitch of the units of w = 0.5
# xfq in 71 units under xcq
PCAS_UNIT = dict(w=0.5, l=64.93)
PCAS_UNITS = 71
PCAS_MIM = dict(w=70, l=70)
assert abs(PCAS_UNITS * PCAS_UNIT["l"] - 4610) < 0.05


def tile(dr, x, ty, d, cap, gate, cover_tap=False):
    """A mos capacitor with its mim over it: gate and top plate on the line, the rest on the rail (vss for an
    nfet, vdd for a pfet in its n-well). x is the left end of the diffusion and ty the bottom of the tap strip
    under it. The cover's tab is the pin gate.tab, the tap strips gate.rail and gate.cover. Returns the top of the
    tile."""
    pen = dr.pen
    pfet = d["model"].startswith("pfet")
    y, W = ty + LIFT, mos_width(d)
    m = moscap(pen, x, y, d, gate="left")
    for c in m["xc"]:
        pen.box("m1", c - 0.13, ty + 0.2, c + 0.13, m["ys"])
    dr.strip("n" if pfet else "p", x - 1.0, x + W + 0.2, ty, gate + ".rail")

    # mim centred on the diffusion; its plate reaches the rail bus through a tab past the capm
    cx0, cy0 = g5(x + (W - cap["w"]) / 2), g5(y + (fw(d) - cap["l"]) / 2)
    cover = mim(pen, cx0, cy0, cap, cy0 + cap["l"])
    pen.box("m3", cx0 + cap["w"] - 1.0, y - 0.75, x + W - 0.05, cy0 + 1.0)
    via(pen, x + W - 0.3, m["ys"], "m2", "m3")

    # the cover runs out on metal 4 past the plate's left edge, and the gate pad comes down to it on metal 3
    ym = g5(cy0 + cap["l"] / 2)
    pen.box("m4", x - 2.6, ym - 0.25, cover[0] + 1.0, ym + 0.25)
    dr.pin(gate + ".tab", (x - 2.6, ym - 0.25, x - 2.1, ym + 0.25), "m4")
    gx, gy = m["g"]
    via(pen, gx, gy, "m2", "m3")
    wire(pen, "m3", [(gx, gy), (gx, ym)], 0.3)
    via(pen, gx, ym, "m3", "m4")
    top = y + fw(d) + 0.8
    if cover_tap:
        # no diffusion may lie more than 15 um from a tap of its kind (LU.2, LU.3), and the next tile's is not
        dr.strip("n" if pfet else "p", x - 1.0, x + W + 0.2, top + 0.3, gate + ".cover")
        top += 0.3 + TAPW
    if pfet:
        pen.box("nwell", x - 1.3, ty - 0.3, x + W + 0.5, top + 0.3)
    return top


def serpentine(pen, units, first, count, d, y):
    """Join count units from units[first] in series, alternately at the top and the bottom. Returns the metal 1
    of the free head at each end."""
    w = d["w"]
    head = lambda k, top: (units[k][0] - w / 2 + 0.03, y + d["l"] if top else y - 2.0,
                           units[k][0] + w / 2 - 0.03, y + d["l"] + 2.0 if top else y)
    for k in range(first, first + count - 1):
        a, b = head(k, (k - first) % 2 == 0), head(k + 1, (k - first) % 2 == 0)
        pen.box("m1", a[0], a[1], b[2], b[3])
    return head(first, False), head(first + count - 1, count % 2 == 1)


def filter_column(dr, x, y, filters):
    """The filter resistors, three units each, side by side from x with their bodies from y up; the input at
    the bottom and the output at the top. Returns the right end."""
    pen = dr.pen
    units = res_row(pen, x, y, FILTER_UNIT, 3 * len(filters), THIN)
    for k, (inp, out) in enumerate(filters):
        a, b = serpentine(pen, units, 3 * k, 3, FILTER_UNIT, y)
        dr.pin("column." + inp, a, "m1")
        dr.pin("column." + out, b, "m1")
    x = units[-1][0] + FILTER_UNIT["w"] / 2 + 1.3
    units = res_row(pen, x, y, LPFB_UNIT, 3, THIN)
    a, b = serpentine(pen, units, 0, 3, LPFB_UNIT, y)
    dr.pin("column.d9", a, "m1")
    dr.pin("column.lpfb", b, "m1")
    x = units[-1][0] + LPFB_UNIT["w"] / 2 + 1.3
    res_row(pen, x, y, RTB, 1, 0)
    dr.pin("column.vss", (x + 0.03, y - 2.0, x + RTB["w"] - 0.03, y), "m1")
    dr.pin("column.pbs", (x + 0.03, y + RTB["l"], x + RTB["w"] - 0.03, y + RTB["l"] + 2.0), "m1")
    return x + RTB["w"]


def pcas_filter(dr, x, y):
    """xfq in straight units under the plate of xcq, from x with bodies from y up. Returns the mim's box."""
    pen = dr.pen
    pitch = 0.95
    units = res_row(pen, x, y, PCAS_UNIT, PCAS_UNITS, pitch)
    a, b = serpentine(pen, units, 0, PCAS_UNITS, PCAS_UNIT, y)
    span = (PCAS_UNITS - 1) * pitch + PCAS_UNIT["w"]
    cx0 = g5(x + span / 2 - PCAS_MIM["w"] / 2)
    cy0 = g5(y + PCAS_UNIT["l"] / 2 - PCAS_MIM["l"] / 2)
    cover = mim(pen, cx0, cy0, PCAS_MIM, cy0 + PCAS_MIM["l"])
    edge = (cx0 - 0.14, cy0 - 0.14, cx0 + PCAS_MIM["w"] + 0.14, cy0 + PCAS_MIM["l"] + 0.14)
    dr.pin("xcq.plate", edge, "m3")

    # ends out on metal 2 under the plate, past its edge
    reach = PLATE_SPACE + 0.6
    for net, head, end in (("pcd", a, edge[0] - reach), ("pcas", b, edge[2] + reach)):
        hx, hy = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
        via(pen, hx, hy, "m1", "m2")
        wire(pen, "m2", [(hx, hy), (end, hy)], 0.3)
        dr.pin("xfq." + net, (end - 0.15, hy - 0.15, end + 0.15, hy + 0.15))

    # plate to vdd through a tab at the bottom, top plate to pcas through one at the top
    tab = (edge[0] + 2.0, edge[1] - 2.5, edge[0] + 3.0, edge[1] + 0.5)
    pen.box("m3", *tab)
    dr.pin("xcq.vdd", (tab[0], tab[1], tab[2], tab[1] + 0.5), "m3")
    ym = edge[3] + 1.6
    tab = (cover[0] + 2.0, cover[3] - 1.0, cover[0] + 3.0, ym + 0.25)
    pen.box("m4", *tab)
    dr.pin("xcq.pcas", (tab[0], ym - 0.25, tab[2], ym + 0.25), "m4")
    return edge


TILES = [(LOOP_CAP, LOOP_MIM, "loopb"), (GATE_CAP_LVT, MIM, "ntail"), (GATE_CAP, MIM, "nsink"),
         (GATE_CAP, MIM, "ncas"), (GATE_CAP, MIM, "vkeep"), (GATE_CAP_LVT, MIM, "vclamp"),
         (LPFB_CAP, LPFB_MIM, "lpfb"), (GATE_CAP_P, MIM, "pboost")]
FILTERS = [("ntd", "ntail"), ("loopb", "nsink"), ("ncd", "ncas"), ("vkd", "vkeep"), ("vcd", "vclamp"),
           ("pbd", "pboost")]
PORTS = ["vdd", "vss", "nsink", "ncas", "pboost", "pcas", "ntail", "vkeep", "vclamp", "lpfb", "rx", "loopa", "loopb",
         "refa", "refb", "rsrc", "ngate", "rin", "rsink", "rdeg"]


def bridge(dr, lower, upper):
    """Metal 1 from one pin up to another above it, over the x range they share."""
    (a, _, b, top), _ = dr.pins[lower]
    (c, bottom, d, _), _ = dr.pins[upper]
    dr.pen.box("m1", max(a, c), top - 0.05, min(b, d), bottom + 0.05)


def routes(dr, ring_box):
    pen, at, link, riser = dr.pen, dr.at, dr.link, dr.riser
    x0, y0, x1, _ = ring_box
    ring_y = y0 + TAPW / 2                          # middle of the ring's bottom side
    ring_x = x1 - TAPW / 2                          # and of its right side

    # vss: bands 1 and 2, the degeneration copy and the column's xrtb straight to the ring in metal 1
    pen.box("m1", 0.05, ring_y, 0.45, dr.pins["band2"][0][3])
    for name in ("rd.left", "rd.vss", "column.vss"):
        (a, _, b, top), _ = dr.pins[name]
        pen.box("m1", a, ring_y, b, top)
    bridge(dr, "rd.left.top", "r4.left")
    bridge(dr, "rd.right.top", "r4.right")
    for gate in ("ntail", "nsink", "ncas", "vkeep", "vclamp", "lpfb"):
        (_, a, b, top), _ = dr.pins[gate + ".rail"]
        pen.box("m1", b - 0.5, a, ring_x, top)
    (_, a, b, top), _ = dr.pins["lpfb.cover"]
    pen.box("m1", b - 0.5, a, ring_x, top)
    (a, _, b, top), _ = dr.pins["loopb.rail"]
    pen.box("m1", b - 2.0, ring_y, b, top)

    # vss above the bands: a metal 4 rail under xcq, down the left edge to the ring
    rail = 76.4
    left = x0 + 1.15
    link(rail, (left, ring_y, "m1"), at("xsp.g"), at("xmrc.d", 36.0), at("xmpf.d"), at("div.left.top"),
         at("loose.vss"), at("div.right.top"))

    # vdd: bands 3 to 5 up the left edge, band 4 on to the resistors' n-well strip, the pocket's ring to band 3
    pen.box("m1", 0.05, dr.pins["band3"][0][1], 0.45, dr.pins["band5"][0][3])
    (_, a, b, top), _ = dr.pins["band4"]
    (c, bottom, _, _), _ = dr.pins["rwell"]
    pen.box("m1", b - 0.5, a, c + 0.5, top)
    pen.box("m1", c, bottom, c + 0.5, top)
    (_, _, b, top), _ = dr.pins["pocket"]
    pen.box("m1", b - 0.33, top, b, dr.pins["band3"][0][1] + 0.2)
    bridge(dr, "rs.left.top", "r1.left")
    bridge(dr, "rs.right.top", "r1.right")
    bridge(dr, "r1.left.top", "rwell")
    bridge(dr, "r1.right.top", "rwell")
    bridge(dr, "rwell", "div.vdd")

    # vdd to xrt, down beside the resistor rows
    x = at("xrt.b")[0]
    (_, a, b, top), _ = dr.pins["rwell"]
    pen.box("m1", b - 0.5, a, x + 0.25, top)
    riser(x, (x, (a + top) / 2, "m1"), at("xrt.b"))

    # vdd to the plate of xcq from band 5, and along the top from the plate to xcp, whose two strips meet at
    # its right end
    x = at("xcq.vdd")[0]
    riser(x, at("xcq.vdd"), at("band5", x))
    top_line = at("pboost.cover")[1]
    plate_top = dr.pins["xcq.plate"][0][3]
    pen.box("m3", 60.0, plate_top - 1.0, 61.0, top_line + 0.25)
    link(top_line, (60.5, top_line, "m3"), at("pboost.cover", 114.0))
    (_, a, b, _), _ = dr.pins["pboost.rail"]
    pen.box("m1", b - 0.5, a, b, dr.pins["pboost.cover"][0][3])

    # reference: ngate down from the pfet mirror through both buses of the nfet row, refa up from xsi to
    # both buses of the pfet mirror
    riser(11.0, at("mirror.ngate", 11.0), at("ref.ngate.up", 11.0), at("ref.ngate", 11.0))
    link(5.2, (11.0, 5.2, "m3"), at("xsn.g"), at("xsi.s"))
    x = at("xsi.d")[0]
    riser(x, at("xsi.d"), at("mirror.refa", x), at("mirror.refa.up", x))
    link(3.38, at("ref.refa", 15.0), at("xsi.d"))
    link(at("xmpk.g")[1], (x, at("xmpk.g")[1], "m3"), at("xmpk.g"))
    link(-1.3, at("ref.rsrc", 4.2), at("xrb.b"))

    # start-up: kick from xsn and xsi up to xsp
    link(6.38, at("xsn.d"), at("xsi.g"), (27.3, 6.38, "m3"))
    x = at("xsp.d")[0]
    wire(pen, "m3", [(x, at("xsp.d")[1]), (27.3, at("xsp.d")[1]), (27.3, 6.38)], 0.3)
    via(pen, x, at("xsp.d")[1], "m2", "m3")

    # tail mirror: ntd on a riser through the tail row, which the pfet mirror's bus reaches on metal 2, and the
    # lines of its copies out to the column and the divider
    (_, a, b, top), _ = dr.pins["mirror.ntd"]
    pen.box("m2", b - 0.3, a, 29.75, top)
    riser(29.6, (29.6, at("mirror.ntd")[1], "m2"), at("tail.ntd.up", 29.6), at("tail.ntd", 29.6))
    link(5.0, (29.6, 5.0, "m3"), at("xmnc.g"), at("xmot.g"), at("xnq3.g"), at("column.ntd"))
    riser(34.8, at("boost.pbd.up", 34.8), at("boost.pbd", 34.8), (34.8, 0.85, "m4"))
    link(0.85, at("tail.pbd", 32.8), (34.8, 0.85, "m3"), at("column.pbd"))
    link(6.38, at("xmnc.d"), (54.6, 59.88, "m4"), at("column.vcd"))
    link(59.88, at("xmcl.d"), (54.6, 59.88, "m3"))
    link(3.38, at("xmkd.d"), at("xmpk.d"), at("column.vkd"))
    link(-0.5, at("xmkd.s"), at("div.d6", 69.74))
    link(13.7, at("xd2r.d"), at("xd1r.s", 33.0))

    # ctop: the pfet mirror's bus out on metal 2 to a riser beside xmpk, up to the n-well of xmpf and xmcl
    (_, a, b, top), _ = dr.pins["mirror.ctop"]
    pen.box("m2", b - 0.3, a, 53.0, top)
    riser(52.85, (52.85, at("mirror.ctop")[1], "m2"), at("ctop_well", 52.85))

    # error amplifier: otail and pck down to band 1, d8 and rtap to the divider and the r4 copy, oa and loopa up
    # to the loads
    link(8.7, at("pair.otail", 4.2), at("xmot.d"))
    link(9.5, at("xnk3.s"), at("xnq3.d"))
    link(18.5, at("pair.d8.up", 3.8), at("div.d8", 66.5))
    link(19.71, at("pair.rtap.up", 5.4), at("r4.rtap", 60.5))
    riser(7.0, at("pair.oa", 7.0), at("load.oa", 7.0), at("load.oa.up", 7.0))
    riser(8.6, at("pair.loopa", 8.6), at("load.loopa", 8.6))

    # cascode gate: cdeg and cfoot to their resistors, ncd and cmir up to the pfet mirror, loopb and ncas
    link(10.3, at("xmcs.s"), at("loose.cdeg"))
    link(11.1, at("xmcd.s"), at("loose.cfoot"))
    riser(17.28, at("xmcd.d"), at("cm.ncd", 17.28), (17.28, 15.0, "m4"))
    link(15.0, (17.28, 15.0, "m3"), at("column.ncd"))
    x = at("xmcs.d")[0]
    riser(x, at("xmcs.d"), at("cm.cmir", x), at("cm.cmir.up", x))
    link(24.6, at("xmcs.g"), at("xmsr.g"), at("column.loopb"))
    link(at("loopb.tab")[1], (at("column.loopb")[0], at("loopb.tab")[1], "m3"), at("loopb.tab"))
    x = at("column.ncas")[0]
    link(21.0, at("xnk3.g"), at("xmcr.g"), (x, 21.0, "m3"))
    pcd = at("xfq.pcd")
    link(16.43, (pcd[0], 16.43, "m3"), at("xnk3.d"), at("xmpc.d"))
    riser(pcd[0], pcd, (pcd[0], 16.43, "m4"))

    # replica: rdeg, rsink and rin from the sink stack, rgate and rmid in the pocket, rx to xm3r and r1
    link(11.9, at("xmsr.s", 22.9), at("rd.rdeg", 62.2))
    link(12.9, at("xmsr.d"), at("xmcr.s", 28.8))
    link(23.5, at("xmcr.d"), at("xm1r.s", 39.1))
    riser(39.1, (39.1, 23.5, "m4"), at("rin_well", 39.1), (39.1, 57.8, "m4"))
    link(57.8, (39.1, 57.8, "m3"), at("xmpf.g"))
    x = at("xd1r.d")[0]
    riser(x, at("boost.rgate", x), at("xd1r.d"), (x, 22.3, "m4"))
    link(22.3, (x, 22.3, "m3"), at("xm1r.g"))
    link(30.38, at("xm1r.d", 37.95), at("xm3r.g"), at("r1.rx", 77.9))
    link(47.0, at("xc3r.s", 42.96), at("xm3r.d", 50.5))
    link(8.7, at("xc3r.d", 44.3), at("r4.rsum"))
    link(23.47, at("xm3r.s", 48.5), at("rs.rsrc3", 74.5))
    link(45.5, at("xmpc.s"), at("column.pbs"))
    link(at("xrt.t")[1], at("xrt.t"), at("column.pbs"))

    # pcas: the top plate and xfq's end joined over xcq, then down its right side to xc3r
    x = at("xfq.pcas")[0]
    link(at("xcq.pcas")[1], at("xcq.pcas"), (x, at("xcq.pcas")[1], "m3"))
    riser(x, (x, at("xcq.pcas")[1], "m4"), at("xfq.pcas"), (x, 55.2, "m4"))
    link(55.2, (x, 55.2, "m3"), at("xc3r.g"))

    # lines out of the filter column: each output down over the column to its tile, vclamp and ncas on to their
    # gates in the bands
    for net in ("ntail", "nsink", "vkeep", "pboost", "lpfb"):
        link(at(net + ".tab")[1], at("column." + net), at(net + ".tab"))
    x = at("column.ncas")[0]
    riser(x, at("column.ncas"), (x, at("ncas.tab")[1], "m4"), (x, 21.0, "m4"))
    link(at("ncas.tab")[1], (x, at("ncas.tab")[1], "m3"), at("ncas.tab"))
    x = at("column.vclamp")[0]
    riser(x, at("column.vclamp"), (x, at("vclamp.tab")[1], "m4"), (x, 71.5, "m4"))
    link(at("vclamp.tab")[1], (x, at("vclamp.tab")[1], "m3"), at("vclamp.tab"))
    link(71.5, at("xmrc.g"), (x, 71.5, "m3"))
    link(74.5, at("div.d9"), at("column.d9"))

    # ports
    labels = {"vdd": ("m1", 0.25, 40.0), "vss": ("m1", 0.25, 10.0), "ngate": ("m3", 11.0, 20.0),
              "refa": ("m3", at("xsi.d")[0], 20.0), "rsrc": ("m4", 10.0, -1.3), "loopa": ("m3", 8.6, 30.0),
              "loopb": ("m4", 50.0, 24.6), "ncas": ("m4", 50.0, 21.0), "rsink": ("m4", 26.0, 12.9),
              "rdeg": ("m4", 40.0, 11.9), "rin": ("m3", 39.1, 40.0), "rx": ("m4", 60.0, 30.38),
              "pcas": ("m4", 60.0, 55.2), "vclamp": ("m4", 60.0, 71.5), "refb": ("m2",) + at("mirror.refb.up")[:2]}
    for net in ("ntail", "nsink", "vkeep", "pboost", "lpfb"):
        labels[net] = ("m4", 108.0, at(net + ".tab")[1])
    for net, (metal, x, y) in labels.items():
        pen.label(metal, net, x, y)


def draw_bias(layout):
    top = layout.create_cell("bias")
    pen = Pen(layout, top)
    dr = Drawing(pen)

    # transistors and the resistors of the divider and the replica
    bands_top, bands_right = devices(dr, 0.0, 0.0)
    res_top, right = resistors(dr, bands_right + 2.5, 0.0)
    top_y = max(bands_top, res_top)

    # xfq under xcq, above them, with the loose resistors beside
    edge = pcas_filter(dr, 3.0, top_y + 6.5)
    height = edge[3] + 3.5
    right = max(right, loose_resistors(dr, edge[2] + 1.6, top_y + 4.0))

    # filter resistors in a column, and the capacitors at the right edge
    column = right + 3.5
    column_right = filter_column(dr, column, H + 1.0, FILTERS)
    x, ty = column_right + 6.0, 0.0
    for k, (d, cap, gate) in enumerate(TILES):
        last = k == len(TILES) - 1 or TILES[k + 1][0]["model"][:4] != d["model"][:4]
        ty = tile(dr, x, ty, d, cap, gate, last) + 0.5
    width = x + mos_width(GATE_CAP) + 1.0
    height = max(height, ty, H + 1.0 + FILTER_UNIT["l"] + H + 0.5)

    # substrate ring
    x0, y0, x1, y1 = -2.5, -2.0, width + 1.0, height + 1.0
    ring(pen, x0, y0, x1, y1, "p")
    routes(dr, (x0, y0, x1, y1))
    return top


def main():
    write_gds(draw_bias, "bias")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import heapq
import math
import os
import sys
from array import array
from collections import defaultdict

import klayout.db as db

from devices import *   # noqa: F401,F403  the drawing functions

# routing grid for the lines between groups, metal 3 mostly vertical and metal 4 mostly horizontal
PITCH = 0.8
HALF = 0.15            # half width of a routed line
PAD = 0.25             # half side of a via pad on metal 3 and metal 4
CLEAR = PAD + 0.3      # a node this close to another net's shape cannot hold a pad
FREE, BLOCKED = -1, -2
STEP = ((1.0, 2.0), (2.0, 1.0))   # cost of a step in x and in y, on metal 3 and on metal 4
VIA_COST = 3.0


def distance(a, b):
    """Gap between two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


class Router:
    """A maze router on metal 3 and metal 4 over the block.

    Pins are points on metal 1 or metal 2, each reached from a node of the grid through a short stub on metal 3.
    Every shape on metal 3 or 4 that is not on the grid (pins, plates, hand-drawn lines) blocks the nodes near it.
    """

    def __init__(self, pen):
        self.pen, self.x0, self.y0 = pen, 0.0, 0.0
        self.names, self.index = [], {}
        self.pins = []                       # (net, [(x, y)], metal)
        self.shapes = ([], [])               # off-grid shapes (box, net, spacing) on metal 3 and metal 4
        self.keepouts = []                   # (layer, box, clearance, net)
        self.reserved = {}                   # (layer, node): the one net whose shapes block it, or BLOCKED
        self.access = defaultdict(list)      # net: (layer, node) of its pins
        self.tree = defaultdict(set)         # net: (layer, node) in its routes

    def start(self, x0, y0, x1, y1):
        """Lay the grid over the box, on multiples of the pitch, and block the nodes near every shape."""
        i0, j0 = math.ceil(x0 / PITCH - 1e-6), math.ceil(y0 / PITCH - 1e-6)
        self.x0, self.y0 = i0 * PITCH, j0 * PITCH
        self.nx = math.floor(x1 / PITCH + 1e-6) - i0 + 1
        self.ny = math.floor(y1 / PITCH + 1e-6) - j0 + 1
        size = self.nx * self.ny
        self.owner = [array("i", [FREE]) * size, array("i", [FREE]) * size]
        for layer, box, clear, net in self.keepouts:
            self.block(layer, box, clear, net)

    def net(self, name):
        if name not in self.index:
            self.index[name] = len(self.names)
            self.names.append(name)
        return self.index[name]

    def xy(self, node):
        return self.x0 + (node // self.ny) * PITCH, self.y0 + (node % self.ny) * PITCH

    def nearest(self, x, y):
        i = min(max(round((x - self.x0) / PITCH), 0), self.nx - 1)
        j = min(max(round((y - self.y0) / PITCH), 0), self.ny - 1)
        return i * self.ny + j

    def near(self, box, clear=CLEAR):
        """The nodes strictly within clear of the box."""
        e = 1e-6
        i0 = max(math.ceil((box[0] - clear - self.x0) / PITCH + e), 0)
        i1 = min(math.floor((box[2] + clear - self.x0) / PITCH - e), self.nx - 1)
        j0 = max(math.ceil((box[1] - clear - self.y0) / PITCH + e), 0)
        j1 = min(math.floor((box[3] + clear - self.y0) / PITCH - e), self.ny - 1)
        return [i * self.ny + j for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def block(self, layer, box, clear=CLEAR, net=BLOCKED):
        for n in self.near(box, clear):
            self.owner[layer][n] = BLOCKED
            self.reserved[(layer, n)] = net if self.reserved.get((layer, n), net) == net else BLOCKED

    def shape(self, metal, box, net, spacing=0.3, draw=True):
        """A hand-drawn shape on metal 3 or 4, which others keep spacing from."""
        layer = METALS.index(metal) - 3
        if draw:
            self.pen.box(metal, *box)
        self.shapes[layer].append((box, self.net(net), spacing))
        self.keepouts.append((layer, box, spacing + PAD, self.net(net)))

    def pin(self, net, points, metal):
        self.pins.append((self.net(net), points, metal))

    def bus(self, net, box, metal="m2"):
        """A pin anywhere along a horizontal bus."""
        y = (box[1] + box[3]) / 2
        xs = {g5((box[0] + box[2]) / 2)}
        i0 = math.ceil((box[0] + 0.14 - self.x0) / PITCH)
        i1 = math.floor((box[2] - 0.14 - self.x0) / PITCH)
        xs.update(g5(self.x0 + i * PITCH) for i in range(i0, i1 + 1))
        self.pin(net, [(x, y) for x in sorted(xs)], metal)

    def plate(self, net, box, metal="m1"):
        """A pin anywhere inside a box of metal 1 or 2."""
        def spots(lo, hi, origin, margin):
            found = [g5(origin + k * PITCH) for k in range(math.ceil((lo + margin - origin) / PITCH),
                                                           math.floor((hi - margin - origin) / PITCH) + 1)]
            return found or [g5((lo + hi) / 2)]
        xs, ys = spots(box[0], box[2], self.x0, 0.2), spots(box[1], box[3], self.y0, 0.25)
        self.pin(net, [(x, y) for x in xs for y in ys], metal)

    def _stub(self, x, y, node):
        ax, ay = self.xy(node)
        return [(x - PAD, y - PAD, x + PAD, y + PAD), (min(x, ax) - HALF, y - HALF, max(x, ax) + HALF, y + HALF),
                (ax - HALF, min(y, ay) - HALF, ax + HALF, max(y, ay) + HALF)]

    def _fits(self, net, x, y, layer):
        node = self.nearest(x, y)
        if self.owner[layer][node] not in (FREE, net) and self.reserved.get((layer, node)) != net:
            return None
        boxes = self._stub(x, y, node)
        for box in boxes:
            for n in self.near(box):
                if n != node and self.owner[layer][n] >= 0:
                    return None
            for other, owner, spacing in self.shapes[layer]:
                gap = distance(box, other)
                if (owner != net and gap < spacing - 1e-6) or (owner == net and 1e-6 < gap < 0.3 - 1e-6):
                    return None
        return node, boxes

    def place_pins(self):
        """Choose a point of each pin, nearest the middle of its net first, and draw its via and stub. A pin on
        metal 1 or 2 is reached through a via up to metal 3; one on metal 3 or 4 is reached on its own metal."""
        centre = defaultdict(list)
        for net, points, _ in self.pins:
            centre[net].append(points[len(points) // 2])
        for net, points, metal in self.pins:
            layer = 1 if metal == "m4" else 0
            cx = sum(p[0] for p in centre[net]) / len(centre[net])
            cy = sum(p[1] for p in centre[net]) / len(centre[net])
            for x, y in sorted(points, key=lambda p: abs(p[0] - cx) + abs(p[1] - cy)):
                fit = self._fits(net, x, y, layer)
                if fit:
                    break
            else:
                raise RuntimeError(f"no room for a pin of {self.names[net]} near ({points[0][0]:.2f}, {points[0][1]:.2f})")
            node, boxes = fit
            if metal in ("m1", "m2"):
                via(self.pen, x, y, metal, "m3")
            for box in boxes[1:]:
                self.pen.box(METALS[layer + 3], *box)
            for box in boxes:
                self.block(layer, box, net=net)
                self.shapes[layer].append((box, net, 0.3))
            self.owner[layer][node] = net
            self.access[net].append((layer, node))

    def route(self, order=()):
        """Join the pins of each net, the nets named in order first and then the shortest."""
        nets = sorted(self.access, key=lambda net: (self.names[net] not in order, self._span(net)))
        for net in nets:
            ends = self.access[net]
            cx = sum(self.xy(n)[0] for _, n in ends) / len(ends)
            first = min(ends, key=lambda end: abs(self.xy(end[1])[0] - cx))
            fx, fy = self.xy(first[1])
            self.tree[net].add(first)
            for end in sorted(ends, key=lambda end: abs(self.xy(end[1])[0] - fx) + abs(self.xy(end[1])[1] - fy)):
                if end in self.tree[net]:
                    continue
                path = self._search(net, end)
                if path is None:
                    x, y = self.xy(end[1])
                    raise RuntimeError(f"no route for {self.names[net]} from ({x:.2f}, {y:.2f})")
                self._draw(net, path)

    def _span(self, net):
        xs = [self.xy(n)[0] for _, n in self.access[net]]
        ys = [self.xy(n)[1] for _, n in self.access[net]]
        return max(xs) - min(xs) + max(ys) - min(ys)

    def _search(self, net, end):
        ny, owner, tree = self.ny, self.owner, self.tree[net]
        ti = [n // ny for _, n in tree]
        tj = [n % ny for _, n in tree]
        bi0, bi1, bj0, bj1 = min(ti), max(ti), min(tj), max(tj)

        def h(n):
            i, j = n // ny, n % ny
            return max(bi0 - i, i - bi1, 0) + max(bj0 - j, j - bj1, 0)

        start_layer, start = end
        best = {end: 0.0}
        came = {}
        heap = [(h(start), 0.0, start_layer, start)]
        while heap:
            _, cost, layer, n = heapq.heappop(heap)
            if cost > best.get((layer, n), math.inf):
                continue
            if (layer, n) in tree:
                path = [(layer, n)]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path
            i, j = n // ny, n % ny
            moves = []
            if i > 0:
                moves.append((layer, n - ny, STEP[layer][0]))
            if i < self.nx - 1:
                moves.append((layer, n + ny, STEP[layer][0]))
            if j > 0:
                moves.append((layer, n - 1, STEP[layer][1]))
            if j < ny - 1:
                moves.append((layer, n + 1, STEP[layer][1]))
            moves.append((1 - layer, n, VIA_COST))
            for l2, m, step in moves:
                if owner[l2][m] not in (FREE, net):
                    continue
                c = cost + step
                if c < best.get((l2, m), math.inf):
                    best[(l2, m)] = c
                    came[(l2, m)] = (layer, n)
                    heapq.heappush(heap, (c + h(m), c, l2, m))
        return None

    def _draw(self, net, path):
        for layer, n in path:
            self.owner[layer][n] = net
            self.tree[net].add((layer, n))
        runs, run = [], [path[0]]
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                x, y = self.xy(a[1])
                via(self.pen, x, y, "m3", "m4")
                runs.append(run)
                run = [b]
            else:
                run.append(b)
        runs.append(run)
        for run in runs:
            metal = "m3" if run[0][0] == 0 else "m4"
            points = [self.xy(n) for _, n in run]
            corners = [points[0]] + [q for p, q, r in zip(points, points[1:], points[2:])
                                      if (p[0] == q[0]) != (q[0] == r[0])] + [points[-1]]
            if len(points) == 1:
                continue
            wire(self.pen, metal, corners, 2 * HALF)

    def label(self, net):
        """Label a net at one of its pins' nodes."""
        layer, node = self.access[self.index[net]][0]
        self.pen.label(METALS[layer + 3], net, *self.xy(node))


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
    """The pen, the router, and the devices of one block."""

    def __init__(self, pen, router):
        self.pen, self.r = pen, router

    def row(self, x, y, d, fingers, nets, down, up, rail, tap_top):
        """A row of unit fingers by finger_row with a dummy at each end. Sources on the rail and both dummies
        drop in metal 1 to the tap below, and every other bus is a pin. Returns the right end of the row."""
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
        for net, level in list(down_levels.items()) + list(up_levels.items()):
            if net != rail:
                self.r.bus(net, (x0, level - 0.17, x1, level + 0.17))
        return right

    def single(self, x, y, d, nets, rail=None, tap_top=None, gate="left", diode=False):
        """One device by mos(), source bus below and drain bus above; nets are (source, drain, gate). Sources on
        the rail drop in metal 1 to the tap below. Returns mos()'s result."""
        s, dr, g = nets
        m = mos(self.pen, x, y, d, gate=gate, diode=diode)
        if s == rail:
            for c in m["xc"][0::2]:
                self.pen.box("m1", c - 0.13, tap_top, c + 0.13, m["ys"])
        else:
            self.r.bus(s, m["s"])
        self.r.bus(dr, m["d"])
        if not diode:
            self.r.pin(g, [m["g"]], "m2")
        return m

    def strip(self, kind, x0, x1, y, net=None):
        """A tap strip, p in the substrate or n in an n-well, with a pin on its metal 1 where a net is given."""
        tap(self.pen, x0, y, x1, y + TAPW, kind)
        # metal 1 a little taller than the tap, so that a via's pad on it makes no step
        self.pen.box("m1", x0 + 0.04, y - 0.02, x1 - 0.04, y + TAPW + 0.02)
        if net:
            self.r.plate(net, (x0 + 0.04, y - 0.02, x1 - 0.04, y + TAPW + 0.02))


GAP = 0.7          # between the footprints of neighbouring devices
LIFT = 1.3         # from the bottom of a tap strip to a diffusion with one bus below it


def width(d):
    return mos_width(d) + 0.9      # with the gate pad


def devices(dr, x0, y0):
    """The transistors, in bands from y0 up. Returns the top of the last band and the right end of the widest."""
    pen, r = dr.pen, dr.r
    right = []

    # band 1: reference, start-up and the tail mirror, on the substrate
    ty, top = y0, []
    rail = ty + 0.2
    x = x0
    y = ty + LIFT + 1.5
    x = dr.row(x, y, REF_N, "SSRSS", {"S": ("rsrc", "refa", "ngate"), "R": ("vss", "ngate", "ngate")},
               ["vss", "ngate", "refa", "rsrc"], ["ngate"], "vss", rail) + GAP
    top.append(y + fw(REF_N) + 1.25)
    y = ty + LIFT
    for d, nets, diode in ((SN, ("vss", "kick", "ngate"), False), (SI, ("ngate", "refa", "kick"), False)):
        dr.single(x + 0.9, y, d, nets, "vss", rail, diode=diode)
        x += width(d) + GAP
        top.append(y + fw(d) + 1.25)
    y = ty + LIFT + 1.0
    x = dr.row(x, y, TAIL, "TNNT", {"T": ("vss", "ntd", "ntd"), "N": ("vss", "pbd", "ntd")},
               ["vss", "ntd", "pbd"], ["ntd"], "vss", rail) + GAP
    top.append(y + fw(TAIL) + 1.25)
    y = ty + LIFT
    for d, nets, diode in ((SN, ("vss", "vcd", "ntd"), False), (SMALL, ("vss", "otail", "ntd"), False),
                           (SMALL, ("vss", "pck", "ntd"), False), (MKD, ("d6", "vkd", "vkd"), True),
                           (D1R, ("vss", "rmid", "rmid"), True)):
        dr.single(x + 0.9, y, d, nets, "vss", rail, diode=diode)
        x += width(d) + GAP
        top.append(y + fw(d) + 1.25)
    dr.strip("p", x0, x, ty, "vss")
    right.append(x)

    # band 2: the error pair, the cascode gate's sink copy and diode, and the replica's sink and cascode beside
    # the pocket of xm1r and xd1r, on the substrate
    ty = max(top) + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row(x, y, PAIR, "ABBA", {"A": ("otail", "oa", "d8"), "B": ("otail", "loopa", "rtap")},
               ["otail", "oa", "loopa"], ["d8", "rtap"], None, rail) + GAP
    top.append(y + fw(PAIR) + 1.75)
    y = ty + LIFT
    for d, nets, diode in ((SMALL, ("pck", "pcd", "ncas"), False), (MCD, ("cfoot", "ncd", "ncd"), True),
                           (MCS, ("cdeg", "cmir", "loopb"), False), (MSR, ("rdeg", "rsink", "loopb"), False),
                           (MCR, ("rsink", "rin", "ncas"), False)):
        dr.single(x + 0.9, y, d, nets, "vss", rail, diode=diode)
        x += width(d) + GAP
        top.append(y + fw(d) + 1.25)
    dr.strip("p", x0, x, ty, "vss")
    well = max(top) + 0.3              # bottom of the n-well of bands 3 and 4, which joins the pocket's ring
    x = replica_pocket(dr, x + 0.6, well + 0.2)
    right.append(x)

    # band 3: the reference's pfet mirror and the keeper copy, in the n-well on vdd
    ty = well + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 2.0
    x = dr.row(x, y, REF_P, "ATPAAQTA", {"A": ("vdd", "ntd", "refa"), "T": ("vdd", "ctop", "refa"),
                                          "P": ("vdd", "ngate", "refb"), "Q": ("vdd", "refa", "refa")},
               ["vdd", "ntd", "ctop", "ngate", "refa"], ["refa", "refb"], "vdd", rail) + GAP
    top.append(y + fw(REF_P) + 1.75)
    y = ty + LIFT
    dr.single(x + 0.9, y, MPK, ("vdd", "vkd", "refa"), "vdd", rail)
    x += width(MPK) + GAP
    top.append(y + fw(MPK) + 1.25)
    dr.strip("n", x0, x, ty, "vdd")
    right.append(x)

    # band 4: the cascode gate's mirror, the booster load copy, and the copies of m3 and its cascode
    ty = max(top) + 0.5
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row(x, y, REF_P, "MCCMMCCM", {"M": ("vdd", "cmir", "cmir"), "C": ("vdd", "ncd", "cmir")},
               ["vdd", "cmir", "ncd"], ["cmir"], "vdd", rail) + GAP
    top.append(y + fw(REF_P) + 1.25)
    x = dr.row(x, y, BOOST, "BSBSB", {"B": ("vdd", "pbd", "pbd"), "S": ("vdd", "rgate", "pbd")},
               ["vdd", "pbd", "rgate"], ["pbd"], "vdd", rail) + GAP
    top.append(y + fw(BOOST) + 1.25)
    y = ty + LIFT
    for d, nets, diode in ((MPC, ("pbs", "pcd", "pcd"), True), (C3R, ("r3d", "rsum", "pcas"), False),
                           (M3R, ("rsrc3", "r3d", "rx"), False)):
        dr.single(x + 0.9, y, d, nets, "vdd", rail, diode=diode)
        x += width(d) + GAP
        top.append(y + fw(d) + 1.25)
    dr.strip("n", x0, x, ty, "vdd")
    right.append(x)
    pen.box("nwell", x0 - 0.6, well, max(right[2:]) + 0.2, max(top) + 0.3)

    # band 5: the error amplifier's load and the start-up pull-up on vdd, the clamp copy in its own n-well on rin,
    # and the clamp gate's follower and copy in their own n-well on ctop
    ty = max(top) + 0.3 + 1.7
    rail, top, x = ty + 0.2, [], x0
    y = ty + LIFT + 1.0
    x = dr.row(x, y, LOAD, "ABBA", {"A": ("vdd", "oa", "oa"), "B": ("vdd", "loopa", "oa")},
               ["vdd", "oa", "loopa"], ["oa"], "vdd", rail) + GAP
    top.append(y + fw(LOAD) + 1.25)
    y = ty + LIFT
    dr.single(x + 0.9, y, SP, ("vdd", "kick", "vss"), "vdd", rail)
    x += width(SP) + GAP
    top.append(y + fw(SP) + 1.25)
    dr.strip("n", x0, x, ty, "vdd")
    pen.box("nwell", x0 - 0.6, ty - 0.3, x + 0.2, max(top) + 0.3)
    for d, net, parts in ((MRC, "rin", [(MRC, ("rin", "vss", "vclamp"), False)]),
                          (FOLLOW, "ctop", [(FOLLOW, ("ctop", "vss", "rin"), False), (FOLLOW, ("ctop", "vcd", "vcd"), True)])):
        x += 2.2
        start = x
        for d, nets, diode in parts:
            dr.single(x + 0.9, y, d, nets, net, rail, diode=diode)
            x += width(d) + GAP
            top.append(y + fw(d) + 1.25)
        dr.strip("n", start, x, ty, net)
        pen.box("nwell", start - 0.6, ty - 0.3, x + 0.2, max(top) + 0.3)
    right.append(x)
    return max(top) + 0.3, max(right)


def replica_pocket(dr, x, ring_top):
    """Deep n-well with the p-wells of xd1r (left, body rmid) and xm1r (right, body rin), drawn as the core draws
    xd1 and m1. x is the left end of its n-well ring and ring_top the top of that ring. Returns the right end."""
    pen, r = dr.pen, dr.r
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
    r.bus("rmid", d1["s"])
    r.bus("rgate", d1["d"])

    # xm1r, mirrored so that its source (rin) is on top, next to its body tap, and its drain bus below
    a = p2y0 + 1.35
    c0 = a + fw(M1R) / 2
    m1 = ymirror(c0, mos(pen.at(0, 2 * c0, my=True), p2x0 + 1.0, a, M1R, gate="left"))
    yt = a + fw(M1R) + 0.8
    tap(pen, p2x0 + 0.15, yt, p2x1 - 0.15, yt + 0.41, "p")
    for c in m1["xc"][0::2]:
        pen.box("m1", c - 0.13, m1["ys"], c + 0.13, yt + 0.2)
    r.bus("rin", m1["s"])
    r.bus("rx", m1["d"])
    r.pin("rgate", [m1["g"]], "m2")

    # the n-tap ring on vdd
    m = (0.4 + 1.03 - TAPW) / 2 - 0.4
    r.plate("vdd", (dx0 + m + 0.5, dy0 + m + 0.04, dx1 - m - 0.5, dy0 + m + TAPW - 0.04))
    return dx1 + 0.4


H = 2.08           # length of a resistor head


def string(dr, x, y, d, nodes, pins, rail, pitch=None, dummies=True):
    """Units of d in series, side by side from x with bodies from y up, joined alternately at their bottom and top
    heads in metal 1. nodes are the nets along the string, from the first unit's bottom head on, and the ones
    in pins get a pin. A dummy with both heads on the rail closes each end. Returns the right end."""
    pen, w = dr.pen, d["w"]
    pitch = pitch or w + 0.6
    n = len(nodes) - 1
    count = n + 2 * dummies
    units = res_row(pen, x, y, d, count, pitch)
    if dummies:
        for a in (units[0], units[-1]):
            pen.box("m1", a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y + d["l"] + 2.0)
            dr.r.plate(rail, (a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y))
        units = units[1:-1]
    heads = {"b": (y - 2.0, y), "t": (y + d["l"], y + d["l"] + 2.0)}
    for k, net in enumerate(nodes):
        # node k joins unit k - 1 and unit k, at the top for odd k and at the bottom for even k
        y0, y1 = heads["t" if k % 2 else "b"]
        a = units[max(k - 1, 0)][0] - w / 2 + 0.03
        b = units[min(k, n - 1)][0] + w / 2 - 0.03
        pen.box("m1", a, y0, b, y1)
        if net in pins:
            dr.r.plate(net, (a, y0, b, y1))
    return x + (count - 1) * pitch + w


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
    right.append(string(dr, x0, y, RD, ["rdeg", "rdeg2", "rdeg3", "rdeg4", "vss"], {"rdeg", "vss"}, "vss"))
    y += RD["l"] + 2 * H + SPLIT

    # replica of r4, tapped at 7/8
    right.append(string(dr, x0, y, R4R, ["rsum", "rtap", "r4n2", "r4n3", "r4n4", "r4n5", "r4n6", "r4n7", "vss"],
                        {"rsum", "rtap", "vss"}, "vss"))
    y += R4R["l"] + 2 * H + SPLIT

    # replicas of rs and r1 over an n-well on vdd, as in the core
    well = y - H - 0.6
    right.append(string(dr, x0, y, RSR, ["vdd", "rs1", "rs2", "rs3", "rsrc3"], {"vdd", "rsrc3"}, "vdd"))
    y += RSR["l"] + 2 * H + SPLIT
    right.append(string(dr, x0, y, R1R, ["vdd", "r1n1", "r1n2", "r1n3", "r1n4", "r1n5", "r1n6", "r1n7", "rx"],
                        {"vdd", "rx"}, "vdd"))
    y += R1R["l"] + H
    dr.strip("n", x0, max(right[-2:]), y + 0.6, "vdd")
    pen.box("nwell", x0 - 0.6, well, max(right[-2:]) + 0.6, y + 0.6 + TAPW + 0.3)
    y += 0.6 + TAPW + 0.3 + 1.5 + H

    # supply divider, fourteen units from vdd down to vss
    right.append(string(dr, x0, y, DIV, ["vdd"] + [f"d{k}" for k in range(13, 0, -1)] + ["vss"],
                        {"vdd", "d9", "d8", "d6", "vss"}, "vss"))

    y += DIV["l"] + H
    return y, max(right)


def loose_resistors(dr, x, y):
    """The cascode gate's two degeneration copies, side by side between dummies, then xrb and xrt, from x with
    bodies from y up. Returns the right end."""
    pen, w = dr.pen, RDEG["w"]
    units = res_row(pen, x, y, RDEG, 4, w + 0.6)
    for a in (units[0], units[3]):
        pen.box("m1", a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y + RDEG["l"] + 2.0)
        dr.r.plate("vss", (a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y))
    top = (units[1][0] - w / 2 + 0.03, y + RDEG["l"], units[2][0] + w / 2 - 0.03, y + RDEG["l"] + 2.0)
    pen.box("m1", *top)
    dr.r.plate("vss", top)
    for a, net in zip(units[1:3], ("cdeg", "cfoot")):
        dr.r.plate(net, (a[0] - w / 2 + 0.03, y - 2.0, a[0] + w / 2 - 0.03, y))
    x = units[3][0] + w / 2 + 1.4
    for d, bottom, top in ((RB, "rsrc", "vss"), (RT, "vdd", "pbs")):
        res_row(pen, x, y, d, 1, 0)
        dr.r.plate(bottom, (x + 0.03, y - 2.0, x + d["w"] - 0.03, y))
        dr.r.plate(top, (x + 0.03, y + d["l"], x + d["w"] - 0.03, y + d["l"] + 2.0))
        x += d["w"] + 1.4
    return x - 1.4


# filters: each capacitor a mos gate with a mim over it
GATE_CAP = dict(model="nfet", w=136, l=8, nf=8)          # xcs, xcf, xck
GATE_CAP_LVT = dict(model="nfet_lvt", w=136, l=8, nf=8)  # xct, xcl
GATE_CAP_P = dict(model="pfet", w=136, l=8, nf=8)        # xcp, in an n-well on vdd
LPFB_CAP = dict(model="nfet", w=160, l=8, nf=8)          # xcb
LOOP_CAP = dict(model="nfet", w=72, l=8, nf=4)           # xcc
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


def plate_keepout(r, cx0, cy0, cap, net, gate):
    """Tell the router about a mim: its metal 3 plate (net) and its metal 4 cover (gate)."""
    r.shape("m3", (cx0 - 0.14, cy0 - 0.14, cx0 + cap["w"] + 0.14, cy0 + cap["l"] + 0.14), net, PLATE_SPACE, draw=False)
    r.shape("m4", (cx0 - 0.14, cy0 - 0.14, cx0 + cap["w"] + 0.14, cy0 + cap["l"] + 0.14), gate, draw=False)


def tile(dr, x, ty, d, cap, gate, cover_tap=False):
    """A mos capacitor with its mim over it: gate and top plate on the line, the rest on the rail (vss for an
    nfet, vdd for a pfet in its n-well). x is the left end of the diffusion and ty the bottom of the tap strip
    under it. Returns the top of the tile."""
    pen, r = dr.pen, dr.r
    pfet = d["model"].startswith("pfet")
    rail = "vdd" if pfet else "vss"
    y, W = ty + LIFT, mos_width(d)
    m = moscap(pen, x, y, d, gate="left")
    for c in m["xc"]:
        pen.box("m1", c - 0.13, ty + 0.2, c + 0.13, m["ys"])
    dr.strip("n" if pfet else "p", x - 1.0, x + W + 0.2, ty, rail)
    r.pin(gate, [m["g"]], "m2")

    # mim centred on the diffusion; its plate reaches the rail bus through a tab past the capm
    cx0, cy0 = g5(x + (W - cap["w"]) / 2), g5(y + (fw(d) - cap["l"]) / 2)
    cover = mim(pen, cx0, cy0, cap, cy0 + cap["l"])
    plate_keepout(r, cx0, cy0, cap, rail, gate)
    pen.box("m3", cx0 + cap["w"] - 1.0, y - 0.75, x + W - 0.05, cy0 + 1.0)
    via(pen, x + W - 0.3, m["ys"], "m2", "m3")

    # the cover runs out on metal 4 past the plate's left edge, where the router meets it
    ym = g5(cy0 + cap["l"] / 2)
    tab = (x - 2.6, ym - 0.25, cover[0] + 1.0, ym + 0.25)
    r.shape("m4", tab, gate)
    r.pin(gate, [(x - 2.35, ym)], "m4")
    top = y + fw(d) + 0.8
    if cover_tap:
        # no diffusion may lie more than 15 um from a tap of its kind (LU.2, LU.3), and the next tile's is not
        dr.strip("n" if pfet else "p", x - 1.0, x + W + 0.2, top + 0.3, rail)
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
    pen, r = dr.pen, dr.r
    units = res_row(pen, x, y, FILTER_UNIT, 3 * len(filters), THIN)
    for k, (inp, out) in enumerate(filters):
        a, b = serpentine(pen, units, 3 * k, 3, FILTER_UNIT, y)
        r.plate(inp, a)
        r.plate(out, b)
    x = units[-1][0] + FILTER_UNIT["w"] / 2 + 1.3
    units = res_row(pen, x, y, LPFB_UNIT, 3, THIN)
    a, b = serpentine(pen, units, 0, 3, LPFB_UNIT, y)
    r.plate("d9", a)
    r.plate("lpfb", b)
    x = units[-1][0] + LPFB_UNIT["w"] / 2 + 1.3
    res_row(pen, x, y, RTB, 1, 0)
    r.plate("pbs", (x + 0.03, y - 2.0, x + RTB["w"] - 0.03, y))
    r.plate("vss", (x + 0.03, y + RTB["l"], x + RTB["w"] - 0.03, y + RTB["l"] + 2.0))
    return x + RTB["w"]


def pcas_filter(dr, x, y):
    """xfq in straight units under the plate of xcq, from x with bodies from y up. Returns the mim's box."""
    pen, r = dr.pen, dr.r
    pitch = 0.95
    units = res_row(pen, x, y, PCAS_UNIT, PCAS_UNITS, pitch)
    a, b = serpentine(pen, units, 0, PCAS_UNITS, PCAS_UNIT, y)
    span = (PCAS_UNITS - 1) * pitch + PCAS_UNIT["w"]
    cx0 = g5(x + span / 2 - PCAS_MIM["w"] / 2)
    cy0 = g5(y + PCAS_UNIT["l"] / 2 - PCAS_MIM["l"] / 2)
    cover = mim(pen, cx0, cy0, PCAS_MIM, cy0 + PCAS_MIM["l"])
    plate_keepout(r, cx0, cy0, PCAS_MIM, "vdd", "pcas")
    edge = (cx0 - 0.14, cy0 - 0.14, cx0 + PCAS_MIM["w"] + 0.14, cy0 + PCAS_MIM["l"] + 0.14)

    # ends out on metal 2 under the plate, past its edge
    reach = PLATE_SPACE + 0.6
    for net, head, end in (("pcd", a, edge[0] - reach), ("pcas", b, edge[2] + reach)):
        hx, hy = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
        via(pen, hx, hy, "m1", "m2")
        wire(pen, "m2", [(hx, hy), (end, hy)], 0.3)
        r.pin(net, [(end, hy)], "m2")

    # plate to vdd through a tab at the bottom, top plate to pcas through one at the top
    tab = (edge[0] + 2.0, edge[1] - 2.5, edge[0] + 3.0, edge[1] + 0.5)
    r.shape("m3", tab, "vdd")
    r.pin("vdd", [((tab[0] + tab[2]) / 2, tab[1] + 0.25)], "m3")
    ym = edge[3] + 1.6
    tab = (cover[0] + 2.0, cover[3] - 1.0, cover[0] + 3.0, ym + 0.25)
    r.shape("m4", tab, "pcas")
    r.pin("pcas", [((tab[0] + tab[2]) / 2, ym)], "m4")
    return edge


TILES = [(LOOP_CAP, LOOP_MIM, "loopb"), (GATE_CAP_LVT, MIM, "ntail"), (GATE_CAP, MIM, "nsink"),
         (GATE_CAP, MIM, "ncas"), (GATE_CAP, MIM, "vkeep"), (GATE_CAP_LVT, MIM, "vclamp"),
         (LPFB_CAP, LPFB_MIM, "lpfb"), (GATE_CAP_P, MIM, "pboost")]
FILTERS = [("ntd", "ntail"), ("loopb", "nsink"), ("ncd", "ncas"), ("vkd", "vkeep"), ("vcd", "vclamp"),
           ("pbd", "pboost")]
PORTS = ["vdd", "vss", "nsink", "ncas", "pboost", "pcas", "ntail", "vkeep", "vclamp", "lpfb", "rx", "loopa", "loopb",
         "refa", "refb", "rsrc", "ngate", "rin", "rsink", "rdeg"]


def draw_bias(layout):
    top = layout.create_cell("bias")
    pen = Pen(layout, top)
    r = Router(pen)
    dr = Drawing(pen, r)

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
    r.plate("vss", (x0 + 0.04, y0 + 0.04, x1 - 0.04, y0 + TAPW - 0.04))
    r.start(x0 + TAPW + 0.6, y0 + TAPW + 0.6, x1 - TAPW - 0.6, y1 - TAPW - 0.6)
    r.place_pins()
    r.route(["vss", "vdd"])
    for net in PORTS:
        r.label(net)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_bias(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

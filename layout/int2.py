import math
import os
import sys

import klayout.db as db

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "bound": (235, 4),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("int2")
index = {name: layout.layer(*ld) for name, ld in {**L, **{"t_" + k: v for k, v in TEXT.items()}}.items()}


def g(v):
    return round(v / 0.005) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def s5(v):
    return g(v) / 1000


def sq(layer, x, y, s):
    cx, cy, h = g(x), g(y), g(s / 2)   # the centre on the grid keeps a cut its size
    top.shapes(index[layer]).insert(db.Box(cx - h, cy - h, cx + h, cy + h))


def label(layer, text, x, y):
    top.shapes(index["t_" + layer]).insert(db.Text(text, db.Trans(g(x), g(y))))


def via1(x, y):
    sq("via1", x, y, 0.15)
    rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(x, y):
    sq("via2", x, y, 0.2)
    rect("m2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
    rect("m3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(x, y):
    sq("via3", x, y, 0.2)
    rect("m3", x - 0.19, y - 0.17, x + 0.19, y + 0.17)
    rect("m4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def column(n_len, pitch, size, margin):
    """positions of n cuts of size along a span, centred"""
    n = max(1, int((n_len - 2 * margin - size) / pitch) + 1)
    span = (n - 1) * pitch
    return [n_len / 2 - span / 2 + i * pitch for i in range(n)]


# devices

NMOS = {"nfet": (False, False), "nfet_lvt": (False, True), "pfet": (True, False), "pfet_lvt": (True, True)}


class Mos:
    """one diffusion of fingers; strips[i] and gates[i] name the nets left to right"""

    def __init__(self, name, kind, w, l, strips, gates, gap=None):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.strips, self.gates = strips, gates
        self.gap = gap if gap is not None else 0.06
        self.p = l + 2 * self.gap + 0.17
        self.end = self.gap + 0.17 + 0.06
        self.width = 2 * self.end + len(gates) * l + (len(gates) - 1) * (2 * self.gap + 0.17)
        self.shared = len(set(gates)) == 1 or l < 0.5

    def strip_x(self, i):
        return self.end - self.gap - 0.085 + i * self.p

    def gate_x(self, i):
        return self.end + i * self.p + self.l / 2

    def draw(self, x0, ysd, up):
        """ysd: the diffusion edge on the source/drain side; up: that side faces up (gate below)"""
        s = -1 if up else 1
        w, l = self.w, self.l
        yd0, yd1 = (ysd - w, ysd) if up else (ysd, ysd + w)
        pmos, lvt = NMOS[self.kind]
        rect("diff", x0, yd0, x0 + self.width, yd1)
        rect("psdm" if pmos else "nsdm", x0 - 0.125, yd0 - 0.125, x0 + self.width + 0.125, yd1 + 0.125)
        pins = []
        cuts = [s5(yd0 + c) - yd0 for c in column(w, 0.36, 0.17, 0.08)]
        for i, net in enumerate(self.strips):
            x = s5(x0 + self.strip_x(i))
            for c in cuts:
                sq("licon", x, yd0 + c, 0.17)
                sq("mcon", x, yd0 + c, 0.17)
            rect("li", x - 0.085, yd0 + cuts[0] - 0.165, x + 0.085, yd0 + cuts[-1] + 0.165)
            e0, e1 = yd0 + cuts[0] - 0.145, yd0 + cuts[-1] + 0.145
            if up:
                rect("m1", x - 0.115, e0, x + 0.115, ysd)
            else:
                rect("m1", x - 0.115, ysd, x + 0.115, e1)
            pins.append(("sd", x, ysd, net))
        # gates: poly fingers to a bar (or a pad each) beyond the diffusion
        yb = (yd1 + 0.2) if not up else (yd0 - 0.2)   # near edge of the poly bar
        far = yb + s * 0.37
        ymid = s5(yb + s * 0.185)
        for i in range(len(self.gates)):
            gx = x0 + self.gate_x(i)
            rect("poly", gx - l / 2, yd0 - 0.13 if not up else yd1 + 0.13, gx + l / 2, ymid)
        groups = []
        if self.shared:
            groups.append((list(range(len(self.gates))), self.gates[0]))
        else:
            groups = [([i], net) for i, net in enumerate(self.gates)]
        for fingers, net in groups:
            xs = [x0 + self.gate_x(i) for i in fingers]
            a, b = xs[0] - l / 2, xs[-1] + l / 2
            if b - a < 0.33:
                a, b = (a + b) / 2 - 0.165, (a + b) / 2 + 0.165
            pads = [s5(p) for p in (xs if len(xs) > 1 else [(a + b) / 2])]
            a, b = min(a, pads[0] - 0.165), max(b, pads[-1] + 0.165)
            rect("poly", a, yb, b, far)
            for x in pads:
                sq("licon", x, ymid, 0.17)
                sq("mcon", x, ymid, 0.17)
            rect("li", pads[0] - 0.085, ymid - 0.165, pads[-1] + 0.085, ymid + 0.165)
            m = max(0.145, 0.2 - (pads[-1] - pads[0]) / 2)
            rect("m1", pads[0] - m, ymid - 0.115, pads[-1] + m, ymid + 0.115)
            pins.append(("g", (pads[0] + pads[-1]) / 2, ymid + s * 0.115, net))
        rect("npc", x0 - 0.1, yb, x0 + self.width + 0.1, far + s * 0.1)
        self.box = (x0, min(yd0, far, yb), x0 + self.width, max(yd1, far, yb))
        if lvt:
            rect("lvtn", x0 - 0.18, min(yd0, yd1) - 0.31, x0 + self.width + 0.18, max(yd0, yd1) + 0.31)
        return pins


class Tap:
    """a strip of substrate (p+) or well (n+) tap with one metal strip"""

    def __init__(self, name, well, w, net):
        self.name, self.well, self.w, self.net = name, well, w, net
        self.width = 0.41
        self.kind = "ntap" if well else "ptap"

    def draw(self, x0, ysd, up):
        yd0, yd1 = (ysd - self.w, ysd) if up else (ysd, ysd + self.w)
        rect("tap", x0, yd0, x0 + self.width, yd1)
        rect("nsdm" if self.well else "psdm", x0 - 0.125, yd0 - 0.125, x0 + self.width + 0.125, yd1 + 0.125)
        x = s5(x0 + self.width / 2)
        cuts = [s5(yd0 + c) - yd0 for c in column(self.w, 0.36, 0.17, 0.12)]
        for c in cuts:
            sq("licon", x, yd0 + c, 0.17)
            sq("mcon", x, yd0 + c, 0.17)
        rect("li", x - 0.085, yd0 + cuts[0] - 0.165, x + 0.085, yd0 + cuts[-1] + 0.165)
        if up:
            rect("m1", x - 0.115, yd0 + cuts[0] - 0.145, x + 0.115, ysd)
        else:
            rect("m1", x - 0.115, ysd, x + 0.115, yd0 + cuts[-1] + 0.145)
        self.box = (x0, yd0, x0 + self.width, yd1)
        return [("sd", x, ysd, self.net)]


def pins_of(dev, x0):
    """the x of each pin before drawing, in the order draw() returns them"""
    if isinstance(dev, Tap):
        return [("sd", x0 + dev.width / 2, dev.net)]
    out = [("sd", x0 + dev.strip_x(i), net) for i, net in enumerate(dev.strips)]
    if dev.shared:
        xs = [x0 + dev.gate_x(i) for i in range(len(dev.gates))]
        out.append(("g", (xs[0] + xs[-1]) / 2 if len(xs) > 1 else xs[0], dev.gates[0]))
    else:
        out += [("g", x0 + dev.gate_x(i), net) for i, net in enumerate(dev.gates)]
    return out


# rows, zones and risers

class Pin:
    def __init__(self, x, net, layer="m1"):
        self.x, self.net, self.layer, self.y = x, net, layer, None


class Zone:
    """a band of horizontal met2 tracks; pins reach it from one side (or through it)"""

    def __init__(self, name):
        self.name, self.pins, self.tracks, self.slots = name, [], {}, 0

    def add(self, x, net, layer="m1"):
        p = Pin(x, net, layer)
        self.pins.append(p)
        return p


class Row:
    """devices left to right; up: their source/drain side faces up"""

    def __init__(self, name, items, up, sd=None, gate=None, well=False):
        self.name, self.items, self.up, self.well = name, items, up, well
        self.height = max(d.w for _, d in items) + 0.6
        self.pins = []
        for x, d in items:
            self.pins.append([[kind, x_, net, None] for kind, x_, net in pins_of(d, x)])
        for dev in self.pins:
            for p in dev:
                zone = sd if p[0] == "sd" else gate
                if zone is not None:
                    p[3] = zone.add(p[1], p[2])


class Pair:
    """a row of n devices (gates below) under a row of p devices (gates above), sources and drains between;
    a strip with the same net in both runs straight through"""

    def __init__(self, name, columns, gate_n, low, mid, high, gate_p):
        self.n = Row(name + "n", [(x, n) for x, n, p in columns if n], True, None, gate_n)
        self.p = Row(name + "p", [(x, p) for x, n, p in columns if p], False, None, gate_p, well=True)
        self.low, self.mid, self.high = low, mid, high
        nstrips = {round(p[1], 3): p for dev in self.n.pins for p in dev if p[0] == "sd"}
        pstrips = {round(p[1], 3): p for dev in self.p.pins for p in dev if p[0] == "sd"}
        for x, p in nstrips.items():
            q = pstrips.get(x)
            if q is not None and q[2] == p[2]:
                p[3] = mid.add(p[1], p[2])
                p[3].through = q
                q[3] = "through"
            else:
                p[3] = low.add(p[1], p[2])
        for x, q in pstrips.items():
            if q[3] is None:
                q[3] = high.add(q[1], q[2])


class Gap:
    def __init__(self, height):
        self.height = height


def place(items, x, gap=0.6):
    out = []
    for d in items:
        if d is None:
            x += gap
            continue
        out.append((x, d))
        x += d.width + gap
    return out, x


TRACK = 0.6


def pack(zone, risers):
    spans = {}
    for p in zone.pins:
        a, b = spans.get(p.net, (p.x, p.x))
        spans[p.net] = (min(a, p.x), max(b, p.x))
    for net, (a, b) in list(spans.items()):
        for r in risers.get(net, []):
            if r.lo <= zone.k <= r.hi:
                spans[net] = (min(spans[net][0], r.x), max(spans[net][1], r.x))
    ends = []
    for net, (a, b) in sorted(spans.items(), key=lambda t: t[1][0]):
        a, b = a - 0.25, b + 0.25
        for k, e in enumerate(ends):
            if e + 0.35 < a:
                ends[k] = b
                break
        else:
            k = len(ends)
            ends.append(b)
        zone.tracks[net] = (k, a, b)
    zone.slots = len(ends)
    zone.height = max(1, zone.slots) * TRACK + 0.5


class Riser:
    def __init__(self, net, x, lo, hi):
        self.net, self.x, self.lo, self.hi = net, x, lo, hi


def risers_for(stack, forced, keepout, bounds):
    """one vertical met3 line for each net that is in more than one zone"""
    zones = [e for e in stack if isinstance(e, Zone)]
    where = {}
    for z in zones:
        for p in z.pins:
            where.setdefault(p.net, []).append((z.k, p.x))
    risers, used = {}, []
    for net, (x, lo, hi) in forced.items():
        ks = [k for k, _ in where.get(net, [])]
        r = Riser(net, x, min(ks + [lo]), max(ks + [hi]))
        risers.setdefault(net, []).append(r)
        used.append(r)
    for net in sorted(where, key=lambda n: -len(where[n])):
        if net in forced:
            continue
        ks = {k for k, _ in where[net]}
        if len(ks) < 2:
            continue
        lo, hi = min(ks), max(ks)
        want = sum(x for _, x in where[net]) / len(where[net])
        a, b = bounds
        for step in range(400):
            x = want + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1)
            if not a <= x <= b:
                continue
            if any(abs(x - r.x) < 0.8 and r.lo <= hi and lo <= r.hi for r in used):
                continue
            if any(x0 <= x <= x1 and k0 <= hi and lo <= k1 for x0, x1, k0, k1 in keepout):
                continue
            break
        else:
            raise SystemExit(f"no room for the riser of {net}")
        r = Riser(net, x, lo, hi)
        risers.setdefault(net, []).append(r)
        used.append(r)
    return risers


WIRES = {}


def wire(net, layer, x0, y0, x1, y1):
    rect(layer, x0, y0, x1, y1)
    WIRES.setdefault(net, db.Region()).insert(db.Box(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1))))


def build(stack, y, forced, keepout, bounds, top_gap):
    """place the stack bottom up from y, draw rows, tracks, stubs and risers"""
    k = 0
    for e in stack:
        if isinstance(e, Zone):
            e.k = k
        k += 1
    for i, e in enumerate(stack):
        e.index = i
    for e in stack:
        if isinstance(e, Zone):
            e.k = e.index
    risers = risers_for(stack, forced, keepout(), bounds)
    for e in stack:
        if isinstance(e, Zone):
            pack(e, risers)
    for e in stack:
        e.y = y
        y += e.height
    for net in forced:
        for r in risers[net]:
            r.top = y + top_gap
    for e in stack:
        if isinstance(e, Row):
            draw_row(e)
        elif hasattr(e, "draw"):
            e.draw()
    ymap = {}
    for e in stack:
        if isinstance(e, Zone):
            for net, (slot, a, b) in e.tracks.items():
                yt = e.y + 0.25 + TRACK / 2 + slot * TRACK
                ymap[(e.k, net)] = yt
                wire(net, "m2", a, yt - 0.15, b, yt + 0.15)
            for p in e.pins:
                yt = ymap[(e.k, p.net)]
                stub(p, yt)
    for net, rs in risers.items():
        for r in rs:
            ys = [ymap[(k, net)] for k in range(r.lo, r.hi + 1) if (k, net) in ymap]
            top_y = getattr(r, "top", None)
            y0, y1 = min(ys), max(ys + ([top_y] if top_y is not None else []))
            y1 = max(y1, y0 + 0.5)
            wire(net, "m3", r.x - 0.17, y0 - 0.2, r.x + 0.17, y1 + 0.2)
            for yt in ys:
                via2(r.x, yt)
            r.y0, r.y1 = y0, y1
    return risers, y


def stub(p, yt):
    if p.layer == "m1":
        if hasattr(p, "through"):
            yb = p.through[4]
            wire(p.net, "m1", p.x - 0.115, min(p.y, yb), p.x + 0.115, max(p.y, yb))
        else:
            wire(p.net, "m1", p.x - 0.115, min(p.y, yt), p.x + 0.115, max(p.y, yt))
        via1(p.x, yt)
    elif p.layer == "m3":
        wire(p.net, "m3", p.x - 0.25, min(p.y, yt - 0.2), p.x + 0.25, max(p.y, yt + 0.2))
        via2(p.x, yt)
    else:
        wire(p.net, "m4", p.x - 0.25, min(p.y, yt - 0.2), p.x + 0.25, max(p.y, yt + 0.2))
        via3(p.x, yt)
        via2(p.x, yt)
        rect("m3", p.x - 0.25, yt - 0.25, p.x + 0.25, yt + 0.25)


def draw_row(row):
    ysd = row.y + row.height if row.up else row.y
    boxes = []
    for (x, d), pins in zip(row.items, row.pins):
        drawn = d.draw(x, ysd, row.up)
        boxes.append(d.box)
        for p, (kind, x_, y_, net) in zip(pins, drawn):
            if isinstance(p[3], Pin):
                p[3].y = y_
            p.append(y_)
    row.ysd = ysd
    row.box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    if row.well:
        x0, y0, x1, y1 = row.box
        rect("nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


def mim(x, y, w, l):
    """one cap_mim_m3_1: capm over a met3 plate, via3 to the met4 top plate"""
    rect("capm", x, y, x + w, y + l)
    rect("m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    for cx in column(w, 0.4, 0.2, 0.3):
        for cy in column(l, 0.4, 0.2, 0.3):
            sq("via3", x + cx, y + cy, 0.2)
    rect("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


class MimRow:
    """capacitors whose plates reach down into one zone: top plate on met4, bottom plate on met3"""

    def __init__(self, items, zone):
        self.items, self.zone = items, zone
        self.height = max(s for _, s, _, _ in items) + 0.5
        self.pins = []
        for x, s, tnet, bnet in items:
            self.pins.append((zone.add(x + 0.3 * s, tnet, "m4"), zone.add(x + 0.7 * s, bnet, "m3")))

    def keepout(self):
        return [(x - 1.7, x + s + 1.7, self.zone.index, self.index) for x, s, _, _ in self.items]

    def draw(self):
        for (x, s, _, _), (pt, pb) in zip(self.items, self.pins):
            y = self.y + 0.25
            mim(x, y, s, s)
            pt.y = y + 0.2
            pb.y = y - 0.14


def ring(x0, y0, x1, y1):
    """p+ substrate guard ring on li (no metal, so that wires cross it)"""
    t = 0.5
    for a, b, c, d in [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]:
        rect("tap", a, b, c, d)
        rect("li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
    rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + t + 0.125)
    rect("psdm", x0 - 0.125, y1 - t - 0.125, x1 + 0.125, y1 + 0.125)
    rect("psdm", x0 - 0.125, y0 - 0.125, x0 + t + 0.125, y1 + 0.125)
    rect("psdm", x1 - t - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for cx in column(x1 - x0 - 2 * t, 0.5, 0.17, 0.2):
        sq("licon", x0 + t + cx, y0 + t / 2, 0.17)
        sq("licon", x0 + t + cx, y1 - t / 2, 0.17)
    for cy in column(y1 - y0, 0.5, 0.17, 0.2):
        sq("licon", x0 + t / 2, y0 + cy, 0.17)
        sq("licon", x1 - t / 2, y0 + cy, 0.17)


def fingers(w, wmax, even=False):
    """(fingers, finger width): the fewest fingers at most wmax wide whose width is on the 5 nm grid"""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    while True:
        if (not even or nf % 2 == 0) and abs(w / nf * 200 - round(w / nf * 200)) < 1e-6:
            return nf, w / nf
        nf += 1


def alt(a, b, nf):
    """strips of nf fingers, a at both ends for even nf"""
    return [a if i % 2 == 0 else b for i in range(nf + 1)]


# capacitor array

UNIT = 4.85                       # Ch = 0.05 pF
PX, PY = 6.5, 12.35               # plates 1.37 um apart (capm.2b), channels of 7.5 um
COLS, ROWS = 12, 11               # 10 x 9 units and a ring of dummies
AXIS = (5 * PX + UNIT + 6 * PX) / 2
TOP_NETS = ["sp_n", "sp", "cxsp"]                 # summing-node plates, met4 then met3 tracks
BOT_NETS = ["ap", "dp", "v2p", "cxop", "vss"]     # far plates, met3 then met2 tracks
TOP_Y = [1.65, 2.45, 3.25]                        # above the capm below: 1.34 um to unrelated met3
BOT_Y = [4.1, 4.8, 5.5, 6.2, 6.9]
LEFT_TOP = {"sp_n": -1.2, "sp": -2.4, "cxsp": -3.6}
LEFT_BOT = {"ap": -5.0, "dp": -5.8, "v2p": -6.6, "cxop": -7.4, "vss": -8.2}
MIRROR = {"sp_n": "sn_n", "sp": "sn", "cxsp": "cxsn", "ap": "an", "dp": "dn", "v2p": "v2n", "cxop": "cxon", "vss": "vss"}
SIDE = {"S": ("sp_n", "ap"), "D": ("sp_n", "dp"), "F": ("sp", "v2p"), "X": ("cxsp", "cxop")}


def groups():
    """common centroid on each half (5 x 9): point pairs about the half's centre"""
    cells = [(i, j) for j in range(9) for i in range(5)]
    reps = [(i, j) for i, j in cells if (j, i) > (8 - j, 4 - i)]
    reps.sort(key=lambda c: (abs(c[0] - 2) + abs(c[1] - 4), c[1], c[0]))
    order = ["D"] + ["S"] * 3
    rest = ["X", "F", "X"] * 6
    names = order + rest
    m = {(2, 4): "S"}
    for (i, j), n in zip(reps, names):
        m[(i, j)] = n
        m[(4 - i, 8 - j)] = n
    return m


def draw_array(ya0):
    m = groups()
    nets = {}
    for r in range(ROWS):
        for c in range(COLS):
            x, y = c * PX, ya0 + r * PY
            mim(x, y, UNIT, UNIT)
            xc = x + UNIT / 2
            active = 1 <= r <= 9 and 1 <= c <= 10
            ybot = y - PY + UNIT + BOT_Y[-1]
            if not active:
                wire("vss", "m3", xc - 0.25, ybot - 0.2, xc + 0.25, y)
                via2(xc, ybot)
                via3(xc, y - 0.45)
                wire("vss", "m4", xc - 0.25, y - 0.65, xc + 0.25, y + 0.3)
                nets[(c, r)] = ("vss", "vss")
                continue
            i = c - 1 if c <= 5 else 10 - c
            tnet, bnet = SIDE[m[(i, r - 1)]]
            if c > 5:
                tnet, bnet = MIRROR[tnet], MIRROR[bnet]
            nets[(c, r)] = (tnet, bnet)
            yt = y + UNIT + TOP_Y[TOP_NETS.index(SIDE[m[(i, r - 1)]][0])]
            wire(tnet, "m4", xc - 0.25, y + UNIT - 0.3, xc + 0.25, yt + 0.2)
            via3(xc, yt)
            yb = y - PY + UNIT + BOT_Y[BOT_NETS.index(SIDE[m[(i, r - 1)]][1])]
            wire(bnet, "m3", xc - 0.25, yb - 0.2, xc + 0.25, y)
            via2(xc, yb)
    # tracks: each channel carries the plates of the row below (top) and above (bottom), each track
    # only as far as its farthest plate, to keep the summing-node wiring short
    right = lambda x: 2 * AXIS - x
    reach = {}
    for (c, r), (tnet, bnet) in nets.items():
        xc = c * PX + UNIT / 2
        if tnet != "vss":
            reach.setdefault((r + 1, tnet), []).append(xc)
            reach.setdefault((r, bnet), []).append(xc)
    spans = {}

    def track(r, y, net, x_left, layer, hw, via):
        """a net's track in one channel, both halves, each only as far as its farthest plate"""
        for n, x0 in [(net, x_left), (MIRROR[net], right(x_left))]:
            xs = reach.get((r, n))
            if not xs:
                continue
            far = max(xs) if n == net else min(xs)
            wire(n, layer, x0, y - hw, far, y + hw)
            rect(layer, x0 - 0.25, y - hw, x0 + 0.25, y + hw)
            rect(layer, far - 0.3, y - hw, far + 0.3, y + hw)
            via(x0, y)
            spans.setdefault(net, []).append(y)

    for r in range(1, ROWS):
        yc = ya0 + (r - 1) * PY + UNIT
        for k, net in enumerate(TOP_NETS):
            y = yc + TOP_Y[k]
            track(r, y, net, LEFT_TOP[net], "m3", 0.2, via3)
        for k, net in enumerate(BOT_NETS):
            y = yc + BOT_Y[k]
            if net == "vss":
                wire(net, "m2", LEFT_BOT[net] - 0.25, y - 0.15, 11 * PX + UNIT / 2 + 0.3, y + 0.15)
                via2(LEFT_BOT[net], y)
                spans.setdefault(net, []).append(y)
                continue
            track(r, y, net, LEFT_BOT[net], "m2", 0.15, via2)
    y0 = ya0 - PY + UNIT + BOT_Y[-1]
    wire("vss", "m2", LEFT_BOT["vss"] - 0.25, y0 - 0.15, 11 * PX + UNIT / 2 + 0.3, y0 + 0.15)
    via2(LEFT_BOT["vss"], y0)
    spans["vss"].append(y0)
    return spans, nets


# switch row

def gaps(ln, lp):
    """poly-to-contact gaps that align the n and p strips of a column"""
    return 0.06 + max(lp - ln, 0) / 2, 0.06 + max(ln - lp, 0) / 2


def tg(name, a, b, en, enb, lvt=True, wn=2, ln=0.15, wp=6, lp=0.35):
    """transmission gate as a column: its n device under its p device, strips aligned"""
    gn, gp = gaps(ln, lp)
    n = Mos(name + "n", "nfet_lvt" if lvt else "nfet", wn, ln, [a, b], [en], gap=gn)
    p = Mos(name + "p", "pfet_lvt" if lvt else "pfet", wp, lp, [a, b], [enb], gap=gp)
    return n, p


def inv(name, a, y, wn=2, wp=4, ln=0.15, lp=0.15):
    gn, gp = gaps(ln, lp)
    return (Mos(name + "n", "nfet", wn, ln, [y, "vss"], [a], gap=gn),
            Mos(name + "p", "pfet", wp, lp, [y, "vdd"], [a], gap=gp))


def taps(wn, wp):
    return Tap("pt", False, wn, "vss"), Tap("nt", True, wp, "vdd")


def columns(pairs, x, gap=0.6):
    out = []
    for pr in pairs:
        if pr is None:
            x += 1.5
            continue
        n, p = pr
        out.append((x, n, p))
        x += n.width + gap
    return out, x


SWITCHES = [   # positive half, from the outer edge to the middle: (name, a, b, en, enb)
    ("xs9", "sp", "v2p", "rst", "rstb"), ("xs8", "sp_n", "sp", "p2", "p2b"),
    ("xs10", "cxsp", "sp", "lg", "lgb"), ("xs11", "cxsp", "sp", "rtn", "rtnb"),
    ("xs7", "sp_n", "vcm", "p1", "p1b"), None,
    ("xs12", "cxsp", "cxspi", "lgb", "lg"), ("xs13", "cxspi", "vcm", "rtnb", "rtn"),
    ("xs14", "cxop", "v2p", "lg", "lgb"), ("xs15", "cxop", "vcm", "lgb", "lg"), None,
    ("xs1", "ap", "v1p", "p1d", "p1db"), ("xs2", "ap", "vcm", "p2d", "p2db"),
    ("xs3", "dp", "vcm", "p1d", "p1db"), ("xs4", "dp", "mp", "p2d", "p2db"), None,
    ("xs5", "mp", "vrefp", "bit", "bitb"), ("xs6", "mp", "vrefn", "bitb", "bit"),
]
NEG = {"sp": "sn", "sp_n": "sn_n", "v2p": "v2n", "cxsp": "cxsn", "cxspi": "cxsni", "cxop": "cxon", "ap": "an",
       "v1p": "v1n", "dp": "dn", "mp": "mn", "vrefp": "vrefn", "vrefn": "vrefp"}
INVERTERS = [("xi1", "p1", "p1b"), ("xi2", "p1d", "p1db"), ("xi3", "p2", "p2b"), ("xi4", "p2d", "p2db"),
             ("xi5", "lg", "lgb"), ("xi6", "rtn", "rtnb"), ("xi7", "rst", "rstb")]


def switch_stack():
    gn, low, mid, high, gp = Zone("sw_gn"), Zone("sw_low"), Zone("sw_mid"), Zone("sw_high"), Zone("sw_gp")
    pos = [None if s is None else tg(*s) for s in SWITCHES]
    left = [taps(2, 6)] + pos + [None, taps(2, 6)]
    cols, x = columns(left, 0.8)
    xl = x
    # the negative half mirrors the positive one about the array's axis
    neg = []
    for x0, n, p in cols:
        if isinstance(n, Tap):
            nn, pp = taps(2, 6)
        else:
            nm = n.name[:-1]
            num = int(nm[2:]) + 20
            sw = next(s for s in SWITCHES if s and s[0] == nm)
            _, a, b, en, enb = sw
            nn, pp = tg(f"xs{num}", NEG.get(b, b), NEG.get(a, a), en, enb)
        neg.append((2 * AXIS - x0 - nn.width, nn, pp))
    invs = [taps(2, 4)] + [inv(*i, ln=0.18) for i in INVERTERS] + [taps(2, 4)]
    w = sum(c[0].width for c in invs) + 0.6 * (len(invs) - 1)
    icols, _ = columns(invs, AXIS - w / 2)
    pair = Pair("sw", cols + icols + neg, gn, low, mid, high, gp)
    return [Gap(1.4), gn, pair.n, low, mid, high, pair.p, gp, Gap(1.4)]


# OTA
# device sizes of cells/ota.spice: (kind, w, l); a resize is a change here; mb1 and mb2 per unit of four
OTA = {
    "mb0": ("nfet", 4, 1), "mb1": ("nfet", 4, 1), "mb2": ("pfet", 11.29, 1), "mb3": ("pfet", 11.29, 1),
    "mb4": ("nfet", 4, 1), "mb5": ("pfet", 11.29, 1), "mb6": ("nfet_lvt", 3.4, 1), "mb7": ("nfet", 1.5, 2),
    "mb8": ("nfet", 4, 1), "mb9": ("pfet_lvt", 8, 4),
    "m0": ("nfet", 44, 1), "m1": ("nfet_lvt", 40, 1), "m2": ("nfet_lvt", 40, 1),
    "m3": ("pfet", 106, 1), "m4": ("pfet", 106, 1), "m5": ("pfet_lvt", 26, 0.65), "m6": ("pfet_lvt", 26, 0.65),
    "m7": ("nfet_lvt", 8, 0.5), "m8": ("nfet_lvt", 8, 0.5),
    "m9": ("nfet", 6, 1), "m10": ("nfet", 6, 1), "m11": ("nfet", 6, 1), "m12": ("nfet", 6, 1),
    "swn": ("nfet", 0.5, 0.18), "swp": ("pfet", 1, 0.15),
    "dummy": ("nfet_lvt", 10, 1),   # the input pair's end dummies, one drawn finger of m1 (in cells/int2.spice)
    "cc": 7, "cr": 5,
}
WMAX = 7


def dev(name, strips_of, gate, copies=1, even=True, wmax=WMAX):
    """a device of the table as copies of equal fingers; strips_of(nf) gives the strip nets"""
    kind, w, l = OTA[name]
    nf, wf = fingers(w / copies, wmax, even)
    return [Mos(name, kind, wf, l, strips_of(nf), [gate] * nf) for _ in range(copies)]


def ota_stack():
    z = {k: Zone("ota_" + k) for k in ["g1", "s1", "s2", "g2", "g3", "s3", "s4", "g4", "g5", "low", "mid", "high", "g6", "mim"]}
    o = "ota."
    # input pair: common centroid ABBA with dummies, inp = sn drives m1
    # each copy half of an nf=2 device: drain inside, shared by its two fingers
    m1 = dev("m1", lambda nf: alt(o + "tail", o + "fn", nf), "sn", 2, wmax=12.5)
    m2 = dev("m2", lambda nf: alt(o + "tail", o + "fp", nf), "sp", 2, wmax=12.5)
    dm = [Mos("dummy", *OTA["dummy"], ["vss", "vss"], ["vss"]) for _ in range(2)]
    pt = lambda w: Tap("pt", False, w, "vss")
    nt = lambda w: Tap("nt", True, w, "vdd")
    row1 = [pt(4), dm[0], m1[0], m2[0], m2[1], m1[1], dm[1], pt(4)]
    # tail and bias mirrors on ib, the tail split about the ib diode
    m0 = dev("m0", lambda nf: alt("vss", o + "tail", nf), "ib", 2)
    mb0 = dev("mb0", lambda nf: alt("vss", "ib", nf), "ib", 1, False)
    mb1 = [dev("mb1", lambda nf: alt("vss", o + "nbp", nf), "ib", 1, False)[0] for _ in range(4)]
    mb8 = dev("mb8", lambda nf: alt("vss", o + "nbpc", nf), "ib", 1, False)
    row2 = [pt(3), mb8[0], mb1[0], m0[0], mb1[1], mb0[0], mb1[2], m0[1], mb1[3], pt(3)]
    # sinks interdigitated: m9/m10 on ib, m11/m12 on cmc, drains sn/sp of the folding
    kind, w, l = OTA["m9"]
    nf, wf = fingers(w / 2, WMAX)
    sinks = []
    a, b = o + "sn", o + "sp"
    for k in range(nf):
        sinks.append(Mos("sinks", kind, wf, l, ["vss", a, "vss", b, "vss", a, "vss", b, "vss"],
                         ["ib", o + "cmc", "ib", o + "cmc", o + "cmc", "ib", o + "cmc", "ib"]))
    m7 = dev("m7", lambda nf: alt(o + "sn", "v2n", nf), o + "nbnc", 1, False)
    m8 = dev("m8", lambda nf: alt(o + "sp", "v2p", nf), o + "nbnc", 1, False)
    mb4 = dev("mb4", lambda nf: alt("vss", o + "vcmb", nf), o + "vcmb", 1, False)
    mb6 = dev("mb6", lambda nf: alt(o + "nbnca", o + "nbnc", nf), o + "nbnc", 1, False)
    mb7 = dev("mb7", lambda nf: alt("vss", o + "nbnca", nf), o + "nbnc", 1, False)
    row3 = [pt(3), m7[0], None] + sinks + [None, m8[0], None, mb4[0], mb7[0], None, mb6[0], pt(3)]
    # p sources interdigitated (m3 feeds fn, m4 fp), cascodes ABBA
    kind, w, l = OTA["m3"]
    nf, wf = fingers(w, 12.5, True)
    st = ["vdd"]
    for k in range(nf):
        st += [o + ("fn" if k % 4 in (0, 3) else "fp"), "vdd"]   # abba: equal centroids
    src = Mos("sources", kind, wf, l, st, [o + "nbp"] * (2 * nf))
    m5 = dev("m5", lambda nf: alt("v2n", o + "fn", nf), o + "nbpc", 2)
    m6 = dev("m6", lambda nf: alt("v2p", o + "fp", nf), o + "nbpc", 2)
    mb2 = [dev("mb2", lambda nf: alt("vdd", o + "nbp", nf), o + "nbp", 1, False)[0] for _ in range(4)]
    mb3 = dev("mb3", lambda nf: alt("vdd", o + "vcmb", nf), o + "nbp", 1, False)
    mb5 = dev("mb5", lambda nf: alt("vdd", o + "nbnc", nf), o + "nbp", 1, False)
    mb9 = dev("mb9", lambda nf: alt("vdd", o + "nbpc", nf), o + "nbpc", 1, False)
    row4 = [nt(4), m5[0], m6[0], m6[1], m5[1], nt(4), src, nt(4),
            mb2[0], mb3[0], mb2[1], mb2[2], mb5[0], mb2[3], nt(4), mb9[0], nt(4)]
    # common-mode feedback switches and their clock inverters
    _, wn, ln = OTA["swn"]
    _, wp, lp = OTA["swp"]
    sw = [("s1", o + "crpo", "vcm", "p1", o + "p1b"), ("s2", o + "crno", "vcm", "p1", o + "p1b"),
          ("s3", o + "crpg", o + "vcmb", "p1", o + "p1b"), ("s4", o + "crng", o + "vcmb", "p1", o + "p1b"),
          ("s5", o + "crpo", "v2p", "p2", o + "p2b"), ("s6", o + "crno", "v2n", "p2", o + "p2b"),
          ("s7", o + "crpg", o + "cmc", "p2", o + "p2b"), ("s8", o + "crng", o + "cmc", "p2", o + "p2b")]
    cm = [taps(0.5, 1)] + [tg(n, a, b, e, eb, False, wn, ln, wp, lp) for n, a, b, e, eb in sw]
    cm += [inv("i1", "p1", o + "p1b", wn, wp, ln, lp), inv("i2", "p2", o + "p2b", wn, wp, ln, lp), taps(0.5, 1)]
    rows = {}
    widths = {}
    for key, items in [("1", row1), ("2", row2), ("3", row3), ("4", row4)]:
        ds = [d for d in items]
        wsum = sum(d.width if d else 1.0 for d in ds) + 0.6 * (len(ds) - 1)
        rows[key], _ = place(ds, AXIS - wsum / 2)
    wcm = sum(n.width for n, p in cm) + 0.6 * (len(cm) - 1)
    cmcols, _ = columns(cm, AXIS - wcm / 2)
    r1 = Row("o1", rows["1"], True, z["s1"], z["g1"])
    r2 = Row("o2", rows["2"], True, z["s2"], z["g2"])
    r3 = Row("o3", rows["3"], False, z["s3"], z["g3"])
    r4 = Row("o4", rows["4"], False, z["s4"], z["g4"], well=True)
    pr = Pair("o5", cmcols, z["g5"], z["low"], z["mid"], z["high"], z["g6"])
    cc, cr = OTA["cc"], OTA["cr"]
    caps = [(AXIS - 2 * cr - cc - 4.5, cc, "v2p", o + "cmc"), (AXIS - cr - 1.5, cr, o + "crpo", o + "crpg"),
            (AXIS + 1.5, cr, o + "crno", o + "crng"), (AXIS + cr + 4.5, cc, "v2n", o + "cmc")]
    mims = MimRow(caps, z["mim"])
    # the pair's row between the tail's and the sources': short folding nodes
    stack = [Gap(1.4), z["g2"], r2, z["s2"], z["g1"], r1, z["s1"], z["s4"], r4, z["g4"], z["s3"], r3, z["g3"],
             z["g5"], pr.n, z["low"], z["mid"], z["high"], pr.p, z["g6"], Gap(1.4), z["mim"], Gap(1.7), mims, Gap(1.0)]
    return stack, mims


def close(layer, d):
    reg = db.Region(top.shapes(index[layer]))
    reg.merge()
    reg = reg.sized(g(d)).sized(-g(d))
    top.shapes(index[layer]).clear()
    top.shapes(index[layer]).insert(reg)


def main(path):
    ota, mims = ota_stack()
    sw = switch_stack()
    stack = ota + sw
    forced = {}
    for net, x in {**LEFT_TOP, **LEFT_BOT}.items():
        forced[net] = (x, 10 ** 6, len(stack) - 1)
        if net != "vss":
            forced[MIRROR[net]] = (2 * AXIS - x, 10 ** 6, len(stack) - 1)
    risers, y_end = build(stack, 0.0, forced, lambda: mims.keepout(), (0.5, 2 * AXIS - 0.5), 1.0)
    ya0 = y_end + 3.0
    spans, _ = draw_array(ya0)
    yj = y_end + 1.0
    for net, x in LEFT_TOP.items():
        for n, xx in [(net, x), (MIRROR[net], 2 * AXIS - x)]:
            via3(xx, yj)
            wire(n, "m4", xx - 0.3, yj - 0.2, xx + 0.3, max(spans[net]) + 0.3)
    for net, x in LEFT_BOT.items():
        pairs = [(net, x)] if net == "vss" else [(net, x), (MIRROR[net], 2 * AXIS - x)]
        for n, xx in pairs:
            wire(n, "m3", xx - 0.2, yj, xx + 0.2, max(spans[net]) + 0.3)
    # guard rings
    def extent(rows):
        bs = [r.box for r in rows]
        return min(b[0] for b in bs), max(b[2] for b in bs)
    orows = [e for e in ota if isinstance(e, Row)]
    x0, x1 = extent(orows)
    g6 = ota[ota.index(mims) - 4]
    ring(x0 - 1.2, ota[0].y + 0.3, x1 + 1.2, g6.y + g6.height + 1.0)
    srows = [e for e in sw if isinstance(e, Row)]
    x0, x1 = extent(srows)
    ring(x0 - 1.2, sw[0].y + 0.3, x1 + 1.2, sw[-1].y + 1.0)
    # labels: ports and the inner nets that the stability bench breaks
    ports = "v1p v1n vrefp vrefn vcm v2p v2n bit bitb lg rtn rst ib p1 p1d p2 p2d vdd vss".split()
    zones = [e for e in stack if isinstance(e, Zone)]
    for net, text in [(n, n) for n in ports] + [("sp", "sp"), ("sn", "sn"), ("ota.cmc", "xota_cmc")]:
        if net in risers:
            r = risers[net][0]
            label("m3", text, r.x, (r.y0 + r.y1) / 2)
            continue
        for z in zones:
            if net in z.tracks:
                slot, a, b = z.tracks[net]
                label("m2", text, (a + b) / 2, z.y + 0.25 + TRACK / 2 + slot * TRACK)
                break
        else:
            raise SystemExit(f"no metal to label {net}")
    for layer, d in [("nsdm", 0.4), ("psdm", 0.4), ("lvtn", 0.4), ("nwell", 0.7), ("npc", 0.2)]:
        close(layer, d)
    bb = top.dbbox()
    rect("bound", bb.left, bb.bottom, bb.right, bb.top)
    # the summing nodes must cross no clock or gain-control line
    clocks = ["p1", "p2", "p1d", "p2d", "p1b", "p2b", "p1db", "p2db", "lg", "lgb", "rtn", "rtnb", "rst", "rstb",
              "bit", "bitb", "ota.p1b", "ota.p2b"]
    for s in ["sp", "sn"]:
        for c in clocks:
            hit = WIRES[s] & WIRES.get(c, db.Region())
            if not hit.is_empty():
                print(f"warning: {s} crosses {c} at {hit.bbox()}")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"{path}: {bb.width():.1f} x {bb.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int2.gds")

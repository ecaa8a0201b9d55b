#!/usr/bin/env python3
"""hesfuse_colpair layout: loads, references and sense amplifiers of two columns.

Run as `$PYTHON_EXE layout/hesfuse_colpair.py` (or `make layout`); writes
build/gds/hesfuse_colpair.gds, and with --png FILE a picture of it.

One column is drawn, then placed twice, mirrored about the centre line of the cell. A
column is a stack of device rows with a routing channel between each two rows:

    R5  hold capacitors side by side (MIM, met3 bottom plate on VSS)
    C5
    R4  p, upside down: SR latch and latch PMOS, tail halves, input pair ABBA
    C4
    R3  n: SR latch and latch NMOS, resets, input switches, equalizer
    C3
    R2  res_high_po: series resistors in segments, references side by side
    C2
    R1  p: enable switches, mirror outputs side by side between dummies
    C1
    R0  n: bypass and precharge devices
    C0

The true side of a column is on its left and the complement side is its electrical
mirror image, down to the wiring: every net of the true side has a partner on the other
side (SL and SLB, x and xb, clear and set and so on) with the same devices, neighbours,
stubs, tracks, crossings and trunk. Devices without a partner (tail resets, equalizer,
input pair, mirror outputs) are split in halves or centred, and the DOUT driver faces a
dummy of its size. The offset of the amplifier depends on these pairs matching.

Every source, drain, tap and upper resistor head runs on met1 into the channel on its
side of the row, every gate and lower resistor head into the channel on the other side,
and there lands on a met2 track of its net. The tracks of one net in different channels
are joined by a vertical met3 trunk. Each channel lists its tracks from the bottom up:
the lower part serves the row beneath and the upper part the row above. A pair whose
nets stay on their own halves shares one track (SL left, SLB right). A pair whose nets
reach both halves, such as x and xb around the input pair, takes two tracks that swap
over at the column centre. The port nets run across the whole column, so that the two
columns join at the centre line.
"""

import argparse
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "hesfuse_colpair.gds")

# Device sizes in um, as in cells/hesfuse_load.spice and cells/hesfuse_sa.spice:
# (w, l), or (w, l, parts) for a MOS drawn as parts fingers of w/parts, or for a
# resistor drawn as parts segments of l/parts in series.
SIZE = {
    "mirror": (1.5, 2.0),          # XMT, XMC, low threshold
    "enable": (1.0, 0.15),         # XET, XEC
    "precharge": (2.0, 0.15),      # XPT, XPC
    "bypass": (10.0, 0.15, 2),     # XBT, XBC
    "reference": (0.69, 20.14),    # XRT, XRC
    "series": (0.35, 50.0, 4),     # Xseries, Xseriesb (even parts)
    "switch": (0.42, 0.15),        # Xswitch, Xswitchb
    "hold": (3.2, 3.2),            # Xhold, Xholdb
    "tail": (8.0, 0.2, 2),         # Xtail, a finger each side of the input pair
    "input": (32.0, 0.5, 8),       # Xinput, Xinputb (even parts)
    "latchp": (9.2, 0.15),         # Xlatchp, Xlatchpb
    "latchn": (4.6, 0.5),          # Xlatchn, Xlatchnb
    "reset": (0.84, 0.15),         # Xresetx(b), Xresetclear, Xresetset; Xresettail in 2 parts
    "equalize": (2.0, 0.15),       # Xequalize
    "invn": (1.0, 0.15),          # SR latch inverters
    "invp": (2.0, 0.2),
    "nandn": (0.84, 0.15),         # SR latch NAND2, NMOS at twice wn
    "nandp": (0.84, 0.2),
    "drivern": (1.0, 0.15),        # DOUT inverter
    "driverp": (2.0, 0.2),
}
# devices drawn under the low-threshold implant
LVT = {"mirror"}

# Port nets; their tracks run the whole width of a column.
GLOBAL = ["VDD", "VSS", "VBP", "LDENB", "PRE", "BYPT", "BYPC", "SATRACK", "SARESET", "SADRAIN"]
# Column nets that are ports, and their names in column A and column B
PORTS = {"BL": ("BLA", "BLB"), "BLB": ("BLBA", "BLBB"), "DOUT": ("DOUTA", "DOUTB")}

# Channel tracks from the bottom up: (row beneath, row above). A tuple shares a track.
# A twisted pair ("~", a, b) takes two tracks: the lower one carries a left of the column
# centre and b right of it, the upper one the reverse. At the centre a steps across on
# met2 and b on a met3 bridge, so a pair whose nets reach both halves still has mirrored
# tracks. Which net takes the bridge alternates between channels.
CHANNELS = [
    ("C0", [], ["PRE", ("~", "BYPT", "BYPC")]),
    ("C1", ["VSS", ("BL", "BLB"), ("SL", "SLB")], ["VBP", "LDENB"]),
    ("C2", ["VDD", ("mirrort", "mirrorc"), ("SL", "SLB")], [("BL", "BLB")]),
    # SL and SLB sit beside the amplifier controls, which reach SL and SLB alike, and not
    # beside clear and set: 0.4 fF from SL to clear put one decision's edge through the
    # intact fuse (about 7 uA at ff) and let the sense lines' fall turn decisions near the trip.
    ("C3", [("slin", "slinb"), ("SL", "SLB")],
     ["SARESET", "SADRAIN", "SATRACK", ("~", "clear", "set"), ("clearb", "setb"), ("~", "qb", "q")]),
    ("C4", ["VSS", ("slin", "slinb"), ("hold", "holdb"), ("x", "xb"), ("clear", "set"),
            ("clearb", "setb"), ("qb", "q"), ("tail", "DOUT")],
     [("~", "x", "xb"), ("tail", "DOUT"), ("clear", "set"), ("clearb", "setb"), ("qb", "q"), "VDD"]),
    ("C5", [("~", "hold", "holdb"), "SARESET", ("~", "set", "clear"), ("clearb", "setb"),
            ("~", "q", "qb")], []),
]
STACK = ["C0", "R0", "C1", "R1", "C2", "R2", "C3", "R3", "C4", "R4", "C5"]

# Trunk of a net: (side, k), k * 0.7 + 2.3 um left or right of the column centre, or on
# both sides ("LR") for a net that has no partner. The centre is kept free for the bridges
# of the twisted pairs. The input pair maps onto itself without exchanging x and xb, so a
# trunk over it would couple to the same net on both sides: the trunks that cross row R4
# stay outside the pair, but for VSS, which runs over the tail region between an x and an
# xb drain. The hold capacitors drop from their tracks in C5 at k = 0, and DOUT has its
# own trunk beside the driver.
TRUNKS = {
    "x": ("L", 0), "xb": ("R", 0),
    "tail": ("LR", 1),
    "slin": ("L", 2), "slinb": ("R", 2),
    "SL": ("L", 3), "SLB": ("R", 3),
    "hold": ("L", 4), "holdb": ("R", 4),
    "clear": ("L", 5), "set": ("R", 5),
    "clearb": ("L", 6), "setb": ("R", 6),
    "qb": ("L", 7), "q": ("R", 7),
    "VDD": ("LR", 8),
    "SARESET": ("LR", 9),
    "BL": ("L", 10), "BLB": ("R", 10),
}
TRUNK_0 = 2.3

# The complement side of a column is the true side mirrored with these nets exchanged.
SWAP = [("SL", "SLB"), ("BL", "BLB"), ("BYPT", "BYPC"), ("mirrort", "mirrorc"),
        ("slin", "slinb"), ("hold", "holdb"), ("x", "xb"), ("clear", "set"),
        ("clearb", "setb"), ("q", "qb")]
MAP = dict(SWAP + [(b, a) for a, b in SWAP])

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "m2label": (69, 5),
}

# Dimensions (um) beside the kit's minimum rules
GRID = 0.005
TRACK_W, TRACK_P = 0.30, 0.50    # met2 tracks
STUB_W = 0.26                    # met1 from a terminal to its track
TRUNK_W, TRUNK_P = 0.34, 0.70    # met3 trunks
EDGE = 0.45                      # from a row to the nearest track centre
GATE_Y = -0.325                  # first row of gate contacts, 0.24 from the diffusion
LEVEL_P = 0.55                   # between rows of gate contacts
RES_GAP = 0.45                   # between resistor strips
PLATE_GAP = 0.84                 # between the capacitors' top plates
DUMMY = "dummy"                  # gate of a dummy finger, tied to its own diffusion


def snap(v):
    return round(v / GRID) * GRID


def nm(v):
    return int(round(snap(v) * 1000))


def swap(net):
    return MAP.get(net, net)


def cuts(size, space, lo, hi):
    """Starts of as many cuts as fit in [lo, hi], centred."""
    n = max(1, int((hi - lo - size) / (size + space) + 1e-6) + 1)
    span = n * size + (n - 1) * space
    start = snap(lo + (hi - lo - span) / 2)
    return [start + i * (size + space) for i in range(n)]


class Canvas:
    def __init__(self, cell):
        self.cell = cell
        self.idx = {k: cell.layout().layer(*v) for k, v in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.idx[layer]).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    """Drawing frame of a device row: local y = 0 is the gate side of the diffusion and
    local y grows away from the gates, upward if up. centre: x of the column centre."""

    def __init__(self, cv, y0, up, centre):
        self.cv, self.y0, self.s, self.centre = cv, y0, 1 if up else -1, centre
        self.terms = []

    def y(self, ly):
        return self.y0 + self.s * ly

    def box(self, layer, x1, y1, x2, y2):
        self.cv.box(layer, x1, self.y(y1), x2, self.y(y2))

    def term(self, side, net, x, ly):
        """A terminal for a stub: side 'sd' runs away from the gates, 'g' toward them."""
        self.terms.append((side, net, x, self.y(ly)))


# ---------------------------------------------------------------- devices

def sd_contact(row, xa, xb, h, net, end, shift=0.0):
    """licon, li1, mcon and met1 on diffusion or tap [xa, xb] x [0, h]; end: diffusion
    beyond the cuts along y; shift: the stub leaves this far to the side."""
    xc = (xa + xb) / 2
    ys = cuts(0.17, 0.17, end, h - end)
    for y in ys:
        row.box("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    lo, hi = ys[0] - 0.08, ys[-1] + 0.25
    if hi - lo < 0.36:
        lo, hi = snap((lo + hi) / 2 - 0.18), snap((lo + hi) / 2 + 0.18)
    row.box("li", xc - 0.085, lo, xc + 0.085, hi)
    ms = cuts(0.17, 0.19, max(lo, 0.06), hi)
    for y in ms:
        row.box("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
    top = max(ms[-1] + 0.23, h)
    row.box("m1", xc - STUB_W / 2, ms[0] - 0.06, xc + STUB_W / 2, top)
    if shift:
        row.box("m1", min(xc, xc + shift) - STUB_W / 2, top - 0.3, max(xc, xc + shift) + STUB_W / 2, top)
    row.term("sd", net, xc + shift, top)


def inner_region(l):
    """Diffusion between two gates: room for the contacts of short gates side by side."""
    return 0.29 if l >= 0.33 else snap(max(0.29, 0.54 - l))


def mos_width(l, nf):
    return snap(0.58 + nf * l + (nf - 1) * inner_region(l))


def mos(row, x0, w, l, sd, gates, levels, spread=0.0, exit_near=None, lvt=False):
    """A MOS of len(gates) fingers of width w. sd: the net of each diffusion region, left
    to right (None: no contact); gates: the net of each finger, each name on one met1 bar
    in the gate contact row levels[name] (default 1, next to the diffusion). A name may
    carry a tag (hold#2) to give fingers of one net bars of their own. spread moves the
    stubs of the two end regions outward. exit_near: the bars leave from the finger
    nearest this distance from the column centre, on their own side."""
    nf = len(gates)
    assert len(sd) == nf + 1
    widths = [0.29] + [inner_region(l)] * (nf - 1) + [0.29]
    x, regions, gx = x0, [], []
    for i, rw in enumerate(widths):
        regions.append((x, x + rw))
        x += rw
        if i < nf:
            gx.append(x)
            x += l
    row.box("diff", x0, 0, x, w)
    if lvt:
        row.box("lvtn", x0 - 0.18, -0.18, x + 0.18, w + 0.18)
    for i, ((a, b), net) in enumerate(zip(regions, sd)):
        if net is not None:
            shift = -spread if i == 0 else spread if i == nf else 0.0
            sd_contact(row, a, b, w, net, 0.06, shift)
    pw, mw = max(l, 0.33), max(l, 0.29)
    bars = {}
    for i, (g, xg) in enumerate(zip(gates, gx)):
        yc = GATE_Y - LEVEL_P * (levels.get(g, 1) - 1)
        xc = xg + l / 2
        row.box("poly", xg, yc, xg + l, w + 0.13)
        row.box("poly", xc - pw / 2, yc - 0.165, xc + pw / 2, yc + 0.165)
        row.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        row.box("li", xc - pw / 2, yc - 0.085, xc + pw / 2, yc + 0.085)
        if g.split(":")[0] == DUMMY:
            # an end finger with gate, source and drain on one net, which LVS drops:
            # li1 ties its gate to the outer region
            end = 0 if i == 0 else nf
            assert i in (0, nf - 1) and sd[i] == sd[i + 1]
            xr = sum(regions[end]) / 2
            row.box("li", xr - 0.085, yc - 0.085, xr + 0.085, min(0.3, w / 2))
            row.box("li", min(xr, xc) - 0.085, yc - 0.085, max(xr, xc) + 0.085, yc + 0.085)
            if ":" in g:
                # dummy:NET draws the gate bar and stub of NET with no mcon, as the
                # mirror image of a real device's gate wiring
                row.box("m1", xc - mw / 2, yc - 0.15, xc + mw / 2, yc + 0.15)
                row.term("g", g.split(":")[1], xc, yc - 0.15)
            continue
        row.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        a, b, _, xs = bars.get(g, (xc - mw / 2, xc + mw / 2, yc, []))
        bars[g] = (min(a, xc - mw / 2), max(b, xc + mw / 2), yc, xs + [xc])
    for a, b, yc, _ in bars.values():
        row.box("m1", a, yc - 0.15, b, yc + 0.15)
    centres = [xg + l / 2 for xg in gx]
    ylow = GATE_Y - LEVEL_P * (max([levels.get(g, 1) for g in gates]) - 1)
    row.box("npc", min(centres) - 0.185, ylow - 0.185, max(centres) + 0.185, GATE_Y + 0.185)
    # each bar leaves from its finger farther from the column centre, clear of the bars
    # farther out, so that mirrored devices have mirrored stubs. A bar centred on the
    # column leaves from both ends.
    for g, (a, b, yc, xs) in bars.items():
        if exit_near is None:
            ends = sorted({xs[0], xs[-1]}, key=lambda xd: -abs(xd - row.centre))
        else:
            side = 1 if xs[0] + xs[-1] > 2 * row.centre else -1
            ends = sorted(xs, key=lambda xd: abs(xd - row.centre - side * exit_near))[:1]
        both = len(ends) == 2 and abs(xs[0] + xs[-1] - 2 * row.centre) < 1e-3
        clear = [xd for xd in ends
                 if all(not (yo < yc and xd + STUB_W / 2 + 0.14 > ao and xd - STUB_W / 2 - 0.14 < bo)
                        for h, (ao, bo, yo, _) in bars.items() if h != g)]
        if not clear or (both and len(clear) < 2):
            raise ValueError("the gate bar of %s has no clear way out" % g)
        for xd in clear if both else clear[:1]:
            row.term("g", g.split("#")[0], xd, yc - 0.15)


def tap(row, x0, h, net):
    row.box("tap", x0, 0, x0 + 0.29, h)
    sd_contact(row, x0, x0 + 0.29, h, net, 0.12)


def res_head(row, x0, w, lo, net, side):
    """Head of a res_high_po with its licon slot from lo to lo + 2.0; its met1 box."""
    xc = x0 + w / 2
    hi = lo + 2.0
    row.box("licon", xc - 0.095, lo, xc + 0.095, hi)
    row.box("li", x0, lo - 0.08, x0 + w, hi + 0.08)
    ms = cuts(0.17, 0.19, lo - 0.08, hi + 0.08)
    for xm in ([xc] if w < 0.6 else [xc - 0.18, xc + 0.18]):
        for y in ms:
            row.box("mcon", xm - 0.085, y, xm + 0.085, y + 0.17)
    m1 = (x0 + 0.05, ms[0] - 0.06, x0 + w - 0.05, ms[-1] + 0.23)
    row.box("m1", *m1)
    if net is not None:
        row.term(side, net, xc, m1[3] if side == "sd" else m1[1])
    return m1


def res_strip(row, x0, w, l, y0, top, bottom):
    """res_high_po from y0 to y0 + l + 4.16: marker w x l, a head each end."""
    row.box("poly", x0, y0, x0 + w, y0 + l + 4.16)
    row.box("polyres", x0, y0 + 2.08, x0 + w, y0 + 2.08 + l)
    return res_head(row, x0, w, y0 + 0.08, bottom, "g"), res_head(row, x0, w, y0 + 2.08 + l, top, "sd")


def res_series(row, x0, w, l, n, y0, left, right):
    """n strips in series, both ends at the top: lower heads joined in pairs from the
    left, upper heads in between."""
    heads = [res_strip(row, x0 + i * (w + RES_GAP), w, l, y0,
                       left if i == 0 else right if i == n - 1 else None, None)
             for i in range(n)]
    for i in range(n - 1):
        upper = i % 2 == 1
        h1, h2 = heads[i][upper], heads[i + 1][upper]
        y1 = h1[3] - 0.5 if upper else h1[1]
        row.box("m1", h1[0], y1, h2[2], y1 + 0.5)


# ---------------------------------------------------------------- rows

class Item:
    """One thing in a row: kind 'mos', 'tap', 'res' or 'series'."""

    def __init__(self, kind, **kw):
        self.kind, self.kw = kind, kw

    def width(self):
        k = self.kw
        if self.kind == "mos":
            return mos_width(k["l"], len(k["gates"]))
        if self.kind == "tap":
            return 0.29
        if self.kind == "res":
            return k["w"]
        return snap(k["n"] * k["w"] + (k["n"] - 1) * RES_GAP)

    def height(self):
        """Extent away from the gates (the whole strip for a resistor)."""
        k = self.kw
        if self.kind == "mos":
            return k["w"]
        if self.kind == "tap":
            return 0.0
        return k["l"] + 4.16

    def levels(self):
        k = self.kw
        return max(k["levels"].get(g, 1) for g in k["gates"]) if self.kind == "mos" else 0

    def mirrored(self):
        k = dict(self.kw)
        if self.kind == "mos":
            k["sd"] = [swap(n) for n in reversed(k["sd"])]
            k["gates"] = [swap(g) for g in reversed(k["gates"])]
            k["levels"] = {swap(g): v for g, v in k["levels"].items()}
        elif self.kind == "tap":
            k["net"] = swap(k["net"])
        elif self.kind == "res":
            k["top"], k["bottom"] = swap(k["top"]), swap(k["bottom"])
        else:
            k["left"], k["right"] = swap(k["right"]), swap(k["left"])
        return Item(self.kind, **k)

    def draw(self, row, x0, hrow):
        """hrow: the row's height; resistors align their upper ends with it."""
        k = self.kw
        if self.kind == "mos":
            mos(row, x0, k["w"], k["l"], k["sd"], k["gates"], k["levels"], k["spread"],
                k.get("exit_near"), k.get("lvt", False))
        elif self.kind == "tap":
            tap(row, x0, min(k["h"], hrow), k["net"])
        elif self.kind == "res":
            res_strip(row, x0, k["w"], k["l"], hrow - self.height(), k["top"], k["bottom"])
        else:
            res_series(row, x0, k["w"], k["l"], k["n"], hrow - self.height(), k["left"], k["right"])


def N(size, sd, gates, parts=1, levels=None, spread=0.0):
    w, l = SIZE[size][:2]
    return Item("mos", pol="n", w=w / parts, l=l, sd=sd, gates=gates, levels=levels or {},
                spread=spread)


def P(size, sd, gates, parts=1, levels=None, spread=0.0):
    w, l = SIZE[size][:2]
    return Item("mos", pol="p", w=w / parts, l=l, sd=sd, gates=gates, levels=levels or {},
                spread=spread, lvt=size in LVT)


def TAP(net, h):
    return Item("tap", net=net, h=h)


def quiet_spot(pair):
    """Distance from the column centre of the pair's tail region that lies between an x
    and an xb drain, nearest the centre."""
    k = pair.kw
    nf = len(k["gates"])
    x, centres = -pair.width() / 2, []
    for i, rw in enumerate([0.29] + [inner_region(k["l"])] * (nf - 1) + [0.29]):
        centres.append(x + rw / 2)
        x += rw + k["l"]
    sd = k["sd"]
    spots = [-centres[i] for i in range(1, nf) if centres[i] < 0 and sd[i] == "tail"
             and {sd[i - 1], sd[i + 1]} == {"x", "xb"}]
    return snap(min(spots))


def mirror(items):
    return [it.mirrored() for it in reversed(items)]


def rows():
    """Each row: (kind, up, left of the centre, centre, right of the centre)."""
    r = {}
    # R0: bypass in fingers, precharge
    n = SIZE["bypass"][2]
    left = [TAP("VSS", 2.0),
            N("bypass", ["BL" if i % 2 else "SL" for i in range(n + 1)], ["BYPT"] * n, parts=n),
            N("precharge", ["BL", "VSS"], ["PRE"])]
    r["R0"] = ("n", True, left, [TAP("VSS", 2.0)], mirror(left))

    # R1: enable switches, the two mirror outputs side by side between dummies
    left = [TAP("VDD", 1.0), P("enable", ["SL", "mirrort"], ["LDENB"])]
    centre = [P("mirror", ["mirrort", "mirrort", "VDD", "mirrorc", "mirrorc"],
                [DUMMY, "VBP", "VBP", DUMMY])]
    r["R1"] = ("p", True, left, centre, mirror(left))

    # R2: series resistor in segments, then the references side by side
    w, l, n = SIZE["series"]
    assert n % 2 == 0
    left = [Item("series", w=w, l=snap(l / n), n=n, left="slin", right="SL"),
            Item("res", w=SIZE["reference"][0], l=SIZE["reference"][1], top="SL", bottom="BL")]
    r["R2"] = ("res", True, left, [], mirror(left))

    # R3: SR latch and latch NMOS outside, resets and input switch inside, a tail reset
    # finger each side of the equalizer. The DOUT driver sits at the outer end of the
    # complement side, and a dummy of its size at the outer end of the true side, whose
    # gate wiring on q mirrors the driver's on qb.
    left = [TAP("VSS", 1.0),
            N("drivern", ["VSS", "VSS"], [DUMMY + ":q"]),
            N("invn", ["VSS", "clearb"], ["clear"]),
            N("nandn", ["qb", None, "VSS"], ["clearb", "q"]),
            N("latchn", ["VSS", "clear"], ["set"]),
            N("reset", ["clear", "VSS", "x"], ["SADRAIN", "SADRAIN"]),
            N("switch", ["slin", "hold"], ["SATRACK"]),
            N("reset", ["VSS", "tail"], ["SARESET"], parts=2)]
    right = mirror(left)
    right[-2] = N("drivern", ["VSS", "DOUT"], ["qb"])
    # the equalizer's stubs step apart so that x and xb share a track
    centre = [N("equalize", ["x", "xb"], ["SADRAIN"], spread=0.1)]
    r["R3"] = ("n", True, left, centre, right)

    # R4: SR latch and latch PMOS outside, a tail finger and an n-tap each side of the
    # input pair. The pair is common-centroid in units of two fingers on one drain, ABBA,
    # hold (x) on the outer units, between dummies. Each unit has a gate bar of its own.
    n = SIZE["input"][2]
    assert n % 2 == 0
    units = ["hold" if u % 4 in (0, 3) else "holdb" for u in range(n)]
    gates = [DUMMY] + ["%s#%d" % (g, u) for u, g in enumerate(units) for _ in (0, 1)] + [DUMMY]
    sd = ["tail", "tail"] + [s for g in units for s in ("x" if g == "hold" else "xb", "tail")] + ["tail"]
    left = [TAP("VDD", 2.0),
            P("driverp", ["VDD", "VDD"], [DUMMY + ":q"]),
            P("invp", ["VDD", "clearb"], ["clear"]),
            P("nandp", ["VDD", "qb", "VDD"], ["clearb", "q"]),
            P("latchp", ["clear", "x"], ["set"]),
            P("tail", ["VDD", "tail"], ["SARESET"], parts=2),
            TAP("VDD", 2.0)]
    right = mirror(left)
    right[-2] = P("driverp", ["VDD", "DOUT"], ["qb"])
    pair = P("input", sd, gates, parts=n)
    pair.kw["exit_near"] = quiet_spot(pair)
    r["R4"] = ("p", False, left, [pair], right)
    return r


def gap(a, b):
    if a.kind == "tap" or b.kind == "tap":
        return 0.30
    if a.kind in ("res", "series") and b.kind in ("res", "series"):
        return RES_GAP
    return 0.50


def place(left, centre, right):
    """(item, x) of each item, x from the column centre: the centre items centred, the
    others outward from them."""
    out = []
    wc = sum(i.width() for i in centre) + sum(gap(a, b) for a, b in zip(centre, centre[1:]))
    x = -wc / 2
    for i, it in enumerate(centre):
        out.append((it, snap(x)))
        x += it.width() + (gap(it, centre[i + 1]) if i + 1 < len(centre) else 0)
    lo, hi = (-wc / 2, wc / 2) if centre else (-0.5, 0.5)
    x, prev = lo, centre[0] if centre else None
    for it in reversed(left):
        x -= (gap(it, prev) if prev else 0) + it.width()
        out.append((it, snap(x)))
        prev = it
    x, prev = hi, centre[-1] if centre else None
    for it in right:
        x += gap(prev, it) if prev else 0
        out.append((it, snap(x)))
        x += it.width()
        prev = it
    return out


def implants(row, pol, items, xc, hrow, wc):
    """Implants: a run of devices between taps, each tap; the n-well over a p row."""
    if pol == "res":
        x0 = min(xc + x for _, x in items)
        x1 = max(xc + x + it.width() for it, x in items)
        y0 = min(hrow - it.height() for it, _ in items)
        row.box("rpm", x0 - 0.29, y0 - 0.2, x1 + 0.29, hrow + 0.2)
        row.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, hrow + 0.095)
        row.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, hrow + 0.11)
        return
    own, other = ("nsdm", "psdm") if pol == "n" else ("psdm", "nsdm")
    run = []

    def close():
        if run:
            row.box(own, run[0][0] - 0.125, -0.125, run[-1][1] + 0.125, max(r[2] for r in run) + 0.125)
            run.clear()
    for it, x in sorted(items, key=lambda p: p[1]):
        a, b = xc + x, xc + x + it.width()
        if it.kind == "tap":
            close()
            row.box(other, a - 0.125, -0.125, b + 0.125, min(it.kw["h"], hrow) + 0.125)
        else:
            run.append((a, b, it.kw["w"]))
    close()
    if pol == "p":
        lev = max(it.levels() for it, _ in items)
        row.box("nwell", 0, GATE_Y - LEVEL_P * (lev - 1) - 0.6, wc, hrow + 0.4)


def mim(cv, xc, y0, trunk_x):
    """The hold capacitors side by side on one met3 bottom plate (VSS), each top plate
    down to its trunk on met4."""
    w, l = SIZE["hold"]
    plates = {"hold": xc - PLATE_GAP / 2 - w, "holdb": xc + PLATE_GAP / 2}
    cv.box("m3", plates["hold"] - 0.2, y0 - 0.2, plates["holdb"] + w + 0.2, y0 + l + 0.2)
    for net, x0 in plates.items():
        cv.box("capm", x0, y0, x0 + w, y0 + l)
        for xv in cuts(0.2, 0.2, x0 + 0.3, x0 + w - 0.3):
            for yv in cuts(0.2, 0.2, y0 + 0.3, y0 + l - 0.3):
                cv.box("via3", xv, yv, xv + 0.2, yv + 0.2)
        cv.box("m4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
        xt = trunk_x[net]
        if not x0 + 0.4 < xt < x0 + w - 0.4:
            raise ValueError("the %s trunk is not under its capacitor" % net)
        yt = y0 - 0.2 - 1.3 - 0.19
        cv.cut("via3", xt, yt, 0.2)
        cv.box("m4", xt - 0.2, yt - 0.17, xt + 0.2, y0 + 0.5)


# ---------------------------------------------------------------- the column

def draw_column(col):
    """Draws one column into col; returns its width and the label places of the ports."""
    cv = Canvas(col)
    spec = rows()
    placed = {k: place(*v[2:]) for k, v in spec.items()}
    half = max(max(abs(x), abs(x + it.width())) for p in placed.values() for it, x in p)
    half = max(half, SIZE["hold"][0] + PLATE_GAP / 2 + 0.2,
               TRUNK_0 + TRUNK_P * max(k for _, k in TRUNKS.values()) + 0.2)
    wc = round(2 * (half + 0.7), 2)
    xc = wc / 2

    # the stack from the bottom: a channel's tracks, a row's extent
    chan = {name: (lo, hi) for name, lo, hi in CHANNELS}
    entries = {}   # channel -> [(part, nets left of the centre, nets right of it, y)]
    twists = []    # (net on met2, net on the bridge, lower y)
    row_at = {}
    y = 0.0
    for name in STACK:
        if name in chan:
            y += EDGE
            entries[name] = []
            for part, lst in zip(("lo", "hi"), chan[name]):
                for e in lst:
                    if e[0] == "~":
                        a, b = e[1:]
                        twists.append((a, b, snap(y)))
                        entries[name].append((part, {a}, {b}, snap(y)))
                        entries[name].append((part, {b}, {a}, snap(y + TRACK_P)))
                        y += 2 * TRACK_P
                        continue
                    nets = set(e) if isinstance(e, tuple) else {e}
                    entries[name].append((part, nets, nets, snap(y)))
                    y += TRACK_P
            y += EDGE - TRACK_P
        else:
            pol, up = spec[name][:2]
            items = [it for it, _ in placed[name]]
            away = max(it.height() for it in items)
            toward = 0.2 if pol == "res" else 0.15 - GATE_Y + LEVEL_P * (max(it.levels() for it in items) - 1)
            row_at[name] = snap(y + (toward if up else away))
            y = row_at[name] + (away if up else toward)
    y_mim = snap(y + 1.89)   # the trunks' via3 1.2 um and more below the bottom plate

    # rows, and their terminals sorted into channels
    sides = {}
    for i, name in enumerate(STACK):
        if name in chan:
            continue
        pol, up = spec[name][:2]
        row = Row(cv, row_at[name], up, xc)
        hrow = max(it.height() for it, _ in placed[name])
        for it, x in placed[name]:
            it.draw(row, xc + x, hrow)
        implants(row, pol, placed[name], xc, hrow, wc)
        for side, net, x, yt in row.terms:
            key = (STACK[i + 1], "lo") if (side == "sd") == up else (STACK[i - 1], "hi")
            sides.setdefault(key, []).append((net, x, yt))

    def nets_at(left, right, x):
        return left if x < xc else right

    # stubs onto tracks; a track is known by its y
    span = {}      # (y, net) -> [x ...]
    for (ch, part), terms in sides.items():
        for net, x, yt in terms:
            hit = [ty for p, lf, rt, ty in entries[ch] if p == part and net in nets_at(lf, rt, x)]
            if not hit:
                raise ValueError("no track for %s in %s (%s)" % (net, ch, part))
            ty = hit[0]
            cv.box("m1", x - STUB_W / 2, yt, x + STUB_W / 2, ty + (0.16 if part == "lo" else -0.16))
            cv.cut("via1", x, ty, 0.15)
            span.setdefault((ty, net), []).append(x)
    tracks = {}    # net -> [y ...]
    for ch, lst in entries.items():
        for _, lf, rt, ty in lst:
            for net in sorted(lf | rt):
                tracks.setdefault(net, []).append(ty)

    # twisted pairs: one net steps across on met2, the other on a met3 bridge
    for a, b, y1 in twists:
        y2 = snap(y1 + TRACK_P)
        cv.box("m2", xc - TRACK_W / 2, y1 - TRACK_W / 2, xc + TRACK_W / 2, y2 + TRACK_W / 2)
        span.setdefault((y1, a), []).append(xc - 0.04)
        span.setdefault((y2, a), []).append(xc + 0.04)
        for x, ty in ((xc - 0.5, y2), (xc + 0.5, y1)):
            cv.cut("via2", x, ty, 0.2)
            span.setdefault((ty, b), []).append(x)
        cv.box("m3", xc - 0.665, y2 - 0.165, xc + 0.665, y2 + 0.165)
        cv.box("m3", xc + 0.335, y1 - 0.165, xc + 0.665, y2 + 0.165)

    # trunks, mirrored in pairs
    trunk_x = {}
    slots = {}
    for net, (side, k) in TRUNKS.items():
        if net not in tracks:
            continue
        for sign in [-1, 1] if side == "LR" else [-1 if side == "L" else 1]:
            x = xc + sign * (TRUNK_0 + TRUNK_P * k)
            if slots.setdefault(snap(x), net) != net:
                raise ValueError("the trunk of %s takes a slot already used" % net)
            tys = sorted({ty for lst in entries.values() for _, lf, rt, ty in lst
                          if net in nets_at(lf, rt, x)})
            if len(tys) < 2:
                continue
            cv.box("m3", x - TRUNK_W / 2, min(tys) - 0.19, x + TRUNK_W / 2, max(tys) + 0.19)
            for ty in tys:
                cv.cut("via2", x, ty, 0.2)
                span.setdefault((ty, net), []).append(x)
    # VSS over the pair's quiet spot, into the capacitors' bottom plate
    quiet = spec["R4"][3][0].kw["exit_near"]
    for x in (xc - quiet, xc + quiet):
        tys = sorted(set(tracks["VSS"]))
        cv.box("m3", x - TRUNK_W / 2, tys[0] - 0.19, x + TRUNK_W / 2, y_mim)
        for ty in tys:
            cv.cut("via2", x, ty, 0.2)
            span[(ty, "VSS")].append(x)
    # hold capacitors: a drop from the top plate down to the track in C5
    for net, sign in (("hold", -1), ("holdb", 1)):
        x = xc + sign * TRUNK_0
        ty = [ty for _, lf, rt, ty in entries["C5"] if net in nets_at(lf, rt, x)][0]
        cv.box("m3", x - TRUNK_W / 2, ty - 0.19, x + TRUNK_W / 2, y_mim - 1.5)
        cv.cut("via2", x, ty, 0.2)
        span[(ty, net)].append(x)
        trunk_x[net] = x

    # DOUT joins its two driver halves just outside them
    tys = sorted(set(tracks["DOUT"]))
    x = max(x for ty in tys for x in span[(ty, "DOUT")]) + 0.45
    cv.box("m3", x - TRUNK_W / 2, tys[0] - 0.19, x + TRUNK_W / 2, tys[-1] + 0.19)
    for ty in tys:
        cv.cut("via2", x, ty, 0.2)
        span[(ty, "DOUT")].append(x)

    # tracks, each reaching as far as the mirror image of its partner's track
    raw = {k: (min(xs) - 0.19, max(xs) + 0.19) for k, xs in span.items()}
    reach = {}
    for ch, lst in entries.items():
        for part, lf, rt, ty in lst:
            twisted = lf != rt
            for net in lf | rt:
                if (ty, net) not in raw:
                    raise ValueError("the track of %s in %s is not used" % (net, ch))
                lo, hi = raw[(ty, net)]
                if net in GLOBAL:
                    lo, hi = (0.0 if net in lf else lo, wc if net in rt else hi)
                elif net != "DOUT":
                    plo, phi = raw.get((ty, swap(net)), (lo, hi))
                    if not twisted or net in lf:
                        lo = min(lo, 2 * xc - phi)
                    if not twisted or net in rt:
                        hi = max(hi, 2 * xc - plo)
                    if lo < 0.3 or hi > wc - 0.3:
                        raise ValueError("the track of %s at y %.3f reaches the column's edge" % (net, ty))
                reach[(ty, net)] = (lo, hi)
                cv.box("m2", lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
            s = sorted(reach[(ty, n)] for n in lf | rt)
            if any(a2 - b1 < 0.14 for (_, b1), (a2, _) in zip(s, s[1:])):
                raise ValueError("the nets %s overlap on their shared track in %s" % (sorted(lf | rt), ch))

    mim(cv, xc, y_mim, trunk_x)
    labels = {}
    for net in GLOBAL + list(PORTS):
        ty = tracks[net][0]
        lo, hi = reach[(ty, net)]
        labels[net] = (lo + 0.2 if net in GLOBAL else (lo + hi) / 2, ty)
    return wc, labels


# ---------------------------------------------------------------- the cell

def build():
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell("hesfuse_colpair")
    col = lay.create_cell("hesfuse_colpair_column")
    wc, labels = draw_column(col)
    top.insert(db.CellInstArray(col.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(col.cell_index(), db.Trans(db.Trans.M90, nm(2 * wc), 0)))
    top.flatten(True)
    text = top.shapes(lay.layer(*LAYER["m2label"]))
    for net, (x, y) in labels.items():
        if net in PORTS:
            text.insert(db.Text(PORTS[net][0], db.Trans(nm(x), nm(y))))
            text.insert(db.Text(PORTS[net][1], db.Trans(nm(2 * wc - x), nm(y))))
        else:
            text.insert(db.Text(net, db.Trans(nm(x), nm(y))))
    return lay, top


def png(path):
    """A picture of the drawing layers, implants, markers and cuts left out."""
    import klayout.lay as klay
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(GDS, True)
    hidden = {LAYER[k] for k in ("nsdm", "psdm", "npc", "rpm", "polyres", "licon", "mcon")}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) not in hidden
        view.set_layer_properties(it, lp)
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 620, 900)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--png", help="also write a picture of the layout to this file")
    args = ap.parse_args()
    lay, top = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lay.write(GDS)
    box = top.dbbox()
    print("hesfuse_colpair: %.2f x %.2f um, %s" % (box.width(), box.height(), os.path.relpath(GDS, ROOT)))
    if args.png:
        png(args.png)


if __name__ == "__main__":
    main()

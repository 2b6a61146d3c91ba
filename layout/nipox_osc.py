import math
import os
import sys

import klayout.db as db

# device sizes, fingers per side unless noted
SWITCH = dict(w=5.0, l=0.15, fingers=120)  # m1
CASCODE = dict(w=10.0, l=0.5, fingers=200, island=5, rows=2)  # m2, islands of five two-finger units
FOOTER = dict(w=7.5, l=0.15, fingers=400)  # whole footer, one row
TAPER = dict(w=5.0, l=0.15, n1=2, p1=4, n2=16, p2=32)  # half of each taper stage a side
VARACTOR = dict(w=5.0, l=2.0, fingers=8)
CENTRE_MOS = dict(w=4.0, l=2.5, fingers=1)
DRIVER = dict(w=1.0, l=0.15)
FEEDBACK_CAP = 24.0  # cf
COUPLING_CAP = 7.0  # ccv
OUTPUT_CAP = 42.0  # co
GATE_RES = 0.75
VARACTOR_RES = 5.0
RES_W = 0.35
BANK = dict(cap=3.5, switch_w=7.0, switch_l=0.5, pull_l=40.0, bits=5, end_dummies=1)

LAYERS = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
    li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
    m3=(70, 20), via3=(70, 44), m4=(71, 20), via4=(71, 44), m5=(72, 20), capm=(89, 44),
    nsdm=(93, 44), psdm=(94, 20), hvi=(75, 20), npc=(95, 20), rpm=(86, 20),
    polyres=(66, 13),
)
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
CUTS = dict(licon=(0.17, 0.17), mcon=(0.17, 0.19), via1=(0.15, 0.17), via2=(0.2, 0.2), via3=(0.2, 0.2))


def snap(value):
    return int(round(value * 200.0)) * 5


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("nipox_osc")
        self.shapes = {name: db.Region() for name in LAYERS}
        self.cuts = {name: [] for name in CUTS}
        self.labels = []
        self.buses = []
        self.grid = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.shapes[layer].insert(box)

    def fill(self, cut, x0, y0, x1, y1, pitch=None):
        size, space = CUTS[cut]
        step = pitch or size + space
        nx = max(1, int((x1 - x0 - size) / step + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / step + 1e-6) + 1)
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {cut} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        sx = (x0 + x1) / 2 - (nx - 1) * step / 2
        sy = (y0 + y1) / 2 - (ny - 1) * step / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * step, sy + j * step
                self.cut(cut, db.Box(snap(cx - size / 2), snap(cy - size / 2),
                                     snap(cx + size / 2), snap(cy + size / 2)))

    def cut(self, name, box):
        # a cut closer than its spacing to one already placed lands on the same merged
        # metal of the same net, so it is dropped rather than merged into an illegal cut
        space = snap(CUTS[name][1])
        near = box.enlarged(space - 1, space - 1)
        key = (box.center().x // 2000, box.center().y // 2000)
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for other in self.grid.get((name, key[0] + dx, key[1] + dy), ()):
                    if near.overlaps(other):
                        return
        self.grid.setdefault((name, key[0], key[1]), []).append(box)
        self.cuts[name].append(box)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def bus(self, net, x0, y0, x1, y1, layer="m2"):
        self.rect(layer, x0, y0, x1, y1)
        self.buses.append((net, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def find_bus(self, net, x, y, up):
        best = None
        for name, layer, (x0, y0, x1, y1) in self.buses:
            if name != net or layer != "m2" or not x0 + 0.15 <= x <= x1 - 0.15:
                continue
            if up and y0 >= y - 1e-6 and (best is None or y0 < best[1]):
                best = (x0, y0, x1, y1)
            if not up and y1 <= y + 1e-6 and (best is None or y1 > best[3]):
                best = (x0, y0, x1, y1)
        if best is None:
            raise ValueError(f"no bus {net} {'above' if up else 'below'} ({x:.2f}, {y:.2f})")
        return best

    def write(self, path):
        for name, region in self.shapes.items():
            layer = self.layout.layer(*LAYERS[name])
            self.top.shapes(layer).insert(region.merged())
        for name, boxes in self.cuts.items():
            layer = self.layout.layer(*LAYERS[name])
            for box in boxes:
                self.top.shapes(layer).insert(box)
        for layer, text, x, y in self.labels:
            index = self.layout.layer(*TEXT[layer])
            self.top.shapes(index).insert(db.Text(text, db.Trans(snap(x), snap(y))))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# contacts and vias

def via12(c, x0, y0, x1, y1, pitch=None):
    c.rect("m1", x0, y0, x1, y1)
    c.rect("m2", x0, y0, x1, y1)
    c.fill("via1", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, pitch)


def via23(c, x0, y0, x1, y1, pitch=None):
    c.rect("m2", x0, y0, x1, y1)
    c.rect("m3", x0, y0, x1, y1)
    c.fill("via2", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, pitch)


def via34(c, x0, y0, x1, y1, pitch=None):
    c.rect("m3", x0, y0, x1, y1)
    c.rect("m4", x0, y0, x1, y1)
    c.fill("via3", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, pitch)


def strap(c, net, x, y, up, width=0.26):
    """M1 from (x, y) to the nearest bus of net in the given direction, with via1 inside it.
    In a bus of 1.6 um or more the strap stops at the middle, so that straps arriving from
    the other side never come closer than the M1 spacing."""
    x0, y0, x1, y1 = c.find_bus(net, x, y, up)
    if y1 - y0 >= 1.6:
        mid = (y0 + y1) / 2
        y0, y1 = (y0, mid - 0.08) if up else (mid + 0.08, y1)
    end = y1 - 0.02 if up else y0 + 0.02
    c.rect("m1", x - width / 2, y, x + width / 2, end)
    c.fill("via1", x - 0.075, y0 + 0.13, x + 0.075, y1 - 0.13, 0.32)


def riser(c, net, x, y0, y1, width=1.0):
    """M3 from y0 to y1 at x, with via2 onto every M2 bus of net that it crosses."""
    c.rect("m3", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))
    for name, layer, (bx0, by0, bx1, by1) in c.buses:
        if name != net or layer != "m2":
            continue
        if bx0 > x - width / 2 or bx1 < x + width / 2:
            continue
        if by1 < min(y0, y1) or by0 > max(y0, y1):
            continue
        c.fill("via2", x - width / 2 + 0.09, by0 + 0.1, x + width / 2 - 0.09, by1 - 0.1)


def contact_column(c, x, y0, y1):
    """Licon column on diffusion with li and M1 over it; returns the M1 extent."""
    n = int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    c.fill("licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.34)
    span = (n - 1) * 0.34 + 0.17
    ly0 = (y0 + y1) / 2 - span / 2 - 0.08
    ly1 = (y0 + y1) / 2 + span / 2 + 0.08
    c.rect("li", x - 0.085, ly0, x + 0.085, ly1)
    m = int((ly1 - ly0 - 0.17) / 0.36 + 1e-6) + 1
    c.fill("mcon", x - 0.085, ly0, x + 0.085, ly1, 0.36)
    mspan = (m - 1) * 0.36 + 0.17
    my0 = (ly0 + ly1) / 2 - mspan / 2 - 0.06
    my1 = (ly0 + ly1) / 2 + mspan / 2 + 0.06
    c.rect("m1", x - 0.13, my0, x + 0.13, my1)
    return my0, my1


def tap_strip(c, x0, x1, yc, ptype):
    """Substrate or well tap along a bus, joined to the M2 above it."""
    c.rect("tap", x0, yc - 0.205, x1, yc + 0.205)
    implant = "psdm" if ptype else "nsdm"
    c.rect(implant, x0 - 0.13, yc - 0.33, x1 + 0.13, yc + 0.33)
    c.fill("licon", x0 + 0.12, yc - 0.085, x1 - 0.12, yc + 0.085, 0.34)
    c.rect("li", x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
    c.fill("mcon", x0 + 0.1, yc - 0.085, x1 - 0.1, yc + 0.085, 0.5)
    c.rect("m1", x0, yc - 0.2, x1, yc + 0.2)
    c.fill("via1", x0 + 0.2, yc - 0.075, x1 - 0.2, yc + 0.075, 1.0)


def row_tap(c, x0, x1, y, reach, up):
    """Substrate tap strip beside a row, joined on li alone so that the row's straps cross
    it freely; its ends go to the nearest VSS bus on M1."""
    c.rect("tap", x0, y, x1, y + 0.41)
    c.rect("psdm", x0 - 0.13, y - 0.125, x1 + 0.13, y + 0.535)
    c.fill("licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29, 0.5)
    c.rect("li", -reach - 0.3, y + 0.12, reach + 0.3, y + 0.29)
    for x in (-reach, reach):
        c.rect("li", x - 0.3, y + 0.03, x + 0.3, y + 0.38)
        c.fill("mcon", x - 0.085, y + 0.12, x + 0.085, y + 0.29)
        c.rect("m1", x - 0.145, y + 0.06, x + 0.145, y + 0.35)
        strap(c, "VSS", x, y + (0.35 if up else 0.06), up)


def tap_column(c, x, y0, y1, net):
    """N-well tap beside a pfet island, strapped up to its supply bus."""
    c.rect("tap", x - 0.205, y0, x + 0.205, y1)
    c.rect("nsdm", x - 0.33, y0 - 0.13, x + 0.33, y1 + 0.13)
    my0, my1 = contact_column(c, x, y0, y1)
    strap(c, net, x, my1, True)


# transistors

def mos_row(c, x0, y0, w, l, islands, ptype=False, thick=False, outer_up=False):
    """Two-finger units sharing their outer diffusion; each unit's gates are joined by a
    poly bar under its middle column. Middles strap up, gates down, outers down unless
    outer_up. Returns (left, right) of the diffusion."""
    gap = 0.08 if thick else 0.06
    pitch = l + 0.17 + 2 * gap
    x = x0 + 0.145
    left = x0
    right = x0
    bar_top = y0 - 0.25
    bar_bottom = y0 - 0.6
    for outer, units in islands:
        columns = [(x, outer)]
        for mid, gate, fingers in units:
            x += pitch
            columns.append((x, mid, gate, fingers))
            if fingers == 2:
                x += pitch
                columns.append((x, outer))
        dx0 = columns[0][0] - 0.145
        dx1 = columns[-1][0] + 0.145
        c.rect("diff", dx0, y0, dx1, y0 + w)
        right = dx1
        for entry in columns:
            cx = entry[0]
            my0, my1 = contact_column(c, cx, y0, y0 + w)
            if len(entry) == 2:
                strap(c, entry[1], cx, my1 if outer_up else my0, outer_up)
                continue
            _, mid, gate, fingers = entry
            strap(c, mid, cx, my1, True)
            gl = cx - pitch / 2 - l / 2
            c.rect("poly", gl, bar_top, gl + l, y0 + w + 0.15)
            bar_right = cx + 0.25
            if fingers == 2:
                gr = cx + pitch / 2 - l / 2
                c.rect("poly", gr, bar_top, gr + l, y0 + w + 0.15)
                bar_right = gr + l
            c.rect("poly", gl, bar_bottom, max(bar_right, cx + 0.25), bar_top)
            yc = (bar_top + bar_bottom) / 2
            c.fill("licon", cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
            c.rect("li", cx - 0.115, yc - 0.185, cx + 0.115, yc + 0.185)
            c.fill("mcon", cx - 0.085, yc - 0.085, cx + 0.085, yc + 0.085)
            c.rect("m1", cx - 0.13, yc - 0.145, cx + 0.13, yc + 0.145)
            strap(c, gate, cx, yc - 0.145, False)
        x = dx1 + 0.6 + 0.145
    c.rect("npc", left - 0.1, bar_bottom - 0.02, right + 0.35, bar_top + 0.02)
    c.rect("psdm" if ptype else "nsdm", left - 0.13, y0 - 0.13, right + 0.13, y0 + w + 0.13)
    if thick:
        c.rect("hvi", left - 0.6, bar_bottom - 0.3, right + 0.6, y0 + w + 1.3)
    return left, right


def row_width(units, l, thick=False, islands=1):
    gap = 0.08 if thick else 0.06
    pitch = l + 0.17 + 2 * gap
    return 2 * units * pitch + islands * 0.29 + (islands - 1) * 0.6


# resistors

def res_high_po(c, x, y0, length, bottom_net, top_net, up_top=True, down_bottom=True):
    """Vertical res_high_po with 2 um head contacts; heads strap to buses of their nets."""
    head = 2.16
    half = RES_W / 2
    y1 = y0 + 2 * head + length
    c.rect("poly", x - half, y0, x + half, y1)
    c.rect("polyres", x - half, y0 + head, x + half, y1 - head)
    ends = []
    for hy0, net, up in ((y0, bottom_net, not down_bottom), (y1 - head, top_net, up_top)):
        c.cut("licon", db.Box(snap(x - 0.095), snap(hy0 + 0.08), snap(x + 0.095), snap(hy0 + head - 0.08)))
        c.rect("li", x - half, hy0, x + half, hy0 + head)
        c.fill("mcon", x - 0.085, hy0 + 0.1, x + 0.085, hy0 + head - 0.1, 0.5)
        c.rect("m1", x - 0.15, hy0 + 0.04, x + 0.15, hy0 + head - 0.04)
        if net:
            strap(c, net, x, hy0 + head - 0.04 if up else hy0 + 0.04, up, 0.3)
        ends.append((x, hy0, hy0 + head))
    return y1, ends


def res_implants(c, x0, y0, x1, y1):
    c.rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    c.rect("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    c.rect("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


# mim capacitors

def mim(c, x0, y0, side, via_pitch=1.2, strap=None, reach=None):
    """cap_mim_m3_1 with its lower left capm corner at (x0, y0); returns the M3 plate box.
    With strap set, the M4 over capm is cut into straps of that pitch that run up to reach,
    since Magic counts M4 over capm as coupling to the bottom plate."""
    c.rect("capm", x0, y0, x0 + side, y0 + side)
    c.rect("m3", x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    if strap is None:
        c.rect("m4", x0, y0, x0 + side, y0 + side)
        c.fill("via3", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2, via_pitch)
    else:
        top = reach or y0 + side + 1.5
        count = int((side - 0.8) / strap) + 1
        first = x0 + (side - (count - 1) * strap) / 2
        for i in range(count):
            x = first + i * strap
            c.rect("m4", x - 0.4, y0, x + 0.4, top)
            c.fill("via3", x - 0.2, y0 + 0.2, x + 0.2, y0 + side - 0.2, via_pitch)
        c.rect("m4", x0, top - 1.0, x0 + side, top)
    return (x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)


HALF = 98.0  # core half width
SIDE = 5.5  # margin bus reach
VSS_RISER = (99.0, 101.0)
VDDC_RISER = (101.5, 103.0)
SPINE = (104.0, 109.0)


def side_bus(c, net, y0, height, x0=None, x1=None):
    c.bus(net, -HALF - SIDE if x0 is None else x0, y0, HALF + SIDE if x1 is None else x1, y0 + height)


def draw_bank(c, y):
    """One row of units, from the bottom: gate buses, DN bus, lower mim, switch, upper mim,
    DP bus, pull resistors, pull buses. DN and DP mirror each other about the switch, each
    on the M4 plate of its mim and an M4 bus from its own end. Bits in common-centroid
    order about the centre line, one dummy at each end."""
    bits = BANK["bits"]
    pairs = [bits - 1 - ((d & -d).bit_length() - 1) for d in range(1, 2 ** (bits - 1))]
    ends = [None] * BANK["end_dummies"]
    order = ends + list(reversed(pairs)) + [0] + pairs + ends
    slot = 5.6
    x_first = -(len(order) - 1) * slot / 2
    reach = -x_first + 2.0
    side = BANK["cap"]
    sw = BANK["switch_w"]
    l = BANK["switch_l"]
    pitch = l + 0.17 + 0.16

    yb = y + 0.5
    side_bus(c, "VSS", yb, 1.6)
    tap_strip(c, -HALF + 2, HALF - 2, yb + 0.8, True)
    yb += 1.6 + 0.6
    for bit in range(bits):
        c.bus(f"G{bit}", -reach, yb, reach, yb + 0.6)
        c.label("m2", f"G{bit}", -reach + 0.5, yb + 0.3)
        yb += 1.0
    side_bus(c, "VSS", yb, 0.6)
    y_dn = yb + 0.6 + 1.6
    ycap2 = y_dn + 1.6 + 0.6
    ysw = ycap2 + side + 1.5
    ycap1 = ysw + sw + 1.5
    y_dp = ycap1 + side + 0.6
    yres = y_dp + 1.6 + 0.8
    res_top = yres + 2 * 2.16 + BANK["pull_l"]
    yp = res_top + 1.0
    side_bus(c, "VSS", yp, 0.6)
    yp += 1.0
    for bit in range(bits):
        c.bus(f"pull{bit}", -reach, yp, reach, yp + 0.6)
        yp += 1.0

    for i, bit in enumerate(order):
        xc = x_first + i * slot
        dummy = bit is None
        gate = "VSS" if dummy else f"G{bit}"
        pull = "VSS" if dummy else f"pull{bit}"
        xa = xc - pitch / 2
        xb = xc + pitch / 2

        # switch
        c.rect("diff", xa - 0.145, ysw, xb + 0.145, ysw + sw)
        ma = contact_column(c, xa, ysw, ysw + sw)
        mb = contact_column(c, xb, ysw, ysw + sw)
        c.rect("poly", xc - l / 2, ysw - 0.6, xc + l / 2, ysw + sw + 0.15)
        c.rect("poly", xc - 0.3, ysw - 0.95, xc + 0.3, ysw - 0.6)
        yc = ysw - 0.775
        c.fill("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        c.rect("li", xc - 0.185, yc - 0.115, xc + 0.185, yc + 0.115)
        c.fill("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        c.rect("m1", xc - 0.13, yc - 0.145, xc + 0.13, yc + 0.145)
        c.rect("npc", xc - 0.4, ysw - 1.1, xc + 0.4, ysw - 0.45)
        c.rect("nsdm", xa - 0.3, ysw - 0.13, xb + 0.3, ysw + sw + 0.13)
        strap(c, gate, xc, yc - 0.145, False)

        # mims, a on the upper M3 plate and b on the lower, each tabbed to the end of its column
        cap_x = xc - side / 2
        mim(c, cap_x, ycap1, side, 0.6)
        mim(c, cap_x, ycap2, side, 0.6)
        tab_a = (xa - 0.6, xa + 0.2)
        tab_b = (xb - 0.2, xb + 0.6)
        c.rect("m3", tab_a[0], ysw + sw - 0.75, tab_a[1], ycap1)
        via23(c, tab_a[0], ysw + sw - 0.75, tab_a[1], ysw + sw - 0.15)
        via12(c, xa - 0.2, ysw + sw - 0.75, xa + 0.2, ysw + sw - 0.15)
        c.rect("m3", tab_b[0], ycap2 + side, tab_b[1], ysw + 0.75)
        via23(c, tab_b[0], ysw + 0.15, tab_b[1], ysw + 0.75)
        via12(c, xb - 0.2, ysw + 0.15, xb + 0.2, ysw + 0.75)

        # a and b lines up under the upper mim to the resistor heads
        for x, m in ((xa, ma), (xb, mb)):
            c.rect("m1", x - 0.13, m[1] - 0.1, x + 0.13, yres + 1.0)
            res_high_po(c, x, yres, BANK["pull_l"], None, pull)

        if dummy:
            # every node of a dummy on VSS, its plates off DP and DN
            c.rect("m4", tab_a[0], ysw + sw + 0.45, tab_a[1], ycap1 + 0.2)
            via34(c, tab_a[0], ysw + sw + 0.45, tab_a[1], ysw + sw + 1.05)
            c.rect("m4", tab_b[0], ycap2 + side - 0.2, tab_b[1], ysw - 0.45)
            via34(c, tab_b[0], ysw - 1.05, tab_b[1], ysw - 0.45)
            strap(c, "VSS", xa, ma[0], False)
            strap(c, "VSS", xb, mb[0], False)
        else:
            c.rect("m4", cap_x, ycap1 + side - 0.1, cap_x + side, y_dp + 1.0)
            c.rect("m4", cap_x, y_dn + 0.6, cap_x + side, ycap2 + 0.1)

    active = [x_first + i * slot for i, bit in enumerate(order) if bit is not None]
    c.rect("m4", -SPINE[1], y_dp, active[-1] + side / 2, y_dp + 1.6)
    c.rect("m4", active[0] - side / 2, y_dn, SPINE[1], y_dn + 1.6)
    c.rect("hvi", x_first - 2.0, ysw - 1.4, -x_first + 2.0, ysw + sw + 1.3)
    row_tap(c, x_first - 1.0, -x_first + 1.0, ysw + sw + 0.5, -x_first + 3.4, False)
    res_implants(c, x_first - 0.6, yres, -x_first + 0.6, res_top)
    return yp + 0.5


def draw_drivers(c, y):
    """Bank pull drivers: nfets left of the centre, pfets right, buses shared."""
    w = DRIVER["w"]
    bits = BANK["bits"]
    y_vss = y
    y_c = y_vss + 1.6 + 0.6
    y0 = y_c + bits * 1.0 + 0.8
    y_pull = y0 + w + 0.8
    width = bits * (DRIVER["l"] + 0.17 + 0.12 + 0.29) + (bits - 1) * 0.6
    n0 = -2.0 - width
    p0 = 2.0
    side_bus(c, "VSS", y_vss, 1.6, x1=-1.0)
    tap_strip(c, n0, n0 + width, y_vss + 0.8, True)
    side_bus(c, "VDDC", y_vss, 1.6, x0=1.0)
    tap_strip(c, p0, p0 + width, y_vss + 0.8, False)
    for bit in range(bits):
        c.bus(f"C{bit}", n0 - 1.0, y_c + bit * 1.0, p0 + width + 1.0, y_c + bit * 1.0 + 0.6)
        c.label("m2", f"C{bit}", n0 - 0.5, y_c + bit * 1.0 + 0.3)
        c.bus(f"pull{bit}", n0 - 4.0 - 1.6 * bits, y_pull + bit * 1.0, p0 + width + 1.0, y_pull + bit * 1.0 + 0.6)
    islands_n = [("VSS", [(f"pull{b}", f"C{b}", 1)]) for b in range(bits)]
    islands_p = [("VDDC", [(f"pull{b}", f"C{b}", 1)]) for b in range(bits)]
    mos_row(c, n0, y0, w, DRIVER["l"], islands_n)
    _, right = mos_row(c, p0, y0, w, DRIVER["l"], islands_p, ptype=True)
    c.rect("nwell", p0 - 0.8, y_vss - 0.2, right + 0.8, y0 + w + 0.6)
    top = y_pull + bits * 1.0
    for bit in range(bits):
        x = n0 - 3.0 - 1.6 * bit
        riser(c, f"pull{bit}", x, y_vss - 8.0, top - 0.4, 0.8)
    return top


def draw_taper(c, y):
    """Footer driver, two inverters split into mirrored halves: pfets outside, nfets inside."""
    w = TAPER["w"]
    l = TAPER["l"]
    y_tap = y
    y_on = y_tap + 1.6 + 0.6
    y_cbg = y_on + 1.0
    y0 = y_cbg + 0.6 + 1.0
    y_cb = y0 + w + 0.8
    y_fg = y_cb + 1.0
    n_half = [("core_b", "CORE_ON", 2)] * (TAPER["n1"] // 2) + [("fg", "core_b", 2)] * (TAPER["n2"] // 2)
    p_half = [("core_b", "CORE_ON", 2)] * (TAPER["p1"] // 2) + [("fg", "core_b", 2)] * (TAPER["p2"] // 2)
    n_units = n_half + list(reversed(n_half))
    wn = row_width(len(n_units), l)
    wp = row_width(len(p_half), l)
    gap = 3.0
    reach = wn / 2 + gap + wp + 1.0
    c.bus("CORE_ON", -reach, y_on, reach, y_on + 0.6)
    c.label("m2", "CORE_ON", -reach + 0.5, y_on + 0.3)
    c.bus("core_b", -reach, y_cbg, reach, y_cbg + 0.6)
    c.bus("core_b", -reach, y_cb, reach, y_cb + 0.6)
    c.bus("fg", -reach, y_fg, reach, y_fg + 0.8)
    c.bus("VSS", -wn / 2 - 1.0, y_tap, wn / 2 + 1.0, y_tap + 1.6)
    tap_strip(c, -wn / 2, wn / 2, y_tap + 0.8, True)
    mos_row(c, -wn / 2, y0, w, l, [("VSS", n_units)])
    for sign in (-1, 1):
        x0 = wn / 2 + gap
        units = p_half if sign > 0 else list(reversed(p_half))
        start = x0 if sign > 0 else -x0 - wp
        side_bus(c, "VDDC", y_tap, 1.6, *((start - 0.5, None) if sign > 0 else (None, start + wp + 0.5)))
        tap_strip(c, start, start + wp, y_tap + 0.8, False)
        mos_row(c, start, y0, w, l, [("VDDC", units)], ptype=True)
        c.rect("nwell", start - 0.8, y_tap - 0.2, start + wp + 0.8, y0 + w + 0.6)
    for x in (-wn / 2 - 1.5, wn / 2 + 1.5):
        riser(c, "core_b", x, y_cbg, y_cb + 0.6, 0.8)
    return y_fg + 0.8, wn


def finger_units(mid, gate, fingers):
    return [(mid, gate, 2)] * (fingers // 2) + [(mid, gate, 1)] * (fingers % 2)


def cap_places():
    """Inner edge and side of CF, CCV and CO, from the centre line out."""
    inner = 1.5
    return [(inner, FEEDBACK_CAP), (inner + FEEDBACK_CAP + 2.5, COUPLING_CAP),
            (inner + FEEDBACK_CAP + COUPLING_CAP + 5.0, OUTPUT_CAP)]


def varactor_riser():
    """Distance of the varactor gate riser from the centre line, under the middle of CCV."""
    x_in, size = cap_places()[1]
    return x_in + size / 2


def draw_bias(c, y):
    """Varactors at the centre, then the centring mos capacitors with their
    gates on the drain, bias resistors at the ends. Gate buses below, supply buses above."""
    cw, cl = CENTRE_MOS["w"], CENTRE_MOS["l"]
    vw, vl = VARACTOR["w"], VARACTOR["l"]
    levels = {}
    for i, name in enumerate(("VDDC", "gate", "vgn", "vgp", "drain")):
        levels[name] = y + i * 1.1
    y0 = levels["drain"] + 0.6 + 1.3
    var_units = []
    for i in range(VARACTOR["fingers"] // 2):
        var_units += [("VTUNE", "vgp", 2), ("VTUNE", "vgn", 2)]
    wv = row_width(len(var_units), vl)
    centre_in = wv / 2 + 5.0
    centre_out = centre_in + row_width(CENTRE_MOS["fingers"] / 2, cl, True)
    res_x = [centre_out + 3.0, centre_out + 4.0]
    res_top = y0 + 2 * 2.16 + max(GATE_RES, VARACTOR_RES)
    u1 = max(y0 + cw + 1.3, res_top + 1.0)
    u2 = u1 + 1.6 + 0.6
    u3 = u2 + 1.0

    c.bus("VGB", -HALF, u2, HALF, u2 + 0.6)
    c.label("m2", "VGB", -HALF + 0.5, u2 + 0.3)
    c.bus("VDDB", -HALF, u3, HALF, u3 + 0.6)
    c.label("m2", "VDDB", -HALF + 0.5, u3 + 0.3)
    for sign in (-1, 1):
        p = sign < 0
        drain = "DP" if p else "DN"
        vg = "vgp" if p else "vgn"
        gate = "gn" if p else "gp"
        far = sign * (res_x[-1] + 2.0)

        lo, hi = sorted((sign * (centre_in - 1.0), sign * SPINE[1]))
        c.bus(drain, lo, levels["drain"], hi, levels["drain"] + 0.6)
        xa, xb = sorted((sign * SPINE[0], sign * SPINE[1]))
        via23(c, xa, levels["drain"], xb, levels["drain"] + 0.6)
        via34(c, xa, levels["drain"], xb, levels["drain"] + 0.6)
        lo, hi = sorted((-sign * (wv / 2 + 0.5), sign * max(res_x[-1] + 2.0, varactor_riser() + 1.0)))
        c.bus(vg, lo, levels[vg], hi, levels[vg] + 0.6)
        lo, hi = sorted((sign * 13.5, far))
        c.bus(gate, lo, levels["gate"], hi, levels["gate"] + 0.6)
        lo, hi = sorted((sign * (centre_in - 2.0), sign * (HALF + SIDE)))
        c.bus("VSS", lo, u1, hi, u1 + 1.6)

        # centring capacitor in its own well on VSS
        well = sorted((sign * centre_in, sign * centre_out))
        units = finger_units("VSS", drain, CENTRE_MOS["fingers"])
        mos_row(c, well[0], y0, cw, cl, [("VSS", units)], ptype=True, thick=True, outer_up=True)
        tap_strip(c, well[0], well[1], u1 + 0.8, False)
        for x in (sign * (centre_in - 1.0), sign * (centre_out + 1.0)):
            tap_column(c, x, y0, y0 + cw, "VSS")
        c.rect("nwell", well[0] - 1.6, y0 - 0.5, well[1] + 1.6, u1 + 1.4)
        c.rect("hvi", well[0] - 2.2, y0 - 1.0, well[1] + 2.2, u1 + 2.0)

        nets = [(vg, "VSS", VARACTOR_RES), (gate, "VGB", GATE_RES)]
        for rx, (bottom, top, length) in zip(res_x, nets):
            res_high_po(c, sign * rx, y0, length, bottom, top)
        a, b = sorted((sign * (res_x[0] - 0.2), sign * (res_x[-1] + 0.2)))
        res_implants(c, a, y0, b, res_top)
    c.bus("VDDC", -HALF - SIDE, levels["VDDC"], HALF + SIDE, levels["VDDC"] + 0.6)
    c.label("m2", "VDDC", -HALF - 1.0, levels["VDDC"] + 0.3)
    tap_strip(c, -wv / 2, wv / 2, levels["VDDC"] + 0.3, False)
    c.bus("VTUNE", -wv / 2 - 0.5, u1, wv / 2 + 0.5, u1 + 1.6)
    c.label("m2", "VTUNE", 0.0, u1 + 0.8)
    mos_row(c, -wv / 2, y0, vw, vl, [("VTUNE", var_units)], ptype=True, outer_up=True)
    c.rect("nwell", -wv / 2 - 0.8, levels["VDDC"] - 0.2, wv / 2 + 0.8, y0 + vw + 0.6)
    return u3 + 0.6


def draw_caps(c, y, risers):
    """CF, CCV and CO side by side on each side, top plates strapped on M4 up to one wide
    bar (DP left, DN right) that runs out to the drain spine."""
    y0 = y + 3.0
    places = cap_places()
    inner = places[0][0]
    y_bar = y0 + max(size for _, size in places) + 0.5
    bar_top = y_bar + 6.0
    for sign in (-1, 1):
        p = sign < 0
        plates = []
        for x_in, size in places:
            x0 = sign * x_in if sign > 0 else -x_in - size
            plates.append(mim(c, x0, y0, size, 0.8, 6.0, y_bar + 1.0))
        a, b = sorted((sign * inner, sign * SPINE[1]))
        c.rect("m4", a, y_bar, b, bar_top)
        out = plates[-1]
        xo = (out[0] + out[2]) / 2
        c.rect("m3", xo - 1.0, out[3] - 0.1, xo + 1.0, bar_top + 2.5)
        c.label("m3", "XP" if p else "XN", xo, bar_top + 2.0)
        for net, x, y_from in risers:
            if (x < 0) == p:
                riser(c, net, x, y_from, y0 - 0.1, 1.0)
    return bar_top


def build():
    c = Canvas()
    y = draw_bank(c, 0.0)
    y = draw_drivers(c, y + 2.5)
    y, taper_width = draw_taper(c, y + 2.0)

    # footer, gate bus below, tail above
    fw, fl = FOOTER["w"], FOOTER["l"]
    y_vss = y + 0.8
    side_bus(c, "VSS", y_vss, 1.6)
    tap_strip(c, -HALF + 2, HALF - 2, y_vss + 0.8, True)
    y_fg = y_vss + 1.6 + 0.6
    c.bus("fg", -HALF, y_fg, HALF, y_fg + 1.0)
    for x in (-taper_width / 2 - 4.0, -6.0, 6.0, taper_width / 2 + 4.0):
        riser(c, "fg", x, y - 0.8, y_fg + 1.0, 1.2)
    riser(c, "VSS", 0.0, y_vss - 14.0, y_vss + 1.6, 1.2)
    y0 = y_fg + 1.0 + 1.0
    units = FOOTER["fingers"] // 2
    width = row_width(units, fl)
    y_tail = y0 + fw + 0.8
    c.bus("tail", -HALF, y_tail, HALF, y_tail + 3.0)
    mos_row(c, -width / 2, y0, fw, fl, [("VSS", [("tail", "fg", 2)] * units)])

    # switch pair, interdigitated unit by unit
    sw, sl = SWITCH["w"], SWITCH["l"]
    y_gn = y_tail + 3.0 + 0.6
    c.bus("gn", -HALF, y_gn, HALF, y_gn + 0.8)
    y_gp = y_gn + 1.4
    c.bus("gp", -HALF, y_gp, HALF, y_gp + 0.8)
    y0 = y_gp + 0.8 + 1.0
    pattern = [("sp", "gp", 2), ("sn", "gn", 2)] * (SWITCH["fingers"] // 2)
    width = row_width(len(pattern), sl)
    y_sp1 = y0 + sw + 0.8
    c.bus("sp", -width / 2 - 1.0, y_sp1, width / 2 + 1.0, y_sp1 + 2.0)
    y_sn = y_sp1 + 2.6
    c.bus("sn", -HALF, y_sn, HALF, y_sn + 2.0)
    y_sp2 = y_sn + 2.6
    c.bus("sp", -HALF, y_sp2, HALF, y_sp2 + 2.0)
    mos_row(c, -width / 2, y0, sw, sl, [("tail", pattern)])
    row_tap(c, -width / 2, width / 2, y0 + sw + 0.5, HALF - 2.0, False)
    switch_width = width
    y = y_sp2 + 2.6

    # cascodes, rows of islands of five units alternating between the sides
    cw, cl = CASCODE["w"], CASCODE["l"]
    units = CASCODE["fingers"] // CASCODE["rows"] // 2
    islands = []
    for i in range(math.ceil(units / CASCODE["island"])):
        size = min(CASCODE["island"], units - i * CASCODE["island"])
        islands.append(("sp", [("DP", "VCAS", 2)] * size))
        islands.append(("sn", [("DN", "VCAS", 2)] * size))
    width = row_width(units * 2, cl, True, len(islands))
    for row in range(CASCODE["rows"]):
        if row:
            c.bus("sn", -HALF, y, HALF, y + 2.0)
            c.bus("sp", -HALF, y + 2.6, HALF, y + 4.6)
            y += 5.2
        c.bus("VCAS", -HALF, y, HALF, y + 1.0)
        if not row:
            c.label("m2", "VCAS", -HALF + 0.5, y + 0.5)
        y0 = y + 1.0 + 1.0
        # drain buses swap order from row to row, so each drain sits next to VSS once
        y_low = y0 + cw + 0.8
        y_dp, y_dn = (y_low + 4.6, y_low) if row % 2 else (y_low, y_low + 4.6)
        c.bus("DP", -SPINE[1], y_dp, HALF, y_dp + 4.0)
        c.bus("DN", -HALF, y_dn, SPINE[1], y_dn + 4.0)
        mos_row(c, -width / 2, y0, cw, cl, islands, thick=True)
        for sign, y_bus in ((-1, y_dp), (1, y_dn)):
            xa, xb = sorted((sign * SPINE[0], sign * SPINE[1]))
            via23(c, xa, y_bus, xb, y_bus + 4.0)
            via34(c, xa, y_bus, xb, y_bus + 4.0)
        y_vss = y_low + 9.2
        side_bus(c, "VSS", y_vss, 1.6)
        tap_strip(c, -HALF + 2, HALF - 2, y_vss + 0.8, True)
        if not row:
            c.label("m2", "VSS", -HALF, y_vss + 0.8)
        row_tap(c, -width / 2, width / 2, y0 + cw + 0.5, HALF - 2.0, True)
        y = y_vss + 1.6 + 0.6
    y_vcas_top = c.find_bus("VCAS", 0.0, y, False)[3]
    y_sp_top = c.find_bus("sp", 0.0, y, False)[3]
    y_sn_top = c.find_bus("sn", 0.0, y, False)[3]

    # source risers clear of the switch gate risers
    step = switch_width / 9.5
    taken = [-15.0, 15.0]
    for i in range(-4, 5):
        if abs(abs(i * step) - 15.0) > 3.0:
            riser(c, "sp", i * step, y_sp1, y_sp_top, 1.2)
            taken.append(i * step)
        x = (i + 0.5) * step
        if abs(abs(x) - 15.0) > 3.0 and i < 4:
            riser(c, "sn", x, y_sn, y_sn_top, 1.2)
            taken.append(x)
    for x in (0.75 * step, 50.0, 80.0):
        # a VCAS riser that would meet a source or gate riser for another switch size moves out
        while any(abs(x - other) < 1.4 for other in taken):
            x += step / 4
        for sign in (-1, 1):
            riser(c, "VCAS", sign * x, y_sp2 + 2.6, y_vcas_top, 1.0)

    # bias band and capacitors
    y_bias = y + 0.4
    y = draw_bias(c, y_bias)
    risers = []
    for sign in (-1, 1):
        risers.append(("vgp" if sign < 0 else "vgn", sign * varactor_riser(), y_bias))
        risers.append(("gn" if sign < 0 else "gp", sign * 15.0, y_gn))
    spine_top = draw_caps(c, y, risers)

    # drain spines and supply risers in the margins
    for sign, net in ((-1, "DP"), (1, "DN")):
        xa, xb = sorted((sign * SPINE[0], sign * SPINE[1]))
        c.rect("m4", xa, 0.0, xb, spine_top)
        c.label("m4", net, (xa + xb) / 2, spine_top - 1.0)
    for net, (xa, xb) in (("VSS", VSS_RISER), ("VDDC", VDDC_RISER)):
        for sign in (-1, 1):
            lo, hi = sorted((sign * xa, sign * xb))
            riser(c, net, (lo + hi) / 2, 0.0, y, hi - lo)
    return c


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/nipox_osc.gds"
    build().write(out)


if __name__ == "__main__":
    main()

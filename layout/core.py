"""Butrel core layout: railfilt, diffstage and dualpre, drawn with the kit's PCells (library SG13_dev).

Run from the project's root (make layout):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -n sg13g2 -r layout/core.py
It writes build/layout/railfilt.gds, diffstage.gds and dualpre.gds (build/ is never committed).

Each block's section starts with a table of its devices, sized as in its schematic in cells/, so
that a resized schematic is followed by editing one line here. Coordinates are in um; each PCell is
placed one at a time; wires are drawn by hand (no router). signoff/core.toml judges the three
cells (DRC, LVS against cells/*.sp, one row each on its own bench).
"""
import math
import os

import pya

OUT = os.path.join("build", "layout")

# The kit's GDS layers (sg13g2.lyp): drawing datatype 0, pin datatype 2.
LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# The via between METALS[i] and METALS[i + 1]: name, size, space (arrays of more than 3 x 3: V1.b1),
# enclosure by the lower metal and by the upper (0.06 covers the 0.05 endcap rules all round).
VIA = [("Via1", 0.19, 0.29, 0.06, 0.06), ("Via2", 0.19, 0.29, 0.06, 0.06),
       ("Via3", 0.19, 0.29, 0.06, 0.06), ("Via4", 0.19, 0.29, 0.06, 0.06),
       ("TopVia1", 0.42, 0.42, 0.10, 0.42), ("TopVia2", 0.90, 1.06, 0.50, 0.50)]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Block:
    """One cell in its own GDS: PCells placed one at a time, rectangles, vias and port labels."""

    def __init__(self, name):
        self.name = name
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def layer(self, name, datatype=0):
        return self.ly.layer(LAYER[name], datatype)

    def rect(self, name, x1, y1, x2, y2):
        """A rectangle, its corners on the kit's 5 nm grid."""
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, points, width):
        """A Manhattan wire through points, each segment a rectangle reaching half a width past its ends."""
        h = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(name, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def vias(self, x1, y1, x2, y2, low, high):
        """Metal from low to high over the rectangle, and a centred array of each via between them."""
        i, j = METALS.index(low), METALS.index(high)
        for k in range(i, j + 1):
            self.rect(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            name, size, space, enc_lo, enc_hi = VIA[k]
            enc = max(enc_lo, enc_hi)
            nx = max(1, int((x2 - x1 - 2 * enc + space) / (size + space) + 1e-6))
            ny = max(1, int((y2 - y1 - 2 * enc + space) / (size + space) + 1e-6))
            x0 = snap((x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2)
            y0 = snap((y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2)
            for a in range(nx):
                for b in range(ny):
                    xa, yb = x0 + a * (size + space), y0 + b * (size + space)
                    self.rect(name, xa, yb, xa + size, yb + size)

    def stack(self, x, y, low, high, size=0.4):
        """A square via stack centred on (x, y)."""
        self.vias(x - size / 2, y - size / 2, x + size / 2, y + size / 2, low, high)

    def port(self, text, name, x, y, size=0.5):
        """A port: a pin shape and its text on the metal's pin datatype, in the top cell."""
        pin = self.layer(name, 2)
        self.top.shapes(pin).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        self.top.shapes(pin).insert(pya.DText(text, pya.DTrans(x, y)))

    def device(self, pcell, params, x, y, rot=0, mirror=False):
        """Place one PCell of SG13_dev; returns it as a Device that knows where its shapes landed."""
        variant = self.ly.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"{self.name}: the kit has no PCell {pcell}")
        trans = pya.DCplxTrans(1, rot, mirror, x, y)
        self.top.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return Device(self, variant, trans)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        path = os.path.join(OUT, self.name + ".gds")
        self.ly.write(path)
        box = self.top.dbbox()
        print(f"{path}: {box.width():.1f} x {box.height():.1f} um")


class Device:
    def __init__(self, block, cell, trans):
        self.block, self.cell, self.trans = block, cell, trans

    def boxes(self, name, datatype=0):
        """The merged shapes of one layer, in the top cell's um, sorted left to right, then up."""
        ly = self.block.ly
        region = pya.Region(self.cell.begin_shapes_rec(ly.layer(LAYER[name], datatype))).merged()
        found = [p.bbox().to_dtype(ly.dbu).transformed(self.trans) for p in region.each()]
        return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))

    def bbox(self):
        return self.cell.dbbox().transformed(self.trans)



def um(value):
    return f"{value:g}u"


def tap(b, kind, x1, y1, x2, y2):
    """A substrate tie (ptap1) or an NWell tie (ntap1) filling the rectangle; returns its Metal1."""
    d = b.device(kind, {"w": um(round(x2 - x1, 3)), "l": um(round(y2 - y1, 3))}, x1, y1)
    return d.boxes("Metal1")[0]


def ring(b, kind, x1, y1, x2, y2, width=1.0):
    """A guard ring of four tie bars inside the rectangle, 0.6 um apart at the corners (so that no two
    PCells overlap) and joined there by Metal1; returns the Metal1 of the four bars."""
    g = 0.6
    bars = [tap(b, kind, x1, y1, x2, y1 + width), tap(b, kind, x1, y2 - width, x2, y2),
            tap(b, kind, x1, y1 + width + g, x1 + width, y2 - width - g),
            tap(b, kind, x2 - width, y1 + width + g, x2, y2 - width - g)]
    for x in (x1, x2 - width):
        b.rect("Metal1", x + 0.2, y1 + 0.5, x + width - 0.2, y2 - 0.5)
    return bars


def mos(b, pcell, w, l, ng, x, y, source_to=None, gate_right=False):
    """An hv MOS of ng fingers with its active's lower left corner at (x, y): the even Metal1 strips
    (sources) joined by a Metal1 bar below the channel, reaching down to source_to if given; the odd
    strips (drains) by a bar above; the gates by a poly bar over the channel's top end, contacted over
    the first strip (the last with gate_right). Returns the Metal1 boxes S, D and G and the active."""
    d = b.device(pcell, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y)
    act = max(d.boxes("Activ"), key=lambda a: a.area())
    strips = d.boxes("Metal1")
    gates = d.boxes("GatPoly")
    left, right = strips[0].left, strips[-1].right
    low = act.bottom - 1.0 if source_to is None else source_to
    for s in strips[0::2]:
        b.rect("Metal1", s.left, low, s.right, act.bottom)
    source = pya.DBox(left, low, right, act.bottom - 0.5)
    b.rect("Metal1", *box(source))
    for s in strips[1::2]:
        b.rect("Metal1", s.left, act.top, s.right, act.top + 1.4)
    drain = pya.DBox(left, act.top + 0.9, right, act.top + 1.4)
    b.rect("Metal1", *box(drain))
    # the contact sits over a source strip: the last with an even ng, the one before it with an odd
    end = (strips[-1] if ng % 2 == 0 else strips[-2]) if gate_right else strips[0]
    xc = (end.left + end.right) / 2
    b.rect("GatPoly", min(gates[0].left, xc - 0.15), act.top + 0.18, max(gates[-1].right, xc + 0.15), act.top + 0.62)
    b.rect("Cont", xc - 0.08, act.top + 0.32, xc + 0.08, act.top + 0.48)
    gate = pya.DBox(xc - 0.2, act.top + 0.2, xc + 0.2, act.top + 0.6)
    b.rect("Metal1", *box(gate))
    b.rect("ThickGateOx", act.left - 0.62, act.bottom - 0.62, act.right + 0.62, act.top + 0.92)
    return {"S": source, "D": drain, "G": gate, "act": act}


def box(b):
    return b.left, b.bottom, b.right, b.top


def npn_array(b, rows, nets, nx, x0, y0, left, gap=1.5):
    """Matched npn13G2 (Nx = nx), one separate instance a letter: rows from the bottom, e.g.
    ["BAAB", "ABBA"]; nets[letter] = {"C": .., "B": .., "E": ..}. Bases and collectors reach Metal2
    lines in the channels below and above each row (a device of a farther line crosses the nearer
    ones on Metal1), and each net's lines meet on a Metal3 track at the left or right; emitters reach
    Metal4 lines over each row, which meet on a Metal5 track further out. Returns the box of each
    net's track (Metal3 for bases and collectors, Metal5 for emitters; nets in left on the left side)
    and the array's outline."""
    pitch, width, margin = 1.0, 0.4, 0.9
    probe = b.ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    outline = probe.dbbox()
    cols = max(len(r) for r in rows)
    below = [list(dict.fromkeys(nets[c]["B"] for c in r)) for r in rows]
    above = [list(dict.fromkeys(nets[c]["C"] for c in r)) for r in rows]
    # channel k lies under row k (k = len(rows): over the last row)
    lines_in = [below[0]] + [above[k] + below[k + 1] for k in range(len(rows) - 1)] + [above[-1]]
    chan_h = [2 * margin + len(ls) * pitch for ls in lines_in]
    row_y, y = [], y0 + chan_h[0]
    for k in range(len(rows)):
        row_y.append(y)
        y += outline.height() + chan_h[k + 1]
    line_y = {}                                    # (channel, net) -> y of the line's centre
    for k, ls in enumerate(lines_in):
        if k < len(rows):                          # bases of row k, nearest first, going down
            for i, net in enumerate(below[k]):
                line_y[k, net] = row_y[k] - margin - (i + 0.5) * pitch
        if k > 0:                                  # collectors of row k - 1, nearest first, going up
            for i, net in enumerate(above[k - 1]):
                line_y[k, net] = row_y[k - 1] + outline.height() + margin + (i + 0.5) * pitch
    reach = {}                                     # (channel, net) -> [x min, x max] of its vias
    e_lines = {}                                   # (row, emitter net) -> (y, x min, x max)
    x_right = x0
    for k, r in enumerate(rows):
        e_nets = list(dict.fromkeys(nets[c]["E"] for c in r))
        for i, c in enumerate(r):
            x = x0 + i * (outline.width() + gap) - outline.left
            d = b.device("npn13G2", {"Nx": nx}, x, row_y[k] - outline.bottom)
            m1 = d.boxes("Metal1")
            base = min(m1, key=lambda s: s.bottom)
            coll = max(m1, key=lambda s: s.top)
            emit = d.boxes("Metal2")[0]
            x_right = max(x_right, d.bbox().right)
            spots = max(1, nx // 3)
            xs = [base.left + (base.width()) * (j + 0.5) / spots for j in range(spots)]
            for xs_ in xs:
                for strip, chan, net, down in ((base, k, nets[c]["B"], True), (coll, k + 1, nets[c]["C"], False)):
                    yl = line_y[chan, net]
                    if down:
                        b.rect("Metal1", xs_ - 0.2, yl - 0.2, xs_ + 0.2, strip.top)
                    else:
                        b.rect("Metal1", xs_ - 0.2, strip.bottom, xs_ + 0.2, yl + 0.2)
                    b.vias(xs_ - 0.2, yl - 0.2, xs_ + 0.2, yl + 0.2, "Metal1", "Metal2")
                    span = reach.setdefault((chan, net), [xs_, xs_])
                    span[0], span[1] = min(span[0], xs_), max(span[1], xs_)
                n = len(e_nets)
                ye = (emit.bottom + emit.top) / 2 + (e_nets.index(nets[c]["E"]) - (n - 1) / 2) * 0.8
                b.vias(xs_ - 0.2, ye - 0.2, xs_ + 0.2, ye + 0.2, "Metal2", "Metal4")
                span = e_lines.setdefault((k, nets[c]["E"]), [ye, xs_, xs_])
                span[1], span[2] = min(span[1], xs_), max(span[2], xs_)
    # side tracks: bases and collectors on Metal3, emitters on Metal5 further out, each on its side
    tracks = {}
    bc_nets = list(dict.fromkeys(net for _, net in line_y))
    e_all = list(dict.fromkeys(net for _, net in e_lines))
    x_left = x0
    count = [0, 0]

    def track_x(net):
        side = 0 if net in left else 1
        count[side] += 1
        off = margin + (count[side] - 0.5) * pitch
        return x_left - off if side == 0 else x_right + off

    for net in bc_nets:
        xt = track_x(net)
        ys = []
        for (chan, n2), yl in line_y.items():
            if n2 != net:
                continue
            lo, hi = reach[chan, n2]
            b.rect("Metal2", min(lo, xt) - 0.2, yl - width / 2, max(hi, xt) + 0.2, yl + width / 2)
            b.vias(xt - 0.2, yl - 0.2, xt + 0.2, yl + 0.2, "Metal2", "Metal3")
            ys.append(yl)
        tracks[net] = pya.DBox(xt - 0.2, min(ys) - 0.2, xt + 0.2, max(ys) + 0.2)
        b.rect("Metal3", *box(tracks[net]))
    for net in e_all:
        xt = track_x(net)
        ys = []
        for (k, n2), (ye, lo, hi) in e_lines.items():
            if n2 != net:
                continue
            b.rect("Metal4", min(lo, xt) - 0.2, ye - 0.2, max(hi, xt) + 0.2, ye + 0.2)
            b.vias(xt - 0.2, ye - 0.2, xt + 0.2, ye + 0.2, "Metal4", "Metal5")
            ys.append(ye)
        tracks[net] = pya.DBox(xt - 0.2, min(ys) - 0.2, xt + 0.2, max(ys) + 0.2)
        b.rect("Metal5", *box(tracks[net]))
    top = row_y[-1] + outline.height() + chan_h[-1]
    return tracks, pya.DBox(x_left, y0, x_right, top)

# ------------------------------------------------------------------------------------------------
# railfilt (cells/railfilt.sp): VDD -> rppd -> VR, and 14 MIM capacitors from VR (top plate) to VSS.
RAILFILT_R = ("rppd", {"w": "4u", "l": "15.2u"})     # XR VDD VR VSS: 1 kOhm, 4 um wide
RAILFILT_C = ("cmim", {"w": "70u", "l": "70u"})      # XC1 .. XC14 VR VSS: 7.36 pF each
RAILFILT_NC = 14
RAILFILT_COLUMNS = 7                                 # two rows of seven capacitors


def railfilt():
    b = Block("railfilt")
    side, pitch = 70.0, 72.0                          # MIM 70 um square, 2 um apart (MIM.b 0.6)
    rows = RAILFILT_NC // RAILFILT_COLUMNS
    caps = []
    for n in range(RAILFILT_NC):
        col, row = n % RAILFILT_COLUMNS, n // RAILFILT_COLUMNS
        caps.append(b.device(*RAILFILT_C, col * pitch, row * pitch))
    right = (RAILFILT_COLUMNS - 1) * pitch + side
    top = (rows - 1) * pitch + side
    # VSS: the bottom plates (Metal5) are one sheet under the whole array
    b.rect("Metal5", -0.6, -0.6, right + 0.6, top + 0.6)
    # VR: each top plate (TopMetal1) reaches a TopMetal2 strap across its row through TopVia2
    for row in range(rows):
        y = row * pitch + side / 2
        b.rect("TopMetal2", -14, y - 5, right - 2, y + 5)
        for col in range(RAILFILT_COLUMNS):
            x = col * pitch
            b.vias(x + 2, y - 5, x + side - 2, y + 5, "TopMetal1", "TopMetal2")
    b.rect("TopMetal2", -14, side / 2 - 5, -4, (rows - 1) * pitch + side / 2 + 5)
    # the series resistor, left of the array: VDD at its bottom head, VR at its top head
    r = b.device(*RAILFILT_R, -40, 40)
    low, high = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
    b.rect("Metal1", low.left, low.top, low.right, 34)
    b.port("VDD", "Metal1", (low.left + low.right) / 2, 35)
    b.rect("Metal1", high.left, high.bottom, high.right, 63)
    b.vias(high.left, 59, high.right, 63, "Metal1", "TopMetal2")
    b.rect("TopMetal2", high.left, 59, -4, 63)
    b.port("VR", "TopMetal2", -9, side / 2)
    # substrate tie on VSS (the resistor's and the capacitors' substrate), joined to the sheet
    tie = b.device("ptap1", {"w": "4u", "l": "4u"}, -25, 10)
    m1 = tie.boxes("Metal1")[0]
    b.vias(m1.left, m1.bottom, m1.right, m1.top, "Metal1", "Metal5")
    b.rect("Metal5", m1.left, m1.bottom, 0, m1.top)
    b.port("VSS", "Metal5", -10, (m1.bottom + m1.top) / 2)
    b.write()


# ------------------------------------------------------------------------------------------------
# diffstage (cells/diffstage.sp): a degenerated npn13G2 pair, hv-NMOS tails, bleeds and cascodes,
# rppd loads to VDD with MIM capacitors across them. Side 1 (Q1, C1, E1, OUTN) is drawn left of the
# axis x = 0, side 2 right of it. Sizes as in the schematic:
DIFF_Q_NX = 1        # XQ1A/B, XQ2A/B: two Nx=1 halves a side, in a cross-quad
DIFF_RE = {"w": "1u", "l": "2.64u"}               # XRE E1 E2: 0.74 kOhm
DIFF_T = (40, 2, 20)     # XT1, XT2 w=2u l=2u m=20: one device of 20 fingers of 2 um each (w, l, ng)
DIFF_B = (2, 2, 1)       # XB1, XB2 w=2u l=2u: the keep-alive bleeds
DIFF_M = (120, 0.5, 6)   # XM1, XM2 w=120u l=0.5u ng=6: cascodes, 6 fingers of 20 um
DIFF_RL = {"w": "1u", "l": "11.34u"}              # XRL1, XRL2: 3 kOhm loads to VDD
DIFF_CI = {"w": "18.9u", "l": "18.9u"}            # XCI1, XCI2: 0.54 pF, OUTN/OUTP (top) to VDD


def mos_width(l, ng):
    """The active's width of an hv MOS PCell of ng fingers."""
    return ng * (l + 0.38) + 0.3


def diffstage():
    b = Block("diffstage")
    # tails on the bottom row, their sources on the guard ring's bottom bar
    wt = mos_width(DIFF_T[1], DIFF_T[2])
    ring_l, ring_b = -2.5 - wt - 3.1, -6.0
    t1 = mos(b, "nmosHV", *DIFF_T, -2.5 - wt, 0, source_to=ring_b + 0.5)
    t2 = mos(b, "nmosHV", *DIFF_T, 2.5, 0, source_to=ring_b + 0.5)
    ybn = (t1["G"].bottom + t1["G"].top) / 2
    # the emitter resistor between the tails' drains (E1 left, E2 right)
    re = b.device("rppd", DIFF_RE, 1.32, 5.0, rot=90)
    head_l, head_r = re.boxes("Metal1")[0], re.boxes("Metal1")[-1]
    yre = (head_l.bottom + head_l.top) / 2
    b.wire("Metal1", [(head_l.center().x, yre), (-3.0, yre), (-3.0, t1["D"].center().y)], 0.3)
    b.wire("Metal1", [(head_r.center().x, yre), (3.0, yre), (3.0, t2["D"].center().y)], 0.3)
    # the input pair: a cross-quad of Nx=1 halves, A = XQ1 (C1, INP, E1), B = XQ2 (C2, INN, E2)
    nets = {"A": {"C": "C1", "B": "INP", "E": "E1"}, "B": {"C": "C2", "B": "INN", "E": "E2"}}
    probe = b.ly.create_cell("npn13G2", "SG13_dev", {"Nx": DIFF_Q_NX}).dbbox()
    x0 = -(2 * probe.width() + 1.5) / 2
    tracks, quad = npn_array(b, ["BA", "AB"], nets, DIFF_Q_NX, x0, 7.0, left={"C1", "INP", "E1"})
    for net, tail in (("E1", t1), ("E2", t2)):
        t = tracks[net]
        xc, yd = t.center().x, tail["D"].center().y
        b.rect("Metal5", t.left, yd - 0.2, t.right, t.bottom)
        b.stack(xc, yd, "Metal1", "Metal5")
    # cascodes and bleeds near the ring's sides; the cascode's sources (C1, C2) are the bottom bars
    yc = quad.top + 2.0
    wm, wb = mos_width(DIFF_M[1], DIFF_M[2]), mos_width(DIFF_B[1], DIFF_B[2])
    xb1 = ring_l + 3.5
    xm1 = xb1 + wb + 3.0
    b1 = mos(b, "nmosHV", *DIFF_B, xb1, yc)
    m1 = mos(b, "nmosHV", *DIFF_M, xm1, yc)
    xm2 = -xm1 - wm
    xb2 = -xb1 - wb
    m2 = mos(b, "nmosHV", *DIFF_M, xm2, yc)
    b2 = mos(b, "nmosHV", *DIFF_B, xb2, yc)
    ring_r = -ring_l
    for bl, m, net, ring_x in ((b1, m1, "C1", ring_l + 0.5), (b2, m2, "C2", ring_r - 0.5)):
        lo, hi = sorted([bl["S"], m["S"]], key=lambda s: s.left)
        b.rect("Metal1", lo.right - 0.1, lo.bottom, hi.left + 0.1, lo.top)
        t = tracks[net]
        ys = m["S"].center().y
        xs = m["S"].right - 0.4 if net == "C1" else m["S"].left + 0.4
        b.rect("Metal3", t.left, t.bottom, t.right, ys + 0.2)
        b.wire("Metal3", [(t.center().x, ys), (xs, ys)], 0.4)
        b.stack(xs, ys, "Metal1", "Metal3")
        # the bleed's other bar is VSS: to the ring's side bar
        d = bl["D"]
        b.rect("Metal1", min(ring_x, d.left), d.bottom, max(ring_x, d.right), d.top)
    # VBN: the tails' gates on a Metal2 line, up to the bleeds' gates on Metal3
    gx = [g["G"].center().x for g in (t1, t2, b1, b2)]
    b.wire("Metal2", [(min(gx), ybn), (max(gx), ybn)], 0.4)
    for g in (t1["G"], t2["G"]):
        b.stack(g.center().x, ybn, "Metal1", "Metal2")
    for g in (b1["G"], b2["G"]):
        x = g.center().x
        b.stack(x, ybn, "Metal2", "Metal3")
        b.wire("Metal3", [(x, ybn), (x, g.center().y)], 0.4)
        b.stack(x, g.center().y, "Metal1", "Metal3")
    b.port("VBN", "Metal2", 0, ybn, 0.3)
    # VCD: the cascodes' gates on one Metal2 line
    ycd = m1["G"].center().y
    for g in (m1["G"], m2["G"]):
        b.stack(g.center().x, ycd, "Metal1", "Metal2")
    b.wire("Metal2", [(m1["G"].center().x, ycd), (m2["G"].center().x, ycd)], 0.4)
    b.port("VCD", "Metal2", 0, ycd, 0.3)
    # loads over the cascodes (OUTN = XM1's drain, OUTP = XM2's), the capacitors beside them
    ytop = 0.0
    vdd_y = None
    for m, out, sign in ((m1, "OUTN", 1), (m2, "OUTP", -1)):
        d = m["D"]
        xr = d.center().x - 0.5
        r = b.device("rppd", DIFF_RL, xr, d.top + 4.0)
        low, high = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
        b.rect("Metal1", low.left, d.bottom, low.right, low.top)
        b.port(out, "Metal1", d.center().x + sign * 2.0, d.center().y, 0.3)
        # the capacitor's top plate reaches the output through a stack beside the load's foot
        xs, ys = low.center().x, d.top + 1.9
        b.vias(xs - 1.0, ys - 1.0, xs + 1.0, ys + 1.0, "Metal1", "TopMetal2")
        xc = xr + 4.0 if sign > 0 else xr + 1.0 - 4.0 - float(DIFF_CI["w"][:-1])
        c = b.device("cmim", DIFF_CI, xc, d.top + 4.0)
        tm1 = c.boxes("TopMetal1")[0]
        b.vias(tm1.left + 2, tm1.center().y - 1.5, tm1.right - 2, tm1.center().y + 1.5, "TopMetal1", "TopMetal2")
        b.rect("TopMetal2", min(xs - 1.0, tm1.left + 2), ys - 1.0, max(xs + 1.0, tm1.right - 2), ys + 1.0)
        b.rect("TopMetal2", tm1.left + 2, ys - 1.0, tm1.right - 2, tm1.center().y + 1.5)
        # VDD: the load's top head up to Metal5, which joins the capacitor's bottom plate
        vdd_y = high.top + 1.2
        b.rect("Metal1", high.left, high.bottom, high.right, vdd_y + 0.6)
        b.vias(high.left, vdd_y - 0.6, high.right, vdd_y + 0.6, "Metal1", "Metal5")
        ytop = max(ytop, vdd_y + 0.6, c.bbox().top)
    b.rect("Metal5", xm1 + wm / 2 - 0.5, vdd_y - 0.6, xm2 + wm / 2 + 0.5, vdd_y + 0.6)
    b.port("VDD", "Metal5", 0, vdd_y, 0.3)
    # ports of the pair's inputs on their tracks, and the guard ring (VSS) round the whole block
    for net in ("INP", "INN"):
        t = tracks[net]
        b.port(net, "Metal3", t.center().x, t.center().y, 0.3)
    ring(b, "ptap1", ring_l, ring_b, ring_r, ytop + 2.0)
    b.port("VSS", "Metal1", 0, ring_b + 0.5, 0.3)
    b.write()


# ------------------------------------------------------------------------------------------------
# dualpre (cells/dualpre.sp): two transimpedance preamps, signal (dualpre_tia on IN, left of x = 0)
# and dummy (dualpre_tiad on IND, right), drawn as mirror images about x = 0; their input devices
# share one common-centroid array in the middle (signal A, dummy B: ABBA over BAAB, twice), inside
# a guard ring. Above the preamps, each rail's bypass and its gate capacitor, also mirrored.
# Sizes as in the schematic (each preamp, the same in both unless marked):
PRE_Q_NX = 10            # XQa1..XQa4, XQb1..XQb4: eight separate Nx=10 instances a preamp
PRE_Q_ROWS = ["BAAB", "ABBA", "BAAB", "ABBA"]   # the array's rows from the bottom (A signal, B dummy)
PRE_MC = (140, 0.5, 14)  # XMc w=140u l=0.5u ng=14: cascode, gate VCP (w, l, ng)
PRE_MB = (2, 2, 1)       # XMb1, XMb2 w=2u l=2u: keep-alive bleed, two in series
PRE_MND = (4, 2, 2)      # XMnd1, XMnd2 w=2u l=2u: in parallel, drawn as one device of two fingers
PRE_MPD = (4, 2, 1)      # XMpd w=4u l=2u: the PMOS source's diode
PRE_MP = (68, 2, 17)     # XMp w=544u l=2u ng=136: drawn as PRE_MP_ROWS devices of 17 fingers
PRE_MP_ROWS = 8
PRE_MSF = (40, 0.5, 4)   # XMsf w=40u l=0.5u ng=4: source follower to SO
PRE_MSS = (30, 2, 15)    # XMss w=2u l=2u m=15: its current sink, one device of 15 fingers
PRE_MPF = (80, 0.5, 8)   # XMpf w=80u l=0.5u ng=8: level shifter to PO, in its own NWell on PO
PRE_MBN = (4, 2, 2)      # XMbn1, XMbn2 w=2u l=2u: the bypass diode's feed, one device of two fingers
PRE_MBD = (40, 1, 1)     # XMbd w=40u l=1u: the bypass's diode (PB)
PRE_MBY = (760, 1, 19)   # XMby w=5320u l=1u ng=133: drawn as PRE_MBY_N devices of 19 fingers of 40 um
PRE_MBY_N = 7
PRE_RL = {"w": "2u", "l": "28u"}        # XRL LR L: 3.65 kOhm load, AC-coupled to VSS by XCL
PRE_RPS = {"w": "1u", "l": "50u"}       # XRps VR PO: 12.9 kOhm
PRE_CL = {"w": "56.6u", "l": "56.6u"}   # XCL LR VSS: 4.8 pF
PRE_CPG = {"w": "40u", "l": "40u"}      # XCpg PG VR: 2.4 pF
# XCpb PB VDD w=l=115u (20 pF) is over the kit's largest MIM (MIM.g: 5625 um2): drawn as four in
# parallel of the same area (LVS merges parallel capacitors by area)
PRE_CPB, PRE_CPB_N = {"w": "57.5u", "l": "57.5u"}, 4
# feedback, signal preamp (dualpre_tia)
PRE_RF = {"w": "2u", "l": "53.8u"}      # XRf FB IN: 7.0 kOhm
PRE_CF = {"w": "6.1u", "l": "6.1u"}     # XCf FB IN: 0.057 pF
# feedback and ripple injector, dummy preamp (dualpre_tiad); XCf2 and XCX are over MIM.g too and
# are drawn as two in parallel of the same area each
PRED_RF = {"w": "2u", "l": "26.9u"}     # XRf FB FM and XRf2 FM IN: 3.5 kOhm each
PRED_CF = {"w": "7u", "l": "7u"}        # XCf FB FC: 0.075 pF
PRED_RC = {"w": "2u", "l": "7.7u"}      # XRc FC IN: 1 kOhm in series with XCf
PRED_CF2, PRED_CF2_N = {"w": "54.45u", "l": "54.45u"}, 2   # XCf2 FM IN w=l=77u: 8.9 pF
PRED_RX = {"w": "2u", "l": "15.4u"}     # XRX VR XX: 2.0 kOhm
PRED_CX, PRED_CX_N = {"w": "57.7u", "l": "57.7u"}, 2       # XCX XX L w=l=81.6u: 10 pF


def preamp(b, sign, n, ring_top, ring_bottom, tracks):
    """One preamp beside the input array: sign -1 draws the signal preamp to the left of x = 0, +1
    the dummy to the right, as mirror images; local x grows away from the axis. n maps the
    schematic's port names (IN, SO, FB, PO, VR) to this preamp's nets. The dummy (sign +1) also
    gets its split feedback and its ripple injector."""
    dummy = sign > 0

    def X(x):
        return sign * x

    def at(local, width):
        """The world x of the left edge of a device that spans local .. local + width."""
        return local if sign > 0 else -(local + width)

    def place_mos(pcell, size, local, y, right=False, **kw):
        w, l, ng = size
        width = mos_width(l, ng)
        gate_right = sign < 0 and (ng % 2 == 0 or right)
        return mos(b, pcell, w, l, ng, at(local, width), y, gate_right=gate_right, **kw)

    def side(params):
        return float(params["w"][:-1])

    # NMOS row over the ring: sink, bleeds, cascode, follower; VSS sources reach the ring's top bar
    yn = ring_top + 2.5
    mnd = place_mos("nmosHV", PRE_MND, 1.5, yn, source_to=ring_top - 0.5)
    mss = place_mos("nmosHV", PRE_MSS, 9.5, yn, source_to=ring_top - 0.5)
    mb2 = place_mos("nmosHV", PRE_MB, 48.5, yn, source_to=ring_top - 0.5)
    mb1 = place_mos("nmosHV", PRE_MB, 54.0, yn)
    mc = place_mos("nmosHV", PRE_MC, 60.0, yn)
    msf = place_mos("nmosHV", PRE_MSF, 76.0, yn)
    ygate = mnd["G"].center().y
    # VBN: the gates of the sink, bleeds and diode's feed on one Metal2 line (it crosses the axis)
    for m in (mnd, mss, mb2, mb1):
        b.stack(m["G"].center().x, ygate, "Metal1", "Metal2")
    b.wire("Metal2", [(0, ygate), (mb1["G"].center().x, ygate)], 0.4)
    # the bypass diode's feed Mbn over Mnd: gate on VBN (Metal2 down to the line), sources to Mnd's
    # (VSS) on Metal3, drains (PB) up to the bypass on Metal4
    mbn = place_mos("nmosHV", PRE_MBN, 1.5, yn + 6.5)
    g = mbn["G"].center()
    b.stack(g.x, g.y, "Metal1", "Metal2")
    b.wire("Metal2", [(g.x, ygate), (g.x, g.y)], 0.4)
    ys_bn, ys_nd = mbn["S"].center().y, mnd["S"].center().y
    b.stack(X(5.0), ys_bn, "Metal1", "Metal3")
    b.stack(X(5.0), ys_nd, "Metal1", "Metal3")
    b.wire("Metal3", [(X(5.0), ys_nd), (X(5.0), ys_bn)], 0.4)
    ypb0 = mbn["D"].center().y
    b.stack(X(4.0), ypb0, "Metal1", "Metal4")
    # NB: the two bleeds' upper bars; C: bleed Mb1's lower bar, the cascode's sources, the array's track
    lo, hi = sorted([mb1["D"], mb2["D"]], key=lambda s: s.left)
    b.rect("Metal1", lo.right - 0.1, lo.bottom, hi.left + 0.1, lo.top)
    lo, hi = sorted([mb1["S"], mc["S"]], key=lambda s: s.left)
    b.rect("Metal1", lo.right - 0.1, lo.bottom, hi.left + 0.1, lo.top)
    t = tracks[n["C"]]
    ys = mc["S"].center().y
    b.rect("Metal3", t.left, t.bottom, t.right, ys + 0.2)
    xs = X(61.0)
    b.wire("Metal3", [(t.center().x, ys), (xs, ys)], 0.4)
    b.stack(xs, ys, "Metal1", "Metal3")
    # VCP: the cascode's gate, on Metal5 across the axis
    ycp = mc["G"].center().y
    b.stack(mc["G"].center().x, ycp, "Metal1", "Metal5")
    b.wire("Metal5", [(0, ycp), (mc["G"].center().x, ycp)], 0.4)
    # L: the cascode's drains, on Metal3 to the follower's gate and up to the PMOS rows
    yd = mc["D"].center().y
    b.stack(X(61.0), yd, "Metal1", "Metal3")
    g = msf["G"].center()
    b.wire("Metal3", [(X(58.0), yd), (g.x, yd), (g.x, g.y)], 0.4)
    b.stack(g.x, g.y, "Metal1", "Metal3")
    # SO: the follower's sources and the sink's drains, on Metal4 under the row, to the shifter's gate
    yso = mc["S"].center().y
    xsf, xss = X(77.0), X(45.3)
    b.stack(xsf, yso, "Metal1", "Metal4")
    b.stack(xss, mss["D"].center().y, "Metal1", "Metal4")
    b.wire("Metal4", [(xss, mss["D"].center().y), (xss, yso), (xsf, yso)], 0.4)
    # PMOS block (NWell on VR): PRE_MP_ROWS rows of Mp over NWell tie bars, the diode at the bottom row
    yp = mc["D"].top + 3.0
    rows = []
    y = yp
    for k in range(PRE_MP_ROWS):
        tap(b, "ntap1", at(9.0, 55.0), y, at(9.0, 55.0) + 55.0, y + 1.0)
        rows.append(place_mos("pmosHV", PRE_MP, 20.0, y + 2.2, right=True, source_to=y + 0.5))
        b.stack(X(63.0), y + 0.5, "Metal1", "Metal4")
        y += 9.0
    mpd = place_mos("pmosHV", PRE_MPD, 10.0, yp + 2.2, source_to=yp + 0.5)
    b.rect("NWell", X(7.5), yp - 1.0, X(65.0), y - 0.5)
    vr_top = y - 9.0 + 0.5
    b.wire("Metal4", [(X(63.0), yp + 0.5), (X(63.0), vr_top)], 0.4)
    # the diode: its gate on its drain bar (PG)
    g, d = mpd["G"], mpd["D"]
    b.rect("Metal1", g.left, g.top - 0.1, g.right, d.bottom + 0.1)
    # PG: the rows' gates on a Metal3 line at their inner ends, the diode and its feed Mnd
    xpg = rows[0]["G"].center().x
    for r in rows:
        b.stack(xpg, r["G"].center().y, "Metal1", "Metal3")
    b.wire("Metal3", [(xpg, mnd["D"].center().y), (xpg, rows[-1]["G"].center().y + 3.0)], 0.4)
    xd = mpd["D"].center().x
    b.stack(xd, mpd["D"].center().y, "Metal1", "Metal2")
    b.wire("Metal2", [(xd, mpd["D"].center().y), (xpg, mpd["D"].center().y)], 0.4)
    b.stack(xpg, mpd["D"].center().y, "Metal2", "Metal3")
    xn = mnd["D"].center().x
    b.stack(xn, mnd["D"].center().y, "Metal1", "Metal2")
    b.wire("Metal2", [(xn, mnd["D"].center().y), (xpg, mnd["D"].center().y)], 0.4)
    b.stack(xpg, mnd["D"].center().y, "Metal2", "Metal3")
    # L: the rows' drains on a Metal3 line at their outer ends, down to the cascode
    xl = X(58.0)
    yl_top = rows[-1]["D"].center().y
    for r in rows:
        b.stack(xl, r["D"].center().y, "Metal1", "Metal3")
    b.wire("Metal3", [(xl, yd), (xl, yl_top)], 0.4)
    # VR: the follower's drains up to the VR line
    yv = msf["D"].center().y
    b.stack(X(78.0), yv, "Metal1", "Metal4")
    b.wire("Metal4", [(X(63.0), yv), (X(78.0), yv), ], 0.4)
    b.wire("Metal4", [(X(63.0), yv), (X(63.0), yp + 0.5)], 0.4)
    b.port(n["VR"], "Metal4", X(63.0), yp + 5.0, 0.3)
    # the load RL beside the PMOS block: L at its foot, LR at its head, which goes down on TopMetal2
    # to XCL under the guard ring (bottom plate VSS, on the ring's bottom bar)
    r = b.device("rppd", PRE_RL, at(66.0, 2.0), yp + 4.0)
    foot, head = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
    b.stack(X(67.0), foot.center().y, "Metal1", "Metal3")
    b.wire("Metal3", [(xl, foot.center().y), (X(67.0), foot.center().y)], 0.4)
    ylr = head.top + 1.0
    b.rect("Metal1", head.left, head.bottom, head.right, ylr + 1.0)
    b.vias(X(67.0) - 1.0, ylr - 1.0, X(67.0) + 1.0, ylr + 1.0, "Metal1", "TopMetal2")
    wl = side(PRE_CL)
    ycl = ring_bottom - 6.0
    c = b.device("cmim", PRE_CL, at(1.5, wl), ycl - wl)
    tm1 = c.boxes("TopMetal1")[0]
    b.vias(tm1.left + 2, ycl - 6.0, tm1.right - 2, ycl - 3.0, "TopMetal1", "TopMetal2")
    b.rect("TopMetal2", min(tm1.left + 2, X(68.0)), ycl - 6.0, max(tm1.right - 2, X(68.0)), ycl - 3.0)
    b.wire("TopMetal2", [(X(67.0), ycl - 4.5), (X(67.0), ylr)], 2.0)
    xv = X(1.5 + wl / 2)
    b.rect("Metal5", xv - 1.0, ycl, xv + 1.0, ring_bottom + 0.8)
    b.vias(xv - 1.0, ring_bottom + 0.1, xv + 1.0, ring_bottom + 0.9, "Metal1", "Metal5")
    # Cpg over the PMOS block: bottom plate VR (Metal5), top plate PG
    yc0 = y + 2.0
    c = b.device("cmim", PRE_CPG, at(20.0, 40.0), yc0)
    b.stack(X(63.0), vr_top, "Metal4", "Metal5")
    b.wire("Metal5", [(X(63.0), vr_top), (X(63.0), yc0 + 5.0), (X(59.0), yc0 + 5.0)], 1.0)
    tm1 = c.boxes("TopMetal1")[0]
    yc = tm1.bottom + 3.0
    b.vias(tm1.left + 2, yc - 1.5, tm1.right - 2, yc + 1.5, "TopMetal1", "TopMetal2")
    ypg = rows[-1]["G"].center().y + 2.0
    b.vias(xpg - 1.0, ypg - 1.0, xpg + 1.0, ypg + 1.0, "Metal3", "TopMetal2")
    b.wire("TopMetal2", [(xpg, ypg), (xpg, yc)], 2.0)
    b.rect("TopMetal2", xpg, yc - 1.5, (tm1.left + 2) if sign > 0 else (tm1.right - 2), yc + 1.5)
    if dummy:
        # the ripple injector: XRX over RL (VR at its foot, XX at its head), XCX beside Cpg as two
        # capacitors, bottom plates L (from the rows' drain line on Metal3), top plates XX
        r = b.device("rppd", PRED_RX, at(66.0, 2.0), ylr + 6.0)
        foot, head = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
        b.stack(X(67.0), foot.center().y, "Metal1", "Metal4")
        b.wire("Metal4", [(X(63.0), foot.center().y), (X(67.0), foot.center().y)], 0.4)
        yxx = head.top + 1.0
        b.rect("Metal1", head.left, head.bottom, head.right, yxx + 1.0)
        b.vias(X(67.0) - 1.0, yxx - 1.0, X(67.0) + 1.0, yxx + 1.0, "Metal1", "TopMetal2")
        wx = side(PRED_CX)
        ystrap = yc0 + wx / 2
        for k in range(PRED_CX_N):
            c = b.device("cmim", PRED_CX, at(70.0 + k * (wx + 2.3), wx), yc0)
            tm1 = c.boxes("TopMetal1")[0]
            b.vias(tm1.left + 2, ystrap - 1.5, tm1.right - 2, ystrap + 1.5, "TopMetal1", "TopMetal2")
        xend = 70.0 + PRED_CX_N * (wx + 2.3) - 2.3
        b.rect("Metal5", X(69.4), yc0 - 0.6, X(xend + 0.6), yc0 + wx + 0.6)
        b.rect("TopMetal2", X(66.0), ystrap - 1.5, X(xend - 2.0), ystrap + 1.5)
        b.wire("TopMetal2", [(X(67.0), yxx), (X(67.0), ystrap)], 2.0)
        b.wire("Metal3", [(xl, yl_top), (X(72.0), yl_top), (X(72.0), yc0 + 2.0)], 0.4)
        b.stack(X(72.0), yc0 + 2.0, "Metal3", "Metal5")
    # the level shifter Mpf in its own NWell on PO (its source and bulk), drains to VSS
    ypf = yn
    tap(b, "ntap1", at(85.0, 10.0), ypf - 2.2, at(85.0, 10.0) + 10.0, ypf - 1.2)
    mpf = place_mos("pmosHV", PRE_MPF, 86.0, ypf, source_to=ypf - 1.7)
    b.rect("NWell", X(84.0), ypf - 3.2, X(96.0), mpf["act"].top + 1.0)
    ptop = tap(b, "ptap1", at(85.0, 10.0), mpf["D"].top + 2.2, at(85.0, 10.0) + 10.0, mpf["D"].top + 3.2)
    b.rect("Metal1", X(86.5), mpf["D"].bottom, X(87.5), ptop.bottom + 0.1)
    # that tie and the drains join VSS by metal: Metal2 round the shifter to the guard ring's corner
    yt = (ptop.bottom + ptop.top) / 2
    b.stack(X(94.5), yt, "Metal1", "Metal2")
    b.wire("Metal2", [(X(94.5), yt), (X(96.5), yt), (X(96.5), ring_top - 0.5), (X(54.45), ring_top - 0.5)], 0.4)
    b.stack(X(54.45), ring_top - 0.5, "Metal1", "Metal2")
    xg = mpf["G"].center().x
    b.wire("Metal4", [(xsf, yso), (xg, yso), (xg, mpf["G"].center().y)], 0.4)
    b.stack(xg, mpf["G"].center().y, "Metal1", "Metal4")
    b.port(n["PO"], "Metal1", X(90.0), mpf["S"].center().y, 0.3)
    b.port(n["SO"], "Metal4", X(70.0), yso, 0.3)
    # Rps beside the shifter: PO at its foot (the shifter's source bar), VR at its head
    r = b.device("rppd", PRE_RPS, at(98.0, 1.0), ypf)
    foot, head = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
    b.wire("Metal1", [(X(98.5), foot.center().y), (X(98.5), mpf["S"].center().y), (X(93.0), mpf["S"].center().y)], 0.5)
    b.stack(X(98.5), head.center().y, "Metal1", "Metal4")
    b.wire("Metal4", [(X(63.0), head.center().y), (X(98.5), head.center().y)], 0.4)
    b.wire("Metal4", [(X(63.0), head.center().y), (X(63.0), vr_top)], 0.4)
    # the feedback beside the input: IN at the foot of the resistor column (the dummy's is XRf2 under
    # XRf, FM between them), FB at its head; Cf beside the head, its bottom plate IN on Metal5
    t = tracks[n["IN"]]
    yin = t.bottom + 0.2
    if dummy:
        r2 = b.device("rppd", PRED_RF, at(103.0, 2.0), yin + 0.28)
        foot, fm_lo = sorted(r2.boxes("Metal1"), key=lambda s: s.bottom)
        r = b.device("rppd", PRED_RF, at(103.0, 2.0), fm_lo.top + 0.43 + 3.0)
        fm_hi, head = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
        b.rect("Metal1", fm_lo.left, fm_lo.bottom, fm_lo.right, fm_hi.top)
        yfm = (fm_lo.top + fm_hi.bottom) / 2
    else:
        r = b.device("rppd", PRE_RF, at(103.0, 2.0), yin + 0.28)
        foot, head = sorted(r.boxes("Metal1"), key=lambda s: s.bottom)
    b.wire("Metal3", [(t.center().x, yin), (X(104.0), yin)], 0.4)
    b.stack(X(104.0), yin, "Metal1", "Metal5")
    b.port(n["IN"], "Metal3", X(80.0), yin, 0.3)
    cf = PRED_CF if dummy else PRE_CF
    wf = side(cf)
    yfb = head.top + 2.0
    c = b.device("cmim", cf, at(108.0, wf), yfb - wf / 2)
    m5 = c.boxes("Metal5")[0]
    tm1 = c.boxes("TopMetal1")[0]
    b.vias(tm1.left + 0.5, tm1.bottom + 0.5, tm1.right - 0.5, tm1.top - 0.5, "TopMetal1", "TopMetal2")
    b.rect("Metal1", head.left, head.bottom, head.right, yfb + 1.0)
    b.vias(X(104.0) - 1.0, yfb - 1.0, X(104.0) + 1.0, yfb + 1.0, "Metal1", "TopMetal2")
    b.wire("TopMetal2", [(X(104.0), yfb), (tm1.center().x, yfb)], 2.0)
    b.port(n["FB"], "Metal1", X(104.0), head.center().y, 0.3)
    if dummy:
        # XRc under Cf, in the Metal5 corridor from the IN line up to Cf's bottom plate: IN at its
        # foot, FC (Cf's bottom plate) at its head
        xr = m5.center().x
        rc = b.device("rppd", PRED_RC, xr - 1.0, yin + 3.0)
        foot_c, head_c = sorted(rc.boxes("Metal1"), key=lambda s: s.bottom)
        b.stack(xr, foot_c.center().y, "Metal1", "Metal5")
        b.wire("Metal5", [(xr, yin), (xr, foot_c.center().y)], 1.0)
        b.stack(xr, head_c.center().y, "Metal1", "Metal5")
        b.wire("Metal5", [(xr, head_c.center().y), (xr, m5.center().y)], 1.0)
        b.wire("Metal5", [(X(104.0), yin), (xr, yin)], 1.0)
    else:
        b.wire("Metal5", [(X(104.0), yin), (m5.center().x, yin), (m5.center().x, m5.center().y)], 1.0)
    if dummy:
        # XCf2 beyond Cf as two capacitors: bottom plates IN (Metal5 from the column's foot), top
        # plates FM (a TopMetal2 strap from between the two resistors)
        w2 = side(PRED_CF2)
        for k in range(PRED_CF2_N):
            c = b.device("cmim", PRED_CF2, at(120.0 + k * (w2 + 2.6), w2), yin - 2.0)
            tm1 = c.boxes("TopMetal1")[0]
            b.vias(tm1.left + 2, yfm - 1.5, tm1.right - 2, yfm + 1.5, "TopMetal1", "TopMetal2")
        xend = 120.0 + PRED_CF2_N * (w2 + 2.6) - 2.6
        b.rect("Metal5", X(119.4), yin - 2.6, X(xend + 0.6), yin - 2.0 + w2 + 0.6)
        b.wire("Metal5", [(m5.center().x, yin), (X(120.0), yin)], 1.0)
        b.vias(X(104.0) - 1.0, yfm - 1.0, X(104.0) + 1.0, yfm + 1.0, "Metal1", "TopMetal2")
        b.rect("TopMetal2", X(104.0), yfm - 1.5, X(xend - 2.0), yfm + 1.5)
    # the rail's bypass above Cpg (and the dummy's XCX), in an NWell on VDD that crosses the axis:
    # the diode Mbd, then the PRE_MBY_N devices of Mby (drains VR, sources VDD on the tie bar),
    # gates PB on a Metal2 line that Mbn's Metal4 reaches; Cpb over them, its top plates PB
    ybp = yc0 + 64.0
    wby = mos_width(PRE_MBY[1], PRE_MBY[2])
    xby = [12.0 + k * (wby + 4.5) for k in range(PRE_MBY_N)]
    xbend = xby[-1] + wby
    tap(b, "ntap1", at(1.0, xbend), ybp, at(1.0, xbend) + xbend, ybp + 1.0)
    mbd = place_mos("pmosHV", PRE_MBD, 6.0, ybp + 2.2, source_to=ybp + 0.5)
    g, d = mbd["G"], mbd["D"]
    b.rect("Metal1", g.left, g.top - 0.1, g.right, d.bottom + 0.1)
    mby = [place_mos("pmosHV", PRE_MBY, x, ybp + 2.2, right=True, source_to=ybp + 0.5) for x in xby]
    b.rect("NWell", X(0.0), ybp - 1.5, X(xbend + 3.5), mbd["act"].top + 1.2)
    # its 40 um fingers are too tall for the tie bar alone (LU.a, 20 um): a tie in every gap and at
    # each end, joined to the bar by Metal1
    ytt = mbd["act"].top + 0.2
    for xt in [3.0, (6.0 + mos_width(PRE_MBD[1], PRE_MBD[2]) + xby[0]) / 2] + [x + wby + 2.25 for x in xby]:
        tap(b, "ntap1", X(xt) - 0.5, ybp + 1.6, X(xt) + 0.5, ytt)
        b.rect("Metal1", X(xt) - 0.3, ybp + 0.5, X(xt) + 0.3, ytt - 0.5)
    ds = sorted((m["D"] for m in mby), key=lambda s: s.left)
    for lo, hi in zip(ds, ds[1:]):
        b.rect("Metal1", lo.right - 0.1, lo.bottom, hi.left + 0.1, lo.top)
    yg = mbd["G"].center().y
    xgs = [m["G"].center().x for m in [mbd] + mby]
    for x in xgs:
        b.stack(x, yg, "Metal1", "Metal2")
    far = max(xgs, key=abs)
    b.wire("Metal2", [(X(4.0), yg), (far, yg)], 0.4)
    b.wire("Metal4", [(X(4.0), ypb0), (X(4.0), yg)], 0.4)
    b.stack(X(4.0), yg, "Metal2", "Metal4")
    # VR: the drains' bar down to Cpg's bottom plate on Metal5
    yvr = mby[0]["D"].center().y
    b.stack(X(45.0), yvr, "Metal1", "Metal5")
    b.rect("Metal5", X(44.0), yc0 + 40.0, X(46.0), yvr)
    # Cpb over the bypass: bottom plates VDD on one Metal5 sheet, top plates PB on a TopMetal2 strap,
    # which reaches the gates' line through a via stack in the gap between the second and third device
    wc = side(PRE_CPB)
    ycpb = mbd["D"].top + 4.0
    ystrap = ycpb + wc / 2
    for k in range(PRE_CPB_N):
        c = b.device("cmim", PRE_CPB, at(3.0 + k * (wc + 2.5), wc), ycpb)
        tm1 = c.boxes("TopMetal1")[0]
        b.vias(tm1.left + 2, ystrap - 5.0, tm1.right - 2, ystrap + 5.0, "TopMetal1", "TopMetal2")
    xcend = 3.0 + PRE_CPB_N * (wc + 2.5) - 2.5
    b.rect("Metal5", X(0.0), ycpb - 0.6, X(xcend + 0.6), ycpb + wc + 0.6)
    b.rect("TopMetal2", X(5.0), ystrap - 5.0, X(xcend - 2.0), ystrap + 5.0)
    xgap = X(xby[2] - 2.25)
    b.vias(xgap - 1.0, yg - 1.0, xgap + 1.0, yg + 1.0, "Metal2", "TopMetal2")
    b.wire("TopMetal2", [(xgap, yg), (xgap, ystrap)], 2.0)
    return {"mnd": mnd, "mc": mc, "ybp": ybp, "ycpb": ycpb}


def dualpre():
    b = Block("dualpre")
    # the input array: A = signal preamp (CS, IN), B = dummy (CD, IND), emitters on VSS
    nets = {"A": {"C": "CS", "B": "IN", "E": "VSS"}, "B": {"C": "CD", "B": "IND", "E": "VSS"}}
    probe = b.ly.create_cell("npn13G2", "SG13_dev", {"Nx": PRE_Q_NX}).dbbox()
    x0 = -(4 * probe.width() + 3 * 1.5) / 2
    tracks, quad = npn_array(b, PRE_Q_ROWS, nets, PRE_Q_NX, x0, 0.0, left={"CS", "IN", "VSS"})
    # the guard ring (VSS) round the array; the emitters' track reaches its bottom bar
    rl, rb, rr, rt = quad.left - 6.0, quad.bottom - 3.0, quad.right + 6.0, quad.top + 1.5
    ring(b, "ptap1", rl, rb, rr, rt)
    e = tracks["VSS"]
    b.rect("Metal5", e.left, rb + 0.3, e.right, e.top)
    b.stack(e.center().x, rb + 0.5, "Metal1", "Metal5")
    b.port("VSS", "Metal1", 0, rb + 0.5, 0.3)
    # the two preamps, mirror images about x = 0
    s = preamp(b, -1, {"IN": "IN", "C": "CS", "SO": "SOS", "FB": "FBS", "PO": "POS", "VR": "VRS"}, rt, rb, tracks)
    preamp(b, +1, {"IN": "IND", "C": "CD", "SO": "SOD", "FB": "FBD", "PO": "POD", "VR": "VRD"}, rt, rb, tracks)
    b.port("VBN", "Metal2", 0, s["mnd"]["G"].center().y, 0.3)
    b.port("VCP", "Metal5", 0, s["mc"]["G"].center().y, 0.3)
    # VDD: the bypasses' tie bars joined across the axis, up to the Cpb sheet on Metal5
    ybp = s["ybp"]
    b.vias(-1.5, ybp, 1.5, ybp + 1.0, "Metal1", "Metal5")
    b.rect("Metal5", -1.0, ybp, 1.0, s["ycpb"])
    b.port("VDD", "Metal1", 0, ybp + 0.5, 0.3)
    # VBP is a port of the schematic that no device of dualpre uses: a labelled pad only
    b.rect("Metal2", -3.0, rb - 3.0, -2.0, rb - 2.0)
    b.port("VBP", "Metal2", -2.5, rb - 2.5, 0.3)
    b.write()


railfilt()
diffstage()
dualpre()

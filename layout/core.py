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
            x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
            y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
            for a in range(nx):
                for b in range(ny):
                    xa, yb = x0 + a * (size + space), y0 + b * (size + space)
                    self.rect(name, xa, yb, xa + size, yb + size)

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


# ------------------------------------------------------------------------------------------------
# railfilt (cells/railfilt.sp): VDD -> rppd -> VR, and 14 MIM capacitors from VR (top plate) to VSS.
RAILFILT_R = ("rppd", {"w": "10u", "l": "7.4u"})     # XR VDD VR VSS: 199 Ohm, 10 um wide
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
    r = b.device(*RAILFILT_R, -40, 50)
    low, high = r.boxes("Metal1")[0], r.boxes("Metal1")[-1]
    if low.bottom > high.bottom:
        low, high = high, low
    b.rect("Metal1", low.left, low.top, low.right, 44)
    b.port("VDD", "Metal1", (low.left + low.right) / 2, 45)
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


railfilt()

# SKY130 device primitives

import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "urpm": (79, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005

# Transistor stack dimensions
SD = 0.3          # source or drain region between gates
STRIP = 0.26      # metal1 over a contact row, tall enough for a via
BAR_GAP = 0.3     # diffusion edge to the gate bar
BAR = 0.33        # poly gate bar width
BAR_M1 = 0.32     # metal1 gate bar width, wide enough for a via
ENDCAP = 0.13


def snap(value):
    return round(round(value / GRID) * GRID, 3)



def contact_centres(low, high, clearance, pitch=0.36):
    """Centres of as many 0.17 um contacts as fit between low and high, less clearance, centred."""
    count = max(1, int(math.floor((high - low - clearance - 0.17) / pitch + 1e-9)) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]

class Sheet:
    """A gdstk cell with rectangle and label helpers in micrometres.

    A sheet with a mirror axis draws every shape reflected about that horizontal line, and still
    takes and returns coordinates on the unreflected side, so one drawing routine serves both."""

    def __init__(self, cell, mirror=None):
        self.cell = cell
        self.mirror = mirror

    def place(self, y):
        return y if self.mirror is None else snap(2 * self.mirror - y)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        low, high = sorted((self.place(y0), self.place(y1)))
        self.cell.add(gdstk.rectangle((x0, low), (x1, high), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def box(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), self.place(snap(y))), layer=number, texttype=datatype))

    def via(self, cut, size, lower, upper, x, y, lower_pad, upper_pad):
        """One via cut with its landing pads, where a pad of None leaves that metal to the caller."""
        self.box(cut, x, y, size, size)
        for layer, pad in ((lower, lower_pad), (upper, upper_pad)):
            if pad:
                self.box(layer, x, y, *pad)

    def via1(self, x, y, m1=(0.32, 0.26), m2=(0.26, 0.32)):
        self.via("via1", 0.15, "met1", "met2", x, y, m1, m2)

    def via2(self, x, y, m2=(0.37, 0.28), m3=(0.4, 0.4)):
        self.via("via2", 0.2, "met2", "met3", x, y, m2, m3)

    def via3(self, x, y, m3=(0.4, 0.4), m4=(0.4, 0.4)):
        self.via("via3", 0.2, "met3", "met4", x, y, m3, m4)

    def contact(self, x, y):
        self.box("licon", x, y, 0.17, 0.17)
        self.box("mcon", x, y, 0.17, 0.17)

    def contact_row(self, x0, x1, y, pitch=0.36, margin=0.06):
        """licon, li, mcon and metal1 along a horizontal diffusion region from x0 to x1."""
        centres = contact_centres(x0, x1, 2 * margin, pitch)
        for x in centres:
            self.contact(x, y)
        self.rect("li", centres[0] - 0.185, y - 0.085, centres[-1] + 0.185, y + 0.085)
        return self.rect("met1", min(centres[0] - 0.06, x0), y - STRIP / 2, max(centres[-1] + 0.06, x1), y + STRIP / 2)

    def poly_contacts(self, x, y0, y1):
        """A column of poly contacts with li, mcon, metal1 and npc on a vertical poly bar."""
        centres = contact_centres(y0, y1, 0.16)
        for y in centres:
            self.contact(x, y)
        self.rect("li", x - 0.085, centres[0] - 0.185, x + 0.085, centres[-1] + 0.185)
        self.rect("npc", x - 0.185, centres[0] - 0.185, x + 0.185, centres[-1] + 0.185)
        low, high = centres[0] - 0.145, centres[-1] + 0.145
        if high - low < 0.45:
            middle = (low + high) / 2
            low, high = middle - 0.225, middle + 0.225
        return self.rect("met1", x - BAR_M1 / 2, low, x + BAR_M1 / 2, high)

    def mos(self, x, y, w, l, bars, kind="n", lvt=False, implant=True):
        """A transistor stack with its width along x from (x, y), regions and gates stacked upward.

        bars holds one side ("left" or "right") for each gate. Returns the metal1 strips of the
        regions from the bottom and the metal1 gate bars of each gate, keyed by gate index."""
        gates = len(bars)
        height = gates * l + (gates + 1) * SD
        self.rect("diff", x, y, x + w, y + height)
        strips = [self.contact_row(x, x + w, y + index * (l + SD) + SD / 2) for index in range(gates + 1)]
        gate_y = [y + SD + index * (l + SD) for index in range(gates)]
        bar_metal = {}
        for side in ("left", "right"):
            chosen = [index for index in range(gates) if bars[index] == side]
            if not chosen:
                continue
            if side == "left":
                bar_x0, bar_x1 = x - BAR_GAP - BAR, x - BAR_GAP
            else:
                bar_x0, bar_x1 = x + w + BAR_GAP, x + w + BAR_GAP + BAR
            low = gate_y[chosen[0]]
            high = gate_y[chosen[-1]] + l
            if high - low < 0.45:
                middle = (low + high) / 2
                low, high = middle - 0.225, middle + 0.225
            self.rect("poly", bar_x0, low, bar_x1, high)
            metal = self.poly_contacts((bar_x0 + bar_x1) / 2, low, high)
            for index in chosen:
                bar_metal[index] = metal
        for index, side in enumerate(bars):
            left = x - BAR_GAP if side == "left" else x - ENDCAP
            right = x + w + BAR_GAP if side == "right" else x + w + ENDCAP
            self.rect("poly", left, gate_y[index], right, gate_y[index] + l)
        if implant:
            self.rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + w + 0.125, y + height + 0.125)
        if lvt:
            self.rect("lvtn", x - 0.18, y - 0.18, x + w + 0.18, y + height + 0.18)
        return strips, bar_metal

    def tap_row(self, x0, x1, y, kind="p"):
        """A substrate or well tap strip centred on y, with its metal1."""
        self.rect("tap", x0, y - 0.175, x1, y + 0.175)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.3, x1 + 0.125, y + 0.3)
        return self.contact_row(x0, x1, y, margin=0.12)

    def tap_column(self, x, y0, y1, kind="p"):
        """A vertical tap strip centred on x from y0 to y1, with a contact column and its metal1."""
        self.rect("tap", x - 0.175, y0, x + 0.175, y1)
        self.rect("psdm" if kind == "p" else "nsdm", x - 0.3, y0 - 0.125, x + 0.3, y1 + 0.125)
        centres = contact_centres(y0, y1, 0.24)
        for y in centres:
            self.contact(x, y)
        self.rect("li", x - 0.085, centres[0] - 0.185, x + 0.085, centres[-1] + 0.185)
        return self.rect("met1", x - 0.15, min(y0, centres[0] - 0.06), x + 0.15, max(y1, centres[-1] + 0.06))

    def mim(self, x, y, size, via_columns):
        """A cap_mim_m3_1 of size x size centred on x with its lower edge at y.

        The bottom plate on metal3 encloses the capm by 0.2. The top plate reaches metal4 through
        via3 columns at via_columns (x offsets). Returns the bottom plate rectangle."""
        self.rect("capm", x - size / 2, y, x + size / 2, y + size)
        plate = self.rect("met3", x - size / 2 - 0.2, y - 0.2, x + size / 2 + 0.2, y + size + 0.2)
        rows = int(math.floor((size - 0.4 - 0.2) / 0.4 + 1e-9)) + 1
        start = y + size / 2 - (rows - 1) * 0.4 / 2
        for column in via_columns:
            for row in range(rows):
                self.box("via3", x + column, start + row * 0.4, 0.2, 0.2)
        return plate

    def xhigh_po(self, x, y, length):
        """One straight sky130_fd_pr__res_xhigh_po_0p35 segment along x from x, centred on y.

        The body (the polyres marker) is exactly length long, and each end has the kit's 2.08 um
        contact head with a 0.19 x 2.0 licon. Returns the metal1 of the left and right heads.
        The urpm, psdm and npc cover is left to the caller, so that a group of segments shares it."""
        head = 2.08
        self.rect("poly", x, y - 0.175, x + length + 2 * head, y + 0.175)
        self.rect("polyres", x + head, y - 0.175, x + head + length, y + 0.175)
        metals = []
        for start in (x, x + head + length):
            inner = start + head if start == x else start
            outer = start if start == x else start + head
            contact = (outer + 0.08, inner) if start == x else (inner, outer - 0.08)
            self.rect("licon", contact[0], y - 0.095, contact[1], y + 0.095)
            self.rect("li", min(contact) - 0.08, y - 0.175, max(contact) + 0.08, y + 0.175)
            count = int(math.floor((abs(contact[1] - contact[0]) - 0.17) / 0.36 + 1e-9)) + 1
            middle = (contact[0] + contact[1]) / 2
            for index in range(count):
                self.box("mcon", middle + (index - (count - 1) / 2) * 0.36, y, 0.17, 0.17)
            metals.append(self.rect("met1", min(contact) - 0.05, y - 0.125, max(contact) + 0.05, y + 0.125))
        return metals

import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topmetal1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
TRACK = 0.3


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Sheet:
    """One cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=TRACK):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom="m1", top="m2"):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.box(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            # a lone middle pad needs the larger size for its minimum area
            half = 0.155 if level in (low, high) else 0.195
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def label(self, name, layer, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(db.DText(name, x, y))

    def pcell(self, name, params, x, y, side=1, rotate=0):
        """A kit PCell at (x, y), or its mirror image about x = 0 for side -1."""
        child = PCELLS.get((name, tuple(params.items())))
        if child is None:
            child = self.layout.create_cell(name, "SG13_dev", params)
            PCELLS[(name, tuple(params.items()))] = child
        trans = db.DCplxTrans(1, rotate, False, x, y) if side > 0 else db.DCplxTrans(1, 180 - rotate, True, -x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def place(self, sheet, x, y):
        self.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DCplxTrans(1, 0, False, x, y)))


PCELLS = {}


class Mos:
    """A kit transistor whose active starts at x (its mirror image for side -1) and y.

    Strips are the source and drain columns, counted from the PCell's own left side."""

    def __init__(self, sheet, kind, w, l, ng, x, y, side=1):
        self.sheet, self.l, self.ng = sheet, l, ng
        self.finger = round(w / ng, 3)
        # the kit PCell sets its strips l + 0.38 um apart, the first 0.15 um in from the active edge
        pitch = l + 0.38
        self.width = ng * pitch + 0.30
        self.bottom, self.top = y, y + self.finger
        self.strips = [side * (x + 0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [side * (x + 0.34 + k * pitch + l / 2) for k in range(ng)]
        self.left, self.right = sorted([side * x, side * (x + self.width)])
        sheet.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)}, x, y, side)

    def gate(self, below=False):
        """Join every gate with a poly bar and first metal; returns the bar's centre height."""
        sign = -1 if below else 1
        edge = self.bottom if below else self.top
        first, last = min(self.gates), max(self.gates)
        left = min(first - self.l / 2, first - 0.15)
        right = max(last + self.l / 2, last + 0.15)
        self.sheet.box("poly", left, edge + sign * 0.15, right, edge + sign * 0.55)
        for x in self.gates:
            self.sheet.box("cont", x - 0.08, edge + sign * 0.27, x + 0.08, edge + sign * 0.43)
        self.sheet.box("m1", first - 0.13, edge + sign * 0.22, last + 0.13, edge + sign * 0.48)
        return edge + sign * 0.35

    def drop(self, strips, y):
        """Carry the strips' first metal out of the active to height y, with a via to the second metal there."""
        edge = self.bottom if y < self.bottom else self.top
        for k in strips:
            x = self.strips[k]
            self.sheet.box("m1", x - 0.08, edge, x + 0.08, y)
            self.sheet.via(x, y)

    def tap(self, strips, y):
        """A via to the second metal on each strip, inside the active."""
        for k in strips:
            self.sheet.via(self.strips[k], y)

    @property
    def sources(self):
        return list(range(0, self.ng + 1, 2))

    @property
    def drains(self):
        return list(range(1, self.ng + 1, 2))


def ntap(sheet, x, y, top="m2"):
    """An n-well tie centred at (x, y) with a via stack."""
    sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
    sheet.via(x, y, "m1", top)


def ptap(sheet, x, y, top="m2"):
    """A substrate tie centred at (x, y) with a via stack."""
    sheet.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)
    sheet.via(x, y, "m1", top)

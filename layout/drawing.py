"""Drawing helpers on the kit's KLayout PCells, shared by the layout scripts.

A script calls begin(name) for its top cell, then places PCells and draws
metal, vias and labels into that cell. Every length is in um, snapped to the
5 nm grid.
"""

import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

# the kit's pcell library writes and removes its preprocessed modules under
# fixed names in the temp folder, so two builds at once collide; each build
# takes a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="penrix_pcells_")
import pya
import sg13g2_pycell_lib
shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None


def begin(name):
    """Create the top cell that every helper below draws into."""
    global top
    top = layout.create_cell(name)
    return top


LAYER = {"Activ": 1, "GatPoly": 5, "pSD": 14, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
         "TopMetal1": 126, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(value):
    return f"{round(value, 4):g}u"


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(LAYER[layer], 0)).insert(shape)
    return shape


def stack(bottom, upper, x1, y1, x2, y2):
    for layer in METALS[METALS.index(bottom):METALS.index(upper) + 1]:
        box(layer, x1, y1, x2, y2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYER[layer], 25)).insert(pya.DText(text, x, y))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


class Part:
    def __init__(self, cell, trans):
        self.cell, self.trans = cell, trans
        self.bbox = cell.dbbox().transformed(trans)

    def local(self, layer):
        found = {shape.dbbox() for shape in self.cell.shapes(layout.layer(LAYER[layer], 0)).each() if not shape.is_text()}
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def boxes(self, layer):
        return [b.transformed(self.trans) for b in self.local(layer)]

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        return box(layer, shape.left, shape.bottom, shape.right, shape.top)

    def via(self, bottom, upper, x1, y1, x2, y2):
        shape = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        return via(bottom, upper, shape.left, shape.bottom, shape.right, shape.top)


def place(cell, x, y, rotation=0, mirror=False):
    corner = cell.dbbox().transformed(pya.DCplxTrans(1, rotation, mirror, 0, 0)).p1
    trans = pya.DCplxTrans(1, rotation, mirror, snap(x - corner.x), snap(y - corner.y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Part(cell, trans)


def device(kind, x, y, rotation=0, mirror=False, **params):
    return place(pcell(kind, **params), x, y, rotation, mirror)


def count(length, size, space):
    return max(1, int((length - size) // (size + space)) + 1)


def via(bottom, upper, x1, y1, x2, y2):
    width, height = abs(x2 - x1), abs(y2 - y1)
    params = dict(b_layer=bottom, t_layer=upper, vn_columns=count(width - 0.12, 0.19, 0.29),
                  vn_rows=count(height - 0.12, 0.19, 0.29))
    if upper == "Metal1":
        params.update(vn_columns=count(width - 0.16, 0.16, 0.2), vn_rows=count(height - 0.16, 0.16, 0.2))
    if METALS.index(upper) > METALS.index("Metal5"):
        params.update(vt1_columns=count(width - 0.84, 0.42, 0.42), vt1_rows=count(height - 0.84, 0.42, 0.42))
    cell = pcell("via_stack", **params)
    trans = pya.DCplxTrans(1, 0, False, snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    placed = cell.dbbox().transformed(trans)
    # the PCell draws a stack's middle metals below the minimum area, so pad them
    pad = placed + pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if pad.area() < 0.16:
        grow = 0.16 / pad.area()
        if pad.width() >= pad.height():
            pad = pad.enlarged(pad.width() * (grow - 1) / 2, 0)
        else:
            pad = pad.enlarged(0, pad.height() * (grow - 1) / 2)
    start = "Metal1" if bottom in ("Activ", "GatPoly") else bottom
    for layer in METALS[METALS.index(start) + 1:METALS.index(upper)]:
        box(layer, pad.left, pad.bottom, pad.right, pad.top)
    return placed


def pad(bottom, upper, x, y, half=0.3):
    return via(bottom, upper, x - half, y - half, x + half, y + half)


def on(bottom, upper, b):
    return via(bottom, upper, b.left, b.bottom, b.right, b.top)


def strips(part):
    return [b for b in part.local("Metal1") if b.bottom >= active(part).bottom - 0.01]


def gates(part):
    return part.local("GatPoly")


def active(part):
    return max(part.local("Activ"), key=lambda b: b.area())


# poly gate strap

def gate_bar(part, chosen, top_side=True, height=0.5, metal=0.8):
    area = active(part)
    fingers = [gates(part)[i] for i in chosen]
    left, right = fingers[0].left, fingers[-1].right
    middle = (left + right) / 2
    left, right = min(left, middle - 0.2), max(right, middle + 0.2)
    if top_side:
        y1 = area.top + 0.07
        y2 = y1 + height
        for g in fingers:
            part.box("GatPoly", g.left, g.top, g.right, y2)
        part.box("GatPoly", left, y1, right, y2)
        part.via("GatPoly", "Metal1", left, y1, right, y2)
        return part.box("Metal1", left, area.top + 0.19, right, area.top + 0.19 + metal)
    y2 = area.bottom - 0.07
    y1 = y2 - height
    for g in fingers:
        part.box("GatPoly", g.left, y1, g.right, g.bottom)
    part.box("GatPoly", left, y1, right, y2)
    part.via("GatPoly", "Metal1", left, y1, right, y2)
    return part.box("Metal1", left, area.bottom - 0.19 - metal, right, area.bottom - 0.19)


def extend(part, index, y):
    s = strips(part)[index]
    return part.box("Metal1", s.left, min(s.bottom, y), s.right, max(s.top, y))


# Metal2 rails over the active

def rails(part, spans, chosen):
    area = active(part)
    found = []
    for low, high in spans:
        y1, y2 = area.bottom + low * area.height(), area.bottom + high * area.height()
        found.append(part.box("Metal2", area.left, y1, area.right, y2))
    for s, rail in zip(strips(part), chosen):
        if rail is not None:
            low, high = spans[rail]
            part.via("Metal1", "Metal2", s.left, area.bottom + low * area.height(), s.right, area.bottom + high * area.height())
    return found


def hull(*boxes):
    joined = boxes[0]
    for b in boxes[1:]:
        joined = joined + b
    return joined


def wire(layer, width, *points):
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def center(b):
    return b.center().x, b.center().y


def place_in(frame, cell, u, v):
    corner = cell.dbbox().p1
    trans = frame * pya.DCplxTrans(1, 0, False, snap(u - corner.x), snap(v - corner.y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Part(cell, trans)


def active_of(cell):
    return max((b.dbbox() for b in cell.shapes(layout.layer(LAYER["Activ"], 0)).each()), key=lambda b: b.area())


def place_active(cell, x, y, rotation=0):
    turn = pya.DCplxTrans(1, rotation, False, 0, 0)
    area, bounds = active_of(cell).transformed(turn), cell.dbbox().transformed(turn)
    return place(cell, x - area.left + bounds.left, y - area.bottom + bounds.bottom, rotation)


def outline(part):
    return active(part).transformed(part.trans)


def well(*boxes, margin=0.31):
    b = hull(*boxes).enlarged(margin, margin)
    box("NWell", b.left, b.bottom, b.right, b.top)


def implant(*boxes):
    b = hull(*boxes).enlarged(0.18, 0.3)
    box("pSD", b.left, b.bottom, b.right, b.top)


def tie(kind, x1, y1, x2, y2):
    return outline(place_active(pcell(kind, w=um(x2 - x1), l=um(y2 - y1)), x1, y1))


def mim(x, y, side):
    part = device("cmim", x, y, w=um(side), l=um(side))
    part.plate = part.boxes("TopMetal1")[0]
    part.bottom = part.boxes("Metal5")[0]
    return part


def resistor(x, y, rotation=0, **size):
    part = device("rppd", x, y, rotation, w=um(size["w"]), l=um(size["l"]), b=size.get("b", 0))
    part.heads = sorted(part.boxes("Metal1"), key=lambda b: (b.bottom, b.left))
    return part


# plain MOS switches placed by their active area

def switch(kind, size, x, y, rotation=0):
    cell = pcell(kind, w=um(size["w"]), l=um(size["l"]), ng=size.get("ng", 1))
    return place_active(cell, x, y, rotation)


def strip(part, index):
    return strips(part)[index].transformed(part.trans)


def reach(part, index, y):
    return extend(part, index, (part.trans.inverted() * pya.DPoint(0, y)).y)

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib

# device sizes in um, as in the schematics
MN = dict(w=65.8, l=0.13, ng=10)
MP = dict(w=193.0, l=0.13, ng=24)
CC = 25.0
CP = 5.0
MREP = dict(w=1.15, l=0.13)
MTAP = dict(w=0.3, l=0.13)
MPB = dict(w=100.0, l=2.0, ng=25)
MTAIL = dict(w=4.0, l=2.0)
MIN = dict(w=10.0, l=2.0)
MLOAD = dict(w=1.4, l=8.0)
CBIAS = 36.5
RFEED1 = dict(w=0.5, l=61.0, b=5)
RFEED2 = dict(w=0.5, l=58.1)
RDIV = dict(w=0.5, l=48.4)
RFEED = dict(w=0.5, l=9.46)
CSENSE = 17.0
CCOMP1 = 60.3
CCOMP2 = 49.2
CFAST = dict(w=2360.0, l=1.0)
CDAMP = dict(w=1580.0, l=5.0)
RDAMP = dict(w=165.0, l=1.0)

# decoupling fingers, short enough for a substrate tie on one side only (LU.b)
DECAP_FINGER = 19.0
DECAP_FINGERS_PER_CELL = dict(fast=31, damp=8)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("lna_core")

LAYER = {"Activ": 1, "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
         "TopMetal1": 126, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def um(value):
    return f"{round(value, 4):g}u"


def box(layer, x1, y1, x2, y2):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(LAYER[layer], 0)).insert(shape)
    return shape


def stack(bottom, upper, x1, y1, x2, y2):
    """the same box on every metal from bottom to upper"""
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
    """puts the lower left corner of the cell's placed bounding box at x, y"""
    corner = cell.dbbox().transformed(pya.DCplxTrans(1, rotation, mirror, 0, 0)).p1
    trans = pya.DCplxTrans(1, rotation, mirror, x - corner.x, y - corner.y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Part(cell, trans)


def device(kind, x, y, rotation=0, mirror=False, **params):
    return place(pcell(kind, **params), x, y, rotation, mirror)


def count(length, size, space):
    return max(1, int((length - size) // (size + space)) + 1)


def via(bottom, upper, x1, y1, x2, y2):
    """a via stack centred in the box and as large as fits"""
    width, height = abs(x2 - x1), abs(y2 - y1)
    params = dict(b_layer=bottom, t_layer=upper, vn_columns=count(width - 0.12, 0.19, 0.29),
                  vn_rows=count(height - 0.12, 0.19, 0.29))
    if upper == "Metal1":
        params.update(vn_columns=count(width - 0.16, 0.16, 0.2), vn_rows=count(height - 0.16, 0.16, 0.2))
    if METALS.index(upper) > METALS.index("Metal5"):
        params.update(vt1_columns=count(width - 0.4, 0.42, 0.42), vt1_rows=count(height - 0.4, 0.42, 0.42))
    cell = pcell("via_stack", **params)
    trans = pya.DCplxTrans(1, 0, False, (x1 + x2) / 2, (y1 + y2) / 2)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def mos(kind, x, y, w, l, ng=1, rotation=0, mirror=False):
    return device(kind, x, y, rotation, mirror, w=um(w), l=um(l), ng=ng)


def strips(part):
    return [b for b in part.local("Metal1") if b.bottom >= active(part).bottom - 0.01]


def gates(part):
    return part.local("GatPoly")


def active(part):
    return max(part.local("Activ"), key=lambda b: b.area())


def gate_bar(part, chosen, top_side=True, height=0.5, metal=0.8):
    """poly bar joining the chosen gates beyond the active, with a row of contacts; returns its Metal1 box"""
    area = active(part)
    fingers = [gates(part)[i] for i in chosen]
    left, right = fingers[0].left, fingers[-1].right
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
    """runs a source or drain strip out to local y"""
    s = strips(part)[index]
    return part.box("Metal1", s.left, min(s.bottom, y), s.right, max(s.top, y))


def rails(part, spans, chosen):
    """Metal2 rails across the active at local heights spans (fractions of it); strip i joins rail chosen[i]"""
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
    """a Manhattan path of boxes, each segment widened by half the width at its ends"""
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def center(b):
    return b.center().x, b.center().y


# decoupling ring

def split(total, finger, per_cell):
    """finger count and width (10 nm grid) nearest to the total, in cells of at most per_cell fingers"""
    fingers = round(total / finger)
    width = round(total / fingers, 2)
    sizes = [per_cell] * (fingers // per_cell) + ([fingers % per_cell] if fingers % per_cell else [])
    return width, sizes


def decap_ring(core, band_inner):
    """vss ring outside, vdd ring inside, MOS capacitors between; core is the box the rings enclose"""
    vss_width, gap, vdd_width = 2.2, 0.5, 3.0
    tie = 1.0
    width_fast, fast = split(CFAST["w"], DECAP_FINGER, DECAP_FINGERS_PER_CELL["fast"])
    width_damp, damp = split(CDAMP["w"], DECAP_FINGER, DECAP_FINGERS_PER_CELL["damp"])
    active_bottom = vss_width - 0.1
    finger_top = active_bottom + max(width_fast, width_damp)
    band = finger_top + band_inner
    outer = core.enlarged(band, band)
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top

    # rings
    for layer in ("Metal1", "Metal2"):
        box(layer, x0, y0, x1, y0 + vss_width)
        box(layer, x0, y1 - vss_width, x1, y1)
        box(layer, x0, y0, x0 + vss_width, y1)
        box(layer, x1 - vss_width, y0, x1, y1)
    inner = core.enlarged(vdd_width, vdd_width)
    for layer in ("Metal3", "Metal4"):
        box(layer, inner.left, inner.bottom, inner.right, core.bottom)
        box(layer, inner.left, core.top, inner.right, inner.top)
        box(layer, inner.left, inner.bottom, core.left, inner.top)
        box(layer, core.right, inner.bottom, inner.right, inner.top)

    # sides in pinwheel order, each as rotation and outer start corner; local y points inward
    sides = [(0, x0, y0), (90, x1, y0), (180, x1, y1), (270, x0, y1)]
    lengths = [outer.width(), outer.height(), outer.width(), outer.height()]
    queue = [("fast", n) for n in fast] + [("damp", n) for n in damp]
    rows = []
    for (rotation, sx, sy), side_length in zip(sides, lengths):
        frame = pya.DCplxTrans(1, rotation, False, sx, sy)
        tap = pcell("ptap1", w=um(side_length - 2 * vss_width - 0.6), l=um(tie))
        place_in(frame, tap, vss_width + 0.3, (vss_width - tie) / 2 - 0.1)
        u, end = vss_width + 0.6, side_length - band - 0.6
        row = []
        while queue:
            kind, fingers = queue[0]
            finger_width = width_fast if kind == "fast" else width_damp
            l = CFAST["l"] if kind == "fast" else CDAMP["l"]
            cell = pcell("nmos", w=um(finger_width * fingers), l=um(l), ng=fingers)
            if u + cell.dbbox().width() > end:
                break
            queue.pop(0)
            part = place_in(frame, cell, u, active_bottom - 0.18)
            for i in range(len(strips(part))):
                extend(part, i, -active_bottom + 0.2)
            bar = gate_bar(part, range(fingers), metal=0.8 if kind == "damp" else 2.0)
            row.append((kind, bar))
            u += cell.dbbox().width() + 0.6
        rows.append((frame, side_length, row))
    assert not queue, f"decoupling does not fit: {len(queue)} cells left"

    # gate bars: fast ones to the vdd ring, damp ones joined along and around the corners
    for (frame, side_length, row), (_, _, following) in zip(rows, rows[1:] + rows[:1]):
        for (kind, bar), (other, after) in zip(row, row[1:]):
            if kind == other:
                join = bar + after
                box("Metal1", join.left, join.bottom, join.right, join.top)
        for kind, bar in row:
            if kind == "fast":
                overlap = bar & inner
                via("Metal1", "Metal4", overlap.left, overlap.bottom, overlap.right, overlap.top)
        if row and following and row[-1][0] == following[0][0] == "damp":
            last = row[-1][1].transformed(frame.inverted())
            reach = side_length - finger_top - 0.19
            corner = pya.DBox(last.right, last.bottom, reach, last.top).transformed(frame)
            box("Metal1", corner.left, corner.bottom, corner.right, corner.top)

    # damping resistor under the vdd ring, its outer head on the damp bar
    frame, side_length, row = max((r for r in rows if r[2] and all(k == "damp" for k, _ in r[2])), key=lambda r: len(r[2]))
    first, last = (b.transformed(frame.inverted()) for b in (row[0][1], row[-1][1]))
    resistor = pcell("rppd", w=um(RDAMP["w"]), l=um(RDAMP["l"]), b=0)
    size = resistor.dbbox()
    u = (first.left + last.right - size.width()) / 2
    part = place_in(frame, resistor, u, finger_top + 1.3 + size.bottom)
    far = max(part.local("Metal1"), key=lambda b: b.bottom)
    head = far.transformed(part.trans)
    via("Metal1", "Metal4", head.left, head.bottom, head.right, head.top)
    return outer, rows, finger_top


def place_in(frame, cell, u, v):
    """places a cell in a side's frame with its bounding box's lower left at u, v"""
    corner = cell.dbbox().p1
    trans = frame * pya.DCplxTrans(1, 0, False, u - corner.x, v - corner.y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return Part(cell, trans)


core = pya.DBox(0, 0, 155, 155)
outer, rows, finger_top = decap_ring(core, 4.0)
label("Metal1", "vss", outer.left + 1.0, outer.bottom + 1.0)
label("Metal3", "vdd", core.left - 1.5, core.bottom - 1.5)

top.transform(pya.DTrans(-outer.left, -outer.bottom))
layout.write(sys.argv[1])

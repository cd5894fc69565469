import sys

import pya

import drawing
from drawing import (
    um, snap, box, stack, label, pcell, place, via, pad, on, strips, gates, active, gate_bar, extend, rails,
    hull, wire, center, place_in, active_of, place_active, outline, well, implant, tie, mim, switch, strip,
    reach, resistor, Part,
)

# device sizes in um
MN = dict(w=65.8, l=0.13, ng=5)
MP = dict(w=160.8, l=0.13, ng=12)
CC = 26.6
CP = 4.7
MREP = dict(w=1.37, l=0.13)
MTAP = dict(w=0.3, l=0.13)
MPB = dict(w=100.0, l=2.0, ng=25)
MTAIL = dict(w=4.0, l=2.0)
MIN = dict(w=15.0, l=3.0)
MLOAD = dict(w=7.4, l=12.0)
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
MCLAMP = dict(w=32.2, l=0.13, ng=7)
MDRAIN = dict(w=42.0, l=0.13, ng=8)
MDUMP = dict(w=2.0, l=0.13)
MTAILOFF = dict(w=1.0, l=0.13)
MPULL = dict(w=8.0, l=0.13, ng=2)
MINVP = dict(w=2.0, l=0.13)
MINVN = dict(w=1.0, l=0.13)
MREFOFF = dict(w=1.0, l=0.13)

# decoupling fingers stay under 19.5 um, so that the one substrate tie along the ring meets LU.b
DECAP_FINGER = 19.0
DECAP_FINGERS_PER_CELL = dict(fast=31, damp=8)

top = drawing.begin("lna_core")
layout = drawing.layout


# decoupling ring

def split(total, finger, per_cell):
    fingers = round(total / finger)
    width = round(total / fingers, 2)
    sizes = [per_cell] * (fingers // per_cell) + ([fingers % per_cell] if fingers % per_cell else [])
    return width, sizes


def decap_ring(core, band_inner):
    vss_width, vdd_width = 2.2, 3.0
    tie = 1.0
    width_fast, fast = split(CFAST["w"], DECAP_FINGER, DECAP_FINGERS_PER_CELL["fast"])
    width_damp, damp = split(CDAMP["w"], DECAP_FINGER, DECAP_FINGERS_PER_CELL["damp"])
    active_bottom = vss_width - 0.1
    finger_top = active_bottom + max(width_fast, width_damp)
    band = finger_top + band_inner
    outer = core.enlarged(band, band)
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top

    # rings
    inner = core.enlarged(vdd_width, vdd_width)
    for ring, frame, layers in ((outer, outer.enlarged(-vss_width, -vss_width), ("Metal1", "Metal2")),
                                (inner, core, ("Metal3", "Metal4"))):
        for side in (pya.DBox(ring.left, ring.bottom, ring.right, frame.bottom), pya.DBox(ring.left, frame.top, ring.right, ring.top),
                     pya.DBox(ring.left, frame.bottom, frame.left, frame.top), pya.DBox(frame.right, frame.bottom, ring.right, frame.top)):
            for layer in layers:
                box(layer, side.left, side.bottom, side.right, side.top)
            via(layers[0], layers[1], side.left, side.bottom, side.right, side.top)

    # sides in pinwheel order, local y inward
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

    # gate bars
    for (frame, side_length, row), (_, _, following) in zip(rows, rows[1:] + rows[:1]):
        for (kind, bar), (other, after) in zip(row, row[1:]):
            if kind == other:
                join = bar + after
                box("Metal1", join.left, join.bottom, join.right, join.top)
        for kind, bar in row:
            if kind == "fast":
                overlap = bar & inner
                via("Metal1", "Metal3", overlap.left, overlap.bottom, overlap.right, overlap.top)
        if row and following and row[-1][0] == following[0][0] == "damp":
            last = row[-1][1].transformed(frame.inverted())
            reach = side_length - finger_top - 0.19
            corner = pya.DBox(last.right, last.bottom, reach, last.top).transformed(frame)
            box("Metal1", corner.left, corner.bottom, corner.right, corner.top)

    # damping resistor under the vdd ring. It sits on the top side because ground straps
    # cross the other sides on Metal2, where its supply head has vias.
    frame, side_length, row = rows[2]
    resistor = pcell("rppd", w=um(RDAMP["w"]), l=um(RDAMP["l"]), b=0)
    size = resistor.dbbox()
    room = side_length - 2 * band - 1.0
    assert size.width() < room, f"the damping resistor needs {size.width() - room:.1f} um more side"
    u = (side_length - size.width()) / 2
    part = place_in(frame, resistor, u, finger_top + 1.3 + size.bottom)
    far = max(part.local("Metal1"), key=lambda b: b.bottom)
    head = far.transformed(part.trans)
    via("Metal1", "Metal3", head.left, head.bottom, head.right, head.top)
    return outer, rows, finger_top


# Mtail and Mpb

def bias_row(x, y):
    tail_cell = pcell("pmos", w=um(MTAIL["w"]), l=um(MTAIL["l"]), ng=1)
    mirror_cell = pcell("pmos", w=um(MPB["w"]), l=um(MPB["l"]), ng=MPB["ng"])
    tallest = max(active_of(c).height() for c in (tail_cell, mirror_cell))
    top_y = y + 1.0 + 0.6 + tallest
    tail = place_active(tail_cell, x + 0.5, top_y - active_of(tail_cell).height())
    mirror = place_active(mirror_cell, outline(tail).right + 0.62, top_y - active_of(mirror_cell).height())
    bar = hull(gate_bar(tail, [0]), gate_bar(mirror, range(MPB["ng"])))
    box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
    spans = [(0.06, 0.44), (0.56, 0.94)]
    supply, tail_rail = rails(tail, spans, [0, 1])
    mirror_supply, pbias = rails(mirror, spans, [i % 2 for i in range(MPB["ng"] + 1)])
    supply = hull(supply, mirror_supply)
    ntap = tie("ntap1", outline(tail).left, y, outline(mirror).right, y + 1.0)
    supply = box("Metal2", supply.left, ntap.bottom, supply.right, supply.top)
    via("Metal1", "Metal2", ntap.left, ntap.bottom, ntap.right, ntap.top)
    pbias = box("Metal2", pbias.left, pbias.bottom, pbias.right, bar.top)
    via("Metal1", "Metal2", outline(mirror).left, bar.bottom, outline(mirror).right, bar.top)
    well(ntap, outline(tail), outline(mirror))
    implant(outline(tail), outline(mirror))
    return dict(vdd=supply, pbias=pbias, tail=tail_rail, box=hull(ntap, bar, outline(tail), outline(mirror)))


# gate, source and drain on one Metal1 plate, tied to the rail at span

def dummy(part, span):
    area = active(part)
    first, last = strips(part)
    gate_bar(part, [0], True)
    part.box("Metal1", first.left, area.bottom, last.right, area.top + 0.99)
    low, high = span
    part.via("Metal1", "Metal2", first.left, area.bottom + low * area.height(), last.right, area.bottom + high * area.height())


# servo input pair, ABBA

def abba_row(cell, left, y, gap, drains):
    spans = [(0.06, 0.30), (0.38, 0.62), (0.70, 0.94)]
    parts = []
    for name in "DABBAD":
        part = place_active(cell, left, y)
        parts.append((name, part))
        if name == "D":
            dummy(part, spans[0])
        else:
            rails(part, spans, [0, drains[name]])
        left = outline(part).right + gap
    area = hull(*(outline(p) for _, p in parts))
    bars = [box("Metal2", area.left, area.bottom + a * area.height(), area.right, area.bottom + b * area.height())
            for a, b in spans]
    return parts, area, bars


def input_pair(x, y):
    cell = pcell("pmos", w=um(MIN["w"] / 2), l=um(MIN["l"]), ng=1)
    parts, area, (tail, mir, ota) = abba_row(cell, x + 1.6, y, 0.62, {"A": 1, "B": 2})
    sense = hull(*(gate_bar(p, [0], True) for n, p in parts if n == "A"))
    ref = hull(*(gate_bar(p, [0], False) for n, p in parts if n == "B"))
    box("Metal1", sense.left, sense.bottom, sense.right, sense.top)
    box("Metal1", ref.left, ref.bottom, ref.right, ref.top)
    ties = [tie("ntap1", area.left - 1.6, area.bottom, area.left - 0.6, area.top),
            tie("ntap1", area.right + 0.6, area.bottom, area.right + 1.6, area.top)]
    for t in ties:
        via("Metal1", "Metal2", t.left, tail.bottom, t.right, tail.top)
    tail = box("Metal2", ties[0].left, tail.bottom, ties[1].right, tail.top)
    well(*ties, area)
    implant(area)
    return dict(tail=tail, mir=mir, ota=ota, sense=sense, ref=ref, box=hull(*ties, area, sense, ref))


# servo mirror load, ABBA

def mirror_load(x, y):
    cell = pcell("nmos", w=um(MLOAD["w"] / 2), l=um(MLOAD["l"]), ng=1)
    parts, area, (vss, mir, ota) = abba_row(cell, x, y + 1.6, 0.6, {"A": 1, "B": 2})
    gate = hull(*(gate_bar(p, [0], True) for n, p in parts if n != "D"))
    box("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    ptap = tie("ptap1", area.left, y, area.right, y + 1.0)
    box("Metal2", vss.left, ptap.bottom, vss.right, vss.top)
    via("Metal1", "Metal2", ptap.left, ptap.bottom, ptap.right, ptap.top)
    return dict(vss=vss, mir=mir, ota=ota, gate=gate, ptap=ptap, box=hull(ptap, area, gate))


# servo dividers, interleaved

DIVIDER = [("Rs1", "out", "sense"), ("Rr1", "vdd", "r1"), ("Rs2", "s2", "sense"), ("Rr2", "r2", "r1"),
           ("Rs3", "s2", "s3"), ("Rr3", "r2", "ref"), ("Rs4", "s4", "s3"), ("Rr4", "r4", "ref"),
           ("Rs5", "s4", "vss"), ("Rr5", "r4", "vss")]


def divider(x, y, pitch=1.6):
    cell = pcell("rppd", w=um(RDIV["w"]), l=um(RDIV["l"]), b=0)
    heads, dummies = {}, []
    for k, (name, low, high) in enumerate([("dummy", "", "")] + DIVIDER + [("dummy", "", "")]):
        part = place(cell, x + k * pitch, y)
        bottom, upper = sorted(part.boxes("Metal1"), key=lambda b: b.bottom)
        if name == "dummy":
            dummies.append((bottom, upper))
            continue
        layer = "Metal2" if name.startswith("Rs") else "Metal3"
        heads.setdefault((low, -1), []).append((bottom, layer))
        heads.setdefault((high, 1), []).append((upper, layer))
    # end dummies
    for (bottom, upper), side in zip(dummies, (-1, 1)):
        edge = bottom.left if side < 0 else bottom.right
        box("Metal1", min(edge, edge + side * 0.5), bottom.bottom, max(edge, edge + side * 0.5), upper.top)
        box("Metal1", bottom.left, bottom.bottom, bottom.right, bottom.top)
    heads[("vss", 1)].append((dummies[1][1], "Metal1"))
    ends = {}
    for (net, side), found in heads.items():
        if net == "vss":
            pair = hull(*(b for b, _ in found))
            ends[net] = box("Metal1", pair.left, pair.bottom, pair.right, pair.top)
            continue
        layer = found[0][1]
        reach = 1.0 if layer == "Metal2" else 1.8
        for head, _ in found:
            via("Metal1", layer, head.left, head.bottom, head.right, head.top)
            far = (head.top if side > 0 else head.bottom) + side * reach
            box(layer, head.left, min(head.bottom, far), head.right, max(head.top, far))
        link = hull(*(b for b, _ in found))
        ends[net] = box(layer, link.left, min(far, far - side * 0.4), link.right, max(far, far - side * 0.4))
    lone, ground = dummies[0][1], ends["vss"]
    y_bridge = ground.top + 2.6
    on("Metal1", "Metal2", lone)
    on("Metal1", "Metal2", ground)
    for b in (lone, ground):
        box("Metal2", b.right - 0.46, b.bottom, b.right, y_bridge)
    box("Metal2", lone.right - 0.46, y_bridge - 0.6, ground.right, y_bridge)
    return ends


# the rf PCells join neither their sources nor their drains, so Metal3 combs do

def comb(part, down, y_down, y_up, pitch=0.8, width=0.5):
    rows = sorted(part.boxes("Metal2"), key=lambda b: b.bottom)
    x1, x2 = rows[0].left, rows[0].right
    n = int((x2 - x1 - width) // pitch) + 1
    start = (x1 + x2 - (n - 1) * pitch - width) / 2
    for k in range(n):
        left = start + k * pitch
        parity = down if k % 2 == 0 else 1 - down
        chosen = [r for i, r in enumerate(rows) if i % 2 == parity]
        if parity == down:
            box("Metal3", left, y_down, left + width, chosen[-1].top)
        else:
            box("Metal3", left, chosen[0].bottom, left + width, y_up)
        for r in chosen:
            via("Metal2", "Metal3", left, r.bottom, left + width, r.top)
    return start, start + (n - 1) * pitch + width


# gate feeds at both ends

def gate_feeds(part, reach=1.3):
    columns = sorted((b for b in part.boxes("GatPoly") if b.height() > 4 * b.width()), key=lambda b: b.left)
    legs = []
    for c, side in zip((columns[0], columns[-1]), (-1, 1)):
        x = c.center().x
        via("Metal1", "Metal2", x - 0.1, c.bottom, x + 0.1, c.top)
        outside = part.bbox.left - reach if side < 0 else part.bbox.right + reach
        box("Metal2", min(x - 0.1 * side, outside), c.bottom, max(x - 0.1 * side, outside), c.top)
        legs.append(pya.DBox(min(outside, outside - side), c.bottom, max(outside, outside - side), c.top))
    return legs


# rf pair, Mp below Mn

def rf_pair(x, y):
    gap, bar = 1.0, 2.0
    mp_cell = pcell("rfpmos", w=um(MP["w"]), l=um(MP["l"]), ng=MP["ng"])
    mn_cell = pcell("rfnmos", w=um(MN["w"]), l=um(MN["l"]), ng=MN["ng"])
    mp = place(mp_cell, x - mp_cell.dbbox().width() / 2, y + bar + gap)
    out = pya.DBox(x - 6, mp.bbox.top + gap, x + 6, mp.bbox.top + gap + bar)
    mn = place(mn_cell, x - mn_cell.dbbox().width() / 2, out.top + gap)
    sn = pya.DBox(x - 6, mn.bbox.top + gap, x + 6, mn.bbox.top + gap + bar)
    supply = pya.DBox(x - 6, y, x + 6, y + bar)
    spans = [comb(mp, 0, supply.top, out.bottom), comb(mn, 1, out.top, sn.bottom)]
    left, right = min(s[0] for s in spans), max(s[1] for s in spans)
    supply, out = (pya.DBox(left, b.bottom, right, b.top) for b in (supply, out))
    for b in (supply, out):
        stack("Metal3", "Metal4", b.left, b.bottom, b.right, b.top)
        via("Metal3", "Metal4", b.left, b.bottom, b.right, b.top)
    sn = box("Metal3", left, sn.bottom, right, sn.top)
    found = dict(mp=mp, mn=mn, out=out, sn=sn, vdd=supply)
    found["gp"] = gate_feeds(mp)
    found["gn"] = gate_feeds(mn)
    return found


# Mrep between dummies, turned so that its gate runs along Mn's fingers

def replica(x, y):
    cell = pcell("nmos", w=um(MREP["w"]), l=um(MREP["l"]), ng=1)
    tap_cell = pcell("nmos", w=um(MTAP["w"]), l=um(MTAP["l"]), ng=1)
    parts, cursor = [], y
    for kind in ("tap", "dummy", "rep", "dummy"):
        chosen = tap_cell if kind == "tap" else cell
        trans = pya.DCplxTrans(1, 270, False, snap(x), snap(cursor + chosen.dbbox().right))
        top.insert(pya.DCellInstArray(chosen.cell_index(), trans))
        part = Part(chosen, trans)
        cursor = part.bbox.top + 0.5
        parts.append((kind, part))
    found = {}
    for kind, part in parts:
        area = active(part)
        s, d = strips(part)
        bar = gate_bar(part, [0], True)
        if kind == "dummy":
            part.box("Metal1", s.left, area.bottom - 1.0, d.right, area.top + 0.99)
        else:
            extend(part, 0, area.bottom - 1.0)
        if kind == "rep":
            extend(part, 1, area.top + 0.99)
            part.box("Metal1", gates(part)[0].center().x - 0.2, area.top + 0.19, d.right, area.top + 0.99)
        if kind == "tap":
            part.box("Metal1", d.left, area.bottom, d.right + 1.2, area.top)
            found["pbias"] = part.via("Metal1", "Metal2", d.right + 0.4, area.bottom, d.right + 1.2, area.top)
        if kind in ("rep", "tap"):
            found[kind] = bar
    first, last = parts[0][1], parts[-1][1]
    a, b = (pya.DBox(active(p).left, active(p).bottom - 1.6, active(p).right, active(p).bottom - 0.6).transformed(p.trans)
            for p in (first, last))
    span = hull(a, b)
    found["vss"] = tie("ptap1", span.left, span.bottom - 3.0, span.right, span.top + 0.3)
    found["box"] = hull(*(p.bbox for _, p in parts), found["vss"])
    return found


# floorplan
core = pya.DBox(0, 0, 170, 170)
ccomp1 = mim(2.5, 2.5, CCOMP1)
ccomp2 = mim(2.5, ccomp1.bbox.top + 2.5, CCOMP2)
csense = mim(2.5, ccomp2.bbox.top + 2.5, CSENSE)
cref = mim(csense.bbox.right + 1.5, ccomp2.bbox.top + 2.5, CSENSE)
row = bias_row(62, core.top - 9)
pair_cell = pcell("pmos", w=um(MIN["w"] / 2), l=um(MIN["l"]), ng=1)
pair = input_pair(62, row["box"].bottom - 3.0 - active_of(pair_cell).height())
load = mirror_load(pair["tail"].left, pair["ref"].bottom - 4.0 - MLOAD["w"] / 2 - 2.6)

rf = rf_pair(118, core.bottom)
mn, mp = rf["mn"], rf["mp"]
cc = mim(min(mn.bbox.left, mp.bbox.left) - 7.0 - (CC + 1.2), mp.bbox.bottom, CC)
cp = mim(cc.bbox.right - CP - 1.2, max(rf["sn"].top + 3.0, cc.bbox.top + 2.0), CP)
rep = replica(mn.bbox.right + 3.6, mn.bbox.bottom + 0.5)
rfeed = resistor(ccomp1.bbox.right + 2.0, core.bottom + 3.0, **RFEED)
rfeed2 = resistor(rep["box"].right + 4.0, mn.bbox.bottom, **RFEED2)
rfeed1 = resistor(rfeed2.bbox.right + 2.0, rfeed2.bbox.bottom, rotation=180, **RFEED1)
cbias = mim(rfeed2.bbox.left - 4.0, rfeed1.bbox.top + 4.0, CBIAS)
# the divider is placed from Cc's edge facing the pair, because from the far edge a larger Cc
# would push its sense column into the servo's Metal3 columns
ends = divider(cc.bbox.right - 22.2, cp.bbox.top + 6.0)

outer, rows, finger_top = decap_ring(core, 4.0)


def strap(y, x_to, width=2.0):
    x_from = outer.left if x_to < core.center().x else outer.right
    return box("Metal2", x_from, y - width / 2, x_to, y + width / 2)


# servo tail, mirror and output
x_tail = row["tail"].left + 0.7
for rail in (row["tail"], pair["tail"]):
    via("Metal2", "Metal3", x_tail - 0.3, rail.bottom, x_tail + 0.3, rail.top)
wire("Metal3", 0.6, (x_tail, row["tail"].center().y), (x_tail, pair["tail"].center().y))
x_mir, x_ota = load["gate"].left + 1.0, load["gate"].left + 3.0
for rail in (load["mir"], pair["mir"]):
    via("Metal2", "Metal3", x_mir - 0.3, rail.bottom, x_mir + 0.3, rail.top)
via("Metal1", "Metal3", x_mir - 0.3, load["gate"].bottom, x_mir + 0.3, load["gate"].top)
wire("Metal3", 0.6, (x_mir, load["mir"].center().y), (x_mir, pair["mir"].center().y))
for rail in (load["ota"], pair["ota"]):
    via("Metal2", "Metal3", x_ota - 0.3, rail.bottom, x_ota + 0.3, rail.top)
wire("Metal3", 0.6, (x_ota, load["ota"].center().y), (x_ota, pair["ota"].center().y))
x_trunk = ccomp1.bbox.right + 1.0
y_ota = load["ota"].center().y
via("Metal2", "Metal4", x_trunk - 0.4, load["ota"].bottom, x_trunk + 0.4, load["ota"].top)

# servo output to Ccomp1, Ccomp2 and Rfeed
y_ccomp = ccomp1.plate.top - 1.0
y_plate = ccomp2.bbox.bottom + 2.0
ota_head, gp_head = rfeed.heads[1], rfeed.heads[0]
wire("Metal4", 0.8, (x_trunk, y_ota), (x_trunk, ota_head.center().y), center(ota_head))
on("Metal1", "Metal4", ota_head)
box("TopMetal1", ccomp1.plate.right - 1.0, y_ccomp - 1.0, x_trunk + 0.9, y_ccomp + 1.0)
via("Metal4", "TopMetal1", x_trunk - 0.7, y_ccomp - 1.0, x_trunk + 0.9, y_ccomp + 1.0)
box("Metal5", ccomp2.bbox.right - 1.0, y_plate - 1.0, x_trunk + 0.5, y_plate + 1.0)
pad("Metal4", "Metal5", x_trunk, y_plate, 0.5)

# servo sense and reference taps
x_sense, x_line = ends["sense"].left + 0.3, pair["sense"].right - 0.6
assert x_sense > x_ota + 1.5, "the divider's sense column runs into the servo's output column"
y_line = pair["sense"].center().y
via("Metal2", "Metal3", x_sense - 0.3, ends["sense"].bottom, x_sense + 0.3, ends["sense"].top)
wire("Metal3", 0.6, (x_sense, ends["sense"].center().y), (x_sense, y_line), (x_line, y_line))
via("Metal1", "Metal3", x_line - 0.3, pair["sense"].bottom, x_line + 0.3, pair["sense"].top)
x_left = pair["sense"].left + 0.6
via("Metal1", "Metal4", x_left - 0.6, pair["sense"].bottom, x_left + 0.6, pair["sense"].top)
y_sense = pair["sense"].top + 1.2
x_csense = csense.plate.center().x
wire("Metal4", 0.8, (x_left, pair["sense"].center().y), (x_left, y_sense), (x_csense, y_sense))
via("Metal4", "TopMetal1", x_csense - 1.0, y_sense - 1.0, x_csense + 1.0, y_sense + 1.0)
box("TopMetal1", x_csense - 1.0, csense.plate.top - 1.0, x_csense + 1.0, y_sense + 1.0)

x_ref = ends["ref"].center().x
y_ref = pair["ref"].bottom - 1.5
x_pin = pair["ref"].center().x
wire("Metal3", 0.6, (x_ref, ends["ref"].center().y), (x_ref, y_ref))
pad("Metal2", "Metal3", x_ref, y_ref)
x_cref = cref.bbox.right + 2.0
wire("Metal2", 0.6, (x_cref, y_ref), (x_ref, y_ref))
wire("Metal2", 0.6, (x_pin, y_ref), (x_pin, pair["ref"].center().y))
via("Metal1", "Metal2", x_pin - 0.3, pair["ref"].bottom, x_pin + 0.3, pair["ref"].top)
via("Metal2", "TopMetal1", x_cref - 1.0, y_ref - 1.0, x_cref + 1.0, y_ref + 1.0)
box("TopMetal1", x_cref - 1.0, cref.plate.top - 2.0, x_cref + 1.0, y_ref + 1.0)
box("TopMetal1", cref.plate.right - 1.0, cref.plate.top - 2.0, x_cref + 1.0, cref.plate.top)

# supply
box("Metal3", rf["vdd"].left, core.bottom - 3.0, rf["vdd"].right, rf["vdd"].bottom)
box("Metal4", rf["vdd"].left, core.bottom - 3.0, rf["vdd"].right, rf["vdd"].bottom)
guard = min((b for b in mp.boxes("Metal1") if b.height() < 0.6), key=lambda b: b.bottom)
for x in (guard.left + 0.6, guard.right - 0.6):
    via("Metal1", "Metal3", x - 0.4, guard.bottom, x + 0.4, guard.top)
    box("Metal3", x - 0.4, rf["vdd"].bottom, x + 0.4, guard.top)
for k in range(4):
    x = row["vdd"].left + 8.0 + 14.0 * k
    via("Metal2", "Metal4", x - 0.5, row["vdd"].bottom, x + 0.5, row["vdd"].top)
    stack("Metal3", "Metal4", x - 0.5, row["vdd"].bottom, x + 0.5, core.top + 0.5)
y_side = ccomp2.plate.center().y
box("TopMetal1", core.left - 2.8, y_side - 2.0, ccomp2.plate.left + 1.0, y_side + 2.0)
via("Metal4", "TopMetal1", core.left - 2.8, y_side - 2.0, core.left - 0.2, y_side + 2.0)
y_vdd = ccomp2.plate.bottom + 5.0
x_vdd = x_trunk + 7.0
box("TopMetal1", ccomp2.plate.right - 1.0, y_vdd - 1.0, x_vdd + 1.0, y_vdd + 1.0)
via("Metal3", "TopMetal1", x_vdd - 1.0, y_vdd - 1.0, x_vdd + 1.0, y_vdd + 1.0)
wire("Metal3", 0.6, (x_vdd, y_vdd), (x_vdd, ends["vdd"].center().y), center(ends["vdd"]))

# rf gates
gn_left, gn_right = rf["gn"]
gp_left, gp_right = rf["gp"]
y_gn = rf["sn"].top + 1.0
for leg in rf["gn"]:
    box("Metal2", leg.left, leg.bottom, leg.right, y_gn + 0.4)
box("Metal2", gn_left.left, y_gn - 0.4, gn_right.right, y_gn + 0.4)
y_gp = core.bottom + 0.8
for leg in rf["gp"]:
    box("Metal2", leg.left, y_gp - 0.3, leg.right, leg.top)
box("Metal2", gp_head.left, y_gp - 0.3, gp_right.right, y_gp + 0.3)
box("Metal2", gp_head.left, y_gp - 0.3, gp_head.right, gp_head.top)
on("Metal1", "Metal2", gp_head)

x_gap = (cc.bbox.right + min(gn_left.left, gp_left.left)) / 2
y_top = min(cc.plate.top - 1.1, gn_left.center().y)
via("Metal2", "TopMetal1", x_gap - 1.1, y_top - 1.1, x_gap + 1.1, y_top + 1.1)
box("Metal2", x_gap, y_top - 0.4, gn_left.right, y_top + 0.4)
box("Metal2", gn_left.left, y_top - 0.4, gn_left.right, gn_left.top)
box("TopMetal1", cc.plate.right - 1.0, y_top - 1.1, x_gap + 1.1, y_top + 1.1)
box("TopMetal1", x_gap - 1.1, y_top - 1.1, x_gap + 1.1, cp.plate.top)
box("TopMetal1", cp.plate.right - 1.0, cp.plate.bottom, x_gap + 1.1, cp.plate.top)
y_bottom = gp_left.center().y
via("Metal2", "Metal5", x_gap - 1.1, y_bottom - 1.1, x_gap + 1.1, y_bottom + 1.1)
box("Metal2", x_gap, y_bottom - 0.4, gp_left.right, y_bottom + 0.4)
box("Metal5", cc.bbox.right - 1.0, y_bottom - 1.1, x_gap + 1.1, y_bottom + 1.1)

gn_head = min(rfeed2.heads, key=lambda b: b.top)
x_jog = rep["box"].right + 1.6
wire("Metal2", 0.6, (gn_right.center().x, y_gn), (x_jog, y_gn), (x_jog, gn_head.center().y), center(gn_head))
on("Metal1", "Metal2", gn_head)

# source to Cp
sn = rf["sn"]
via("Metal3", "Metal5", sn.left, sn.bottom, sn.left + 1.5, sn.top)
box("Metal5", cp.bbox.right - 1.0, max(sn.bottom, cc.bbox.top + 0.5), sn.left + 1.5, cp.bbox.bottom + 1.0)
box("Metal5", sn.left, sn.bottom, sn.left + 1.5, cp.bbox.bottom + 1.0)

# drain up to the sense divider
x_out = sn.center().x
y_out = ends["out"].bottom - 2.0
wire("Metal4", 1.0, (x_out, rf["out"].center().y), (x_out, y_out), (ends["out"].center().x, y_out))
pad("Metal2", "Metal4", ends["out"].center().x, y_out, 0.4)
wire("Metal2", 0.46, (ends["out"].center().x, y_out), center(ends["out"]))

# bias nets
iref_head, feed_head = sorted(rfeed1.heads, key=lambda b: -b.left)
x_iref = iref_head.center().x
on("Metal1", "Metal3", iref_head)
y_cbias = cbias.bbox.bottom - 1.4
wire("Metal3", 0.6, center(iref_head), (x_iref, y_cbias))
via("Metal3", "TopMetal1", x_iref - 1.0, y_cbias - 1.0, x_iref + 1.0, y_cbias + 1.0)
box("TopMetal1", x_iref - 1.0, y_cbias - 1.0, x_iref + 1.0, cbias.plate.bottom + 1.0)
y_iref = rep["box"].top + 2.0
x_gate = rep["rep"].center().x + 0.2
wire("Metal3", 0.6, center(iref_head), (x_iref, y_iref), (x_gate, y_iref))
pad("Metal2", "Metal3", x_gate, y_iref)
wire("Metal2", 0.4, (x_gate, y_iref), (x_gate, rep["tap"].center().y), center(rep["tap"]))
on("Metal1", "Metal2", rep["rep"])
on("Metal1", "Metal2", rep["tap"])
label("Metal3", "iref", x_iref, (y_iref + y_cbias) / 2)

top_head = max(rfeed2.heads, key=lambda b: b.top)
wire("Metal1", 0.46, center(top_head), (top_head.center().x, feed_head.center().y), center(feed_head))

x_pbias = rep["pbias"].center().x
y_rail = row["pbias"].center().y
pad("Metal2", "Metal3", *center(rep["pbias"]))
wire("Metal3", 0.6, center(rep["pbias"]), (x_pbias, y_rail), (row["pbias"].right - 0.6, y_rail))
pad("Metal2", "Metal3", row["pbias"].right - 0.6, y_rail)

# ground straps
strap(ccomp1.bbox.center().y, core.left + 2.9)
via("Metal2", "Metal5", core.left + 0.4, ccomp1.bbox.center().y - 1.0, core.left + 2.9, ccomp1.bbox.center().y + 1.0)
strap(csense.bbox.center().y, core.left + 2.9)
via("Metal2", "Metal5", core.left + 0.4, csense.bbox.center().y - 1.0, core.left + 2.9, csense.bbox.center().y + 1.0)
box("Metal5", csense.bbox.right - 0.5, csense.bbox.bottom + 1.0, cref.bbox.left + 0.5, csense.bbox.top - 1.0)
x_load, y_load = cref.bbox.right + 0.4, cref.bbox.top - 2.0
wire("Metal2", 0.8, (load["ptap"].left + 0.5, load["ptap"].center().y), (x_load, load["ptap"].center().y), (x_load, y_load))
via("Metal2", "Metal5", cref.bbox.right - 0.3, y_load - 0.5, x_load + 0.4, y_load + 0.5)
y_ground = ends["vss"].center().y
wire("Metal2", 0.6, center(ends["vss"]), (cbias.bbox.left + 1.0, y_ground))
via("Metal2", "Metal5", cbias.bbox.left - 0.3, y_ground - 1.0, cbias.bbox.left + 1.7, y_ground + 1.0)
strap(cbias.bbox.center().y, core.right - 2.4)
via("Metal2", "Metal5", cbias.bbox.right - 1.0, cbias.bbox.center().y - 1.0, core.right - 0.4, cbias.bbox.center().y + 1.0)
y_rep = rep["vss"].bottom + 0.5
strap(y_rep, rep["vss"].center().x, width=0.8)
via("Metal1", "Metal2", rep["vss"].left, rep["vss"].bottom, rep["vss"].right, y_rep + 0.4)
ring = mn.bbox
box("Metal1", ring.right - 0.3, ring.bottom + 1.0, rep["vss"].left + 0.2, ring.top - 1.0)

# power-down switches


spans = [(0.06, 0.44), (0.56, 0.94)]

# gn clamp over the gate feed, its drains straight down onto the feed
fingers = MCLAMP["ng"]
clamp_width = active_of(pcell("nmos", w=um(MCLAMP["w"]), l=um(MCLAMP["l"]), ng=fingers)).width()
clamp = switch("nmos", MCLAMP, gn_right.left - 1.8 - clamp_width, y_gn + 1.9)
area = outline(clamp)
clamp_gn, clamp_vss = rails(clamp, spans, [1 - i % 2 for i in range(fingers + 1)])
box("Metal2", clamp_gn.left, y_gn, clamp_gn.right, clamp_gn.top)
clamp_gate = gate_bar(clamp, range(fingers))
clamp_tie = tie("ptap1", area.right + 0.6, area.bottom, area.right + 1.6, area.top)
via("Metal1", "Metal2", clamp_tie.left, clamp_vss.bottom, clamp_tie.right, clamp_vss.top)
ground = strap(clamp_vss.center().y, clamp_vss.left, clamp_vss.height())

# drain switch beside Mp, turned so that its source column runs into a strap as wide as the device
out = rf["out"]
fingers = MDRAIN["ng"]
across = active_of(pcell("nmos", w=um(MDRAIN["w"]), l=um(MDRAIN["l"]), ng=fingers)).width()
drain = switch("nmos", MDRAIN, gp_right.right + 2.0, out.bottom - 1.0 - across, 90)
area = outline(drain)
drain_vss, drain_out = rails(drain, spans, [i % 2 for i in range(fingers + 1)])
on("Metal2", "Metal3", drain_out)
box("Metal3", drain_out.left, drain_out.bottom, drain_out.right, out.top)
box("Metal3", out.right - 0.5, out.bottom, drain_out.right, out.top)
drain_gate = gate_bar(drain, range(fingers))
drain_tie = tie("ptap1", area.right + 0.6, area.bottom, area.right + 1.6, area.top)
on("Metal1", "Metal2", drain_tie)
drain_ground = strap(area.center().y, drain_vss.left, area.height())

# inverter under the drain switch's strap, fed from the ring
x_core_off = drain_tie.right + 0.9
invn = switch("nmos", MINVN, x_core_off + 1.0, core.bottom + 2.7)
x_invp = outline(invn).right + 1.4
invp = switch("pmos", MINVP, x_invp, core.bottom + 2.2)
ntap = tie("ntap1", x_invp, core.bottom + 0.4, x_invp + 1.0, core.bottom + 1.4)
well(ntap, outline(invp))
reach(invp, 1, ntap.center().y)
on("Metal1", "Metal3", ntap)
box("Metal3", ntap.left, core.bottom - 0.5, ntap.right, ntap.top)
source = strip(invn, 0)
y_source = drain_ground.bottom + 0.7
reach(invn, 0, y_source)
via("Metal1", "Metal2", source.left, y_source - 0.6, source.right, y_source)
n_drain, p_drain = strip(invn, 1), strip(invp, 0)
y_join = outline(invn).center().y
box("Metal1", n_drain.left, y_join - 0.2, p_drain.right, y_join + 0.2)
x_join = (n_drain.right + p_drain.left) / 2
pad("Metal1", "Metal4", x_join, y_join)
n_gate = gate_bar(invn, [0], False)
p_gate = gate_bar(invp, [0], True)

# iref dump beside Rfeed1, under the clamp's strap
dump = switch("nmos", MDUMP, rfeed1.bbox.right + 1.2, ground.bottom - 1.0 - MDUMP["w"])
area = outline(dump)
iref_tap = strip(dump, 0)
y_tap = area.center().y
via("Metal1", "Metal3", iref_tap.left, y_tap - 0.3, iref_tap.right, y_tap + 0.3)
wire("Metal3", 0.6, (x_iref, y_tap), (iref_tap.center().x, y_tap))
source = strip(dump, 1)
reach(dump, 1, ground.bottom + 0.6)
via("Metal1", "Metal2", source.left, ground.bottom, source.right, ground.bottom + 0.6)
dump_tie = tie("ptap1", area.right + 0.6, area.bottom, area.right + 1.6, ground.top)
via("Metal1", "Metal2", dump_tie.left, ground.bottom, dump_tie.right, ground.top)
dump_gate = gate_bar(dump, [0], False)

# core_off from the inverter up to the three nmos switches
x_clamp = clamp_gate.right - 0.4
wire("Metal4", 0.6, (x_join, y_join), (x_core_off, y_join), (x_core_off, clamp_gate.center().y), (x_clamp, clamp_gate.center().y))
pad("Metal1", "Metal4", x_clamp, clamp_gate.center().y)
for gate in (drain_gate, dump_gate):
    pad("Metal1", "Metal4", *center(gate))
    wire("Metal4", 0.6, center(gate), (x_core_off, gate.center().y))

# tail switch at the end of the bias row, on pbias and in the row's well
y_rail = row["pbias"].center().y
tail_off = switch("pmos", MTAILOFF, row["pbias"].right + 1.16, y_rail - MTAILOFF["w"] / 2)
area = outline(tail_off)
box("NWell", row["box"].right - 0.5, area.bottom - 0.31, area.right + 0.31, area.top + 0.31)
bias_tap = strip(tail_off, 0)
via("Metal1", "Metal2", bias_tap.left, y_rail - 0.4, bias_tap.right, y_rail + 0.4)
box("Metal2", row["pbias"].right - 0.5, y_rail - 0.4, bias_tap.right, y_rail + 0.4)
supply = strip(tail_off, 1)
reach(tail_off, 1, core.top - 1.4)
via("Metal1", "Metal3", supply.left, core.top - 2.0, supply.right, core.top - 1.4)
box("Metal3", supply.center().x - 0.2, core.top - 2.0, supply.center().x + 0.2, core.top)
tail_gate = gate_bar(tail_off, [0], False)

# ota pull-up between the input pair and the bias row, draining onto the load's ota rail
fingers = MPULL["ng"]
pull = switch("pmos", MPULL, pair["box"].right + 5.5, load["box"].top + 1.6)
area = outline(pull)
pull_ota, pull_vdd = rails(pull, spans, [1 - i % 2 for i in range(fingers + 1)])
box("Metal2", pull_ota.left, load["ota"].center().y, pull_ota.right, pull_ota.top)
pull_tie = tie("ntap1", area.right + 0.6, area.bottom, area.right + 1.6, area.top)
well(pull_tie, area)
via("Metal1", "Metal2", pull_tie.left, pull_vdd.bottom, pull_tie.right, pull_vdd.top)
box("Metal2", pull_vdd.left, pull_vdd.bottom, pull_tie.right, pull_vdd.top)
box("Metal2", pull_tie.left, pull_vdd.bottom, pull_tie.right, row["vdd"].bottom + 0.5)
pull_gate = gate_bar(pull, range(fingers))

# core_en from its port to the inverter, then up the right side to the servo's two switches
y_en = n_gate.center().y
x_branch = outline(invp).right + 0.8
x_core_en = max(rfeed1.bbox.right + 4.8, x_branch + 2.5)
pad("Metal1", "Metal2", *center(n_gate))
pad("Metal1", "Metal2", *center(p_gate))
wire("Metal2", 0.6, center(n_gate), (x_core_en, y_en))
wire("Metal2", 0.6, (x_branch, y_en), (x_branch, p_gate.center().y), center(p_gate))
pad("Metal2", "Metal4", x_core_en, y_en)
x_up, y_turn = tail_gate.center().x, cbias.bbox.bottom - 4.5
wire("Metal4", 0.6, (x_core_en, y_en), (x_core_en, y_turn), (x_up, y_turn), center(tail_gate))
pad("Metal1", "Metal4", *center(tail_gate))
pad("Metal1", "Metal4", *center(pull_gate))
wire("Metal4", 0.6, center(pull_gate), (x_up, pull_gate.center().y))

# reference lift above the divider's ref tap, its supply dropped on Metal3 from the pull-up's tie
width = active_of(pcell("pmos", w=um(MREFOFF["w"]), l=um(MREFOFF["l"]), ng=1)).width()
ref_off = switch("pmos", MREFOFF, pull_tie.left - 0.6 - width, ends["ref"].top + 4.0)
area = outline(ref_off)
ntap = tie("ntap1", pull_tie.left, area.bottom, pull_tie.right, area.top)
well(ntap, area)
supply = strip(ref_off, 1)
box("Metal1", supply.left, supply.bottom, ntap.left + 0.3, supply.top)
on("Metal1", "Metal3", ntap)
x_drop = ntap.center().x
box("Metal3", x_drop - 0.3, ntap.bottom, x_drop + 0.3, pull_vdd.top)
via("Metal2", "Metal3", pull_tie.left, pull_vdd.bottom, pull_tie.right, pull_vdd.top)
ref_tap = strip(ref_off, 0)
y_tap = area.center().y
box("Metal1", x_ref - 0.3, y_tap - 0.2, ref_tap.right, y_tap + 0.2)
pad("Metal1", "Metal3", x_ref, y_tap)
ref_gate = gate_bar(ref_off, [0], False)
pad("Metal1", "Metal4", *center(ref_gate))
wire("Metal4", 0.6, center(ref_gate), (x_up, ref_gate.center().y))

label("Metal2", "gn", gn_left.center().x, y_gn)
label("Metal2", "gp", gp_left.center().x, y_gp)
label("Metal3", "sn", sn.center().x, sn.center().y)
label("Metal3", "out", rf["out"].left + 0.5, rf["out"].center().y)
label("Metal1", "vss", outer.left + 1.0, outer.bottom + 1.0)
label("Metal3", "vdd", core.left - 1.5, core.bottom - 1.5)
label("Metal2", "core_en", (x_branch + x_core_en) / 2, y_en)

top.transform(pya.DTrans(-outer.left, -outer.bottom))
layout.write(sys.argv[1])

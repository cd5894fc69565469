import sys

import pya

import drawing
from drawing import (
    box, label, pcell, via, pad, on, gate_bar, rails, hull, wire, center, outline, well, tie, mim, switch,
    strip, resistor, active_of, um,
)

# device sizes in um, as in xschem/bypass_switch.sch
CBLK_IN = 61.6
CBLK_OUT = 49.3
MSER = dict(w=193.5, l=0.13, ng=18)
MSHUNT = dict(w=104.0, l=0.13, ng=10)
RGATE = dict(w=0.5, l=38.7)
MINVP = dict(w=2.0, l=0.13)
MINVN = dict(w=1.0, l=0.13)

# The gap between the two DC blocks holds the switches, so that the path from plate to plate
# is three short rails. The tabs that reach the blocks' bottom plates sit in the gap, outside
# the MIM. Every body is the substrate at vss (the channels are fed at vdd or vss through
# 20 kohm behind the DC blocks), so no isolated well is drawn.
TAB = 2.0         # width of each Metal5 tab and its via stack down to Metal2
GAP_IN = 6.0      # input tab, the shunt gate's feed and their spacing
Y_SWITCH = 20.0   # room under the switches for the ground bus and the feeds from the resistors
ROW_PITCH = 1.6   # resistor pitch, as in the core's divider
spans = [(0.06, 0.44), (0.56, 0.94)]

top = drawing.begin("bypass_switch")
layout = drawing.layout

# DC blocks: rfin and rfout on the top plates, sw_in and sw_out on the bottom plates
cin = mim(0, 0, CBLK_IN)

# series switches, alike and side by side, with one substrate tie between them; the lower
# rail of each takes the outer strips (sw_in, sw_out) and the upper rail the midpoint
fingers = MSER["ng"]
x_ser1 = cin.bbox.right + GAP_IN
ser1 = switch("nmos", MSER, x_ser1, Y_SWITCH)
area1 = outline(ser1)
gap_tie = tie("ptap1", area1.right + 0.6, area1.bottom, area1.right + 1.6, area1.top)
ser2 = switch("nmos", MSER, gap_tie.right + 0.6, Y_SWITCH)
area2 = outline(ser2)
sw_in, mid_in = rails(ser1, spans, [i % 2 for i in range(fingers + 1)])
sw_out, mid_out = rails(ser2, spans, [i % 2 for i in range(fingers + 1)])
gate_in = gate_bar(ser1, range(fingers), False)
gate_out = gate_bar(ser2, range(fingers), False)
box("Metal2", mid_in.right, mid_in.bottom, mid_out.left, mid_in.top)

# midpoint shunt above the gap, its drains on the lower rail and its sources on the upper
fingers = MSHUNT["ng"]
across = active_of(pcell("nmos", w=um(MSHUNT["w"]), l=um(MSHUNT["l"]), ng=fingers)).width()
shunt = switch("nmos", MSHUNT, gap_tie.center().x - across / 2, area1.top + 0.9)
area = outline(shunt)
mid_shunt, vss_shunt = rails(shunt, spans, [1 - i % 2 for i in range(fingers + 1)])
gate_shunt = gate_bar(shunt, range(fingers), True)
shunt_tie = tie("ptap1", area.right + 0.6, area.bottom, area.right + 1.6, area.top)
box("Metal2", vss_shunt.left, vss_shunt.bottom, shunt_tie.right, vss_shunt.top)
via("Metal1", "Metal2", shunt_tie.left, vss_shunt.bottom, shunt_tie.right, vss_shunt.top)

# the midpoint joined on Metal3 over the upper rails and the shunt's drain rail
for rail in (mid_in, mid_out, mid_shunt):
    on("Metal2", "Metal3", rail)
box("Metal3", mid_in.left, mid_in.bottom, mid_out.right, mid_shunt.top)

# the gap tie's ground leaves downward on Metal2 between the lower rails
y_bus = area1.bottom - 2.6
via("Metal1", "Metal2", gap_tie.left, sw_in.bottom, gap_tie.right, sw_in.top)
box("Metal2", gap_tie.left, y_bus, gap_tie.right, sw_in.top)

# output block beside the switches, its top aligned with the input block's
tab_out = area2.right + 3.4
cout_size = pcell("cmim", w=um(CBLK_OUT), l=um(CBLK_OUT)).dbbox()
cout = mim(tab_out + TAB, cin.bbox.top - cout_size.height(), CBLK_OUT)

# tabs of the bottom plates on Metal5, down to the lower rails on Metal2
tab_in = cin.bbox.right
for (x1, x2), rail in (((tab_in, tab_in + TAB), sw_in), ((tab_out, tab_out + TAB), sw_out)):
    box("Metal5", x1 - 0.6, rail.bottom, x2 + 0.6, rail.top)
    via("Metal2", "Metal5", x1 + 0.3, rail.bottom, x2 - 0.3, rail.top)
    box("Metal2", min(x1 + 0.3, rail.left), rail.bottom, max(x2 - 0.3, rail.right), rail.top)

# ground: a bus under the series switches' gate bars and a rail along the block's bottom,
# joined at the right of the switches, where the shunt tie's ground comes down on Metal4
x_ground = area2.right + 1.0
bus = box("Metal2", area1.left, y_bus - 0.5, x_ground + 0.4, y_bus + 0.5)
wire("Metal4", 0.6, (x_ground, shunt_tie.center().y), (x_ground, y_bus))
pad("Metal2", "Metal4", x_ground, y_bus)
via("Metal1", "Metal4", shunt_tie.left, shunt_tie.center().y - 0.3, shunt_tie.right, shunt_tie.center().y + 0.3)
wire("Metal4", 0.6, (shunt_tie.center().x, shunt_tie.center().y), (x_ground, shunt_tie.center().y))

# gate and bias resistors under the output block, laid along it, signal heads on the left
names = ["bias_in", "bias_out", "gate_in", "gate_out", "gate_shunt"]
x_bank = cout.bbox.left
rows = {}
for i, name in enumerate(names):
    part = resistor(x_bank, 1.0 + ROW_PITCH * i, 90, **RGATE)
    rows[name] = part
y_rail = -1.2
ground = box("Metal2", area1.left, y_rail - 0.6, cout.bbox.right, y_rail + 0.6)
box("Metal2", x_ground - 0.3, y_rail, x_ground + 0.3, y_bus)

# signal heads: Metal3 to the left, then Metal4 up to each net
x_shunt_feed = x_ser1 - 1.6
targets = {
    "bias_in": (tab_in + TAB / 2, sw_in.bottom + 0.6, "Metal4"),
    "bias_out": (area2.right + 2.6, sw_out.bottom + 0.6, "Metal2"),
    "gate_in": (gate_in.center().x, gate_in.center().y, "Metal1"),
    "gate_out": (gate_out.center().x, gate_out.center().y, "Metal1"),
    "gate_shunt": (x_shunt_feed, gate_shunt.center().y, None),
}
for name, part in rows.items():
    head = min(part.heads, key=lambda b: b.left)
    x_head, y_head = center(head)
    x, y, metal = targets[name]
    pad("Metal1", "Metal3", x_head, y_head)
    wire("Metal3", 0.5, (x_head, y_head), (x, y_head))
    pad("Metal3", "Metal4", x, y_head)
    wire("Metal4", 0.6, (x, y_head), (x, y))
    if metal is not None and metal != "Metal4":
        pad(metal, "Metal4", x, y)
wire("Metal4", 0.6, (x_shunt_feed, gate_shunt.center().y), center(gate_shunt))
pad("Metal1", "Metal4", *center(gate_shunt))

# control heads: byp_on for the series gates, byp_off for the shunt gate and the channel feeds
x_end = max(head.right for part in rows.values() for head in part.heads)
columns = {"byp_off": x_end + 1.0, "byp_on": x_end + 2.4}
nets = {"bias_in": "byp_off", "bias_out": "byp_off", "gate_in": "byp_on", "gate_out": "byp_on", "gate_shunt": "byp_off"}
for name, part in rows.items():
    head = max(part.heads, key=lambda b: b.right)
    x_head, y_head = center(head)
    x = columns[nets[name]]
    box("Metal1", head.left, y_head - 0.2, x + 0.3, y_head + 0.2)
    pad("Metal1", "Metal2", x, y_head)
y_high = rows["gate_shunt"].bbox.top
byp_off = box("Metal2", columns["byp_off"] - 0.3, rows["bias_in"].bbox.center().y - 0.3,
              columns["byp_off"] + 0.3, rows["gate_shunt"].bbox.center().y + 0.3)

# inverter making byp_off, right of the resistors
x_inv = columns["byp_on"] + 2.0
invn = switch("nmos", MINVN, x_inv, 2.0)
invp = switch("pmos", MINVP, outline(invn).right + 1.4, 1.0)
n_tie = tie("ptap1", x_inv, y_rail - 0.5, outline(invn).right, y_rail + 0.5)
p_tie = tie("ntap1", outline(invp).right + 0.6, outline(invp).bottom, outline(invp).right + 1.6, outline(invp).top)
well(p_tie, outline(invp))
source = strip(invn, 0)
box("Metal1", source.left, n_tie.center().y, source.right, source.bottom)
drain_n, drain_p = strip(invn, 1), strip(invp, 0)
y_join = outline(invp).center().y
box("Metal1", drain_n.left, y_join - 0.2, drain_p.right, y_join + 0.2)
supply = strip(invp, 1)
box("Metal1", supply.left, y_join - 0.2, p_tie.left + 0.3, y_join + 0.2)
n_gate = gate_bar(invn, [0], True)
p_gate = gate_bar(invp, [0], True)
box("Metal1", n_gate.left, n_gate.bottom, p_gate.right, n_gate.top)
on("Metal1", "Metal2", n_tie)

# byp_off from the inverter's drains to its column, byp_on from the gates to its column
x_off = (drain_n.right + drain_p.left) / 2
pad("Metal1", "Metal3", x_off, y_join)
wire("Metal3", 0.6, (x_off, y_join), (columns["byp_off"], y_join), (columns["byp_off"], byp_off.center().y))
pad("Metal2", "Metal3", columns["byp_off"], byp_off.center().y)
y_gate = n_gate.center().y
byp_on = box("Metal2", columns["byp_on"] - 0.3, y_gate - 0.3, columns["byp_on"] + 0.3, y_high + 2.0)
pad("Metal1", "Metal2", n_gate.left + 0.3, y_gate)
wire("Metal2", 0.6, (n_gate.left + 0.3, y_gate), (columns["byp_on"], y_gate))
vdd = box("Metal2", p_tie.left, p_tie.bottom, p_tie.right, y_high + 2.0)
on("Metal1", "Metal2", p_tie)

label("TopMetal1", "rfin", *center(cin.plate))
label("TopMetal1", "rfout", *center(cout.plate))
label("Metal2", "byp_on", byp_on.center().x, byp_on.top - 0.5)
label("Metal2", "vdd", vdd.center().x, vdd.top - 0.5)
label("Metal2", "vss", ground.left + 1.0, ground.center().y)

frame = hull(cin.bbox, cout.bbox, ground, vdd)
top.transform(pya.DTrans(-frame.left, -frame.bottom))
layout.write(sys.argv[1])

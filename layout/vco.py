import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

# devices of circuits/vco.sp, one a line
# mos: name, model, w, l, ng, parts, drain, gate, source
# A part is one PCell with ng/parts fingers, so a wide device gets taps between its parts.
# res: name, w, l, a, b; cap: name, w, l, top plate, bottom plate
bias_mos = [
    ("XMib", "n", "2u", "0.5u", 1, 1, "IB", "IB", "VSS"),
    ("XMreplicabias", "n", "2u", "0.5u", 1, 1, "REPLICAFEED", "IB", "VSS"),
    ("XMreplica", "n", "160u", "0.5u", 16, 2, "REPLICADRAIN", "REPLICAGATE", "VSS"),
    ("XMfollow", "n", "40u", "0.26u", 8, 1, "PBIAS", "REPLICADRAIN", "REPLICAGATE"),
    ("XMfollowtail", "n", "40u", "0.26u", 8, 1, "PTAIL", "REPLICADRAIN", "TAILREF"),
    ("XMvc", "n", "32u", "0.5u", 4, 1, "PBIAS", "VC", "DEGEN"),
    ("XMvctail", "n", "32u", "0.5u", 4, 1, "PTAIL", "VC", "DEGENTAIL"),
    ("XMnbias", "n", "32u", "0.5u", 8, 1, "NBIAS", "NBIAS", "VSS"),
]
bias_pmos = [
    ("XMreplicaload", "p", "16u", "1u", 4, 1, "REPLICAFEED", "REPLICAFEED", "VDD"),
    ("XMreplicasource", "p", "16u", "1u", 4, 1, "REPLICADRAIN", "FEEDFILTERED", "VDD"),
    ("XMpbias", "p", "128u", "0.26u", 32, 4, "PBIAS", "PBIAS", "VDD"),
    ("XMptail", "p", "512u", "1.04u", 128, 16, "PTAIL", "PTAIL", "VDD"),
    ("XMpn", "p", "512u", "1.04u", 128, 16, "NBIAS", "PTAIL", "VDD"),
]
filter_res = [
    ("XRfeedfilter1", "1u", "96u", "REPLICAFEED", "FEEDMIDDLE"),
    ("XRfeedfilter2", "1u", "96u", "FEEDMIDDLE", "FEEDFILTERED"),
]
bias_res = [
    ("XRvc", "4u", "70u", "DEGEN", "VSS"),
    ("XRvctail", "4u", "24u", "DEGENTAIL", "VSS"),
    ("XRreplica", "4u", "6.4u", "REPLICAGATE", "VSS"),
    ("XRreplicatail", "4u", "6.4u", "TAILREF", "VSS"),
]
filter_caps = [
    ("XCfeedfilter1", "36.5u", "36.5u", "VDD", "FEEDMIDDLE"),
    ("XCfeedfilter2", "36.5u", "36.5u", "VDD", "FEEDFILTERED"),
]


# delay cell: w, l, ng, parts
ring_cell = {
    "input": ("48u", "0.13u", 16, 1),
    "tail": ("192u", "0.5u", 48, 4),
    "cross": ("56u", "0.13u", 16, 1),
    "load": ("48u", "0.13u", 16, 1),
    "feed": ("512u", "0.26u", 128, 8),
}


def ring_inputs(stage, gate_a, gate_b):
    return [
        (f"XMin{stage}a", "n", *ring_cell["input"], f"N{stage}", gate_a, f"TAIL{stage}"),
        (f"XMin{stage}b", "n", *ring_cell["input"], f"P{stage}", gate_b, f"TAIL{stage}"),
    ]


def ring_tail(stage):
    return (f"XMtail{stage}", "n", *ring_cell["tail"], f"TAIL{stage}", "NBIAS", "VSS")


def ring_loads(stage):
    return [
        (f"XMcross{stage}a", "p", *ring_cell["cross"], f"N{stage}", f"P{stage}", "VDD"),
        (f"XMcross{stage}b", "p", *ring_cell["cross"], f"P{stage}", f"N{stage}", "VDD"),
        (f"XMload{stage}a", "p", *ring_cell["load"], f"N{stage}", f"N{stage}", f"LOAD{stage}"),
        (f"XMload{stage}b", "p", *ring_cell["load"], f"P{stage}", f"P{stage}", f"LOAD{stage}"),
    ]


def ring_feed(stage):
    return (f"XMfeed{stage}", "p", *ring_cell["feed"], f"LOAD{stage}", "PBIAS", "VDD")


# band bank: switch width, fingers and parts, clamp and gate width and fingers, and capacitor w and l for bits 0 to 5
bank_bits = [
    ("9.04u", 2, 1, "0.6u", 1, "1.7u", "7.81u"),
    ("18.08u", 4, 1, "1.2u", 1, "1.7u", "15.07u"),
    ("36.16u", 8, 1, "2.4u", 1, "3.4u", "14.48u"),
    ("72.32u", 16, 1, "4.8u", 1, "3.4u", "28.27u"),
    ("144.64u", 32, 2, "9.6u", 1, "6.8u", "27.99u"),
    ("289.28u", 64, 4, "19.2u", 2, "6.8u", "55.22u"),
]


def bank_row(node):
    # The ring node runs over the row on TopMetal1, which joins the top plates directly.
    items = [("node", (node,))]
    for bit, (switch_w, switch_ng, parts, clamp_w, clamp_ng, cap_w, cap_l) in enumerate(bank_bits):
        switch, up = f"SW{bit}{node}", f"UP{bit}{node}"
        items.append(("plate", (f"XCb{bit}{node}", cap_w, cap_l, node, switch)))
        items.append(("mos", (f"XMs{bit}{node}", "n", switch_w, "0.13u", switch_ng, parts, switch, f"B{bit}", "VSS")))
        items.append(("mos", (f"XMc{bit}{node}", "n", clamp_w, "0.13u", clamp_ng, 1, up, "IB", switch)))
        items.append(("mos", (f"XMg{bit}{node}", "p", clamp_w, "0.13u", clamp_ng, 1, up, f"B{bit}", "VDD")))
    return items


# rows from the bottom up, each as the devices left of the trunks and those right of them
# The bias and the filter sit below the bank, away from the ring. The first cell lies left
# of the trunks and the second, its mirror, right of them, so that both drive equal lanes.
# The second cell takes the first one's outputs crossed, which makes the two a ring.
rows = [
    ([], [("cap", c) for c in filter_caps]),
    ([], [("res", r) for r in filter_res]),
    ([], [("res", r) for r in bias_res]),
    ([], [("mos", m) for m in bias_mos]),
    ([], [("mos", m) for m in bias_pmos]),
    ([], bank_row("N1")),
    ([], bank_row("P1")),
    ([("mos", m) for m in [ring_tail(1)] + ring_inputs(1, "N2", "P2")[::-1]],
     [("mos", m) for m in ring_inputs(2, "P1", "N1") + [ring_tail(2)]]),
    ([("mos", m) for m in [ring_feed(1)] + ring_loads(1)[::-1]],
     [("mos", m) for m in ring_loads(2) + [ring_feed(2)]]),
    ([], bank_row("P2")),
    ([], bank_row("N2")),
]
ports = ["VC", "B5", "B4", "B3", "B2", "B1", "B0", "IB", "P1", "N1", "P2", "N2", "VDD", "VSS"]

# drawing rules in um
gap = 1.0
lane_pitch = 0.8
lane_width = 0.31
lane_margin = 0.7
trunk_pitch = 0.8
via = 0.19
pad = 0.31
stack_pad = 0.4
wire = 0.2
tap = "1u"
bus_y = 1.45

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("vco")
canvas = [top]

layers = {name: layout.layer(number, 0) for name, number in [
    ("activ", 1), ("poly", 5), ("cont", 6), ("m1", 8), ("m2", 10), ("via1", 19), ("via2", 29),
    ("m3", 30), ("via3", 49), ("m4", 50), ("via4", 66), ("m5", 67), ("nwell", 31),
    ("topvia1", 125), ("tm1", 126)]}
labels = {"m2": layout.layer(10, 25), "m3": layout.layer(30, 25)}


def box(layer, x1, y1, x2, y2):
    canvas[0].shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"vco layout: no PCell {name}")
    return cell


def shapes_of(cell, layer_number):
    found = []
    index = layout.find_layer(layer_number, 0)
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def stack(x, y, upper):
    """Vias from metal `upper` (1, 3, 4 or 5) down to metal 2 at one point."""
    if upper == 1:
        square("m1", x, y, pad)
        square("via1", x, y, via)
        square("m2", x, y, pad)
        return
    for level in range(upper, 2, -1):
        square(f"m{level}", x, y, stack_pad)
        square(f"via{level - 1}", x, y, via)
    square("m2", x, y, stack_pad)


class Row:
    def __init__(self, y):
        self.y = y
        self.terminals = []
        self.bus = None

    def place(self, cell, dx, dy, rotation=0):
        canvas[0].insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, dx, dy)))


def draw_mos(row, x, item):
    _, kind, w, l, ng, parts, drain, gate, source = item
    width = float(w.rstrip("u")) / parts
    fingers = ng // parts
    for part in range(parts):
        if kind == "n":
            x = draw_tap(row, x, "ptap1", "VSS")
        else:
            start = x
        cell = pcell("nmos" if kind == "n" else "pmos",
                     {"w": f"{width:.3f}u", "l": l, "ng": fingers})
        strips = sorted(shapes_of(cell, 8), key=lambda b: b.left)
        strips = [b for i, b in enumerate(strips) if i == 0 or abs(b.left - strips[i - 1].left) > 1e-6]
        gates = shapes_of(cell, 5)
        strip_bottom = min(b.bottom for b in strips)
        strip_top = max(b.top for b in strips)
        poly_bottom = min(b.bottom for b in gates)
        poly_right = max(b.right for b in gates)

        # local frame: gate contact left of the active, source bar below, drain bar above
        ox = x + 0.65
        oy = row.y + 1.05
        row.place(cell, ox, oy)
        box("poly", ox - 0.65, oy - 0.54, ox + poly_right, oy + poly_bottom)
        gx, gy = ox - 0.475, oy - 0.36
        square("cont", gx, gy, 0.16)
        sources = strips[0::2]
        drains = strips[1::2]
        for strip in sources:
            box("m1", ox + strip.left, oy - 0.74, ox + strip.right, oy + strip_bottom + 0.01)
        box("m1", ox + sources[0].left, oy - 1.05, ox + sources[-1].right, oy - 0.74)
        for strip in drains:
            box("m1", ox + strip.left, oy + strip_top - 0.01, ox + strip.right, oy + strip_top + 0.25)
        box("m1", ox + drains[0].left, oy + strip_top + 0.25, ox + drains[-1].right, oy + strip_top + 0.56)
        source_x = ox + sources[0].center().x
        drain_x = ox + drains[0].center().x
        row.terminals += [(gate, gx, gy, 1), (source, source_x, oy - 0.895, 1),
                          (drain, drain_x, oy + strip_top + 0.405, 1)]
        right = ox + cell.dbbox().right
        if kind == "p":
            # the well reaches a micron past the tap so that the buried layer which the deck
            # derives from a wide well covers the tap's own
            x = draw_tap(row, right + gap, "ntap1", "VDD") + 1.0
            box("nwell", start + 0.65 - 0.31, row.y - 1.0, x - gap, max(oy + strip_top + 0.31, row.y + 2.48))
        else:
            x = right + gap
    # a tap on each side of a wide nmos keeps every part within 20 um of one (latch-up)
    if kind == "n" and (parts > 1 or width > 18):
        x = draw_tap(row, x, "ptap1", "VSS")
    return x


def draw_tap(row, x, kind, net):
    cell = pcell(kind, {"w": tap, "l": tap})
    margin = 0.24 if kind == "ntap1" else 0.03
    ox = x + margin
    row.place(cell, ox, row.y + margin)
    row.terminals.append((net, ox + 0.5, row.y + margin + 0.5, 1))
    return ox + 1.0 + margin + gap


def draw_res(row, x, item):
    _, w, l, a, b = item
    width, length = float(w.rstrip("u")), float(l.rstrip("u"))
    cell = pcell("rppd", {"w": w, "l": l, "b": 0})
    # laid along the row: the body runs in x from ox to ox + length
    ox = x + 0.65
    oy = row.y + width + 0.2
    row.place(cell, ox, oy, 270)
    row.terminals += [(a, ox - 0.28, oy - width / 2, 1), (b, ox + length + 0.28, oy - width / 2, 1)]
    return ox + length + 0.65 + gap


def top_via(x, y):
    square("topvia1", x, y, 0.42)
    square("m5", x, y, 0.62)
    stack(x, y, 5)


def draw_plate(row, x, item):
    _, w, l, _, bottom_net = item
    width, length = float(w.rstrip("u")), float(l.rstrip("u"))
    cell = pcell("cmim", {"w": w, "l": l})
    ox = x + 0.6
    oy = row.y + 0.6
    row.place(cell, ox, oy)
    stack(ox - 0.3, oy - 0.3, 5)
    # The PCell's own TopMetal1 can reach past this strip's ends, so the strip takes them in to
    # avoid a narrow step there.
    plate = shapes_of(cell, 126)
    across, along = max(1.64, width - 0.44), max(1.64, length - 0.44)
    bottom = min([(length - along) / 2] + [b.bottom for b in plate])
    top = max([(length + along) / 2] + [b.top for b in plate])
    box("tm1", ox + (width - across) / 2, oy + bottom, ox + (width + across) / 2, oy + top)
    row.terminals.append((bottom_net, ox - 0.3, oy - 0.3, 5))
    if row.bus:
        row.bus[1] = ox + width / 2
    return ox + width + 0.6 + gap


def draw_cap(row, x, item):
    # the top plate leaves on TopMetal1 to the left, clear of the bottom plate
    width, length = float(item[1].rstrip("u")), float(item[2].rstrip("u"))
    tx, ty = x + 1.0, row.y + 0.6 + length / 2
    top_via(tx, ty)
    row.terminals.append((item[3], tx, ty, 5))
    box("tm1", tx - 0.82, ty - 0.82, tx + 1.41 + width / 2, ty + 0.82)
    return draw_plate(row, tx + 0.81, item)


def draw_node(row, x, item):
    tx, ty = x + 1.0, row.y + bus_y
    top_via(tx, ty)
    row.terminals.append((item[0], tx, ty, 5))
    row.bus = [tx - 0.82, tx + 0.82]
    return tx + 0.81


def nets_of(kind, item):
    return {"mos": item[6:9], "node": item[:1], "plate": item[4:5]}.get(kind, item[3:5])


drawers = {"mos": draw_mos, "res": draw_res, "cap": draw_cap, "node": draw_node, "plate": draw_plate}

# which rows each net reaches, for the trunks
row_nets = []
for left_items, right_items in rows:
    items = left_items + right_items
    nets = set()
    for kind, item in items:
        nets |= set(nets_of(kind, item))
        if kind == "mos":
            nets.add("VSS" if item[1] == "n" else "VDD")
    row_nets.append(nets)
trunk_nets = sorted({net for net in set().union(*row_nets) if sum(net in nets for nets in row_nets) > 1},
                    key=lambda net: (net not in ports, ports.index(net) if net in ports else 0, net))
trunk_x = {net: i * trunk_pitch for i, net in enumerate(trunk_nets)}
left = len(trunk_nets) * trunk_pitch + 2.0

# rows and their channels of lanes, one lane a net, bottom up
y = 0.0
lanes = {}
labelled = set()
def draw_group(row, x, items):
    for kind, item in items:
        x = drawers[kind](row, x, item)
    return x


for (left_items, right_items), nets in zip(rows, row_nets):
    items = left_items + right_items
    order = []
    for kind, item in items:
        for net in nets_of(kind, item):
            if net not in order:
                order.append(net)
    for net in ("VSS", "VDD"):
        if net in nets and net not in order:
            order.append(net)
    channel_top = y + lane_margin + len(order) * lane_pitch
    row = Row(channel_top + lane_margin)
    if left_items:
        canvas[0] = layout.create_cell("scratch")
        width = draw_group(Row(0.0), 0.0, left_items)
        layout.delete_cell(canvas[0].cell_index())
        canvas[0] = top
        draw_group(row, -0.5 - width, left_items)
    draw_group(row, left, right_items)
    if row.bus:
        box("tm1", row.bus[0], row.y + bus_y - 0.82, row.bus[1], row.y + bus_y + 0.82)
    lane_y = {net: y + lane_margin + (len(order) - 1 - i) * lane_pitch for i, net in enumerate(order)}
    reach = {}
    for net, tx, ty, upper in row.terminals:
        if upper != 5:
            stack(tx, ty, upper)
        box("m2", tx - wire / 2, lane_y[net], tx + wire / 2, ty)
        square("via2", tx, lane_y[net], via)
        square("m2", tx, lane_y[net], pad)
        reach.setdefault(net, []).append(tx)
    for net, xs in reach.items():
        if net in trunk_x:
            xs.append(trunk_x[net])
            square("via2", trunk_x[net], lane_y[net], via)
            square("m2", trunk_x[net], lane_y[net], pad)
            lanes.setdefault(net, []).append(lane_y[net])
        box("m3", min(xs) - pad / 2, lane_y[net] - lane_width / 2, max(xs) + pad / 2, lane_y[net] + lane_width / 2)
        if net in ports and net not in trunk_x:
            top.shapes(labels["m3"]).insert(db.DText(net, db.DTrans(min(xs), lane_y[net])))
            labelled.add(net)
    top_of_row = max(ty for _, _, ty, _ in row.terminals) + 1.0
    y = max(top_of_row, top.dbbox().top + 0.5)

for net, ys in lanes.items():
    box("m2", trunk_x[net] - wire / 2, min(ys), trunk_x[net] + wire / 2, max(ys))
    if net in ports:
        top.shapes(labels["m2"]).insert(db.DText(net, db.DTrans(trunk_x[net], min(ys))))
        labelled.add(net)

if set(ports) - labelled:
    raise SystemExit(f"vco layout: ports with no wire: {sorted(set(ports) - labelled)}")

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/vco.gds")
print(f"build/layout/vco.gds: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

import os

import pya

# DEVICES: name -> kind, total width, length, fingers, drain, gate, source (um)
# Every netlist device is one PCell with the netlist's fingers, so the model sees the same
# finger width in the layout as in the schematic.
UNIT = ("pmos", 2.0, 8.0, 1)
STACK = ("nmos", 16.0, 8.0, 2)
FOLLOWER = ("nmos", 0.5, 0.25, 1)
DEVICES = {}


def add(name, size, drain, gate, source):
    DEVICES[name] = size + (drain, gate, source)


add("na1", STACK, "ptat_x1", "ptat_ga", "VSS")
add("nb1", STACK, "ptat_v", "ptat_gb", "ptat_x1")
for k in range(10):
    add(f"na2_{k}", STACK, "ptat_da", "ptat_ga", "ptat_x1")
    add(f"nb2_{k}", STACK, "ptat_db", "ptat_gb", "ptat_v")
add("nla", STACK, "ptat_ga", "ptat_ga", "VSS")
add("nlb", ("nmos", 4.0, 8.0, 1), "ptat_gb", "ptat_gb", "VSS")
add("nfa", FOLLOWER, "VDD", "ptat_da", "ptat_ga")
add("nfb", FOLLOWER, "VDD", "ptat_db", "ptat_gb")
add("pc1", ("pmos", 2.0, 1.0, 1), "ctat_v", "VSS", "ctat_top")
add("pc2", ("pmos", 40.0, 1.0, 4), "VSS", "VSS", "ctat_v")

# HINGE BIAS AND SINKS
HINGE_SINK = ("nmos", 0.3, 10.0, 1)
HINGE_CASCODE = ("nmos", 1.2, 2.0, 4)   # 0.3 um fingers keep the row height
add("nhd0", HINGE_SINK, "hinge_bias", "hinge_bias", "VSS")
add("nhd1", HINGE_SINK, "hinge_bias", "hinge_bias", "VSS")
add("nhc0", HINGE_CASCODE, "hinge_cascode", "hinge_cascode", "hinge_bias")
add("nhc1", HINGE_CASCODE, "hinge_cascode", "hinge_cascode", "hinge_bias")
for k in (1, 2, 3):
    add(f"nhk{k}", HINGE_CASCODE, f"hinge{k}", "hinge_cascode", f"hinge{k}_sink")
    add(f"nhs{k}", HINGE_SINK, f"hinge{k}_sink", "hinge_bias", "VSS")

# MIRROR UNITS by drain net
# The second letter picks the gate: c for ctat_mg, h and a digit for that hinge node,
# anything else for ptat_mg (mhf is the PTAT feed of the hinge bias stack).
MIRROR = {
    "ptat_mg": "mpm0 mpm1", "ptat_r": "mpr0 mpr1", "ptat_tail": "mpt0",
    "ptat_da": "mpa", "ptat_db": "mpb", "ctat_top": "mpc", "hinge_cascode": "mhf",
    "VREF": "mpv0 mpv1 mcv0 mcv1 mcv2 mcv3 mh1v0 mh1v1 mh2v0 mh3v0 mh3v1 mh3v2",
    "IREF": "mpi0 mci0 mci1 mh1i0 mh3i0",
    "ctat_mg": "mcm0 mcm1", "ctat_r": "mcr0 mcr1", "ctat_tail": "mct0",
    "hinge1": "mh1d0 mh1d1 mh1d2 mh1d3", "hinge2": "mh2d0 mh2d1 mh2d2 mh2d3",
    "hinge3": "mh3d0 mh3d1 mh3d2 mh3d3",
}


def master(name):
    if name[1] == "h" and name[2].isdigit():
        return "hinge" + name[2]
    return "ctat_mg" if name[1] == "c" else "ptat_mg"


for drain, names in MIRROR.items():
    for name in names.split():
        add(name, UNIT, drain, master(name), "VDD")

# SERIES STRINGS: units, gate, first source, last drain
STRINGS = {
    "mpvh": (2, "ptat_mg", "VDD", "VREF"), "mpvq": (4, "ptat_mg", "VDD", "VREF"),
    "mpiq": (4, "ptat_mg", "VDD", "IREF"), "mpie": (8, "ptat_mg", "VDD", "IREF"),
    "mvt0": (4, "ptat_mg", "ts0", "VREF"), "mvt1": (2, "ptat_mg", "ts1", "VREF"),
    "mvt2": (1, "ptat_mg", "ts2", "VREF"),
    "mit0": (8, "ptat_mg", "ts0", "IREF"), "mit1": (4, "ptat_mg", "ts1", "IREF"),
    "mit2": (2, "ptat_mg", "ts2", "IREF"),
    "mcvq": (4, "ctat_mg", "VDD", "VREF"), "mcie": (8, "ctat_mg", "VDD", "IREF"),
    "mh1a": (4, "ctat_mg", "VDD", "hinge1"), "mh1b": (5, "ctat_mg", "VDD", "hinge1"),
    "mh2a": (3, "ctat_mg", "VDD", "hinge2"), "mh2b": (4, "ctat_mg", "VDD", "hinge2"),
    "mh3a": (2, "ctat_mg", "VDD", "hinge3"), "mh3b": (4, "ctat_mg", "VDD", "hinge3"),
    "mh2i0": (2, "hinge2", "VDD", "IREF"), "mh3i1": (2, "hinge3", "VDD", "IREF"),
}
INNER = set()
for string, (count, gate, first, last) in STRINGS.items():
    nodes = [first] + [f"{string[1:]}_{k}" for k in range(1, count)] + [last]
    INNER.update(nodes[1:-1])
    for k in range(count):
        add(f"{string}_{k}", UNIT, nodes[k + 1], gate, nodes[k])

PORTS = ["VDD", "VSS", "ptat_mg", "ctat_mg", "ptat_v", "ctat_v", "ptat_r", "ctat_r",
         "ptat_tail", "ctat_tail", "VREF", "IREF", "ts0", "ts1", "ts2"]

# MIRROR ARRAY, 18 columns
# The two middle rows hold the master-gate units, point-symmetric about the centre: paired
# units sit opposite each other, and the hinge bias feed mhf faces a dummy next to the
# centre. The strings mpvq and mpiq close these rows at opposite ends. Each hinge has a row
# of its own, with its two CTAT strings side by side and its diode units interleaved with
# their copies. Dummies (D) line the edges.
# Well ties go in at fixed columns, at most three units apart, for the 20 um reach of LU.a.
# A string runs across a tie on its Metal2 jumpers.
ARRAY = [
    "D D D D D D D D D D D D D D D D D D",
    "D mh1a mh1b mh1v0 mh1d0 mh1d1 mh1i0 mh1d2 mh1d3 mh1v1 D",
    "D D mh2a mh2b mh2d0 mh2d1 mh2v0 mh2i0 mh2d2 mh2d3 D D",
    "D mvt0 mit0 mcvq D",
    "D mcr0 mpt0 mcv0 mpr0 mpm0 mpa mhf mcm0 mci0 mpv0 mpc mcv2 mpvq D",
    "D mpiq mcv3 mpi0 mpv1 mci1 mcm1 D mpb mpm1 mpr1 mcv1 mct0 mcr1 D",
    "D mpie mcie D",
    "D D D mvt1 mit1 mvt2 mit2 mpvh D D D D",
    "D mh3a mh3b mh3v0 mh3d0 mh3v1 mh3d1 mh3i1 mh3d2 mh3i0 mh3d3 mh3v2 D",
    "D D D D D D D D D D D D D D D D D D",
]
TIE_COLUMNS = (0, 3, 6, 9, 12, 15, 18)

# NMOS ROWS
# The upper units of the two SCCT pairs run ABBA along the first row and BAAB along the
# last, and the lower pair sits side by side in the middle row. P is a substrate tie, at
# most two stack units apart for LU.b, and T ties the PMOS SCCT well, which ends at the bar.
# The hinge bias and cascode diodes and the cascoded sinks take a fourth row, the diode
# pairs at its ends and each sink beside its cascode.
NMOS = [
    ("nmos", "P na2_0 nb2_0 P nb2_1 na2_1 P na2_2 nb2_2 P nb2_3 na2_3 P"),
    ("scct", "T pc2 pc1 T | P na2_4 nb2_4 P nla P na1 nb1 P nlb nfa nfb P nb2_5 na2_5 P"),
    ("nmos", "P nb2_6 na2_6 P na2_7 nb2_7 P nb2_8 na2_8 P na2_9 nb2_9 P"),
    ("nmos", "P nhd0 nhc0 P nhs1 nhk1 nhs2 P nhk2 nhs3 nhk3 P nhc1 nhd1 P"),
]
WELLS = {"mirror": "VDD", "scct": "ctat_top", "nmos": None}


def array_row(line):
    units = []
    for token in line.split():
        if token in STRINGS:
            units += [f"{token}_{k}" for k in range(STRINGS[token][0])]
        else:
            units.append(token)
    assert len(units) == TIE_COLUMNS[-1], line
    tokens = []
    for column, unit in enumerate(units):
        if column in TIE_COLUMNS:
            tokens.append("T")
        tokens.append(unit)
    return " ".join(tokens + ["T"])


ROWS = [("mirror", array_row(line)) for line in ARRAY] + NMOS

# LAYERS AND RULES
GAP = 1.0         # between devices in a row
PITCH = 0.6       # Metal2 bus pitch
WIRE = 0.3        # Metal1 and Metal2 width
SPINE = 0.5       # Metal1 spine pitch, 0.3 um lines below the wide-metal rules
WELL_GAP = 3.0    # between groups
SHORT = 0.6       # gate length below which the source stub turns down, clear of the gate pad

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("scct_core")
L = {name: ly.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "m1text": (8, 25), "via1": (19, 0), "m2": (10, 0), "psd": (14, 0), "nwell": (31, 0),
    "m5": (67, 0), "tm1": (126, 0),
}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


cache = {}


def pcell(kind, w, l, fingers):
    key = (kind, w, l, fingers)
    if key not in cache:
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
        act = cell.dbbox_per_layer(L["activ"])
        gates = sorted({(s.dbbox().left, s.dbbox().right) for s in cell.shapes(L["poly"]).each()})
        stripes = sorted({s.dbbox().center().x for s in cell.shapes(L["m1"]).each()})
        cache[key] = (cell, act, gates, stripes)
    return cache[key]


def place(kind, w, l, fingers, x, y0):
    cell, act, gates, stripes = pcell(kind, w, l, fingers)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - act.left, y0 - act.bottom)))
    shift = x - act.left
    return [(a + shift, b + shift) for a, b in gates], [s + shift for s in stripes], act


# DRAW ROWS
# Every terminal gets a straight Metal1 stub: source and gate up to the buses above the
# row, drain down to the buses below. A dummy takes its drain up with its source, so that
# no row needs a VDD bus below it. Buses are Metal2 and run right to one Metal1 spine
# per net. The inner nodes of a string join their neighbours on Metal2 across the row.
buses = {}        # (row, side, net) -> [y, x of each via]
inner = {}        # string node -> [(x, y)]
wells = []
right_edge = 0.0
y_cursor = 0.0
previous_group = None

for row_index, (group, line) in enumerate(ROWS):
    well = WELLS[group]
    tokens = line.split()
    items = []
    for token in tokens:
        if token in ("|", "T", "P"):
            items.append((token,))
        elif token == "D":
            items.append(UNIT + ("VDD", "VDD", "VDD"))
        else:
            items.append(DEVICES[token])
    devices = [i for i in items if len(i) > 1]
    height = max(pcell(*i[:4])[1].top for i in devices)
    up = {i[5] for i in devices} | {i[6] for i in devices if i[2] >= SHORT}
    down = {i[4] for i in devices if i[4] != i[6]} | {i[6] for i in devices if i[2] < SHORT}
    up |= {well for t in tokens if t == "T"} | {"VSS" for t in tokens if t == "P"}
    up, down = sorted(up - INNER), sorted(down - INNER)

    if previous_group and group != previous_group:
        y_cursor -= WELL_GAP
    previous_group = group
    for k, net in enumerate(up):
        buses[(row_index, "up", net)] = [y_cursor - 0.5 - k * PITCH, []]
    act_top = y_cursor - 0.5 - (len(up) - 1) * PITCH - 1.35
    y0 = act_top - height
    for k, net in enumerate(down):
        buses[(row_index, "down", net)] = [y0 - 0.9 - k * PITCH, []]
    y_cursor = y0 - 0.9 - (len(down) - 1) * PITCH - 0.3

    x = 0.0
    well_end = None
    for item in items:
        if item[0] == "|":
            well_end = x - GAP
            x += WELL_GAP
            continue
        if item[0] in ("T", "P"):
            # Ties stay at least 1 um tall, for the minimum Activ area.
            tie_net = well if item[0] == "T" else "VSS"
            tie_h = max(height, 1.0)
            box("activ", x, y0, x + 0.36, y0 + tie_h)
            if item[0] == "P":
                box("psd", x - 0.2, y0 - 0.2, x + 0.56, y0 + tie_h + 0.2)
            for k in range(int((tie_h - 0.2 + 0.18) / 0.34)):
                box("cont", x + 0.1, y0 + 0.1 + k * 0.34, x + 0.26, y0 + 0.26 + k * 0.34)
            box("m1", x + 0.03, y0, x + 0.33, y0 + tie_h)
            bus = buses[(row_index, "up", tie_net)]
            box("m1", x + 0.03, y0 + tie_h - 0.3, x + 0.33, bus[0] + 0.15)
            bus[1].append(x + 0.18)
            x += 0.36 + GAP
            continue

        kind, w, l, fingers, drain, gate, source = item
        gates, stripes, act = place(kind, w, l, fingers, x, y0)
        a_top = y0 + act.height()

        # gate contact on a poly extension, fingers joined clear of the drain contacts
        for left, right in gates:
            box("poly", left, a_top, right, a_top + 0.6)
        box("poly", gates[0][0], a_top + 0.3, gates[-1][1], a_top + 0.6)
        xg = sum(gates[0]) / 2
        box("poly", xg - 0.15, a_top + 0.27, xg + 0.15, a_top + 0.57)
        box("cont", xg - 0.08, a_top + 0.34, xg + 0.08, a_top + 0.5)

        stubs = [(gate, xg, a_top + 0.27, "up")]
        for k, xt in enumerate(stripes):
            net = drain if k % 2 else source
            if (k % 2 and drain != source) or l < SHORT:
                stubs.append((net, xt, y0 + 0.25, "down"))
            else:
                stubs.append((net, xt, a_top - 0.25, "up"))
        for net, xt, y_from, side in stubs:
            if net in INNER:
                inner.setdefault(net, []).append((xt, y0 + act.height() / 2))
                continue
            bus = buses[(row_index, side, net)]
            end = bus[0] + (0.15 if side == "up" else -0.15)
            box("m1", xt - WIRE / 2, y_from, xt + WIRE / 2, end)
            bus[1].append(xt)
        x += act.width() + GAP

    if well:
        wells.append((group, well_end or x - GAP, act_top + 1.0, y0 - 1.0))
    right_edge = max(right_edge, x - GAP)

# STRING JUMPERS
for net, ends in inner.items():
    assert len(ends) == 2, net
    (xa, y), (xb, _) = sorted(ends)
    for xv in (xa, xb):
        box("m1", xv - 0.15, y - 0.2, xv + 0.15, y + 0.2)
        via(xv, y)
    box("m2", xa - 0.15, y - WIRE / 2, xb + 0.15, y + WIRE / 2)

# N-WELLS, one per group
groups = {}
for group, right, upper, lower in wells:
    g = groups.setdefault(group, [right, upper, lower])
    g[0], g[2] = max(g[0], right), lower
for right, upper, lower in groups.values():
    box("nwell", -1.0, upper, right + 1.0, lower)

# FEED CAPACITORS
# The two MIM capacitors sit over the lowest rows, which use no metal above Metal2, so
# they cost no area. Each plate reaches its spine on a Metal2 bar of its own below the
# rows: the top plate through a stack to TopMetal1, the bottom through a stack to Metal5
# and a tab of the plate.
SIDE = 36.5       # capacitor side, as in the netlist
CAPS = [("ptat_da", 0.0), ("ptat_db", SIDE + 6.0)]
BAR = 1.0
bars = {"ptat_da": y_cursor - 1.0, "ptat_db": y_cursor - 1.0 - BAR, "VSS": y_cursor - 1.0 - 2 * BAR}
cap_top = bars["ptat_da"] + 2.6 + SIDE
reach = {net: [] for net in bars}
mim = ly.create_cell("cmim", "SG13_dev", {"w": f"{SIDE:g}u", "l": f"{SIDE:g}u"})
to_tm1 = ly.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                                  "vn_columns": 2, "vn_rows": 2})
to_m5 = ly.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5",
                                                 "vn_columns": 2, "vn_rows": 2})
for net, x0 in CAPS:
    y0 = cap_top - SIDE - 0.6
    top.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(x0 + 0.6, y0)))
    x_top, x_bottom = x0 + SIDE / 2 + 0.6, x0 + 2.0
    top.insert(pya.DCellInstArray(to_tm1.cell_index(), pya.DTrans(x_top, bars[net])))
    box("tm1", x_top - 0.82, bars[net], x_top + 0.82, y0 + SIDE / 2)
    top.insert(pya.DCellInstArray(to_m5.cell_index(), pya.DTrans(x_bottom, bars["VSS"])))
    box("m5", x_bottom - 0.35, bars["VSS"], x_bottom + 0.35, cap_top - 0.3)
    reach[net].append(x_top)
    reach["VSS"].append(x_bottom)

# BUSES AND SPINES
nets = sorted({key[2] for key in buses}, key=lambda n: (n not in PORTS, n.lower()))
x_spine0 = right_edge + 3.0
for k, net in enumerate(nets):
    xs = x_spine0 + k * SPINE
    ys = [b[0] for key, b in buses.items() if key[2] == net]
    for key, (y, xlist) in buses.items():
        if key[2] != net:
            continue
        box("m2", min(xlist) - 0.15, y - WIRE / 2, xs + 0.15, y + WIRE / 2)
        for xv in xlist + [xs]:
            via(xv, y)
    if net in bars:
        y = bars[net]
        box("m2", min(reach[net]), y - WIRE / 2, xs + 0.15, y + WIRE / 2)
        via(xs, y)
        ys.append(y)
    y_hi, y_lo = max(ys) + 0.5, min(ys) - 0.5
    box("m1", xs - WIRE / 2, y_lo, xs + WIRE / 2, y_hi)

    # PORT LABELS
    if net in PORTS:
        box("m1pin", xs - WIRE / 2, y_lo, xs + WIRE / 2, y_hi)
        top.shapes(L["m1text"]).insert(pya.DText(net, pya.DTrans(xs, (y_hi + y_lo) / 2)))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/scct_core.gds")
print("scct_core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))

import os

import pya

# DEVICE SIZES (um): total width, length, fingers as in the netlist
# Each finger is drawn as a PCell of its own, so a pair can be interdigitated only where
# the netlist gives it two or more fingers. Splitting a one-finger device changes the
# per-finger width that the model sees, and V_PTAT moves by several percent.
UNIT = (2.0, 8.0, 1)
SIZES = {
    "na1": (2.0, 8.0, 1), "nb1": (2.0, 8.0, 1),
    "na2": (10.0, 1.0, 1), "nb2": (10.0, 1.0, 1),
    "pc1": (2.0, 1.0, 1), "pc2": (40.0, 1.0, 4),
    "mpvf": (0.8, 8.0, 1), "mpif": (1.4, 8.0, 1),
    "mvt": (0.3, 8.0, 1), "mit": (0.15, 8.0, 1),
}

# MIRROR UNITS: name and drain net
LEGS = {
    "mpm0": "ptat_mg", "mpm1": "ptat_mg", "mpr0": "ptat_r", "mpr1": "ptat_r",
    "mpt0": "ptat_tail", "mpa": "ptat_ga", "mpb": "ptat_gb", "mpc": "ctat_top",
    "mpv0": "VREF", "mpv1": "VREF", "mpv2": "VREF", "mpi0": "IREF",
    "mcm0": "ctat_mg", "mcm1": "ctat_mg", "mcr0": "ctat_r", "mcr1": "ctat_r",
    "mct0": "ctat_tail", "mcv0": "VREF", "mcv1": "VREF", "mcv2": "VREF",
    "mcv3": "VREF", "mci0": "IREF", "mci1": "IREF",
}

# OTHER DEVICES: kind, drain, gate, source
DEVICES = {
    "na1": ("nmos", "ptat_x1", "ptat_ga", "VSS"),
    "na2": ("nmos", "ptat_ga", "ptat_ga", "ptat_x1"),
    "nb1": ("nmos", "ptat_v", "ptat_gb", "ptat_x1"),
    "nb2": ("nmos", "ptat_gb", "ptat_gb", "ptat_v"),
    "pc1": ("pmos", "ctat_v", "VSS", "ctat_top"),
    "pc2": ("pmos", "VSS", "VSS", "ctat_v"),
    "mpvf": ("pmos", "VREF", "ptat_mg", "VDD"),
    "mpif": ("pmos", "IREF", "ptat_mg", "VDD"),
}
for name, drain in LEGS.items():
    DEVICES[name] = ("pmos", drain, "ptat_mg" if name[1] == "p" else "ctat_mg", "VDD")
    SIZES[name] = UNIT
for name in ["mvt00", "mvt10", "mvt11", "mvt20", "mvt21", "mvt22", "mvt23",
             "mit00", "mit10", "mit11", "mit20", "mit21", "mit22", "mit23"]:
    DEVICES[name] = ("pmos", "VREF" if name[1] == "v" else "IREF", "ptat_mg", "ts" + name[3])
    SIZES[name] = SIZES[name[:3]]

PORTS = ["VDD", "VSS", "ptat_mg", "ctat_mg", "ptat_v", "ctat_v", "ptat_r", "ctat_r",
         "ptat_tail", "ctat_tail", "VREF", "IREF", "ts0", "ts1", "ts2"]

# PLACEMENT, top row first
# T is a well tie, P a substrate tie, D a shorted dummy unit, and the well of a row ends
# at a bar. The mirror array is point-symmetric about its centre, so every leg of two or
# four units has its centroid there and single units face each other across it.
WELLS = {"mirror": "VDD", "scct": "ctat_top"}
ROWS = [
    ("mirror", "T D D D T D D T D D T D D D T"),
    ("mirror", "T D mpv0 mcm0 T mpr0 mpt0 T mcv0 mpm0 T mci0 mpc D T"),
    ("mirror", "T D mcr0 mpa T mcv2 mpv2 T mpi0 mcv3 T mpb mcr1 D T"),
    ("mirror", "T D D mci1 T mpm1 mcv1 T mct0 mpr1 T mcm1 mpv1 D T"),
    ("mirror", "T D D D T D D T D D T D D D T"),
    ("mirror", "T mvt20 mvt10 mvt21 T mpvf mvt00 T mvt22 mvt11 mvt23 T"),
    ("mirror", "T mit20 mit10 mit21 T mpif mit00 T mit22 mit11 mit23 T"),
    ("scct", "T pc2 pc2 pc1 pc2 pc2 T | P na1 nb1 P na2 nb2 P"),
]

# LAYERS AND RULES
GAP = 1.0         # between devices in a row
PITCH = 0.6       # Metal2 bus pitch
WIRE = 0.3        # Metal1 and Metal2 width
WELL_GAP = 3.0    # between groups
SHORT = 0.6       # gate length below which the source stub turns down, clear of the gate pad

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("scct_core")
L = {name: ly.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "m1text": (8, 25), "via1": (19, 0), "m2": (10, 0), "psd": (14, 0), "nwell": (31, 0),
}.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


cache = {}


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in cache:
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        act = cell.dbbox_per_layer(L["activ"])
        poly = cell.dbbox_per_layer(L["poly"])
        stripes = sorted((s.dbbox() for s in cell.shapes(L["m1"]).each()), key=lambda b: b.left)
        cache[key] = (cell, act, poly, stripes[0].center().x, stripes[-1].center().x)
    return cache[key]


# DRAW ROWS
# Every terminal gets a straight Metal1 stub: source and gate up to the buses above the
# row, drain down to the buses below. Buses are Metal2 and run right to one Metal1 spine
# per net.
buses = {}        # (row, side, net) -> [y, x of each via]
wells = []
right_edge = 0.0
y_cursor = 0.0
previous_group = None
fingers_left = {name: SIZES[name][2] for name in DEVICES}

for row_index, (group, line) in enumerate(ROWS):
    well = WELLS[group]
    tokens = line.split()
    items = []
    for token in tokens:
        if token == "|":
            items.append(("|", None))
        elif token in ("T", "P"):
            items.append((token, None))
        elif token == "D":
            items.append(("pmos", UNIT[:2], "VDD", "VDD", "VDD"))
        else:
            kind, drain, gate, source = DEVICES[token]
            w, l, fingers = SIZES[token]
            fingers_left[token] -= 1
            items.append((kind, (w / fingers, l), drain, gate, source))
    height = max(pcell(i[0], i[1][0], i[1][1])[1].top for i in items if i[1])
    up = sorted({i[3] for i in items if i[1]} | {i[4] for i in items if i[1] and i[1][1] >= SHORT}
                | {well for t in tokens if t == "T"} | {"VSS" for t in tokens if t == "P"})
    down = sorted({i[2] for i in items if i[1]} | {i[4] for i in items if i[1] and i[1][1] < SHORT})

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
            # Ties stay at least 1 um tall beside the 0.3 um trim legs, for the minimum Activ area.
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

        kind, (w, l), drain, gate, source = item
        cell, act, poly, xs, xd = pcell(kind, w, l)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - act.left, y0 - act.bottom)))
        xs, xd = x + xs - act.left, x + xd - act.left
        xg = x + poly.center().x - act.left
        a_top = y0 + act.height()

        # gate contact on a poly extension
        box("poly", x + poly.left - act.left, a_top, x + poly.right - act.left, a_top + 0.6)
        box("poly", xg - 0.15, a_top + 0.27, xg + 0.15, a_top + 0.57)
        box("cont", xg - 0.08, a_top + 0.34, xg + 0.08, a_top + 0.5)
        if l >= SHORT:
            source_stub = (source, xs, a_top - 0.25, "up")
        else:
            source_stub = (source, xs, y0 + 0.25, "down")
        for net, xt, y_from, side in [source_stub, (gate, xg, a_top + 0.27, "up"), (drain, xd, y0 + 0.25, "down")]:
            bus = buses[(row_index, side, net)]
            end = bus[0] + (0.15 if side == "up" else -0.15)
            box("m1", xt - WIRE / 2, y_from, xt + WIRE / 2, end)
            bus[1].append(xt)
        x += act.width() + GAP

    if well:
        wells.append((group, well_end or x - GAP, act_top + 1.0, y0 - 1.0))
    right_edge = max(right_edge, x - GAP)

assert all(v == 0 for v in fingers_left.values()), fingers_left

# N-WELLS, one per group
groups = {}
for group, right, upper, lower in wells:
    g = groups.setdefault(group, [right, upper, lower])
    g[0], g[2] = max(g[0], right), lower
for right, upper, lower in groups.values():
    box("nwell", -1.0, upper, right + 1.0, lower)

# BUSES AND SPINES
nets = sorted({key[2] for key in buses}, key=lambda n: (n not in PORTS, n.lower()))
x_spine0 = right_edge + 3.0
for k, net in enumerate(nets):
    xs = x_spine0 + k * 1.0
    ys = [b[0] for key, b in buses.items() if key[2] == net]
    for key, (y, xlist) in buses.items():
        if key[2] != net:
            continue
        box("m2", min(xlist) - 0.15, y - WIRE / 2, xs + 0.15, y + WIRE / 2)
        for xv in xlist + [xs]:
            box("via1", xv - 0.095, y - 0.095, xv + 0.095, y + 0.095)
    y_hi, y_lo = max(ys) + 0.5, min(ys) - 0.5
    box("m1", xs - WIRE / 2, y_lo, xs + WIRE / 2, y_hi)

    # PORT LABELS
    if net in PORTS:
        box("m1pin", xs - WIRE / 2, y_lo, xs + WIRE / 2, y_hi)
        top.shapes(L["m1text"]).insert(pya.DText(net, pya.DTrans(xs, (y_hi + y_lo) / 2)))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/scct_core.gds")
print("scct_core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))

# ------------------------------------------------------------------------------
# rx_slicer.py    drawn double-tail slicer pair with trim DACs
# ------------------------------------------------------------------------------

import math
import os
import sys
import types

import gdstk

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
STDCELL_GDS = PDK + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# One row a device: name, drain, gate, source, w (um, total), l (um), fingers.
# Nets in lower case are local to a slicer and take its index. The order is the
# order of placement, outward from the centre line of the pair. Fingers keep
# every device within a 2 um row.

UNIT_W = 0.45             # trim capacitor unit
UNIT_L = 0.45

# Row over the tap rail: NMOS, with the PMOS in well islands beside their NMOS
# so that every terminal rises to the tracks on Metal1 and the core nodes rise
# only a few.
ROW = [
    # input and tie switches
    ("mn_sp",   "P",     "calb",  "gp",    2.0,  0.13, 1),
    ("mn_sn",   "N",     "calb",  "gn",    2.0,  0.13, 1),
    ("mn_tp",   "VTERM", "CAL",   "gp",    2.0,  0.13, 1),
    ("mn_tn",   "VTERM", "CAL",   "gn",    2.0,  0.13, 1),
    ("mp_sp",   "P",     "CAL",   "gp",    8.0,  0.13, 4),
    ("mp_sn",   "N",     "CAL",   "gn",    8.0,  0.13, 4),
    ("mp_tp",   "VTERM", "calb",  "gp",    8.0,  0.13, 4),
    ("mp_tn",   "VTERM", "calb",  "gn",    8.0,  0.13, 4),
    # input pair, each half of a device, ABBA
    ("mn_inp",  "dp",    "gp",    "tail",  3.0,  0.13, 2),
    ("mn_inn",  "dn",    "gn",    "tail",  3.0,  0.13, 2),
    ("mn_inn",  "dn",    "gn",    "tail",  3.0,  0.13, 2),
    ("mn_inp",  "dp",    "gp",    "tail",  3.0,  0.13, 2),
    # first-stage tail, then the NMOS of the second stage
    ("mn_tail", "tail",  "ck",    "VSS",  12.0,  0.13, 6),
    ("mn_za",   "ra",    "dp",    "VSS",   3.0,  0.13, 2),
    ("mn_zb",   "rb",    "dn",    "VSS",   3.0,  0.13, 2),
    ("mn_ra",   "ra",    "rb",    "VSS",   2.0,  0.13, 1),
    ("mn_rb",   "rb",    "ra",    "VSS",   2.0,  0.13, 1),
    # first-stage precharge and the PMOS of the second stage
    ("mp_pdp",  "dp",    "ck",    "VDD",   1.5,  0.13, 1),
    ("mp_pdn",  "dn",    "ck",    "VDD",   1.5,  0.13, 1),
    ("mp_qd",   "dp",    "ck",    "dn",    0.5,  0.13, 1),
    ("mp_ra",   "ra",    "rb",    "ts",    4.0,  0.13, 2),
    ("mp_tl2",  "ts",    "ckn",   "VDD",  12.0,  0.13, 6),
    ("mp_rb",   "rb",    "ra",    "ts",    4.0,  0.13, 2),
    # trim capacitors, binary; one finger holds several parallel units
    ("mc_p_3",  "tp_3",  "dp",    "tp_3",  8 * UNIT_W, UNIT_L, 2),
    ("mc_n_3",  "tn_3",  "dn",    "tn_3",  8 * UNIT_W, UNIT_L, 2),
    ("mc_p_2",  "tp_2",  "dp",    "tp_2",  4 * UNIT_W, UNIT_L, 1),
    ("mc_n_2",  "tn_2",  "dn",    "tn_2",  4 * UNIT_W, UNIT_L, 1),
    ("mc_p_1",  "tp_1",  "dp",    "tp_1",  2 * UNIT_W, UNIT_L, 1),
    ("mc_n_1",  "tn_1",  "dn",    "tn_1",  2 * UNIT_W, UNIT_L, 1),
    ("mc_p_0",  "tp_0",  "dp",    "tp_0",  1 * UNIT_W, UNIT_L, 1),
    ("mc_n_0",  "tn_0",  "dn",    "tn_0",  1 * UNIT_W, UNIT_L, 1),
]

# Row under the tap rail, flipped, beside the CAL inverter: output stage,
# keepers and clock buffer, the PMOS in one island. The clock buffer sits at
# the outer end, so its Metal3 rises pass the core and not the input pair.
# Fingers up to 1.5 um leave room for the stubs above the decode VDD rail.
BELOW = [
    ("mn_opd",  "opd",   "ra",    "VSS",   0.8,  0.13, 1),
    ("mn_ond",  "ond",   "rb",    "VSS",   0.8,  0.13, 1),
    ("mn_ddn",  "D",     "rb",    "VSS",   2.0,  0.13, 2),
    ("mn_bdn",  "db",    "ra",    "VSS",   2.0,  0.13, 2),
    ("mn_kd",   "D",     "db",    "VSS",   0.3,  0.3,  1),
    ("mn_kb",   "db",    "D",     "VSS",   0.3,  0.3,  1),
    ("mp_opd",  "opd",   "ra",    "VDD",   1.6,  0.13, 2),
    ("mp_ond",  "ond",   "rb",    "VDD",   1.6,  0.13, 2),
    ("mp_dup",  "D",     "opd",   "VDD",   3.0,  0.13, 2),
    ("mp_bup",  "db",    "ond",   "VDD",   3.0,  0.13, 2),
    ("mp_kd",   "D",     "db",    "VDD",   0.3,  0.3,  1),
    ("mp_kb",   "db",    "D",     "VDD",   0.3,  0.3,  1),
    ("mp_cb",   "ckb",   "CK",    "VDD",   3.0,  0.13, 2),
    ("mp_ck",   "ck",    "ckb",   "VDD",   8.0,  0.13, 8),
    ("mp_cn",   "ckn",   "ck",    "VDD",   3.0,  0.13, 2),
    ("mn_cb",   "ckb",   "CK",    "VSS",   1.5,  0.13, 1),
    ("mn_ck",   "ck",    "ckb",   "VSS",   4.0,  0.13, 4),
    ("mn_cn",   "ckn",   "ck",    "VSS",   1.5,  0.13, 1),
]

# Trim decode row, outward, under the trim capacitors: cell, pins. Bit 3 has
# two nand2_2 on each select line and bit 2 one, as in the schematic.
SELECT_CELLS = {0: ["sg13g2_nand2_1"], 1: ["sg13g2_nand2_1"],
                2: ["sg13g2_nand2_2"], 3: ["sg13g2_nand2_2", "sg13g2_nand2_2"]}
GATES = [
    ("sg13g2_inv_1",   {"A": "TRIM_4", "Y": "sgb"}),
] + [
    (cell, pins) for bit in range(4) for cell in SELECT_CELLS[bit] for pins in (
        {"A": f"TRIM_{bit}", "B": "TRIM_4", "Y": f"tp_{bit}"},
        {"A": f"TRIM_{bit}", "B": "sgb",    "Y": f"tn_{bit}"},
    )
]

# Routing tracks on Metal2, bottom to top. None is an empty track, and nets in
# one entry share a track at places far apart, the decode nets out under the
# trim capacitors. The latch nets sit lowest, VDD runs between the tail clock
# and the inputs, and the buffer clocks run on top.
TRACKS = [
    "dp", None, "ra", "rb", None, "dn", None, None,
    "VDD", ("tail", "TRIM_0"), "ck", None, ("gp", "TRIM_1"), ("gn", "TRIM_2"), None, ("ts", "TRIM_3"),
    ("P", "sgb"), ("N", "TRIM_4"), None, ("VTERM", "tp_1"), ("CAL", "tp_2"), ("calb", "tp_3"),
    ("opd", "tn_0"), ("ond", "tn_1"), ("db", "tn_2"), ("D", "tn_3"),
    ("ckb", "tp_0"), "CK", "ckn",
]

# both nets of a pair get the same track length
PAIRS = [("ra", "rb"), ("dp", "dn"), ("gp", "gn"), ("opd", "ond"), ("D", "db")]

SHARED = {"P", "N", "VTERM", "CAL", "calb", "VDD", "VSS"}

PORTS = {"P", "N", "VTERM", "CKS", "CKSB", "CAL", "D0", "D1", "VDD", "VSS"} | {
    f"TRIM{index}_{bit}" for index in (0, 1) for bit in range(5)}

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
PSD, NWELL = (14, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)
PR_BOUNDARY = (189, 4)

KEPT_LAYERS = {ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL}

CELL_HEIGHT   = 3.78       # kit standard-cell row
TRACK_PITCH   = 0.42       # Metal2 0.20 wide, 0.21 space
DEVICE_GAP    = 0.60       # Activ to Activ, holds the gate contact between
NMOS_BOTTOM   = 0.50       # Activ above the VSS tap rail
ISLAND_BOTTOM = 0.80       # island PMOS Activ, its pSD clear of the tap rail
ISLAND_GAP    = 0.90       # NMOS Activ to island PMOS Activ, both well rules
WELL_TAP_W    = 0.50
GATE_CONTACT  = 0.19       # contact offset beyond the last diffusion strip
ROW_START     = 0.90       # first device from the centre line
BELOW_START   = 1.80       # clear of the CAL inverter's well
STUB_VIA1     = 3.00       # flipped row, below its gate contacts
EDGE_MARGIN   = 2.0        # VDD strap beyond the last device

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------


def load_pcell_library():
    os.environ["KLAYOUT_PATH"] = PDK + "/libs.tech/klayout"
    base = PDK + "/libs.tech/klayout/python"
    sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import klayout.tl as tl
    pya = types.ModuleType("pya")
    pya.__dict__.update(tl.__dict__)
    pya.__dict__.update(db.__dict__)
    sys.modules["pya"] = pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


class Devices:
    def __init__(self):
        self.db = load_pcell_library()
        self.layout = self.db.Layout()
        self.cache = {}

    def shapes(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.cache:
            params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(fingers)}
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            dbu = self.layout.dbu
            polygons = []
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                layer = (info.layer, info.datatype)
                if layer not in KEPT_LAYERS:
                    continue
                region = self.db.Region(cell.begin_shapes_rec(index)).merged()
                for polygon in region.each():
                    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
                    polygons.append((layer, points))
            strips = sorted((min(x for x, _ in pts) + max(x for x, _ in pts)) / 2
                            for layer, pts in polygons if layer == METAL1)
            activ = [pts for layer, pts in polygons if layer == ACTIV][0]
            width = max(x for x, _ in activ)
            self.cache[key] = (polygons, strips, width)
        return self.cache[key]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


class Drawing:
    def __init__(self, cell, sign=1, flip=False):
        self.cell = cell
        self.sign = sign
        self.flip = flip

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.sign * x0, self.sign * x1))
        if self.flip:
            y0, y1 = -y0, -y1
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                                      layer=layer[0], datatype=layer[1]))

    def polygon(self, layer, points, dx, dy):
        flip = -1 if self.flip else 1
        points = [(round(self.sign * (x + dx), 3), round(flip * (y + dy), 3)) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def metal1_strip(self, x, y0, y1):
        self.rect(METAL1, x - 0.08, y0, x + 0.08, y1)

    def metal1_via_pad(self, x, y):
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------


def is_pmos(name):
    return name.startswith("mp_")


def row_top():
    return max((ISLAND_BOTTOM if is_pmos(name) else NMOS_BOTTOM) + w / fingers
               for name, _, _, _, w, _, fingers in ROW)


TRACK_BASE = row_top() + 0.90     # clear of the gate contacts


def track_y(net):
    for number, entry in enumerate(TRACKS):
        if net == entry or (isinstance(entry, tuple) and net in entry):
            return TRACK_BASE + TRACK_PITCH * number
    raise KeyError(net)


def generic_name(net):
    for entry in TRACKS:
        for candidate in (entry if isinstance(entry, tuple) else (entry,)):
            if candidate and net in (net_name(candidate, 0), net_name(candidate, 1)):
                return candidate
    raise KeyError(net)


def net_name(net, index):
    if net in SHARED:
        return net
    if net == "CK":
        return ("CKS", "CKSB")[index]
    if net == "D":
        return f"D{index}"
    if "_" in net:
        base, bit = net.split("_")
        return f"{base}{index}_{bit}"
    return f"{net}{index}"


# ------------------------------------------------------------------------------
# One slicer
# ------------------------------------------------------------------------------


def draw_row(draw, devices, table, start, index, vias):
    x = start
    island = None
    placed = {}
    for number, (name, drain, gate, source, w, l, fingers) in enumerate(table):
        pmos = is_pmos(name)
        if pmos and island is None:
            x += ISLAND_GAP - DEVICE_GAP
            island = x
        polygons, strips, width = devices.shapes("pmos" if pmos else "nmos", w, l, fingers)
        bottom = ISLAND_BOTTOM if pmos else NMOS_BOTTOM
        top = bottom + w / fingers
        for layer, points in polygons:
            draw.polygon(layer, points, x, bottom)
        placed.setdefault(name, x)

        # diffusion strips, a source strip always next to the gate rise
        for count, strip in enumerate(strips):
            net = source if (count + fingers) % 2 == 0 else drain
            if net == "VSS":
                draw.metal1_strip(x + strip, 0.0, bottom + 0.1)
            else:
                connect(draw, x + strip, bottom + 0.1, net, index, vias)

        # gate bar and contact beyond the last strip
        poly_left = x + strips[0] + 0.19
        contact = x + width + GATE_CONTACT
        draw.rect(GATPOLY, poly_left, top + 0.15, contact + 0.23, top + 0.45)
        draw.rect(CONT, contact, top + 0.22, contact + 0.16, top + 0.38)
        connect(draw, contact + 0.08, top + 0.17, gate, index, vias)
        x += width + DEVICE_GAP

        # close an island with its well tap
        following = table[number + 1][0] if number + 1 < len(table) else ""
        if island is not None and not is_pmos(following):
            island_top = ISLAND_BOTTOM + max(w / f for n, _, _, _, w, _, f in table if is_pmos(n))
            draw_well_tap(draw, x, index, vias)
            draw.rect(PSD, island - 0.18, ISLAND_BOTTOM - 0.30, x - DEVICE_GAP + 0.18, island_top + 0.30)
            draw.rect(NWELL, island - 0.31, ISLAND_BOTTOM - 0.31, x + WELL_TAP_W + 0.31, island_top + 0.31)
            x += WELL_TAP_W + ISLAND_GAP
            island = None
    return x, placed


def connect(draw, x, y_from, net, index, vias):
    if draw.flip:
        draw_stub_rise(draw, x, y_from, net, index, vias)
    else:
        draw_rise(draw, x, y_from, net, index, vias)


def draw_stub_rise(draw, x, y_from, net, index, vias):
    # Flipped row: Metal1 away from the tap rail to a stub, then Metal3 back up
    # over the rows to the track. VDD goes to the decode VDD rail instead.
    if net == "VDD":
        draw.metal1_strip(x, y_from, CELL_HEIGHT)
        return
    draw.metal1_strip(x, y_from, STUB_VIA1)
    draw.metal1_via_pad(x, STUB_VIA1)
    draw.via1(x, STUB_VIA1)
    draw.rect(METAL2, x - 0.1, STUB_VIA1 - 0.595, x + 0.1, STUB_VIA1 + 0.145)
    draw.via2(x, STUB_VIA1 - 0.45)
    up = Drawing(draw.cell, draw.sign)
    y = track_y(net)
    up.rect(METAL3, x - 0.1, -(STUB_VIA1 - 0.45) - 0.145, x + 0.1, y + 0.145)
    up.via2(x, y)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


def draw_rise(draw, x, y_from, net, index, vias):
    # A net of a pair rises as far as its partner, so both see the same
    # Metal1 beside them.
    y = track_y(net)
    partner = [b if a == net else a for a, b in PAIRS if net in (a, b)]
    top = max([y] + [track_y(other) for other in partner])
    draw.metal1_strip(x, y_from, top)
    draw.metal1_via_pad(x, y)
    draw.via1(x, y)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


def draw_well_tap(draw, x, index, vias):
    bottom, top = ISLAND_BOTTOM, ISLAND_BOTTOM + 1.0
    centre = x + WELL_TAP_W / 2
    draw.rect(ACTIV, x, bottom, x + WELL_TAP_W, top)
    y = bottom + 0.12
    while y + 0.16 <= top - 0.12:
        draw.rect(CONT, centre - 0.08, y, centre + 0.08, y + 0.16)
        y += 0.34
    draw.metal1_strip(centre, bottom + 0.07, top - 0.07)
    connect(draw, centre, top - 0.1, "VDD", index, vias)


# ------------------------------------------------------------------------------
# Trim decode row
# ------------------------------------------------------------------------------

# via points on the pins, in the kit cell's own frame
PIN_POINTS = {
    "sg13g2_inv_1":   {"A": (0.47, 1.685), "Y": (0.97, 2.2)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.2)},
    "sg13g2_nand2_2": {"A": (1.92, 1.95), "B": (0.96, 1.665), "Y": (1.44, 2.1)},
}


def cell_width(cell):
    box = [p for p in cell.polygons if (p.layer, p.datatype) == PR_BOUNDARY][0].bounding_box()
    return round(box[1][0] - box[0][0], 3)


def draw_gate_row(draw, library, index, vias, start):
    x = start
    for name, pins in GATES:
        cell = library[name]
        place_gate(draw, cell, x, pins, index, vias)
        x += cell_width(cell)
    return x


def place_gate(draw, cell, x, pins, index, vias):
    # The row is flipped, VSS on top, so it shares the tap rail of the NMOS row.
    if draw.sign > 0:
        draw.cell.add(gdstk.Reference(cell, (x, 0.0), x_reflection=True))
    else:
        draw.cell.add(gdstk.Reference(cell, (-x, 0.0), rotation=math.pi))
    for pin, net in pins.items():
        px, py = PIN_POINTS[cell.name][pin]
        draw_pin_rise(draw, x + px, -py, net, index, vias)


def draw_pin_rise(draw, x, y, net, index, vias):
    # Metal1 of the cell is in the way, so the pin goes up to Metal3 and rises
    # there. The Metal2 pad is long enough for its area rule.
    draw.via1(x, y)
    draw.metal1_via_pad(x, y)
    draw.rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.595)
    draw.via2(x, y + 0.45)
    track = track_y(net)
    draw.rect(METAL3, x - 0.1, y + 0.305, x + 0.1, track + 0.145)
    draw.via2(x, track)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------


def build(path):
    devices = Devices()
    kit = gdstk.read_gds(STDCELL_GDS)
    library = {c.name: c for c in kit.cells if c.name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nand2_2")}
    top = gdstk.Cell("rx_slicer")
    vias = {}

    # shared CAL inverter on the centre line
    centre = Drawing(top, 1)
    inverter = library["sg13g2_inv_1"]
    half_cell = cell_width(inverter) / 2
    top.add(gdstk.Reference(inverter, (-half_cell, 0.0), x_reflection=True))
    for pin, net in (("A", "CAL"), ("Y", "calb")):
        px, py = PIN_POINTS[inverter.name][pin]
        draw_pin_rise(centre, px - half_cell, -py, net, 0, vias)

    # slicer 0 on the left, slicer 1 its mirror image on the right, each with
    # its decode row under its trim capacitors
    for index, sign in ((0, -1), (1, 1)):
        draw = Drawing(top, sign)
        row_end, placed = draw_row(draw, devices, ROW, ROW_START, index, vias)

        # flipped row placed so that its clock buffer lies under the tail
        _, trial = draw_row(Drawing(gdstk.Cell("trial"), sign, flip=True), devices, BELOW, 0.0, index, {})
        below_start = max(BELOW_START, placed["mn_tail"] - trial["mp_cb"])
        below_end, _ = draw_row(Drawing(top, sign, flip=True), devices, BELOW, below_start, index, vias)

        decode_start = placed["mc_p_3"]
        decode_end = draw_gate_row(draw, library, index, vias, decode_start)
    extent = round(max(row_end, below_end, decode_end) + 0.005, 2)
    left, right = -extent - EDGE_MARGIN, extent + EDGE_MARGIN
    straps = (left + 0.5, right - 0.5)
    vias["VDD"].extend(straps)
    draw = Drawing(top, 1)

    # tracks, both nets of a pair as long as each other
    spans = {net: (min(xs), max(xs)) for net, xs in vias.items()}
    for index in (0, 1):
        for first, second in PAIRS:
            pair = [net_name(first, index), net_name(second, index)]
            low = min(spans[net][0] for net in pair)
            high = max(spans[net][1] for net in pair)
            for net in pair:
                spans[net] = (low, high)
    for net, (low, high) in spans.items():
        y = track_y(generic_name(net))
        draw.rect(METAL2, low - 0.15, y - 0.1, high + 0.15, y + 0.1)
        if net in PORTS and net != "VDD":
            top.add(gdstk.Label(net, ((low + high) / 2, y), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))

    # VSS tap rail under the row, shared with the decode row
    draw.rect(ACTIV, left, -0.15, right, 0.15)
    draw.rect(PSD, left - 0.03, -0.18, right + 0.03, 0.18)
    draw.rect(METAL1, left, -0.22, right, 0.22)
    for low, high in ((left, -decode_end), (-decode_start, -half_cell),
                      (half_cell, decode_start), (decode_end, right)):
        contacts(draw, low, high, 0.0)
    top.add(gdstk.Label("VSS", (0.0, 0.0), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))

    # decode row VDD rail out to the straps, which also take the VDD track
    draw.rect(METAL1, left, -CELL_HEIGHT - 0.22, right, -CELL_HEIGHT + 0.22)
    top.add(gdstk.Label("VDD", (0.0, -CELL_HEIGHT), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    vdd_track = track_y("VDD")
    for x in straps:
        draw.rect(METAL3, x - 0.4, -CELL_HEIGHT - 0.22, x + 0.4, vdd_track + 0.3)
        draw.rect(METAL2, x - 0.4, -CELL_HEIGHT - 0.22, x + 0.4, -CELL_HEIGHT + 0.22)
        for dx in (-0.22, 0.22):
            draw.via1(x + dx, -CELL_HEIGHT)
            draw.via2(x + dx, -CELL_HEIGHT)
        draw.via2(x, vdd_track)

    out = gdstk.Library("rx_slicer", unit=1e-6, precision=1e-9)
    out.add(top, *library.values())
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    out.write_gds(path)


def contacts(draw, left, right, y):
    x = left + 0.3
    while x < right - 0.3:
        draw.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 0.48


if __name__ == "__main__":
    build(sys.argv[1])

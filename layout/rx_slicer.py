# ------------------------------------------------------------------------------
# rx_slicer.py    drawn StrongARM slicer pair with trim DACs
# ------------------------------------------------------------------------------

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

UNIT_W = 0.33             # trim capacitor unit
UNIT_L = 0.45

# Lower row: NMOS, with the PMOS of the switches, the core and the clock buffer
# in well islands beside their NMOS, so the core nodes rise only a few tracks.
LOWER = [
    # input and tie switches
    ("mn_sp",   "P",     "calb",  "gp",    2.0,  0.13, 1),
    ("mn_sn",   "N",     "calb",  "gn",    2.0,  0.13, 1),
    ("mn_tp",   "VTERM", "CAL",   "gp",    2.0,  0.13, 1),
    ("mn_tn",   "VTERM", "CAL",   "gn",    2.0,  0.13, 1),
    ("mp_sp",   "P",     "CAL",   "gp",    4.0,  0.13, 2),
    ("mp_sn",   "N",     "CAL",   "gn",    4.0,  0.13, 2),
    ("mp_tp",   "VTERM", "calb",  "gp",    4.0,  0.13, 2),
    ("mp_tn",   "VTERM", "calb",  "gn",    4.0,  0.13, 2),
    # input pair, each half of a device, ABBA
    ("mn_inp",  "xp",    "gp",    "tail",  3.0,  0.13, 2),
    ("mn_inn",  "xn",    "gn",    "tail",  3.0,  0.13, 2),
    ("mn_inn",  "xn",    "gn",    "tail",  3.0,  0.13, 2),
    ("mn_inp",  "xp",    "gp",    "tail",  3.0,  0.13, 2),
    # tail and regenerative pair
    ("mn_tail", "tail",  "ck",    "VSS",  12.0,  0.13, 6),
    ("mn_rp",   "op",    "on",    "xp",    2.0,  0.13, 1),
    ("mn_rn",   "on",    "op",    "xn",    2.0,  0.13, 1),
    # precharge, regenerative PMOS and first latch stage; an op rise runs
    # beside an on rise only in the equaliser
    ("mp_pxp",  "xp",    "ck",    "VDD",   1.0,  0.13, 1),
    ("mp_qx",   "xp",    "ck",    "xn",    0.5,  0.13, 1),
    ("mp_pxn",  "xn",    "ck",    "VDD",   1.0,  0.13, 1),
    ("mp_pop",  "op",    "ck",    "VDD",   1.5,  0.13, 1),
    ("mp_rp",   "op",    "on",    "VDD",   2.0,  0.13, 1),
    ("mp_pon",  "on",    "ck",    "VDD",   1.5,  0.13, 1),
    ("mp_rn",   "on",    "op",    "VDD",   2.0,  0.13, 1),
    ("mp_qo",   "op",    "ck",    "on",    0.5,  0.13, 1),
    ("mp_opb",  "opb",   "op",    "VDD",   1.0,  0.13, 1),
    ("mp_onb",  "onb",   "on",    "VDD",   1.0,  0.13, 1),
    # trim capacitors, binary; one finger holds several parallel units
    ("mc_p_3",  "tp_3",  "op",    "tp_3",  8 * UNIT_W, UNIT_L, 2),
    ("mc_n_3",  "tn_3",  "on",    "tn_3",  8 * UNIT_W, UNIT_L, 2),
    ("mc_p_2",  "tp_2",  "op",    "tp_2",  4 * UNIT_W, UNIT_L, 1),
    ("mc_n_2",  "tn_2",  "on",    "tn_2",  4 * UNIT_W, UNIT_L, 1),
    ("mc_p_1",  "tp_1",  "op",    "tp_1",  2 * UNIT_W, UNIT_L, 1),
    ("mc_n_1",  "tn_1",  "on",    "tn_1",  2 * UNIT_W, UNIT_L, 1),
    ("mc_p_0",  "tp_0",  "op",    "tp_0",  1 * UNIT_W, UNIT_L, 1),
    ("mc_n_0",  "tn_0",  "on",    "tn_0",  1 * UNIT_W, UNIT_L, 1),
    # SR latch and keepers
    ("mn_opb",  "opb",   "op",    "VSS",   0.5,  0.13, 1),
    ("mn_onb",  "onb",   "on",    "VSS",   0.5,  0.13, 1),
    ("mn_opd",  "opd",   "opb",   "VSS",   0.8,  0.13, 1),
    ("mn_ond",  "ond",   "onb",   "VSS",   0.8,  0.13, 1),
    ("mn_ddn",  "D",     "onb",   "VSS",   2.0,  0.13, 1),
    ("mn_bdn",  "db",    "opb",   "VSS",   2.0,  0.13, 1),
    ("mn_kd",   "D",     "db",    "VSS",   0.3,  0.3,  1),
    ("mn_kb",   "db",    "D",     "VSS",   0.3,  0.3,  1),
    # clock buffer, at the outer end away from the inputs
    ("mn_cb",   "ckb",   "CK",    "VSS",   1.5,  0.13, 1),
    ("mn_ck",   "ck",    "ckb",   "VSS",   4.0,  0.13, 2),
    ("mp_cb",   "ckb",   "CK",    "VDD",   3.0,  0.13, 2),
    ("mp_ck",   "ck",    "ckb",   "VDD",   8.0,  0.13, 4),
]

# Upper row: PMOS of the output stage, over its NMOS
UPPER = [
    ("mp_opd",  "opd",   "opb",   "VDD",   1.6,  0.13, 1),
    ("mp_ond",  "ond",   "onb",   "VDD",   1.6,  0.13, 1),
    ("mp_dup",  "D",     "opd",   "VDD",   3.0,  0.13, 2),
    ("mp_bup",  "db",    "ond",   "VDD",   3.0,  0.13, 2),
    ("mp_kd",   "D",     "db",    "VDD",   0.3,  0.3,  1),
    ("mp_kb",   "db",    "D",     "VDD",   0.3,  0.3,  1),
]

# Trim decode row, outward from the shared CAL inverter: cell, pins.
GATES = [
    ("sg13g2_inv_1",   {"A": "TRIM_4", "Y": "sgb"}),
] + [
    (cell, pins) for bit in range(4) for cell, pins in (
        ("sg13g2_nand2_1", {"A": f"TRIM_{bit}", "B": "TRIM_4", "Y": f"tp_{bit}"}),
        ("sg13g2_nand2_1", {"A": f"TRIM_{bit}", "B": "sgb",    "Y": f"tn_{bit}"}),
    )
]

# Routing tracks on Metal2, bottom to top. None is an empty track. The core
# nets sit lowest, the clocks below VDD away from the inputs, and the decode
# nets below every net the upper row drops to.
TRACKS = [
    "op", None, "on", "xp", "xn", "tail", "ck", "ckb", "CK", None, "VDD",
    "gp", "gn", "P", "N", "VTERM", "CAL", "calb",
    "TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3", "TRIM_4", "sgb",
    "tp_0", "tp_1", "tp_2", "tp_3", "tn_0", "tn_1", "tn_2", "tn_3",
    None, "opb", "onb", "opd", "ond", "db", "D",
]

# both nets of a pair get the same track length
PAIRS = [("op", "on"), ("xp", "xn"), ("gp", "gn"), ("opb", "onb"), ("opd", "ond"), ("D", "db")]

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

KEPT_LAYERS = {ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL}

CELL_HEIGHT  = 3.78        # kit standard-cell row
TRACK_PITCH  = 0.42        # Metal2 0.20 wide, 0.21 space
DEVICE_GAP   = 0.60        # Activ to Activ, holds the gate contact between
NMOS_BOTTOM  = 0.50        # Activ above the VSS tap rail
ISLAND_BOTTOM = 0.80       # PMOS Activ in a lower-row island, pSD clear of the tap
ISLAND_GAP   = 0.90        # NMOS Activ to island PMOS Activ, both wells rules
WELL_TAP_W   = 0.50
PMOS_TOP_GAP = 0.70        # Activ below the VDD tap rail
GATE_CONTACT = 0.19        # contact offset beyond the last diffusion strip
EDGE_MARGIN  = 2.0         # VDD strap beyond the last device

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
    def __init__(self, cell, sign=1):
        self.cell = cell
        self.sign = sign

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.sign * x0, self.sign * x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                                      layer=layer[0], datatype=layer[1]))

    def polygon(self, layer, points, dx, dy, flip=False):
        points = [(self.sign * (x + dx), (-y if flip else y) + dy) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def metal1_strip(self, x, y0, y1):
        self.rect(METAL1, x - 0.08, y0, x + 0.08, y1)

    def metal1_via_pad(self, x, y):
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def stack(self, x, y):
        """Metal1 to Metal3 at one point, the Metal2 pad long enough for its area rule."""
        self.via1(x, y)
        self.metal1_via_pad(x, y)
        self.rect(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.595)
        self.via2(x, y + 0.45)
        self.rect(METAL3, x - 0.1, y + 0.305, x + 0.1, y + 0.595)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------


def finger_width(table):
    return max(w / fingers for _, _, _, _, w, _, fingers in table)


def is_pmos(name):
    return name.startswith("mp_")


LOWER_TOP   = max(ISLAND_BOTTOM, NMOS_BOTTOM) + finger_width(LOWER)
TRACK_BASE  = LOWER_TOP + 0.45 + 0.45
TRACK_TOP   = TRACK_BASE + TRACK_PITCH * (len(TRACKS) - 1)
STUB        = TRACK_TOP + 0.10 + 0.25          # Metal2 pads of the upper row
PMOS_BOTTOM = STUB + 0.74 + 0.25 + 0.45        # lowest Activ edge
PMOS_TOP    = PMOS_BOTTOM + finger_width(UPPER)
VDD_RAIL    = PMOS_TOP + PMOS_TOP_GAP


def track_y(net):
    return TRACK_BASE + TRACK_PITCH * TRACKS.index(net)


def net_name(net, index):
    if net in SHARED:
        return net
    if net == "CK":
        return ("CKS", "CKSB")[index]
    if net == "D":
        return f"D{index}"
    if net.startswith("TRIM_"):
        return f"TRIM{index}_{net[5:]}"
    return f"{net}{index}"


# ------------------------------------------------------------------------------
# One slicer
# ------------------------------------------------------------------------------


def draw_row(draw, devices, table, upper, index, vias, start):
    x = start
    placed = {}
    island = None
    for number, (name, drain, gate, source, w, l, fingers) in enumerate(table):
        pmos = upper or is_pmos(name)
        if pmos and not upper and island is None:
            x += ISLAND_GAP - DEVICE_GAP
            island = x
        polygons, strips, width = devices.shapes("pmos" if pmos else "nmos", w, l, fingers)
        finger = w / fingers
        if upper:
            bottom, top = PMOS_TOP - finger, PMOS_TOP
        else:
            bottom = ISLAND_BOTTOM if pmos else NMOS_BOTTOM
            top = bottom + finger
        for layer, points in polygons:
            draw.polygon(layer, points, x, bottom)
        placed.setdefault(name, x)

        # diffusion strips, a source strip always next to the gate rise
        for count, strip in enumerate(strips):
            net = source if (count + fingers) % 2 == 0 else drain
            sx = x + strip
            if net == "VSS":
                draw.metal1_strip(sx, 0.0, bottom + 0.1)
            elif upper and net == "VDD":
                draw.metal1_strip(sx, top - 0.1, VDD_RAIL)
            elif upper:
                draw_pmos_drop(draw, sx, top - 0.1, net, index, vias)
            else:
                draw_rise(draw, sx, bottom + 0.1, net, index, vias)

        # gate bar and contact beyond the last strip
        poly_left = x + strips[0] + 0.08 + 0.11
        contact = x + width + GATE_CONTACT
        gx = contact + 0.08
        if upper:
            draw.rect(GATPOLY, poly_left, bottom - 0.45, contact + 0.23, bottom - 0.15)
            draw.rect(CONT, contact, bottom - 0.38, contact + 0.16, bottom - 0.22)
            draw_pmos_drop(draw, gx, bottom - 0.17, gate, index, vias)
        else:
            draw.rect(GATPOLY, poly_left, top + 0.15, contact + 0.23, top + 0.45)
            draw.rect(CONT, contact, top + 0.22, contact + 0.16, top + 0.38)
            draw_rise(draw, gx, top + 0.17, gate, index, vias)
        x += width + DEVICE_GAP

        # close an island with its well tap
        following = table[number + 1][0] if number + 1 < len(table) else ""
        if island is not None and not is_pmos(following):
            top_edge = ISLAND_BOTTOM + max(w / f for n, _, _, _, w, _, f in table if is_pmos(n))
            draw_well_tap(draw, x, index, vias)
            draw.rect(PSD, island - 0.18, ISLAND_BOTTOM - 0.30, x - DEVICE_GAP + 0.18, top_edge + 0.30)
            draw.rect(NWELL, island - 0.31, ISLAND_BOTTOM - 0.31, x + WELL_TAP_W + 0.31, top_edge + 0.31)
            x += WELL_TAP_W + ISLAND_GAP
            island = None
    return x, placed


def draw_rise(draw, x, y_from, net, index, vias):
    ty = track_y(net)
    draw.metal1_strip(x, y_from, ty)
    draw.metal1_via_pad(x, ty)
    draw.via1(x, ty)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


def draw_well_tap(draw, x, index, vias):
    bottom, top = ISLAND_BOTTOM, ISLAND_BOTTOM + 1.0
    draw.rect(ACTIV, x, bottom, x + WELL_TAP_W, top)
    centre = x + WELL_TAP_W / 2
    y = bottom + 0.12
    while y + 0.16 <= top - 0.12:
        draw.rect(CONT, centre - 0.08, y, centre + 0.08, y + 0.16)
        y += 0.34
    draw.metal1_strip(centre, bottom + 0.07, top - 0.07)
    draw_rise(draw, centre, top - 0.1, "VDD", index, vias)


def draw_pmos_drop(draw, x, y_from, net, index, vias):
    # Metal1 down to the stub row, then Metal3 down to the track, so the PMOS
    # drops never meet the Metal1 rises of the NMOS row below.
    pad = STUB + 0.145
    draw.metal1_strip(x, pad, y_from)
    draw.via1(x, pad + 0.45)
    draw.metal1_via_pad(x, pad + 0.45)
    draw.rect(METAL2, x - 0.1, STUB, x + 0.1, STUB + 0.74)
    draw.via2(x, pad)
    ty = track_y(net)
    draw.rect(METAL3, x - 0.1, ty - 0.145, x + 0.1, pad + 0.145)
    draw.via2(x, ty)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


def draw_gate_row(draw, library, index, vias, start):
    x = start
    for name, pins in GATES:
        cell = library[name]
        width = cell_width(cell)
        place_gate(draw, cell, x, pins, index, vias)
        x += width
    return x


def cell_width(cell):
    box = [p for p in cell.polygons if (p.layer, p.datatype) == (189, 4)][0].bounding_box()
    return round(box[1][0] - box[0][0], 3)


# pin points for a via, in the kit cell's own frame
PIN_POINTS = {
    "sg13g2_inv_1":   {"A": (0.47, 1.685), "Y": (0.97, 2.2)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.2)},
}


def place_gate(draw, cell, x, pins, index, vias):
    # Rows are flipped, VSS on top, so they share the VSS tap rail of the NMOS row.
    if draw.sign > 0:
        draw.cell.add(gdstk.Reference(cell, (x, 0.0), x_reflection=True))
    else:
        draw.cell.add(gdstk.Reference(cell, (-x, 0.0), rotation=3.141592653589793))
    for pin, net in pins.items():
        px, py = PIN_POINTS[cell.name][pin]
        draw_gate_rise(draw, x + px, -py, net, index, vias)


def draw_gate_rise(draw, x, y, net, index, vias):
    draw.stack(x, y)
    ty = track_y(net)
    draw.rect(METAL3, x - 0.1, y + 0.305, x + 0.1, ty + 0.145)
    draw.via2(x, ty)
    vias.setdefault(net_name(net, index), []).append(draw.sign * x)


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------


def build(path):
    devices = Devices()
    kit = gdstk.read_gds(STDCELL_GDS)
    library = {c.name: c for c in kit.cells if c.name in ("sg13g2_inv_1", "sg13g2_nand2_1")}
    top = gdstk.Cell("rx_slicer")
    vias = {}

    # shared CAL inverter on the centre line
    centre = Drawing(top, 1)
    inv = library["sg13g2_inv_1"]
    half_cell = cell_width(inv) / 2
    centre.cell.add(gdstk.Reference(inv, (-half_cell, 0.0), x_reflection=True))
    for pin, net in (("A", "CAL"), ("Y", "calb")):
        px, py = PIN_POINTS[inv.name][pin]
        draw_gate_rise(centre, px - half_cell, -py, net, 0, vias)

    # slicer 0 on the left, slicer 1 its mirror image on the right
    extent = 0.0
    upper_rows = []
    for index, sign in ((0, -1), (1, 1)):
        draw = Drawing(top, sign)
        lower_end, placed = draw_row(draw, devices, LOWER, False, index, vias, 0.9)
        upper_start = placed["mn_opd"]
        upper_end, _ = draw_row(draw, devices, UPPER, True, index, vias, upper_start)
        upper_rows.append((sign, upper_start, upper_end))
        gate_end = draw_gate_row(draw, library, index, vias, half_cell)
        extent = max(extent, lower_end, upper_end)
    extent = round(extent + 0.005, 2)
    left, right = -extent - EDGE_MARGIN, extent + EDGE_MARGIN
    straps = (left + 0.5, right - 0.5)
    vias["VDD"].extend(straps)

    draw = Drawing(top, 1)

    # tracks
    spans = {net: (min(xs), max(xs)) for net, xs in vias.items()}
    for index in (0, 1):
        for first, second in PAIRS:
            pair = [net_name(first, index), net_name(second, index)]
            low = min(spans[net][0] for net in pair)
            high = max(spans[net][1] for net in pair)
            for net in pair:
                spans[net] = (low, high)
    labels = {}
    for net, (low, high) in spans.items():
        generic = [c for c in TRACKS if c and net in (net_name(c, 0), net_name(c, 1))][0]
        y = track_y(generic)
        draw.rect(METAL2, low - 0.15, y - 0.1, high + 0.15, y + 0.1)
        if net in PORTS:
            labels[net] = ((low + high) / 2, y)

    # VSS tap rail under the NMOS row
    draw.rect(ACTIV, left, -0.15, right, 0.15)
    draw.rect(PSD, left - 0.03, -0.18, right + 0.03, 0.18)
    draw.rect(METAL1, left, -0.22, right, 0.22)
    contacts(draw, left, -gate_end, 0.0)
    contacts(draw, gate_end, right, 0.0)

    # VDD rail out to the straps, tapped and in a well over each upper row
    draw.rect(METAL1, left, VDD_RAIL - 0.22, right, VDD_RAIL + 0.22)
    for sign, start, end in upper_rows:
        half = Drawing(top, sign)
        start, end = start - 0.6, end + 0.3
        half.rect(ACTIV, start, VDD_RAIL - 0.15, end, VDD_RAIL + 0.15)
        contacts(half, start, end, VDD_RAIL)
        half.rect(NWELL, start - 0.24, STUB + 0.74 + 0.1, end + 0.24, VDD_RAIL + 0.39)
        half.rect(PSD, start + 0.3, PMOS_BOTTOM - 0.3, end - 0.3, VDD_RAIL - 0.40)

    # decode row VDD rail out to the straps
    draw.rect(METAL1, left, -CELL_HEIGHT - 0.22, right, -CELL_HEIGHT + 0.22)

    # VDD straps at both ends
    for x in (left + 0.5, right - 0.5):
        draw.rect(METAL3, x - 0.4, -CELL_HEIGHT - 0.22, x + 0.4, VDD_RAIL + 0.22)
        draw.rect(METAL2, x - 0.4, -CELL_HEIGHT - 0.22, x + 0.4, -CELL_HEIGHT + 0.22)
        draw.rect(METAL2, x - 0.4, VDD_RAIL - 0.22, x + 0.4, VDD_RAIL + 0.22)
        for y in (-CELL_HEIGHT, VDD_RAIL):
            for dx in (-0.22, 0.22):
                draw.via1(x + dx, y)
                draw.via2(x + dx, y)
        draw.via2(x, track_y("VDD"))

    # port labels
    for net, (x, y) in labels.items():
        top.add(gdstk.Label(net, (x, y), layer=METAL2_TEXT[0], texttype=METAL2_TEXT[1]))
    top.add(gdstk.Label("VSS", (0.0, 0.0), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    top.add(gdstk.Label("VDD", (0.0, VDD_RAIL), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))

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

"""Draws the core's blocks on SKY130 layers into build/gds/{cell}.gds."""

import argparse
import math
import os

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, lower and upper metal enclosure
CUTS = {
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["met1", "met2", "met3", "met4"]

SD = 0.29
GATE_GAP = 0.25
GATE_BAR = 0.37
TAP_GAP = 0.4
TAP_HEIGHT = 0.47
STACK_GAP = 1.0

# sizes of the two cores, MIM sides, resistor lengths and M3's devices in series in um
CORES = {
    "lna_core": {
        "m1_fingers": 40, "m2_fingers": 20, "ce_side": 23.4, "cin_side": 30.0, "cin_units": 6,
        "rref1": 3.95, "rref2": 5.5, "m3_devices": 1, "m3_width": 3.05, "m3_fingers": 2,
    },
    "lna_core_half": {
        "m1_fingers": 40, "m2_fingers": 20, "ce_side": 20.0, "cin_side": 26.8, "cin_units": 6,
        "rref1": 8.6, "rref2": 13.6, "m3_devices": 2, "m3_width": 8.16, "m3_fingers": 6,
    },
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """Rectangle in um with its layer, as returned for every terminal."""

    def __init__(self, layer, x0, y0, x1, y1):
        self.layer = layer
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def cx(self):
        return snap((self.x0 + self.x1) / 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) / 2)

    def __repr__(self):
        return f"Box({self.layer!r}, {self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Sheet:
    """One cell being drawn."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layer_index = {}

    def index(self, key):
        if key not in self.layer_index:
            layer, datatype = LAYERS[key] if key in LAYERS else LABELS[key[:-6]]
            self.layer_index[key] = self.layout.layer(layer, datatype)
        return self.layer_index[key]

    def rect(self, layer, x0, y0, x1, y1):
        box = Box(layer, x0, y0, x1, y1)
        if box.x1 > box.x0 and box.y1 > box.y0:
            self.cell.shapes(self.index(layer)).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer + ".label")).insert(db.DText(text, snap(x), snap(y)))


def count(span, size, space, margin):
    """Number of cuts of one size and spacing that fit in a span with a margin at each end."""
    return max(1, int(math.floor((span - 2 * margin - size) / (size + space) + 1e-6)) + 1)


def cut_row(sheet, layer, x0, x1, y0, y1, size, space, margin_x, margin_y):
    """Centred array of square cuts inside a rectangle."""
    columns = count(x1 - x0, size, space, margin_x)
    rows = count(y1 - y0, size, space, margin_y)
    pitch = size + space
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            sheet.rect(layer, x, y, x + size, y + size)


# wires and vias

def wire(sheet, layer, x0, y0, x1, y1, width):
    """Straight wire between two points on one axis, with square ends half a width past them."""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        return sheet.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x1 - x0) < 1e-9:
        return sheet.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("wires are straight")


def via(sheet, x0, y0, x1, y1, bottom="met1", top="met4"):
    """Via stack filling a rectangle, with a pad of every metal from bottom to top."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        sheet.rect(METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cut, size, space, lower, upper = CUTS[METALS[level]]
        margin = max(lower, upper)
        cut_row(sheet, cut, x0, x1, y0, y1, size, space, margin, margin)
    return Box(top, x0, y0, x1, y1)


def via_at(sheet, x, y, bottom="met1", top="met4", size=0.6):
    half = size / 2
    return via(sheet, x - half, y - half, x + half, y + half, bottom, top)


# diffusion and poly contacts

def licons(sheet, x0, x1, y0, y1, margin_x=0.06, margin_y=0.06):
    cut_row(sheet, "licon", x0, x1, y0, y1, 0.17, 0.17, margin_x, margin_y)


def mcons(sheet, x0, x1, y0, y1):
    cut_row(sheet, "mcon", x0, x1, y0, y1, 0.17, 0.19, 0.0, 0.0)


def tap(sheet, x0, y0, x1, y1, kind="p"):
    """Substrate (kind p) or well (kind n) tap strip with li and met1 on top."""
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    licons(sheet, x0, x1, y0, y1, 0.12, 0.12)
    sheet.rect("li", x0 + 0.04, y0 + 0.08, x1 - 0.04, y1 - 0.08)
    mcons(sheet, x0 + 0.12, x1 - 0.12, y0 + 0.12, y1 - 0.12)
    return sheet.rect("met1", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)


# transistors

def mos(sheet, x, y, w, nf, kind="n", l=0.15, gate="bottom", body=True):
    """Multi-finger nfet_01v8 (kind n) or pfet_01v8 (kind p), diffusion's lower left corner at (x, y).

    Fingers are vertical at a pitch of l + 0.29, sources first (S D S ...). With one finger the
    source and drain are met1 columns, otherwise met2 bars over the lower (source) and upper
    (drain) part of the fingers. The gate is a met1 bar under the fingers, or above as well
    with gate="both". The body tap runs above the device, or below with gate="top".
    """
    finger = snap(w / nf)
    pitch = l + SD
    right = x + nf * pitch + SD
    top = y + finger
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.rect("diff", x, y, right, top)
    sheet.rect(implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)

    sides = {"bottom": ["bottom"], "top": ["top"], "both": ["bottom", "top"]}[gate]
    poly_low = y - GATE_GAP - GATE_BAR if "bottom" in sides else y - 0.13
    poly_high = top + GATE_GAP + GATE_BAR if "top" in sides else top + 0.13
    for finger_index in range(nf):
        left = x + SD + finger_index * pitch
        sheet.rect("poly", left, poly_low, left + l, poly_high)

    gate_bars = []
    for side in sides:
        bar_low = y - GATE_GAP - GATE_BAR if side == "bottom" else top + GATE_GAP
        bar_high = bar_low + GATE_BAR
        bar_left, bar_right = x + SD, right - SD
        if bar_right - bar_left < 0.33:
            centre = (bar_left + bar_right) / 2
            bar_left, bar_right = centre - 0.165, centre + 0.165
        sheet.rect("poly", bar_left, bar_low, bar_right, bar_high)
        middle = (bar_low + bar_high) / 2
        columns = count(bar_right - bar_left, 0.17, 0.17, 0.08)
        span = (columns - 1) * 0.34 + 0.17
        first = snap((bar_left + bar_right) / 2 - span / 2)
        for column in range(columns):
            sheet.rect("licon", first + column * 0.34, middle - 0.085, first + column * 0.34 + 0.17, middle + 0.085)
        sheet.rect("npc", first - 0.1, middle - 0.185, first + span + 0.1, middle + 0.185)
        sheet.rect("li", first - 0.08, middle - 0.085, first + span + 0.08, middle + 0.085)
        mcons(sheet, first - 0.08, first + span + 0.08, middle - 0.085, middle + 0.085)
        metal_left = min(first - 0.08, x)
        metal_right = max(first + span + 0.08, right)
        gate_bars.append(sheet.rect("met1", metal_left, middle - 0.145, metal_right, middle + 0.145))

    columns = []
    for column in range(nf + 1):
        centre = x + column * pitch + SD / 2
        licons(sheet, centre - 0.085, centre + 0.085, y, top, 0.0, 0.06)
        rows = count(finger, 0.17, 0.17, 0.06)
        licon_low = snap(y + finger / 2 - ((rows - 1) * 0.34 + 0.17) / 2)
        licon_high = licon_low + (rows - 1) * 0.34 + 0.17
        sheet.rect("li", centre - 0.085, licon_low - 0.08, centre + 0.085, licon_high + 0.08)
        mcons(sheet, centre - 0.085, centre + 0.085, max(licon_low - 0.08, y + 0.06), min(licon_high + 0.08, top - 0.06))
        columns.append(sheet.rect("met1", centre - 0.13, y, centre + 0.13, top))

    terminals = {"g": gate_bars[0], "gates": gate_bars}
    if nf == 1:
        terminals["s"], terminals["d"] = columns
    else:
        if finger < 0.9:
            raise ValueError("fingers under 0.9 um leave no room for both met2 bars")
        height = min(0.5, snap((finger - 0.2) / 2))
        for name, low in (("s", y + 0.05), ("d", top - 0.05 - height)):
            bar = sheet.rect("met2", x, low, right, low + height)
            for column in range(nf + 1):
                if (column % 2 == 0) == (name == "s"):
                    centre = x + column * pitch + SD / 2
                    cut_row(sheet, "via1", centre - 0.13, centre + 0.13, low, low + height, 0.15, 0.17, 0.055, 0.085)
            terminals[name] = bar

    well_low, well_high = y - 0.18, top + 0.18
    if body:
        if gate == "top":
            tap_high = y - TAP_GAP
            tap_low = tap_high - TAP_HEIGHT
        else:
            tap_low = (poly_high if "top" in sides else top) + TAP_GAP
            tap_high = tap_low + TAP_HEIGHT
        terminals["b"] = tap(sheet, x, tap_low, right, tap_high, "n" if kind == "p" else "p")
        well_low, well_high = min(well_low, tap_low - 0.18), max(well_high, tap_high + 0.18)
    if kind == "p":
        sheet.rect("nwell", x - 0.18, well_low, right + 0.18, well_high)
    terminals["box"] = Box("diff", x, y, right, top)
    return terminals


def nfet(sheet, x, y, w, nf, **options):
    return mos(sheet, x, y, w, nf, "n", **options)


def pfet(sheet, x, y, w, nf, **options):
    return mos(sheet, x, y, w, nf, "p", **options)


# MIM capacitor

def mim(sheet, x, y, w, l, plate=0.2, top_margin=0.0):
    """cap_mim_m3_1 with its capm's lower left corner at (x, y).

    The met4 top plate (first terminal) covers the capm, grown by top_margin, and the met3 bottom
    plate encloses the capm by plate on every side.
    """
    sheet.rect("capm", x, y, x + w, y + l)
    cut_row(sheet, "via3", x, x + w, y, y + l, 0.2, 0.2, 0.3, 0.3)
    top = sheet.rect("met4", x - top_margin, y - top_margin, x + w + top_margin, y + l + top_margin)
    bottom = sheet.rect("met3", x - plate, y - plate, x + w + plate, y + l + plate)
    return {"top": top, "bottom": bottom, "box": Box("capm", x, y, x + w, y + l)}


# high-resistance poly

HEAD = 2.0
STRIP_GAP = 0.48


def split(length, strips):
    """Strip lengths on a 0.01 um grid that add up to length."""
    unit = round(length * 100)
    base, extra = divmod(unit, strips)
    return [(base + (1 if index < extra else 0)) / 100 for index in range(strips)]


def res_high_po(sheet, x, y, w, length, strips=1):
    """res_high_po of width w (0.35 or 0.69) as vertical strips in series, body from y to y + body.

    Strip i starts at x + i (w + 0.48). Heads of 2 um slots sit beyond each end of the body, and
    li joins neighbouring strips at alternate ends. Terminals a (first strip, bottom) and b are
    met1 pads on the heads.
    """
    lengths = split(length, strips)
    body = max(lengths)
    pitch = w + STRIP_GAP
    right = x + strips * pitch - STRIP_GAP
    heads = []
    for index, strip_length in enumerate(lengths):
        left = x + index * pitch
        end = y + strip_length
        sheet.rect("poly", left, y - HEAD - 0.08, left + w, end + HEAD + 0.08)
        sheet.rect("polyres", left, y, left + w, end)
        centre = left + w / 2
        strip_heads = []
        for low, high in ((y - HEAD, y), (end, end + HEAD)):
            sheet.rect("licon", centre - 0.095, low, centre + 0.095, high)
            strip_heads.append(sheet.rect("li", left, low - 0.08, left + w, high + 0.08))
        heads.append(strip_heads)
    sheet.rect("rpm", x - 0.46, y - HEAD - 0.28, max(right + 0.46, x + 0.81), y + body + HEAD + 0.28)
    sheet.rect("psdm", x - 0.11, y - HEAD - 0.19, right + 0.11, y + body + HEAD + 0.19)
    sheet.rect("npc", x - 0.095, y - HEAD - 0.175, right + 0.095, y + body + HEAD + 0.175)

    for index in range(strips - 1):
        end = index % 2
        first, second = heads[index][1 - end], heads[index + 1][1 - end]
        if end == 0:
            sheet.rect("li", first.x0, first.y0, second.x1, first.y1)
        else:
            sheet.rect("li", first.x0, second.y0, second.x1, second.y1)

    terminals = {}
    last = strips - 1
    ends = (("a", heads[0][0]), ("b", heads[last][1 if last % 2 == 0 else 0]))
    for name, head in ends:
        mcons(sheet, head.cx - 0.085, head.cx + 0.085, head.y0 + 0.1, head.y1 - 0.1)
        terminals[name] = sheet.rect("met1", head.cx - 0.125, head.y0 + 0.025, head.cx + 0.125, head.y1 - 0.025)
    terminals["box"] = Box("rpm", x - 0.46, y - HEAD - 0.28, right + 0.46, y + body + HEAD + 0.28)
    return terminals


# tank_bank

UNIT = 6.28
PITCH_X = 8.0
PITCH_Y = 8.6
TAB = 0.8
EXTENSION = 1.0
TRACK = 0.6
TRACK_OFFSETS = [0.5 + 1.32 * index for index in range(5)]
VSS_TRACK = 4
BAR = 0.6
BAR_PITCH = 2.0
BAR_ORDER = [3, 2, 1, 0, VSS_TRACK]
MIM_CLEARANCE = 1.3

# bottom row first; S is the spare unit, which pairs with bit 0 about the centre
PATTERN = ["3213", "2330", "S332", "3123"]

SWITCHES = {0: (22, 4), 1: (44, 8), 2: (88, 16), 3: (176, 32)}
INPUT_STAGE = {bit: (0.42, 0.84) for bit in range(4)}
OUTPUT_STAGE = {0: (1, 2), 1: (1, 2), 2: (2, 4), 3: (2, 4)}
BIAS = {0: (367, 10), 1: (183, 6), 2: (92, 4), 3: (46, 2)}
SWITCH_GAP = {3: 0, 2: 2, 1: 3, 0: 4}
FIXED = [30, 17.69]


def inverter(sheet, x, gate_y, wn, wp):
    """nfet above pfet sharing one gate bar centred on gate_y, drains joined in met2 at x + 0.585."""
    lower = pfet(sheet, x, gate_y - 0.435 - wp, wp, 1, gate="top")
    upper = nfet(sheet, x, gate_y + 0.435, wn, 1)
    wire(sheet, "met1", upper["s"].cx, upper["s"].y1, upper["s"].cx, upper["b"].cy, 0.26)
    wire(sheet, "met1", lower["s"].cx, lower["s"].y0, lower["s"].cx, lower["b"].cy, 0.26)
    for device in (upper, lower):
        drain = device["d"]
        cut_row(sheet, "via1", drain.x0, drain.x1, drain.y0, drain.y1, 0.15, 0.17, 0.055, 0.085)
    out = sheet.rect("met2", upper["d"].x0 - 0.02, lower["d"].y0, upper["d"].x1 + 0.02, upper["d"].y1)
    return {"in": upper["g"], "out": out, "vss": upper["b"], "vdd": lower["b"], "n": upper, "p": lower}


def tank_bank(layout):
    sheet = Sheet(layout, "tank_bank")
    x0, y0 = 0.0, 0.0

    def capm_x(column):
        return x0 + column * PITCH_X

    def capm_y(row):
        return y0 + row * PITCH_Y

    # unit array with its dummy ring
    net_of = {}
    for row in range(6):
        for column in range(6):
            if 1 <= row <= 4 and 1 <= column <= 4:
                symbol = PATTERN[row - 1][column - 1]
                net_of[row, column] = VSS_TRACK if symbol == "S" else int(symbol)
            else:
                net_of[row, column] = None

    bar_top = capm_y(0) - TAB - MIM_CLEARANCE
    bars = {}
    for index, net in enumerate(BAR_ORDER):
        high = bar_top - index * BAR_PITCH
        bars[net] = (high - BAR, high)

    # Magic refuses via2 under a capm, so every bottom plate has a tab below its unit for the via
    # down to its track. Dummies join their top plate to their own bottom plate on an outward
    # extension, and LVS drops them as shorted devices.
    for (row, column), net in net_of.items():
        x, y = capm_x(column), capm_y(row)
        mim(sheet, x, y, UNIT, UNIT)
        sheet.rect("met3", x - 0.2, y - TAB, x + UNIT + 0.2, y)
        track = VSS_TRACK if net is None else net
        centre = x + TRACK_OFFSETS[track]
        via(sheet, centre - TRACK / 2, y - TAB, centre + TRACK / 2, y - 0.2, "met2", "met3")
        if net is None:
            if column in (0, 5):
                side = -1 if column == 0 else 1
                edge = x if side < 0 else x + UNIT
                outer = edge + side * EXTENSION
                sheet.rect("met3", edge, y - 0.2, outer, y + UNIT + 0.2)
                sheet.rect("met4", edge, y, outer, y + UNIT)
                cut_row(sheet, "via3", min(edge + side * 0.4, outer - side * 0.1), max(edge + side * 0.4, outer - side * 0.1),
                        y, y + UNIT, 0.2, 0.2, 0.0, 0.3)
            elif row == 0:
                sheet.rect("met4", x, y - TAB, x + UNIT, y)
                cut_row(sheet, "via3", x, x + UNIT, y - TAB, y - 0.4, 0.2, 0.2, 0.3, 0.0)
            else:
                sheet.rect("met3", x - 0.2, y + UNIT, x + UNIT + 0.2, y + UNIT + EXTENSION)
                sheet.rect("met4", x, y + UNIT, x + UNIT, y + UNIT + EXTENSION)
                cut_row(sheet, "via3", x, x + UNIT, y + UNIT + 0.4, y + UNIT + 0.9, 0.2, 0.2, 0.3, 0.0)

    # Each track stops at the highest unit of its net in the column, so that the routing load on
    # every switch node grows with its number of units and the steps stay even.
    reach = {}
    for (row, column), net in net_of.items():
        track = VSS_TRACK if net is None else net
        reach[column, track] = max(reach.get((column, track), 0), row)
    taps = {net: [] for net in bars}
    for (column, net), row in reach.items():
        centre = capm_x(column) + TRACK_OFFSETS[net]
        low, high = bars[net]
        sheet.rect("met2", centre - TRACK / 2, low, centre + TRACK / 2, capm_y(row) - 0.2)
        via(sheet, centre - TRACK / 2, low, centre + TRACK / 2, high, "met2", "met3")
        taps[net].append(centre)

    # ld bus over the active units
    bus = sheet.rect("met4", capm_x(1) - 0.6, capm_y(1) - 0.6, capm_x(4) + UNIT + 0.6, capm_y(4) + UNIT + 0.6)
    sheet.label("met4", "ld", bus.cx, bus.cy)

    # fixed part beside the array
    dummy_edge = capm_x(5) + UNIT + EXTENSION
    fixed_x = dummy_edge + 0.2 + MIM_CLEARANCE + 0.2
    spine_x = dummy_edge + 0.5
    fixed_y = capm_y(0)
    fixed = []
    for side in FIXED:
        fixed.append(mim(sheet, fixed_x, fixed_y, side, side))
        fixed_y += side + 0.4 + MIM_CLEARANCE + 0.2
    fixed.reverse()
    spine = sheet.rect("met4", spine_x, fixed[-1]["box"].y0, fixed_x + 1.0, fixed[0]["box"].y1)
    for row in (1, 2, 3):
        middle = capm_y(row) + UNIT + (PITCH_Y - UNIT) / 2
        sheet.rect("met4", bus.x1 - 0.5, middle - 0.7, spine.x0 + 0.5, middle + 0.7)

    # bars under the array, vss lowest
    left_edge = -38.0
    vss_bar = sheet.rect("met3", left_edge, bars[VSS_TRACK][0], fixed_x + FIXED[1] + 0.2, bars[VSS_TRACK][1])
    sheet.label("met3", "vss", vss_bar.x1 - 1.0, vss_bar.cy)
    fixed_low = fixed[-1]["bottom"]
    sheet.rect("met3", fixed_low.x0, vss_bar.y0, fixed_low.x1, fixed_low.y0)
    upper_plate, lower_plate = fixed[0]["bottom"], fixed[-1]["bottom"]
    sheet.rect("met3", upper_plate.x0, lower_plate.y1, upper_plate.x0 + 2.0, upper_plate.y0)

    # switches below the bars, each drain up to its bar between two columns
    switch_y = vss_bar.y0 - 0.8 - TAP_GAP - TAP_HEIGHT - max(w / nf for w, nf in SWITCHES.values())
    switches = {}
    for bit, (width, fingers) in SWITCHES.items():
        gap = capm_x(SWITCH_GAP[bit]) + UNIT + (PITCH_X - UNIT) / 2
        span = fingers * 0.44 + SD
        left = snap(gap - span / 2 - 0.22)
        device = nfet(sheet, left, switch_y, width, fingers)
        switches[bit] = device
        drain = device["d"]
        low, high = bars[bit]
        sheet.rect("met2", gap - 0.3, drain.y0, gap + 0.3, high)
        via(sheet, gap - 0.3, low, gap + 0.3, high, "met2", "met3")
        taps[bit].append(gap)
        body = device["b"]
        stub = body.x1 - 0.5
        vss_tracks = [capm_x(column) + TRACK_OFFSETS[VSS_TRACK] for column in range(6)]
        while any(abs(stub - other) < 0.75 for other in vss_tracks + [gap]):
            stub -= 0.25
        via(sheet, stub - 0.3, body.y0, stub + 0.3, body.y1, "met1", "met2")
        sheet.rect("met2", stub - 0.3, body.y0, stub + 0.3, vss_bar.y1)
        via(sheet, stub - 0.3, vss_bar.y0, stub + 0.3, vss_bar.y1, "met2", "met3")
        source = device["s"]
        for index in range(max(1, int((source.x1 - source.x0) // 3))):
            centre = source.x0 + 1.0 + index * 3
            via(sheet, centre - 0.3, source.y0, centre + 0.3, source.y1, "met2", "met4")
        link = body.x0 + 1.5
        sheet.rect("met4", link - 0.4, source.y0, link + 0.4, vss_bar.y1)
        via(sheet, link - 0.4, vss_bar.y0, link + 0.4, vss_bar.y1, "met3", "met4")
    first = min(device["s"].x0 for device in switches.values())
    last = max(device["s"].x1 for device in switches.values())
    sources = switches[3]["s"]
    sheet.rect("met4", first, sources.y0, last, sources.y1)

    # bias resistors and drivers left of the array
    resistor_y = bar_top + 3.0
    gate_y = switch_y + 2.0
    cursor = left_edge + 1.5
    drivers = {}
    for bit in (3, 2, 1, 0):
        length, strips = BIAS[bit]
        resistor = res_high_po(sheet, cursor, resistor_y, 0.35, length, strips)
        first_pad = via_at(sheet, resistor["a"].cx, resistor["a"].y0 + 0.3, "met1", "met2")
        last_pad = via_at(sheet, resistor["b"].cx, resistor["b"].y0 + 0.3, "met1", "met2")
        low, high = bars[bit]
        sheet.rect("met2", first_pad.cx - 0.15, low, first_pad.cx + 0.15, first_pad.y1)
        via(sheet, first_pad.cx - 0.3, low, first_pad.cx + 0.3, high, "met2", "met3")
        taps[bit].append(first_pad.cx)

        input_x = snap(last_pad.cx - 1.3)
        output_x = input_x + 2.73
        wn, wp = INPUT_STAGE[bit]
        first_stage = inverter(sheet, input_x, gate_y, wn, wp)
        wn, wp = OUTPUT_STAGE[bit]
        second_stage = inverter(sheet, output_x, gate_y, wn, wp)
        sheet.rect("met2", last_pad.x0 + 0.1, gate_y - 0.2, last_pad.x1 - 0.1, last_pad.y1)
        sheet.rect("met2", first_stage["out"].x0, gate_y - 0.2, output_x - 0.45, gate_y + 0.2)
        sheet.rect("met1", output_x - 0.9, gate_y - 0.145, output_x + 0.2, gate_y + 0.145)
        via(sheet, output_x - 0.9, gate_y - 0.2, output_x - 0.45, gate_y + 0.2, "met1", "met2")
        entry = sheet.rect("met1", input_x - 1.2, gate_y - 0.145, input_x + 0.2, gate_y + 0.145)
        sheet.label("met1", f"b{bit}", entry.x0 + 0.2, entry.cy)
        for stage, stub in ((first_stage, input_x - 0.6), (second_stage, output_x + 0.73 + 0.6)):
            body = stage["vss"]
            sheet.rect("met1", min(stub - 0.3, body.x0), body.y0, max(stub + 0.3, body.x1), body.y1)
            via(sheet, stub - 0.3, body.y0, stub + 0.3, body.y1, "met1", "met2")
            sheet.rect("met2", stub - 0.3, body.y0, stub + 0.3, vss_bar.y1)
            via(sheet, stub - 0.3, vss_bar.y0, stub + 0.3, vss_bar.y1, "met2", "met3")
        drivers[bit] = (first_stage, second_stage)
        cursor = max(resistor["box"].x1 + 0.54, output_x + 0.73 + 2.5)

    if cursor > -2.0:
        raise ValueError(f"drivers and resistors reach x = {cursor:.2f}, into the array")

    for net in range(4):
        low, high = bars[net]
        sheet.rect("met3", min(taps[net]) - 0.3, low, max(taps[net]) + 0.3, high)

    # vdd rail under the drivers
    rail_y = min(stage["vdd"].y0 for pair in drivers.values() for stage in pair) - 0.8
    rail = sheet.rect("met1", left_edge, rail_y - 0.4, cursor, rail_y + 0.4)
    sheet.label("met1", "vdd", rail.x0 + 1.0, rail.cy)
    for pair in drivers.values():
        for stage in pair:
            body = stage["vdd"]
            sheet.rect("met1", body.x0, rail.y1 - 0.1, body.x0 + 0.4, body.y0 + 0.1)

    # gate lines from drivers to switches
    for bit in range(4):
        line_y = rail_y - 1.6 - bit * 1.2
        out = drivers[bit][1]["out"]
        riser = switches[bit]["g"].x0 + 1.0
        sheet.rect("met3", out.cx - 0.3, line_y - 0.3, riser + 0.3, line_y + 0.3)
        sheet.rect("met2", out.cx - 0.15, line_y - 0.3, out.cx + 0.15, out.y0 + 0.1)
        via(sheet, out.cx - 0.3, line_y - 0.3, out.cx + 0.3, line_y + 0.3, "met2", "met3")
        gate = switches[bit]["g"]
        via(sheet, riser - 0.3, line_y - 0.3, riser + 0.3, line_y + 0.3, "met2", "met3")
        sheet.rect("met2", riser - 0.3, line_y, riser + 0.3, gate.y1)
        via(sheet, riser - 0.3, gate.y0, riser + 0.3, gate.y1, "met1", "met2")

    return sheet


# lna_core and lna_core_half

MIM_GAP = 1.0
PLATE = 0.2
LARGE_UNIT = 30.0
# width of the M1 row with its dummies and gate straps, which Ce spans at its drawn size
ROW_SPAN = 23.4
CBN_SIDE = 20.0
# width of each finger of M1 and M2
FINGER = 2.0
# other met3 keeps 1.2 um from a bottom plate (capm grown by 0.14), so routing starts this far from a capm
PLATE_CLEAR = 1.4

TRACKS = ["vss", "vdd", "en", "fast", "enb", "fastb", "top", "cg", "vbn", "g1"]
TRACK_PITCH = 1.1
TRACK_WIDTH = 0.5
RISER = 0.4


class Bias:
    """Horizontal met3 tracks, one a net, with met2 risers that drop onto them."""

    def __init__(self, sheet, x0, y0):
        self.sheet = sheet
        self.x0 = x0
        self.y0 = y0
        self.cursor = x0 + 0.4

    def track_y(self, net):
        return snap(self.y0 + TRACKS.index(net) * TRACK_PITCH)

    def take(self, space=0.9):
        x = snap(self.cursor + RISER / 2)
        self.cursor += space
        return x

    def riser(self, x, y_top, net, layer="met2"):
        """met2 from y_top down to the net's track, entered from layer at the top."""
        y = self.track_y(net)
        self.sheet.rect("met2", x - RISER / 2, y, x + RISER / 2, y_top)
        via_at(self.sheet, x, y, "met2", "met3")
        if layer == "met1":
            via_at(self.sheet, x, y_top, "met1", "met2", 0.4)

    def finish(self, x1):
        for net in TRACKS:
            y = self.track_y(net)
            self.sheet.rect("met3", self.x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
        return x1


def hline(sheet, layer, x0, x1, y, height):
    return sheet.rect(layer, min(x0, x1), y - height / 2, max(x0, x1), y + height / 2)


def gate_exit(sheet, bar, x, bias, net):
    """Gate bar (met1) carried sideways to a riser at x."""
    hline(sheet, "met1", bar.x0 if x < bar.x0 else bar.x1, x, bar.cy, 0.29)
    bias.riser(x, bar.cy, net, "met1")


def bar_exit(sheet, bar, x, bias, net):
    """met2 source or drain bar carried sideways to a riser at x."""
    end = bar.x0 if x < bar.x0 else bar.x1
    hline(sheet, "met2", end, x, bar.cy, bar.y1 - bar.y0)
    bias.riser(x, bar.y1, net)


def tap_exit(sheet, body, x, bias, net):
    hline(sheet, "met1", body.x0 if x < body.x0 else body.x1, x, body.cy, body.y1 - body.y0)
    bias.riser(x, body.cy, net, "met1")


def column_exit(sheet, column, x, y, bias, net):
    """met1 column of a single-finger device carried sideways at height y."""
    hline(sheet, "met1", column.cx, x, y, 0.26)
    bias.riser(x, y, net, "met1")


def bias_device(sheet, bias, row_y, kind, width, fingers, gate_net, source_net, drain_net, after=1.0):
    """One transistor of the bias row, its body, gate and source risers to the left, drain to the right."""
    tap_x = bias.take()
    gate_x = bias.take()
    source_x = bias.take()
    x = snap(bias.cursor + (0.6 if kind == "n" else 1.0))
    device = (nfet if kind == "n" else pfet)(sheet, x, row_y, width, fingers)
    tap_exit(sheet, device["b"], tap_x, bias, "vss" if kind == "n" else "vdd")
    gate_exit(sheet, device["g"], gate_x, bias, gate_net)
    if fingers == 1:
        column_exit(sheet, device["s"], source_x, device["s"].cy, bias, source_net)
    else:
        bar_exit(sheet, device["s"], source_x, bias, source_net)
    bias.cursor = device["box"].x1 + 0.6
    drain_x = bias.take()
    if fingers == 1:
        column_exit(sheet, device["d"], drain_x, device["d"].cy, bias, drain_net)
    else:
        bar_exit(sheet, device["d"], drain_x, bias, drain_net)
    bias.cursor += after
    return device


def lna_core(layout, name, m1_fingers, m2_fingers, ce_side, cin_side, cin_units, rref1, rref2,
             m3_devices, m3_width, m3_fingers):
    sheet = Sheet(layout, name)

    # input DC block, units in two columns on one bottom plate (g1) under one top sheet (rfin)
    if cin_units % 2:
        raise ValueError("Cin is drawn in two columns of equal units")
    cin_x = [1.0, 1.0 + cin_side + MIM_GAP]
    cin_y = [1.0 + row * (cin_side + MIM_GAP) for row in range(cin_units // 2)]
    for x in cin_x:
        for y in cin_y:
            mim(sheet, x, y, cin_side, cin_side, PLATE)
    cin_right = cin_x[1] + cin_side
    cin_top = cin_y[-1] + cin_side
    sheet.rect("met3", 0.8, 0.8, cin_right + 1.4, cin_top + PLATE)
    rfin = sheet.rect("met4", 1.0, 1.0, cin_right, cin_top)
    sheet.label("met4", "rfin", rfin.x0 + 2.0, rfin.cy)

    # Ce under M1, gate (top) and source (bottom plate) straps meet it from above
    ce_x = snap(cin_right + PLATE + PLATE_CLEAR + 1.6)
    ce_y = 1.0
    ce = mim(sheet, ce_x, ce_y, ce_side, ce_side, PLATE)
    sheet.label("met3", "ls", ce["bottom"].cx, ce["bottom"].y0 + 1.0)
    link = via(sheet, cin_right + 0.5, ce_y, cin_right + 1.3, ce_y + ce_side, "met3", "met4")
    sheet.rect("met4", link.x0, ce_y, ce_x, ce_y + ce_side)

    # M1 fed from both ends, and a shorted dummy finger beyond each end
    m1_width = m1_fingers * 0.44 + 0.29
    span = max(ce_side, ROW_SPAN)
    centre = ce_x + span / 2
    m1_x = snap(centre - m1_width / 2)
    m1_y = snap(ce_y + ce_side + 0.14 + 1.2 + 0.85)
    m1 = nfet(sheet, m1_x, m1_y, m1_fingers * FINGER, m1_fingers, gate="both")
    source, drain, tap_m1 = m1["s"], m1["d"], m1["b"]
    for side in (-1, 1):
        dummy_x = m1_x - 0.27 - 0.73 if side < 0 else m1["box"].x1 + 0.27
        dummy = nfet(sheet, dummy_x, m1_y, FINGER, 1, gate="both", body=False)
        sheet.rect("met1", dummy_x, dummy["gates"][0].y0, dummy_x + 0.73, tap_m1.y1)
        sheet.rect("met1", min(dummy_x, tap_m1.x0), tap_m1.y0, max(dummy_x + 0.73, tap_m1.x1), tap_m1.y1)
        sheet.rect("nsdm", min(dummy_x, m1_x), m1_y - 0.125, max(dummy_x + 0.73, m1_x), m1_y + FINGER + 0.125)

    # source bar to the bottom plate of Ce over the full width
    via(sheet, source.x0, source.y0, source.x1, source.y1, "met2", "met3")
    sheet.rect("met3", source.x0, ce["bottom"].y1 - 0.1, source.x1, source.y1)

    # gate bars to met4 straps left and right of the row, down onto the top plate of Ce
    straps = {}
    sheet.rect("met4", ce_x, ce_y + ce_side - 1.0, ce_x + span, ce_y + ce_side)
    for side in (-1, 1):
        strap_x = ce_x + 0.8 if side < 0 else ce_x + span - 0.8
        straps[side] = strap_x
        top_bar = m1["gates"][1]
        sheet.rect("met4", strap_x - 0.8, ce_y + ce_side - 1.0, strap_x + 0.8, top_bar.y1 + 0.3)
        for bar in m1["gates"]:
            inner = bar.x0 + 2.05 if side < 0 else bar.x1 - 2.05
            pad = (bar.x0 + 0.05, inner) if side < 0 else (inner, bar.x1 - 0.05)
            via(sheet, pad[0], bar.cy - 0.2, pad[1], bar.cy + 0.2, "met1", "met2")
            hline(sheet, "met2", pad[0] if side > 0 else pad[1], strap_x, bar.cy, 0.4)
            via(sheet, strap_x - 0.7, bar.cy - 0.4, strap_x + 0.7, bar.cy + 0.4, "met2", "met4")

    # M2 in its own row, drain bar of M1 up to its source bar
    m2_width = m2_fingers * 0.44 + 0.29
    m2_x = snap(centre - m2_width / 2)
    m2_y = snap(tap_m1.y1 + 0.06 + 0.4 + 0.62)
    m2 = nfet(sheet, m2_x, m2_y, m2_fingers * FINGER, m2_fingers)
    for index in range(int((m2_width - 0.6) // 2.0) + 1):
        x = m2_x + 0.6 + index * 2.0
        sheet.rect("met2", x - 0.3, drain.y0, x + 0.3, m2["s"].y1)
    tap_m2 = m2["b"]
    post = m2_x - 1.0
    sheet.rect("met1", post - 0.2, tap_m2.y0, tap_m2.x0 + 0.2, tap_m2.y1)
    sheet.rect("met1", post - 0.2, tap_m1.y0, post + 0.2, tap_m2.y1)

    # output coupling above M2, ld on the top plates and rfout on the bottom plates
    cout_x = ce_x
    cout_y = [snap(m2["d"].y1 + 0.7 + 1.34), 0]
    cout_y[1] = cout_y[0] + LARGE_UNIT + MIM_GAP
    for y in cout_y:
        mim(sheet, cout_x, y, LARGE_UNIT, LARGE_UNIT, PLATE)
    sheet.rect("met3", cout_x - PLATE, cout_y[0] - PLATE, cout_x + LARGE_UNIT + PLATE, cout_y[1] + LARGE_UNIT + PLATE)
    ld = sheet.rect("met4", cout_x, cout_y[0], cout_x + LARGE_UNIT, cout_y[1] + LARGE_UNIT)
    via(sheet, m2["d"].x0, m2["d"].y0, m2["d"].x1, m2["d"].y1, "met2", "met4")
    sheet.rect("met4", m2["d"].x0, m2["d"].y0, m2["d"].x1, cout_y[0])
    sheet.label("met4", "ld", ld.cx, ld.y1 - 2.0)
    sheet.label("met3", "rfout", cout_x + LARGE_UNIT, ld.cy)

    # bias tracks right of Ce
    bias_x = snap(ce_x + span + PLATE_CLEAR)
    bias = Bias(sheet, bias_x, 1.5)

    # g1 from the right strap to its track
    g1_x = bias.take()
    tab_y = m1["gates"][0].cy
    sheet.rect("met4", straps[1], tab_y - 0.4, g1_x + 0.4, tab_y + 0.4)
    via_at(sheet, g1_x, tab_y, "met2", "met4", 0.8)
    bias.riser(g1_x, tab_y, "g1")

    # cascode gate from M2's bar
    cg_x = bias.take()
    gate_exit(sheet, m2["g"], cg_x, bias, "cg")

    # M1 and M2 taps
    vss_x = bias.take()
    sheet.rect("met1", tap_m1.x1, tap_m1.y0, vss_x + 0.2, tap_m1.y1)
    bias.riser(vss_x, tap_m1.cy, "vss", "met1")

    # mirror beside M1, one device or a stack in series from vss (left) up to vbn (right)
    m3_vss = vss_x
    x = snap(bias.cursor + 0.5)
    stack = []
    for _ in range(m3_devices):
        stack.append(nfet(sheet, x, m1_y, m3_width, m3_fingers))
        x = snap(stack[-1]["box"].x1 + STACK_GAP)
    bias.cursor = stack[-1]["box"].x1 + 0.6
    bar_exit(sheet, stack[0]["s"], m3_vss, bias, "vss")
    tap_exit(sheet, stack[0]["b"], m3_vss, bias, "vss")

    # The bars alternate along the stack, so that each link joins two bars at one height.
    for index, (lower, upper) in enumerate(zip(stack, stack[1:])):
        bar = "d" if index % 2 == 0 else "s"
        hline(sheet, "met2", lower[bar].x1, upper[bar].x0, lower[bar].cy, lower[bar].y1 - lower[bar].y0)
        hline(sheet, "met1", lower["g"].x1, upper["g"].x0, lower["g"].cy, 0.29)
        hline(sheet, "met1", lower["b"].x1, upper["b"].x0, lower["b"].cy, lower["b"].y1 - lower["b"].y0)
    top = stack[-1]
    vbn_x = bias.take()
    bar_exit(sheet, top["d" if m3_devices % 2 else "s"], vbn_x, bias, "vbn")
    gate_exit(sheet, top["g"], vbn_x, bias, "vbn")

    # devices of the bias in one row above the tracks
    row_y = snap(bias.track_y("g1") + 3.0)

    # risers reserved for the MIMs above, under the first of them
    column_x = snap(cout_x + LARGE_UNIT + PLATE + PLATE_CLEAR + 0.2)
    bias.cursor = max(bias.cursor, column_x + 0.2)
    mim_risers = {"cg": bias.take(1.2), "vss": bias.take(1.2), "vbn": bias.take(1.2)}
    bias.cursor += 0.6

    # Rb, two strips, both heads at the bottom
    rb = res_high_po(sheet, snap(bias.cursor + 0.5), row_y + 2.1, 0.35, 18, strips=2)
    for name, net in (("a", "vbn"), ("b", "g1")):
        pad = rb[name]
        bias.riser(pad.cx, pad.cy, net, "met1")
    bias.cursor = rb["box"].x1 + 1.0

    # Rref1 (top to cg) and Rref2 (cg to vbn), heads at both ends. Each stays one strip, because a
    # fold would add the end resistance of another pair of heads to the reference. A long one ends
    # under the vss plate of Ccg (Rref2 of lna_core_half at Ce 20 um), which only adds capacitance to vss.
    for length, low_net, high_net in ((rref1, "top", "cg"), (rref2, "cg", "vbn")):
        resistor = res_high_po(sheet, snap(bias.cursor + 0.5), row_y + 2.1, 0.69, length)
        low, high = resistor["a"], resistor["b"]
        bias.riser(low.cx, low.cy, low_net, "met1")
        x = snap(resistor["box"].x1 + 0.3)
        hline(sheet, "met1", high.cx, x, high.cy, 0.3)
        bias.riser(x, high.cy, high_net, "met1")
        bias.cursor = x + 1.0

    # fast charge switches across Rb
    bias_device(sheet, bias, row_y, "n", 4, 2, "fast", "g1", "vbn")
    bias_device(sheet, bias, row_y, "p", 8, 2, "fastb", "g1", "vbn")

    # Moff holds the mirror off while disabled
    bias_device(sheet, bias, row_y, "n", 1, 1, "enb", "vss", "vbn")

    # Men, the reference's enable
    bias_device(sheet, bias, row_y, "p", 16, 4, "enb", "vdd", "top", after=1.6)

    # local inverters for en and fast
    for in_net, out_net in (("en", "enb"), ("fast", "fastb")):
        vss_x = bias.take()
        vdd_x = bias.take()
        in_x = bias.take()
        x = snap(bias.cursor + 0.6)
        stage = inverter(sheet, x, row_y + 2.0, 0.42, 0.84)
        tap_exit(sheet, stage["vss"], vss_x, bias, "vss")
        tap_exit(sheet, stage["vdd"], vdd_x, bias, "vdd")
        gate_exit(sheet, stage["in"], in_x, bias, in_net)
        out = stage["out"]
        bias.riser(out.cx, out.y0 + 0.2, out_net)
        bias.cursor = x + 0.73 + 1.6

    right = bias.finish(bias.cursor + 0.5)
    for net in ("vdd", "vss", "en", "fast", "vbn"):
        sheet.label("met3", net, right - 0.5, bias.track_y(net))

    # cascode gate and reference decoupling right of Cout, one vss bottom plate
    for y in cout_y:
        mim(sheet, column_x, y, LARGE_UNIT, LARGE_UNIT, PLATE)
    cbn_x = column_x + LARGE_UNIT + MIM_GAP + 1.2
    mim(sheet, cbn_x, cout_y[0], CBN_SIDE, CBN_SIDE, PLATE)
    sheet.rect("met3", column_x - PLATE, cout_y[0] - PLATE, cbn_x + CBN_SIDE + PLATE, cout_y[1] + LARGE_UNIT + PLATE)
    sheet.rect("met4", column_x, cout_y[0], column_x + LARGE_UNIT, cout_y[1] + LARGE_UNIT)

    # tops and plate down to the tracks
    stack_y = snap(cout_y[0] - 1.4 - 0.5)
    x = mim_risers["cg"]
    sheet.rect("met4", x - 0.4, stack_y - 0.4, x + 0.4, cout_y[0] + 0.5)
    via_at(sheet, x, stack_y, "met2", "met4", 0.8)
    bias.riser(x, stack_y, "cg")
    x = mim_risers["vss"]
    sheet.rect("met3", x - 0.4, stack_y - 0.4, x + 0.4, cout_y[0])
    via_at(sheet, x, stack_y, "met2", "met3", 0.8)
    bias.riser(x, stack_y, "vss")
    x = mim_risers["vbn"]
    low_y = stack_y - 1.2
    plate_x = snap(cbn_x + 1.0)
    sheet.rect("met4", x - 0.4, low_y - 0.4, plate_x + 0.4, low_y + 0.4)
    sheet.rect("met4", plate_x - 0.4, low_y - 0.4, plate_x + 0.4, cout_y[0] + 0.5)
    via_at(sheet, x, low_y, "met2", "met4", 0.8)
    bias.riser(x, low_y, "vbn")

    return sheet


# device test cells

def label_terminals(sheet, device, terminals, suffix=""):
    for name in terminals:
        box = device[name]
        sheet.label(box.layer, name + suffix, box.cx, box.cy)


def device_cells(layout):
    """One small cell for each kind of device, each with its ports labelled."""
    cells = {}

    sheet = Sheet(layout, "test_nfet")
    device = nfet(sheet, 0, 0, 22, 4)
    small = nfet(sheet, 4, 0, 0.42, 1, gate="top")
    wide = nfet(sheet, 0, 10, 80, 40, gate="both")
    label_terminals(sheet, device, "dsg")
    label_terminals(sheet, small, "dsg", "2")
    label_terminals(sheet, wide, "ds", "3")
    sheet.label("met1", "g3", wide["gates"][0].cx, wide["gates"][0].cy)
    sheet.label("met1", "g3", wide["gates"][1].cx, wide["gates"][1].cy)
    wire(sheet, "met1", small["b"].x1 + 0.5, small["b"].cy, small["b"].x1 + 0.5, device["b"].cy, 0.3)
    wire(sheet, "met1", small["b"].x0, small["b"].cy, small["b"].x1 + 0.5, small["b"].cy, 0.3)
    wire(sheet, "met1", -0.8, device["b"].cy, small["b"].x1 + 0.5, device["b"].cy, 0.3)
    wire(sheet, "met1", -0.8, device["b"].cy, -0.8, wide["b"].cy, 0.3)
    wire(sheet, "met1", -0.8, wide["b"].cy, wide["b"].x0 + 0.2, wide["b"].cy, 0.3)
    sheet.label("met1", "vss", device["b"].cx, device["b"].cy)
    cells[sheet.cell.name] = sheet

    sheet = Sheet(layout, "test_pfet")
    device = pfet(sheet, 0, 0, 0.84, 1)
    small = pfet(sheet, 3, 2, 8, 2, gate="top")
    label_terminals(sheet, device, "dsg")
    label_terminals(sheet, small, "dsg", "2")
    wire(sheet, "met1", -0.8, small["b"].cy, small["b"].x0 + 0.2, small["b"].cy, 0.3)
    wire(sheet, "met1", -0.8, small["b"].cy, -0.8, device["b"].cy, 0.3)
    wire(sheet, "met1", -0.8, device["b"].cy, device["b"].x0 + 0.2, device["b"].cy, 0.3)
    sheet.label("met1", "vdd", device["b"].cx, device["b"].cy)
    cells[sheet.cell.name] = sheet

    sheet = Sheet(layout, "test_mim")
    cap = mim(sheet, 0, 0, 6.28, 6.28)
    stack = via(sheet, 9, 2, 10, 3, "met1", "met4")
    wire(sheet, "met4", cap["top"].x1, 2.5, stack.cx, 2.5, 1.0)
    sheet.label("met1", "top", stack.cx, stack.cy)
    plate = via(sheet, 7.0, 1, 8.0, 2, "met1", "met3")
    sheet.rect("met3", cap["bottom"].x1, 1, 8.0, 2)
    sheet.label("met1", "bottom", plate.cx, plate.cy)
    cells[sheet.cell.name] = sheet

    sheet = Sheet(layout, "test_res")
    resistor = res_high_po(sheet, 0, 0, 0.35, 46, strips=2)
    short = res_high_po(sheet, 4, 0, 0.69, 3.95)
    body = tap(sheet, -1, -4, 6, -3.53)
    sheet.label("met1", "a", resistor["a"].cx, resistor["a"].cy)
    sheet.label("met1", "b", resistor["b"].cx, resistor["b"].cy)
    sheet.label("met1", "c", short["a"].cx, short["a"].cy)
    sheet.label("met1", "d", short["b"].cx, short["b"].cy)
    sheet.label("met1", "vss", body.cx, body.cy)
    cells[sheet.cell.name] = sheet
    return cells


def write(layout, sheet, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, sheet.cell.name + ".gds")
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(sheet.cell.cell_index())
    options.select_all_layers()
    layout.write(path, options)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", action="store_true", help="draw the device test cells only")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    if arguments.devices:
        sheets = device_cells(layout)
    else:
        sheets = {name: lna_core(layout, name, **sizes) for name, sizes in CORES.items()}
        sheets["tank_bank"] = tank_bank(layout)
    for sheet in sheets.values():
        print(write(layout, sheet, arguments.out))


if __name__ == "__main__":
    main()

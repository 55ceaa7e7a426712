import math
import os

import pya

KIT_LIBRARY = "SG13_dev"
OUTPUT = "build/gds"

ACTIVE = (1, 0)
POLY = (5, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
THICK_OXIDE = (44, 0)
PIN = 2
LABEL = 25

VIA = 0.19
# the array space of Vn.b1 everywhere, so via arrays of any size pass
VIA_PITCH = 0.48
VIA_MARGIN = 0.06

# pass device, placed as a grid of abutted rfpmosHV cells
PASS_DEVICE = {"w": "200u", "l": "0.45u", "ng": "20"}
PASS_ROWS = 3
PASS_COLUMNS = 4
# spans of the PCell's guard ring and gate ring from its lower left corner
GUARD = (0.66, 0.98)
GATE_RING = (1.34, 1.64)
BAR_WIDTH = 1.0
BARS = 6
BANDS = 6
GAP = 1.0
SPINE = 4.0


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def vias(cell, layer, x1, y1, x2, y2, margin_x=VIA_MARGIN, margin_y=VIA_MARGIN):
    columns = max(1, 1 + int((x2 - x1 - 2 * margin_x - VIA) / VIA_PITCH + 1e-9))
    rows = max(1, 1 + int((y2 - y1 - 2 * margin_y - VIA) / VIA_PITCH + 1e-9))
    left = snap((x1 + x2 - (columns - 1) * VIA_PITCH - VIA) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * VIA_PITCH - VIA) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * VIA_PITCH
            y = bottom + row * VIA_PITCH
            rect(cell, layer, x, y, x + VIA, y + VIA)


def port(cell, layer, name, x1, y1, x2, y2):
    rect(cell, (layer[0], PIN), x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(cell.layout().layer(layer[0], LABEL)).insert(text)


def source_drain_strips(device):
    layout = device.layout()
    strips = pya.Region(device.begin_shapes_rec(layout.layer(*METAL2))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in strips.each()),
                   key=lambda box: box.bottom)
    return boxes[0::2], boxes[1::2]


def draw_pass(layout):
    top = layout.create_cell("bindr_pass")
    device = layout.create_cell("rfpmosHV", KIT_LIBRARY, PASS_DEVICE)
    size = device.dbbox()
    pitch_x, pitch_y = size.width(), size.height()
    width, height = PASS_COLUMNS * pitch_x, PASS_ROWS * pitch_y
    sources, drains = source_drain_strips(device)
    strip_left, strip_right = sources[0].left, sources[0].right

    for row in range(PASS_ROWS):
        for column in range(PASS_COLUMNS):
            top.insert(pya.DCellInstArray(device.cell_index(),
                                          pya.DTrans(column * pitch_x, row * pitch_y)))

    # the cells' thick oxide lies closer than TGO.e allows, so one shape covers the grid
    oxide = device.dbbox_per_layer(layout.layer(*THICK_OXIDE))
    rect(top, THICK_OXIDE, oxide.left, oxide.bottom, width - oxide.left, height - oxide.bottom)

    # source and drain bars on metal3, alternating across each column
    gap = (strip_right - strip_left - BARS * BAR_WIDTH) / BARS
    nets = {"VIN": [], "VOUT": []}
    for column in range(PASS_COLUMNS):
        x0 = column * pitch_x
        for bar in range(BARS):
            left = snap(x0 + strip_left + gap / 2 + bar * (BAR_WIDTH + gap))
            net, strips = ("VIN", sources) if bar % 2 == 0 else ("VOUT", drains)
            nets[net].append((left, left + BAR_WIDTH))
            for row in range(PASS_ROWS):
                for strip in strips:
                    y = row * pitch_y
                    vias(top, VIA2, left, y + strip.bottom, left + BAR_WIDTH, y + strip.top,
                         margin_y=(strip.height() - VIA) / 2)

    # guard rings (TIE) up to metal3 bars on the column boundaries, which belong to VIN
    for boundary in range(PASS_COLUMNS + 1):
        x0 = boundary * pitch_x
        sides = []
        if boundary > 0:
            sides.append((x0 - GUARD[1], x0 - GUARD[0]))
        if boundary < PASS_COLUMNS:
            sides.append((x0 + GUARD[0], x0 + GUARD[1]))
        for left, right in sides:
            for row in range(PASS_ROWS):
                y1 = row * pitch_y + GATE_RING[1] + 0.3
                y2 = (row + 1) * pitch_y - GATE_RING[1] - 0.3
                rect(top, METAL2, left, y1, right, y2)
                vias(top, VIA1, left, y1, right, y2, margin_x=(right - left - VIA) / 2)
                vias(top, VIA2, left, y1, right, y2, margin_x=(right - left - VIA) / 2)
        nets["VIN"].append((min(side[0] for side in sides) - (0.5 if boundary == 0 else 0),
                            max(side[1] for side in sides) + (0.5 if boundary == PASS_COLUMNS else 0)))
    for left, right in nets["VIN"] + nets["VOUT"]:
        rect(top, METAL3, left, GUARD[0], right, height - GUARD[0])

    # gate rings, top and bottom, onto metal2 lines joined by spines at both ends
    gate_lines = [(GATE_RING[0] - 0.2, GATE_RING[1])]
    gate_lines += [(row * pitch_y - GATE_RING[1], row * pitch_y + GATE_RING[1]) for row in range(1, PASS_ROWS)]
    gate_lines.append((height - GATE_RING[1], height - GATE_RING[0] + 0.2))
    for y1, y2 in gate_lines:
        rect(top, METAL2, -1.5, y1, width + 1.5, y2)
    for row in range(PASS_ROWS):
        for y in (row * pitch_y + GATE_RING[0], (row + 1) * pitch_y - GATE_RING[1]):
            for column in range(PASS_COLUMNS):
                x = column * pitch_x
                vias(top, VIA1, x + GATE_RING[0], y, x + pitch_x - GATE_RING[0], y + GATE_RING[1] - GATE_RING[0],
                     margin_y=(GATE_RING[1] - GATE_RING[0] - VIA) / 2)
    for x1, x2 in ((-1.5, -0.5), (width + 0.5, width + 1.5)):
        rect(top, METAL2, x1, gate_lines[0][0], x2, gate_lines[-1][1])
    port(top, METAL2, "GATE", -1.5, gate_lines[0][0], -0.5, gate_lines[-1][1])

    # metal4 comb, VIN from the left spine and VOUT from the right
    band = math.floor((height - 2 * GUARD[0] - (BANDS - 1) * GAP) / BANDS / 0.005) * 0.005
    spines = {"VIN": (-1.5 - GAP - SPINE, -1.5 - GAP), "VOUT": (width + 1.5 + GAP, width + 1.5 + GAP + SPINE)}
    for index in range(BANDS):
        net = "VOUT" if index % 2 == 0 else "VIN"
        y1 = GUARD[0] + index * (band + GAP)
        y2 = y1 + band
        if net == "VIN":
            rect(top, METAL4, spines["VIN"][0], y1, spines["VOUT"][0] - GAP, y2)
        else:
            rect(top, METAL4, spines["VIN"][1] + GAP, y1, spines["VOUT"][1], y2)
        for left, right in nets[net]:
            vias(top, VIA3, left, y1, right, y2)
    for net, (x1, x2) in spines.items():
        rect(top, METAL4, x1, GUARD[0], x2, height - GUARD[0])
        port(top, METAL4, net, x1, GUARD[0], x2, height - GUARD[0])
    return top

def place(top, kind, params, x, y):
    device = top.layout().create_cell(kind, KIT_LIBRARY, params)
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return device


def boxes(device, layer):
    layout = device.layout()
    region = pya.Region(device.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.left, box.bottom))


def microns(value):
    return float(value.rstrip("u"))


# strips of fingers narrower than this grow away from the gate, so that a via fits
MIN_PAD = 0.5


def pad_span(y, height, gate):
    extent = max(height, MIN_PAD)
    return (y + height - extent, y + height) if gate == "top" else (y, y + extent)


def finger_mos(top, kind, params, x, y, gate="top", drain="top"):
    device = place(top, kind, params, x, y)
    height = microns(params["w"]) / int(params.get("ng", "1"))
    strips = [box for box in boxes(device, METAL1) if box.height() > height / 2]
    fingers = [box for box in boxes(device, POLY)]
    left, right = x + fingers[0].left, x + fingers[-1].right

    # widened strips carry one via column each
    centers = [x + snap(box.center().x) for box in strips]
    pad = pad_span(y, height, gate)
    for center in centers:
        rect(top, METAL1, center - 0.145, pad[0], center + 0.145, pad[1])

    # a short single finger gets no bars, its strips are the landings
    half = snap(height / 2)
    lower, upper = (y + 0.3, y + half - 0.3), (y + half + 0.3, y + height - 0.3)
    drain_span, source_span = (upper, lower) if drain == "top" else (lower, upper)
    bars = {}
    spans = (("S", source_span, 0), ("D", drain_span, 1))
    if len(fingers) == 1 and height < 3.2:
        bars = {"S": (centers[0] - 0.2, pad[0], centers[0] + 0.2, pad[1]),
                "D": (centers[1] - 0.2, pad[0], centers[1] + 0.2, pad[1])}
        spans = ()
    for net, (y1, y2), parity in spans:
        for center in centers[parity::2]:
            vias(top, VIA1, center - 0.145, y1, center + 0.145, y2, margin_x=0.05)
        bars[net] = (centers[0] - 0.2, y1, centers[-1] + 0.2, y2)
        rect(top, METAL2, *bars[net])

    # poly bar over the finger ends, a contact on each finger; a bar over short fingers
    # is widened to take the contact
    middles = [x + snap(finger.center().x) for finger in fingers]
    left, right = min(left, middles[0] - 0.15), max(right, middles[-1] + 0.15)
    sign, edge = (1, y + height) if gate == "top" else (-1, y)
    poly = sorted((edge + sign * 0.1, edge + sign * 0.58))
    metal = sorted((edge + sign * 0.19, edge + sign * 0.64))
    rect(top, POLY, left, *poly[:1], right, poly[1])
    for middle in middles:
        rect(top, CONTACT, middle - 0.08, edge + sign * 0.34 - 0.08, middle + 0.08, edge + sign * 0.34 + 0.08)
    rect(top, METAL1, left, metal[0], right, metal[1])
    # the Metal2 bar keeps 0.24 from strips that end at the fingers
    landing = sorted((edge + sign * 0.24, edge + sign * 0.64))
    vias(top, VIA1, left, landing[0], right, landing[1], margin_y=0.105)
    bars["G"] = (left, landing[0], right, landing[1])
    rect(top, METAL2, *bars["G"])
    return bars


# terminal stubs of a unit in a row, and the space between units
STUB = 0.4
STUB_PITCH = 1.3
SLOT_GAP = 1.2


def device_terminals(top, kind, width, length, fingers, x, y, gate):
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    drain = "bottom" if gate == "top" else "top"
    bars = finger_mos(top, kind, params, x, y, gate=gate, drain=drain)
    height = width / fingers
    if fingers == 1 and height < 3.2:
        source_x, drain_x = (bars["S"][0] + 0.2, bars["D"][0] + 0.2)
        y1, y2 = pad_span(y, height, gate)
        source_stub, source_pad, drain_pad = source_x, (source_x - 0.145, source_x + 0.145), \
            (drain_x - 0.145, drain_x + 0.145)
        # a short channel's strips lie closer than two stubs: the source's stub moves left,
        # and the facing sides of both pads keep the wide-line space of Metal2
        if drain_x - source_x < 0.7:
            source_stub = snap(drain_x - STUB - 0.45)
            source_pad = (source_stub - STUB / 2 - 0.05, source_x + 0.13)
            drain_pad = (drain_x - 0.13, drain_x + 0.2)
        for (x1, x2), center in ((source_pad, source_x), (drain_pad, drain_x)):
            rect(top, METAL2, x1, y1, x2, y2)
            vias(top, VIA1, center - 0.145, y1, center + 0.145, y2, margin_x=0.05)
        gate_x = drain_x + STUB_PITCH
        rect(top, METAL2, bars["G"][0], bars["G"][1], gate_x + STUB / 2, bars["G"][3])
        landings = {"S": (source_stub, y1, y2), "D": (drain_x, y1, y2),
                    "G": (gate_x, bars["G"][1], bars["G"][3])}
        return landings, max(bars["G"][2], gate_x + STUB / 2 + 0.1)
    landings = {}
    for index, terminal in enumerate("GSD"):
        x_stub = snap(x + 0.3 + index * STUB_PITCH)
        x1, y1, x2, y2 = bars[terminal]
        rect(top, METAL2, min(x1, x_stub - STUB / 2 - 0.1), y1, max(x2, x_stub + STUB / 2 + 0.1), y2)
        landings[terminal] = (x_stub, y1, y2)
    right = max(bars["S"][2], x + 0.3 + 2 * STUB_PITCH + STUB / 2 + 0.1)
    return landings, right


def substrate_tie(top, left, right, y=-3.0):
    """A ptap1 strip under a row from left to right, with a Metal2 strap over it."""
    place(top, "ptap1", {"w": f"{snap(right - left)}u", "l": "1u"}, left, y)
    rect(top, METAL2, left + 0.23, y + 0.03, right - 0.23, y + 0.97)
    vias(top, VIA1, left + 0.23, y + 0.03, right - 0.23, y + 0.97)


def unit_row(top, kind, units, x, y, gate, gap=None):
    """Places units (name, w, l, ng, drain, gate, source) left to right from x, each
    landing its terminals on Metal2 stubs. Returns the landings as (net, (x_stub, y1, y2))
    and the x where the next unit would start."""
    gap = SLOT_GAP if gap is None else gap
    landings = []
    for name, width, length, fingers, drain, gate_net, source in units:
        terminals, right = device_terminals(top, kind, width, length, fingers, x, y, gate)
        for terminal, net in zip("DGS", (drain, gate_net, source)):
            landings.append((net, terminals[terminal]))
        x = snap(right + gap)
    return landings, x


def resistor_row(top, kind, units, x, y, pitch, segment_length):
    """Places resistor units (name, width, lower end, upper end) upright, left to right
    from x at pitch, each one PCell segment of segment_length. Returns the Metal1 heads
    as (net, (x1, y1, x2, y2)) and the x past the last unit."""
    heads = []
    for index, (name, width, lower, upper) in enumerate(units):
        left = snap(x + index * pitch)
        device = place(top, kind, {"w": f"{width}u", "l": f"{segment_length}u", "b": "0"}, left, y)
        ends = sorted(boxes(device, METAL1), key=lambda box: box.bottom)
        for net, box in zip((lower, upper), (ends[0], ends[-1])):
            heads.append((net, (left + box.left, y + box.bottom, left + box.right, y + box.top)))
    return heads, snap(x + len(units) * pitch)


def draw_driver(layout):
    top = layout.create_cell("bindr_driver")

    # nmos row: common source, degeneration resistor, release switch
    drive = finger_mos(top, "nmosHV", {"w": "480u", "l": "0.45u", "ng": "48"}, 0, 0)
    place(top, "rppd", {"w": "8u", "l": "6u", "b": "0"}, 42, 2)
    release = finger_mos(top, "nmosHV", {"w": "160u", "l": "0.45u", "ng": "16"}, 52, 0)
    for x1, x2 in ((-0.6, 40.8), (51.4, 66.2)):
        rect(top, THICK_OXIDE, x1, -0.6, x2, 11.2)

    # degeneration: drive source to the lower head, upper head to the switch drain
    rect(top, METAL2, drive["S"][0], drive["S"][1], 50, drive["S"][3])
    vias(top, VIA1, 42.02, 1.57, 49.98, 1.87, margin_y=0.055)
    rect(top, METAL2, 42, release["D"][1], release["D"][2], release["D"][3])
    vias(top, VIA1, 42.02, 8.13, 49.98, 8.43, margin_y=0.055)

    # substrate tie along the row, the switch source onto it
    substrate_tie(top, -1, 68.0)
    rect(top, METAL2, release["S"][0], release["S"][1], 67.5, release["S"][3])
    rect(top, METAL2, 66.5, -2.97, 67.5, release["S"][3])
    port(top, METAL2, "VSS", -0.77, -2.97, 67.77, -2.03)
    port(top, METAL2, "IN", *drive["G"])

    # pmos column in one well: sense device below the mirror diode, clamp beside
    base = 14.0
    sense = place(top, "rfpmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}, 0, base)
    diode = place(top, "rfpmosHV", {"w": "300u", "l": "0.45u", "ng": "30"}, 0, base + sense.dbbox().height())
    clamp = finger_mos(top, "pmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}, 14.16, base + 0.62)
    column = [(base, sense), (base + sense.dbbox().height(), diode)]
    width = diode.dbbox().width()
    summit = column[-1][0] + diode.dbbox().height()
    rect(top, THICK_OXIDE, 0.35, base + 0.35, 15.91, summit - 0.35)

    # gate lines on both sides of each gate ring
    gate_lines = []
    for y, device in column:
        for y1 in (y + GATE_RING[0], y + device.dbbox().height() - GATE_RING[1]):
            y2 = y1 + GATE_RING[1] - GATE_RING[0]
            rect(top, METAL2, GATE_RING[0], y1, width - GATE_RING[0], y2)
            vias(top, VIA1, GATE_RING[0], y1, width - GATE_RING[0], y2, margin_y=0.055)
            gate_lines.append((y1, y2))

    # guard rings onto metal3 tie bars, except the sense row's left side where SENSE leaves
    band = (summit + 0.5, summit + 2.5)
    for y, device in column:
        y1, y2 = y + GATE_RING[1] + 0.3, y + device.dbbox().height() - GATE_RING[1] - 0.3
        for left, right in ((GUARD[0], GUARD[1]), (width - GUARD[1], width - GUARD[0])):
            if device is sense and left < width / 2:
                continue
            rect(top, METAL2, left, y1, right, y2)
            vias(top, VIA1, left, y1, right, y2, margin_x=(right - left - VIA) / 2)
            vias(top, VIA2, left, y1, right, y2, margin_x=(right - left - VIA) / 2)
    for left, right in ((GUARD[0] - 0.5, GUARD[1]), (width - GUARD[1], width - GUARD[0] + 0.5)):
        rect(top, METAL3, left, base + GUARD[0], right, band[1])
        vias(top, VIA3, left, band[0], right, band[1])

    # source and drain bars, VIN and GATE in turn
    sense_strips = source_drain_strips(sense)
    diode_strips = source_drain_strips(diode)
    strip_left, strip_right = diode_strips[0][0].left, diode_strips[0][0].right
    gap = (strip_right - strip_left - BARS * BAR_WIDTH) / BARS
    for bar in range(BARS):
        left = snap(strip_left + gap / 2 + bar * (BAR_WIDTH + gap))
        right = left + BAR_WIDTH
        if bar % 2 == 0:
            targets = [(column[0][0], sense_strips[0]), (column[1][0], diode_strips[0])]
            rect(top, METAL3, left, base + sense_strips[0][0].bottom, right, band[1])
            vias(top, VIA3, left, band[0], right, band[1])
        else:
            targets = [(column[1][0], diode_strips[1])]
            rect(top, METAL3, left, drive["D"][1], right, gate_lines[-1][1])
            vias(top, VIA2, left, drive["D"][1], right, drive["D"][3])
            for y1, y2 in gate_lines:
                vias(top, VIA2, left, y1, right, y2, margin_y=0.055)
        for y, strips in targets:
            for strip in strips:
                vias(top, VIA2, left, y + strip.bottom, right, y + strip.top,
                     margin_y=(strip.height() - VIA) / 2)

    # SENSE leaves on metal2 to the left
    strip = sense_strips[1][0]
    rect(top, METAL2, -3, base + strip.bottom, strip.left, base + strip.top)
    rect(top, METAL2, -3, base + strip.bottom - 0.5, -2, base + strip.top + 0.5)
    port(top, METAL2, "SENSE", -3, base + strip.bottom - 0.5, -2, base + strip.top + 0.5)

    # clamp: drain to the GATE rail, source to the VIN rail, gate to the REL rail
    rails = {"GATE": (16.2, 17.2), "VIN": (18.0, 19.0), "REL": (19.8, 20.8)}
    rect(top, METAL2, clamp["D"][0], clamp["D"][1], rails["GATE"][1], clamp["D"][3])
    rect(top, METAL2, clamp["S"][0], clamp["S"][1], rails["VIN"][1], clamp["S"][3])
    rect(top, METAL2, clamp["G"][0], clamp["G"][1], rails["REL"][1], clamp["G"][3])
    rect(top, METAL3, rails["GATE"][0], drive["D"][1], rails["GATE"][1], clamp["D"][3])
    vias(top, VIA2, rails["GATE"][0], drive["D"][1], rails["GATE"][1], drive["D"][3])
    vias(top, VIA2, rails["GATE"][0], clamp["D"][1], rails["GATE"][1], clamp["D"][3])
    port(top, METAL3, "GATE", rails["GATE"][0], drive["D"][1], rails["GATE"][1], clamp["D"][3])
    rect(top, METAL3, rails["VIN"][0], clamp["S"][1], rails["VIN"][1], band[1])
    vias(top, VIA2, rails["VIN"][0], clamp["S"][1], rails["VIN"][1], clamp["S"][3])
    vias(top, VIA3, rails["VIN"][0], band[0], rails["VIN"][1], band[1])
    rect(top, METAL4, GUARD[0] - 0.5, band[0], rails["VIN"][1], band[1])
    port(top, METAL4, "VIN", GUARD[0] - 0.5, band[0], rails["VIN"][1], band[1])

    # REL on metal4 from the clamp's rail over to the switch gate
    rel = (11.6, 12.6)
    stub = (58.0, 59.0)
    rect(top, METAL3, rails["REL"][0], rel[0], rails["REL"][1], clamp["G"][3])
    vias(top, VIA2, rails["REL"][0], clamp["G"][1], rails["REL"][1], clamp["G"][3], margin_y=0.105)
    vias(top, VIA3, rails["REL"][0], rel[0], rails["REL"][1], rel[1])
    rect(top, METAL3, stub[0], release["G"][1], stub[1], rel[1])
    vias(top, VIA2, stub[0], release["G"][1], stub[1], release["G"][3], margin_y=0.105)
    vias(top, VIA3, stub[0], rel[0], stub[1], rel[1])
    rect(top, METAL4, rails["REL"][0], rel[0], stub[1], rel[1])
    port(top, METAL4, "REL", rails["REL"][0], rel[0], stub[1], rel[1])
    return top

# ota devices as (kind, w, l, ng, drain, gate, source), left to right in each row;
# a name with a dot is one unit of a device split for matching, "dummy" a shorted one
OTA_NMOS = [
    ("xmenn", 1, 0.45, 1, "enb", "EN", "VSS"),
    ("xmrln", 1, 0.45, 1, "relb", "REL", "VSS"),
    ("xmss", 2, 0.45, 1, "refs", "relb", "VSS"),
    ("xmsw", 4, 0.45, 1, "refsw", "REL", "REF"),
    ("xmxcl", 2, 0.45, 1, "OUT", "relb", "VSS"),
    ("xmoff4", 2, 0.45, 1, "nb", "enb", "VSS"),
    ("xmoff5", 2, 0.45, 1, "nc", "enb", "VSS"),
    ("xmoff6", 2, 0.45, 1, "iad", "enb", "VSS"),
    ("xmoff7", 2, 0.45, 1, "ga", "enb", "VSS"),
    ("xmnc", 0.7, 4, 1, "nc", "nc", "VSS"),
    ("xmnad", 8, 0.5, 1, "iad", "iad", "VSS"),
    ("xmna3", 8, 0.5, 1, "pa", "iad", "VSS"),
    ("xmn3", 80, 0.5, 8, "pd", "nc", "CC"),
    ("xmnb", 24, 16, 2, "nb", "nb", "VSS"),
    ("xmnbb", 24, 16, 2, "pb", "nb", "VSS"),
    ("dummy", 13, 16, 1, "VSS", "VSS", "VSS"),
    ("xmn1.1", 13, 16, 1, "CC", "nb", "VSS"),
    ("xmn1.2", 13, 16, 1, "CC", "nb", "VSS"),
    ("xmn1.3", 13, 16, 1, "CC", "nb", "VSS"),
    ("xmn2.1", 9, 16, 1, "OUT", "nb", "VSS"),
    ("xmn2.2", 9, 16, 1, "OUT", "nb", "VSS"),
    ("xmn1.4", 13, 16, 1, "CC", "nb", "VSS"),
    ("xmn1.5", 13, 16, 1, "CC", "nb", "VSS"),
    ("xmn1.6", 13, 16, 1, "CC", "nb", "VSS"),
    ("dummy", 13, 16, 1, "VSS", "VSS", "VSS"),
    ("xmngt", 30, 8, 2, "pt", "ga", "VSS"),
    ("xmnga", 60, 8, 4, "ga", "ga", "VSS"),
    ("dummy", 30, 8, 2, "VSS", "VSS", "VSS"),
    ("xmna1.1", 30, 8, 2, "CC", "ga", "VSS"),
    ("xmna2.1", 30, 8, 2, "OUT", "ga", "VSS"),
    ("xmna2.2", 30, 8, 2, "OUT", "ga", "VSS"),
    ("xmna1.2", 30, 8, 2, "CC", "ga", "VSS"),
    ("xmna1.3", 30, 8, 2, "CC", "ga", "VSS"),
    ("xmna2.3", 30, 8, 2, "OUT", "ga", "VSS"),
    ("xmna2.4", 30, 8, 2, "OUT", "ga", "VSS"),
    ("xmna1.4", 30, 8, 2, "CC", "ga", "VSS"),
    ("dummy", 30, 8, 2, "VSS", "VSS", "VSS"),
]
OTA_PMOS = [
    ("xmenp", 1, 0.45, 1, "enb", "EN", "VIN"),
    ("xmrlp", 1, 0.45, 1, "relb", "REL", "VIN"),
    ("xmoff1", 2, 0.45, 1, "IB", "EN", "VIN"),
    ("xmoff2", 2, 0.45, 1, "pa", "EN", "VIN"),
    ("xmoff9", 2, 0.45, 1, "pt", "EN", "VIN"),
    ("xmoff8", 2, 0.45, 1, "pb", "EN", "VIN"),
    ("xmpb", 20, 1, 2, "IB", "IB", "VIN"),
    ("xmpt", 10, 1, 2, "tail", "IB", "VIN"),
    ("xmpbn", 20, 1, 2, "nb", "IB", "VIN"),
    ("xmpbc", 10, 1, 1, "nc", "IB", "VIN"),
    ("xmpbd", 24, 8, 4, "pb", "pb", "VIN"),
    ("xmpbs", 60, 8, 8, "pd", "pb", "VIN"),
    ("dummy", 16, 1, 1, "VIN", "VIN", "VIN"),
    ("xmp3.1", 16, 1, 1, "pd", "pd", "VIN"),
    ("xmp4.1", 16, 1, 1, "OUT", "pd", "VIN"),
    ("xmp4.2", 16, 1, 1, "OUT", "pd", "VIN"),
    ("xmp3.2", 16, 1, 1, "pd", "pd", "VIN"),
    ("dummy", 16, 1, 1, "VIN", "VIN", "VIN"),
    ("xmlim", 200, 1, 20, "iad", "IB", "IADAPT"),
    ("xmpad", 64, 1, 8, "pa", "pa", "VIN"),
    ("xmptd", 32, 1, 4, "pt", "pt", "VIN"),
    ("xmpta", 80, 1, 10, "tail", "pt", "VIN"),
    ("xmpac", 1, 8, 1, "nc", "pa", "VIN"),
    ("xmpga", 64, 1, 8, "ga", "pa", "VIN"),
]
# input pair, common centroid in its own well, which is the tail
OTA_PAIR = [
    ("dummy", 70, 1, 7, "tail", "tail", "tail"),
    ("xmp1.1", 70, 1, 7, "CC", "refs", "tail"),
    ("xmp2.1", 70, 1, 7, "OUT", "FB", "tail"),
    ("xmp2.2", 70, 1, 7, "OUT", "FB", "tail"),
    ("xmp1.2", 70, 1, 7, "CC", "refs", "tail"),
    ("dummy", 70, 1, 7, "tail", "tail", "tail"),
]
# bus tracks from the nmos row up; VSS appears twice so that it shields OUT from FB and CC
OTA_TRACKS = ["VIN", "REF", "FB", "VSS", "OUT", "VSS", "CC", "IB", "IADAPT", "EN", "REL",
              "enb", "relb", "refsw", "refs", "tail", "nb", "nc", "pb", "pd", "iad", "pa", "pt", "ga"]
OTA_PORTS = ["VIN", "VSS", "REF", "FB", "OUT", "CC", "IB", "IADAPT", "EN", "REL"]
STRAP = 2.0
TRACK = 0.6
TRACK_PITCH = 1.2
# side of the soft-start cap_cmim in um (3.9 pF), as xcss in cells/bindr_ota.sp
SOFT_START_CAP_SIDE = 51.3


def draw_ota(layout):
    top = layout.create_cell("bindr_ota")
    tracks = {}
    for index, net in enumerate(OTA_TRACKS):
        tracks.setdefault(net, []).append(17.0 + index * TRACK_PITCH)
    bus_top = 17.0 + len(OTA_TRACKS) * TRACK_PITCH
    row_b = bus_top + 1.6
    landings = []

    # nmos row under the bus, gates up
    row, nmos_right = unit_row(top, "nmosHV", OTA_NMOS, 2.0, 0.0, "top")
    landings += [("below", net, landing) for net, landing in row]
    rect(top, THICK_OXIDE, 1.4, -0.7, nmos_right - 0.6, 16.2)

    # substrate tie under the row, onto VSS at the left
    substrate_tie(top, -1.0, nmos_right)
    landings.append(("below", "VSS", (0.4, -2.97, -2.03)))

    # soft-start resistor in twelve series segments beyond the row
    segments = 12
    resistor_x = nmos_right + 2.0
    resistor = place(top, "rppd", {"w": "0.5u", "l": f"{snap(190.0 / segments)}u", "b": "0",
                                   "NumberOfSegments": segments, "SegmentConnection": "Serial"},
                     resistor_x, 1.0)
    heads = [box for box in boxes(resistor, METAL1) if box.width() < 1.0]
    for head, net in zip(sorted(heads, key=lambda box: box.left), ("refsw", "refs")):
        x1, y1, x2, y2 = resistor_x + head.left, 1.0 + head.bottom, resistor_x + head.right, 1.0 + head.top
        vias(top, VIA1, x1, y1, x2, y2, margin_y=0.055)
        rect(top, METAL2, x1, y1 - 0.3, x2, y2)
        landings.append(("below", net, (snap((x1 + x2) / 2), y1 - 0.3, y2)))

    # pmos rows over the bus, gates down, each group in one well with a tie along its top
    x = 2.0
    wells = []
    for group, well in ((OTA_PMOS, "VIN"), (OTA_PAIR, "tail")):
        start = x
        row, x = unit_row(top, "pmosHV", group, x + 1.6, row_b + 0.7, "bottom")
        landings += [("above", net, landing) for net, landing in row]
        wells.append((well, start, x))
        x += 5.0
    pmos_right = x
    summit = row_b + 0.7 + max(width / fingers for _, width, _, fingers, *_ in OTA_PMOS + OTA_PAIR) + 1.5
    for well, left, right in wells:
        rect(top, NWELL, left - 0.7, row_b - 0.3, right, summit + 1.7)
        rect(top, THICK_OXIDE, left - 0.7, row_b - 0.3, right, summit + 1.7)
        place(top, "ntap1", {"w": f"{snap(right - left - 0.8)}u", "l": "1u"}, left, summit)
        rect(top, METAL2, left + 0.3, summit + 0.18, right - 1.1, summit + 0.82)
        vias(top, VIA1, left + 0.3, summit + 0.18, right - 1.1, summit + 0.82)
        landings.append(("above", well, (left + 0.6, summit + 0.18, summit + 0.82)))

    # soft-start capacitor beyond the pmos rows, top plate on refs; its side
    # follows xcss in cells/bindr_ota.sp
    side = SOFT_START_CAP_SIDE
    cap_x, cap_y = max(pmos_right, resistor_x + 30.0) + 2.0, row_b
    place(top, "cmim", {"w": f"{side}u", "l": f"{side}u"}, cap_x, cap_y)
    plate = tracks["VSS"][-1]
    rect(top, METAL5, cap_x + 2.0, plate, cap_x + 2.0 + STRAP, cap_y)
    vias(top, VIA4, cap_x + 2.0, plate, cap_x + 2.0 + STRAP, plate + TRACK)
    landings.append(("strap", "VSS", (cap_x + 3.0, plate, plate + TRACK)))
    island = (cap_x + side + 2.0, cap_y + 20.0, cap_x + side + 6.0, cap_y + 25.0)
    rect(top, TOP_METAL1, cap_x + side - 5.0, island[1], island[2], island[3])
    rect(top, METAL5, *island)
    for column in range(3):
        for row in range(4):
            left, bottom = island[0] + 0.52 + column * 1.1, island[1] + 0.52 + row * 1.1
            rect(top, TOP_VIA1, left, bottom, left + 0.42, bottom + 0.42)
    refs = tracks["refs"][0]
    rect(top, METAL5, cap_x + side + 3.0, refs, cap_x + side + 3.0 + STRAP, island[1])
    vias(top, VIA4, cap_x + side + 3.0, refs, cap_x + side + 3.0 + STRAP, refs + TRACK)
    landings.append(("strap", "refs", (cap_x + side + 4.0, refs, refs + TRACK)))

    # bus, one Metal4 track a net (VSS twice), each from its first landing to
    # just past its last; port tracks start at the left edge, where they are labelled
    reach = {}
    for side, net, (x_stub, _, _) in landings:
        half = STRAP / 2 if side == "strap" else STUB / 2
        low, high = reach.get(net, (x_stub - half, x_stub + half))
        reach[net] = (min(low, x_stub - half), max(high, x_stub + half))
    for net, ys in tracks.items():
        low, high = reach[net]
        left = -1.0 if net in OTA_PORTS else snap(low - 0.2)
        right = snap(high + 0.2)
        for y in ys:
            rect(top, METAL4, left, y, right, y + TRACK)
        if net in OTA_PORTS:
            port(top, METAL4, net, -1.0, ys[0], 1.0, ys[0] + TRACK)

    # stubs: Metal3 up from the nmos row, Metal5 down from the pmos rows; a
    # stub from below lands on every track of its net that it passes
    for side, net, (x_stub, y1, y2) in landings:
        x1, x2 = x_stub - STUB / 2, x_stub + STUB / 2
        if side == "below":
            rect(top, METAL3, x1, y1, x2, tracks[net][-1] + TRACK)
            vias(top, VIA2, x1, y1, x2, y2, margin_x=0.105)
            for track in tracks[net]:
                vias(top, VIA3, x1, track, x2, track + TRACK, margin_x=0.105)
        elif side == "above":
            track = tracks[net][-1]
            for metal, cut in ((METAL3, VIA2), (METAL4, VIA3)):
                rect(top, metal, x1, y1, x2, y2)
                vias(top, cut, x1, y1, x2, y2, margin_x=0.105)
            vias(top, VIA4, x1, y1, x2, y2, margin_x=0.105)
            rect(top, METAL5, x1, track, x2, y2)
            vias(top, VIA4, x1, track, x2, track + TRACK, margin_x=0.105)
    return top

# bus of the small blocks: Metal4 tracks narrower than the OTA's
BUS_TRACK = 0.4
BUS_PITCH = 0.8


def bus(top, landings, tracks, ports):
    """Metal4 tracks at the heights in tracks, each from its net's first landing to just
    past its last (a port's from the left edge, labelled there), and the stubs: Metal3
    up from a landing below the bus, Metal5 down from one above it."""
    reach = {}
    for side, net, (x_stub, _, _) in landings:
        low, high = reach.get(net, (x_stub, x_stub))
        reach[net] = (min(low, x_stub), max(high, x_stub))
    left_edge = min(x for x, _ in reach.values()) - STUB / 2 - 1.0
    for net, y in tracks.items():
        low, high = reach[net]
        left = left_edge if net in ports else snap(low - STUB / 2 - 0.2)
        rect(top, METAL4, left, y, snap(high + STUB / 2 + 0.2), y + BUS_TRACK)
        if net in ports:
            port(top, METAL4, net, left_edge, y, left_edge + 1.0, y + BUS_TRACK)

    for side, net, (x_stub, y1, y2) in landings:
        x1, x2 = x_stub - STUB / 2, x_stub + STUB / 2
        track = tracks[net]
        if (side == "below" and y2 > track) or (side == "above" and y1 < track + BUS_TRACK):
            raise RuntimeError(f"a landing of {net} at x = {x_stub} lies on the wrong side of its track")
        if side == "below":
            rect(top, METAL3, x1, y1, x2, track + BUS_TRACK)
            vias(top, VIA2, x1, y1, x2, y2, margin_x=0.105)
            vias(top, VIA3, x1, track, x2, track + BUS_TRACK, margin_x=0.105, margin_y=0.105)
        elif side == "above":
            for metal, cut in ((METAL3, VIA2), (METAL4, VIA3)):
                rect(top, metal, x1, y1, x2, y2)
                vias(top, cut, x1, y1, x2, y2, margin_x=0.105)
            vias(top, VIA4, x1, y1, x2, y2, margin_x=0.105)
            rect(top, METAL5, x1, track, x2, y2)
            vias(top, VIA4, x1, track, x2, track + BUS_TRACK, margin_x=0.105, margin_y=0.105)


def bus_tracks(order, y0):
    return {net: snap(y0 + index * BUS_PITCH) for index, net in enumerate(order)}


def nmos_rows(top, groups, x, y):
    """Rows of NMOS units, gates up, one ThickGateOx shape over each thick group, on a
    substrate tie. groups are (kind, units, least x); returns landings and the row's right end."""
    landings = []
    start = x
    for kind, units, least in groups:
        x = max(x, least)
        row, right = unit_row(top, kind, units, x, y, "top")
        landings += [("below", net, landing) for net, landing in row]
        if kind.endswith("HV"):
            height = max(width / fingers for _, width, _, fingers, *_ in units)
            rect(top, THICK_OXIDE, x - 0.6, y - 0.7, right - 0.6, y + height + 1.2)
        x = right + 3.0
    substrate_tie(top, start - 3.0, x - 3.0, y - 3.0)
    landings.append(("below", "VSS", (start - 2.6, y - 2.97, y - 2.03)))
    return landings, x - 3.0


def pmos_wells(top, groups, x, y):
    """PMOS units, gates down, each group (kind, well net, units) in an n-well of its own
    with an ntap1 strip along its top. Returns landings, the right end, the top of the
    wells and where each group starts."""
    landings, starts = [], []
    summit = y + 0.7 + max(width / fingers for _, _, units in groups
                           for _, width, _, fingers, *_ in units) + 1.5
    for kind, well, units in groups:
        start = x
        starts.append(start)
        row, x = unit_row(top, kind, units, x + 1.6, y + 0.7, "bottom")
        landings += [("above", net, landing) for net, landing in row]
        rect(top, NWELL, start - 0.7, y - 0.3, x, summit + 1.7)
        if kind.endswith("HV"):
            rect(top, THICK_OXIDE, start - 0.7, y - 0.3, x, summit + 1.7)
        place(top, "ntap1", {"w": f"{snap(x - start - 0.8)}u", "l": "1u"}, start, summit)
        rect(top, METAL2, start + 0.3, summit + 0.18, x - 1.1, summit + 0.82)
        vias(top, VIA1, start + 0.3, summit + 0.18, x - 1.1, summit + 0.82)
        landings.append(("above", well, (start + 0.6, summit + 0.18, summit + 0.82)))
        x += 5.0
    return landings, x - 5.0, summit + 1.7, starts


def mim(top, side, x, y, plate, bottom, tracks):
    """A cap_cmim of side um with its corner at x, y over the bus: the bottom plate
    takes Via4 onto its net's track, the top plate a Metal5 island beside it onto its
    own. Returns the landings of both plates, which the tracks must reach."""
    place(top, "cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    vias(top, VIA4, x + 0.5, tracks[bottom], x + side - 0.5, tracks[bottom] + BUS_TRACK, margin_y=0.105)
    island = (x + side + 1.2, x + side + 3.8)
    rect(top, TOP_METAL1, x + side - 2.0, y + side - 3.2, island[1], y + side)
    low, high = sorted((y + side - 3.2, tracks[plate] + BUS_TRACK))
    rect(top, METAL5, island[0], min(low, tracks[plate]), island[1], max(high, y + side))
    for column in range(2):
        for row in range(2):
            left, bottom_y = island[0] + 0.52 + column * 1.1, y + side - 2.68 + row * 1.1
            rect(top, TOP_VIA1, left, bottom_y, left + 0.42, bottom_y + 0.42)
    vias(top, VIA4, island[0], tracks[plate], island[1], tracks[plate] + BUS_TRACK, margin_y=0.105)
    return [("strap", bottom, (x + 0.5, 0, 0)), ("strap", bottom, (x + side - 0.5, 0, 0)),
            ("strap", plate, (island[0] + 0.2, 0, 0)), ("strap", plate, (island[1] - 0.2, 0, 0))]


# supply monitor, devices as (name, w, l, ng, drain, gate, source), from the power-on
# reset on the left to the comparator beside the divider on the right
MONITOR_NMOS_LV = [
    ("xhysts", 0.3, 0.13, 1, "hyst", "POR_N", "VSS"),
    ("xdlyn", 2, 0.13, 1, "dly", "det", "VSS"),
    ("xinvn", 0.5, 0.13, 1, "dlyb", "dly", "VSS"),
    ("xoutn", 1, 0.13, 1, "POR_N", "dlyb", "VSS"),
    ("xokn2", 1, 0.13, 1, "VIN_OK", "dlyb", "VSS"),
    ("xokn1", 1, 0.13, 1, "VIN_OK", "low", "VSS"),
]
MONITOR_NMOS_HV = [
    ("xmcross", 1, 0.45, 1, "low", "ok", "VSS"),
    ("xdetn", 0.3, 2, 1, "det", "VCORE", "VSS"),
    ("xhystn", 0.3, 6, 1, "det", "VCORE", "hyst"),
    ("xrstn", 4, 0.45, 1, "rsts", "POR_N", "VSS"),
    ("xrsbn", 1, 0.45, 1, "rstb", "rsts", "VSS"),
    ("xrson", 1, 0.45, 1, "RST", "rstb", "VSS"),
    ("xenn", 1, 0.45, 1, "enb", "EN", "VSS"),
]
# under the comparator's loads and its pair
MONITOR_NMOS_COMPARATOR = [
    ("xi2n", 1, 0.45, 1, "ok", "okb", "VSS"),
    ("xi1n", 1, 0.45, 1, "okb", "gain", "VSS"),
    ("xmoffg", 1, 0.45, 1, "gain", "enb", "VSS"),
    ("xmdown", 4, 4, 1, "gain", "sense", "VSS"),
    ("xmcopy", 4, 4, 1, "lift", "mirror", "VSS"),
    ("xmsd", 4, 4, 1, "sense", "sense", "VSS"),
    ("xmmd", 4, 4, 1, "mirror", "mirror", "VSS"),
    ("xmfoot", 4, 0.45, 1, "foot", "EN", "VSS"),
]
MONITOR_PMOS_LV = [
    ("xdetp", 0.15, 10, 1, "det", "VSS", "VCORE"),
    ("xdlyp", 0.15, 10, 1, "dly", "det", "VCORE"),
    ("xinvp", 1, 0.13, 1, "dlyb", "dly", "VCORE"),
    ("xoutp", 2, 0.13, 1, "POR_N", "dlyb", "VCORE"),
    ("xokp2", 0.5, 0.13, 1, "VIN_OK", "dlyb", "okp"),
    ("xokp1", 0.5, 0.13, 1, "okp", "low", "VCORE"),
    ("xmlowp", 0.15, 20, 1, "low", "VSS", "VCORE"),
]
MONITOR_PMOS_HV = [
    ("xrsbp", 1, 0.45, 1, "rstb", "rsts", "VIN"),
    ("xrsop", 2, 0.45, 1, "RST", "rstb", "VIN"),
    ("xenp", 1, 0.45, 1, "enb", "EN", "VIN"),
    ("xmoffb", 1, 0.45, 1, "IB", "EN", "VIN"),
    ("xmbias", 4, 2, 1, "IB", "IB", "VIN"),
    ("xmtail", 4, 2, 1, "tail", "IB", "VIN"),
    ("xi2p", 1, 0.45, 1, "ok", "okb", "VIN"),
    ("xi1p", 1, 0.45, 1, "okb", "gain", "VIN"),
    ("xmup", 4, 2, 1, "gain", "lift", "VIN"),
    ("xmld", 4, 2, 1, "lift", "lift", "VIN"),
    ("xmhyst", 4, 0.4, 1, "top", "okb", "VIN"),
]
# comparator pair, common centroid in its own well, which is the tail
MONITOR_PAIR = [
    ("dummy", 5, 1, 1, "tail", "tail", "tail"),
    ("xmtap.1", 5, 1, 1, "sense", "tap", "tail"),
    ("xmref.1", 5, 1, 1, "mirror", "VREF", "tail"),
    ("xmref.2", 5, 1, 1, "mirror", "VREF", "tail"),
    ("xmtap.2", 5, 1, 1, "sense", "tap", "tail"),
    ("dummy", 5, 1, 1, "tail", "tail", "tail"),
]
# the shifters' reset pull-up, 110 um long, below the nmos rows; its left end is rsts
MONITOR_PULL_UP = ("xrstp", 0.5, 110, 1, "VIN", "VSS", "rsts")
# vin divider in series from VIN: the switched top unit, 23 more above the tap and 13
# below it down to the foot switch
MONITOR_DIVIDER = ["VIN", "top"] + [f"u{index}" for index in range(1, 23)] + ["tap"] + \
    [f"l{index}" for index in range(1, 13)] + ["foot"]
# places of the units below the tap in the row of 37, symmetric about its middle, and
# of the switched top unit beside the middle
MONITOR_LOWER = [1, 4, 7, 9, 12, 15, 18, 21, 24, 27, 29, 32, 35]
MONITOR_TOP_UNIT = 19
# the weak nodes low and tap lie between quiet tracks, and the switched top beside VIN
MONITOR_TRACKS = ["foot", "EN", "enb", "sense", "mirror", "lift", "gain", "okb", "ok", "VCORE", "low", "IB",
                  "VIN_OK", "okp", "dlyb", "POR_N", "hyst", "det", "dly", "RST", "rstb", "rsts", "tail",
                  "VREF", "tap", "VSS", "top", "VIN"]
MONITOR_PORTS = ["VIN", "VCORE", "VSS", "VREF", "IB", "EN", "POR_N", "VIN_OK", "RST"]
RHIGH_PITCH = 2.0
RHIGH_LENGTH = 31.5


def divider(top, x, y, landings):
    """The monitor's rhigh units upright in one row from x, a dummy at each end. Each
    node that leaves the row lands for the bus beyond its heads; the links between
    units in series run on Metal2 farther out, on as many levels as their spans need."""
    count = len(MONITOR_DIVIDER) - 1
    # the upper leg runs leftwards and the lower one rightwards, so both ends of the tap
    # are the two units at the left end, next to the comparator
    upper = [slot for slot in reversed(range(count)) if slot not in MONITOR_LOWER and slot != MONITOR_TOP_UNIT]
    places = [MONITOR_TOP_UNIT] + upper + MONITOR_LOWER
    assert len(places) == count == len(set(places))
    units = [("dummy", 1, "VSS", "VSS")] + [None] * count + [("dummy", 1, "VSS", "VSS")]
    # units turn in turn, so that the node shared with the next one sits at the same end
    for index, slot in enumerate(places):
        first, second = MONITOR_DIVIDER[index], MONITOR_DIVIDER[index + 1]
        units[slot + 1] = (f"unit{index}", 1, first, second) if index % 2 else (f"unit{index}", 1, second, first)
    heads, right = resistor_row(top, "rhigh", units, x, y, RHIGH_PITCH, RHIGH_LENGTH)

    leaving = {"VIN", "top", "tap", "foot", "VSS"}
    ends = {}
    for net, box in heads:
        side = "below" if box[1] < y else "above"
        ends.setdefault((side, net), []).append((box[0] + box[2]) / 2)
    levels = {"below": [], "above": []}
    for (side, net), middles in sorted(ends.items(), key=lambda item: min(item[1])):
        if net in leaving:
            level = 0
        else:
            # the first level whose last link ends short of this one
            taken = levels[side]
            level = next((index for index, end in enumerate(taken) if end < min(middles) - 1.0), len(taken))
            if level == len(taken):
                taken.append(0)
            taken[level] = max(middles)
            level += 1
        offset = 0.8 * (level + 1)
        height = y - 0.41 - offset if side == "below" else y + RHIGH_LENGTH + 0.41 + offset
        for middle in middles:
            head = -0.3 if side == "below" else RHIGH_LENGTH + 0.3
            span = sorted((height, y + head))
            rect(top, METAL1, middle - 0.2, span[0] - 0.25, middle + 0.2, span[1] + 0.25)
            vias(top, VIA1, middle - 0.2, height - 0.25, middle + 0.2, height + 0.25)
            if net in leaving:
                rect(top, METAL2, middle - 0.25, height - 0.25, middle + 0.25, height + 0.25)
                landings.append((side, net, (snap(middle), height - 0.25, height + 0.25)))
        if net not in leaving:
            rect(top, METAL2, min(middles) - 0.25, height - 0.25, max(middles) + 0.25, height + 0.25)
    return right


def draw_monitor(layout):
    top = layout.create_cell("bindr_monitor")
    tracks = bus_tracks(MONITOR_TRACKS, 7.0)
    summit = tracks[MONITOR_TRACKS[-1]] + BUS_TRACK

    # pmos rows over the bus: thin devices on VCORE, thick ones on VIN, the pair on its tail
    landings, pmos_right, ceiling, starts = pmos_wells(
        top, [("pmos", "VCORE", MONITOR_PMOS_LV), ("pmosHV", "VIN", MONITOR_PMOS_HV), ("pmosHV", "tail", MONITOR_PAIR)],
        -1.0, summit + 1.2)

    # nmos rows under the bus
    row, nmos_right = nmos_rows(top, [("nmos", MONITOR_NMOS_LV, 2.0), ("nmosHV", MONITOR_NMOS_HV, 2.0),
                                      ("nmosHV", MONITOR_NMOS_COMPARATOR, starts[2] - 26.0)], 2.0, 0.0)
    landings += row

    # the long pull-up under the substrate tie, in a well of its own tied to its right end
    name, width, length, fingers, drain, gate, source = MONITOR_PULL_UP
    pull_x, pull_y = -3.0, -6.5
    ends, _ = device_terminals(top, "pmosHV", width, length, fingers, pull_x, pull_y, "top")
    well = (pull_x - 0.9, pull_y - 3.0, pull_x + length + 2.6, pull_y + 1.2)
    rect(top, NWELL, *well)
    rect(top, THICK_OXIDE, *well)
    place(top, "ntap1", {"w": f"{snap(length + 1.0)}u", "l": "1u"}, pull_x, pull_y - 2.3)
    strap = (pull_x + 0.3, pull_y - 2.12, pull_x + length - 0.3, pull_y - 1.48)
    rect(top, METAL1, ends["D"][0] - 0.145, strap[1], ends["D"][0] + 0.145, pull_y + 0.5)
    rect(top, METAL2, *strap)
    vias(top, VIA1, *strap)
    rect(top, METAL2, pull_x + length / 2 - 0.5, ends["G"][1], pull_x + length / 2 + 0.5, -2.5)
    landings.append(("below", source, ends["S"]))
    landings.append(("below", drain, (pull_x + 1.2, strap[1], strap[3])))

    # delay and reset capacitors left of the rows, the divider beside them across the bus
    landings += mim(top, 10, -34.0, tracks["VSS"] - 9.4, "dly", "VSS", tracks)
    landings += mim(top, 4, -17.0, tracks["rsts"] - 0.4, "VIN", "rsts", tracks)
    divider(top, max(nmos_right, pmos_right, well[2]) + 5.0, tracks[MONITOR_TRACKS[0]] - 4.0, landings)

    bus(top, landings, tracks, MONITOR_PORTS)
    return top


# one entry a drawn block
BLOCKS = {"bindr_pass": draw_pass, "bindr_driver": draw_driver, "bindr_ota": draw_ota,
          "bindr_monitor": draw_monitor}


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for name, draw in BLOCKS.items():
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        top = draw(layout)
        if top.name != name:
            raise RuntimeError(f"{name}: drew {top.name}")
        layout.write(os.path.join(OUTPUT, f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


main()

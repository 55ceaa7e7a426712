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


def finger_mos(top, kind, params, x, y, gate="top", drain="top", bar=None):
    height = microns(params["w"]) / int(params.get("ng", "1"))
    beyond = bar and height < 2 * bar + 1.0
    if beyond and gate == "top":
        y += 0.5 + 2 * bar
    device = place(top, kind, params, x, y)
    strips = [box for box in boxes(device, METAL1) if box.height() > height / 2]
    fingers = [box for box in boxes(device, POLY)]
    left, right = x + fingers[0].left, x + fingers[-1].right
    centers = [x + snap(box.center().x) for box in strips]
    sign, edge = (1, y + height) if gate == "top" else (-1, y)

    # thin bars, the source beside the gate and the drain at the far end; a finger
    # too short for both keeps them beyond its far end on lengthened strips
    if bar:
        far = y if gate == "top" else y + height
        if not beyond:
            spans = {"S": sorted((edge - sign * 0.2, edge - sign * (0.2 + bar))),
                     "D": sorted((far + sign * 0.2, far + sign * (0.2 + bar)))}
            reach = {"S": (y, y + height), "D": (y, y + height)}
        else:
            spans = {"S": sorted((far - sign * 0.25, far - sign * (0.25 + bar))),
                     "D": sorted((far - sign * (0.5 + bar), far - sign * (0.5 + 2 * bar)))}
            reach = {net: sorted((edge, span[0] if gate == "top" else span[1])) for net, span in spans.items()}
        bars = {}
        for net, parity in (("S", 0), ("D", 1)):
            own = centers[parity::2]
            for center in own:
                rect(top, METAL1, center - 0.145, *reach[net][:1], center + 0.145, reach[net][1])
                vias(top, VIA1, center - 0.145, *spans[net][:1], center + 0.145, spans[net][1], margin_x=0.05)
            bars[net] = (own[0] - 0.2, spans[net][0], own[-1] + 0.2, spans[net][1])
            rect(top, METAL2, *bars[net])
    else:
        # widened strips carry one via column each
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


def device_terminals(top, kind, width, length, fingers, x, y, gate, phase=None, bar=None):
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    drain = "bottom" if gate == "top" else "top"
    bars = finger_mos(top, kind, params, x, y, gate=gate, drain=drain, bar=bar)
    height = width / fingers

    # stubs on a grid of the given phase, so that two facing rows on opposite
    # phases never put their Metal3 stubs on one line
    if phase is not None:
        first = phase + STUB_PITCH * math.ceil((x + 0.3 - phase) / STUB_PITCH - 1e-6)
        landings = {}
        for index, terminal in enumerate("GSD"):
            x_stub = snap(first + index * STUB_PITCH)
            x1, y1, x2, y2 = bars[terminal]
            rect(top, METAL2, min(x1, x_stub - STUB / 2 - 0.1), y1, max(x2, x_stub + STUB / 2 + 0.1), y2)
            landings[terminal] = (x_stub, y1, y2)
        right = max(bars["S"][2], bars["D"][2], first + 2 * STUB_PITCH + STUB / 2 + 0.1)
        return landings, right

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


def substrate_tie(top, left, right, y=-3.0, kind="ptap1"):
    """A ptap1 strip (or an ntap1 in a well) under a row from left to right, with a
    Metal2 strap over it."""
    place(top, kind, {"w": f"{snap(right - left)}u", "l": "1u"}, left, y)
    rect(top, METAL2, left + 0.23, y + 0.03, right - 0.23, y + 0.97)
    vias(top, VIA1, left + 0.23, y + 0.03, right - 0.23, y + 0.97)


def unit_row(top, kind, units, x, y, gate, gap=None, phase=None, bar=None):
    """Places units (name, w, l, ng, drain, gate, source) left to right from x, each
    landing its terminals on Metal2 stubs. Returns the landings as (net, (x_stub, y1, y2))
    and the x where the next unit would start."""
    gap = SLOT_GAP if gap is None else gap
    landings = []
    for name, width, length, fingers, drain, gate_net, source in units:
        terminals, right = device_terminals(top, kind, width, length, fingers, x, y, gate, phase, bar)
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

# ota units as (name, w, l, ng, drain, gate, source), left to right in each row; a
# name with a dot is one unit of a device split for matching, "dummy" a shorted one
SINK_DUMMY = ("dummy", 13, 16, 1, "VSS", "VSS", "VSS")
ADAPTIVE_DUMMY = ("dummy", 15, 8, 1, "VSS", "VSS", "VSS")
PAIR_DUMMY = ("dummy", 10, 1, 1, "tail", "tail", "tail")
MIRROR_DUMMY = ("dummy", 16, 1, 1, "VIN", "VIN", "VIN")

# fixed sinks (l = 16) and their diodes, two rows about one centroid
OTA_SINKS = (
    [SINK_DUMMY, ("xmnb.1", 12, 16, 1, "nb", "nb", "VSS"), ("xmn1.1", 13, 16, 1, "CC", "nb", "VSS"),
     ("xmn1.2", 13, 16, 1, "CC", "nb", "VSS"), ("xmn2.1", 9, 16, 1, "OUT", "nb", "VSS"),
     ("xmn1.3", 13, 16, 1, "CC", "nb", "VSS"), ("xmnbb.1", 12, 16, 1, "pb", "nb", "VSS"), SINK_DUMMY],
    [SINK_DUMMY, ("xmnbb.2", 12, 16, 1, "pb", "nb", "VSS"), ("xmn1.4", 13, 16, 1, "CC", "nb", "VSS"),
     ("xmn2.2", 9, 16, 1, "OUT", "nb", "VSS"), ("xmn1.5", 13, 16, 1, "CC", "nb", "VSS"),
     ("xmn1.6", 13, 16, 1, "CC", "nb", "VSS"), ("xmnb.2", 12, 16, 1, "nb", "nb", "VSS"), SINK_DUMMY],
)
# adaptive sinks (l = 8) and their diode; the lower row is one unit shorter and
# stands half a unit in, so both rows share the centroid of xmna1 and xmna2
OTA_ADAPTIVE = (
    [ADAPTIVE_DUMMY, ("xmna1.1", 30, 8, 2, "CC", "ga", "VSS"), ("xmna2.1", 30, 8, 2, "OUT", "ga", "VSS"),
     ("xmnga.1", 30, 8, 2, "ga", "ga", "VSS"), ("xmngt", 30, 8, 2, "pt", "ga", "VSS"),
     ("xmna2.2", 30, 8, 2, "OUT", "ga", "VSS"), ("xmna1.2", 30, 8, 2, "CC", "ga", "VSS"), ADAPTIVE_DUMMY],
    [ADAPTIVE_DUMMY, ("xmna2.3", 30, 8, 2, "OUT", "ga", "VSS"), ("xmna1.3", 30, 8, 2, "CC", "ga", "VSS"),
     ("xmnga.2", 30, 8, 2, "ga", "ga", "VSS"), ("xmna1.4", 30, 8, 2, "CC", "ga", "VSS"),
     ("xmna2.4", 30, 8, 2, "OUT", "ga", "VSS"), ADAPTIVE_DUMMY],
)
# small nmos beside the adaptive rows
OTA_BIAS_NMOS = [
    ("xmnc", 0.7, 4, 1, "nc", "nc", "VSS"),
    ("xmnad", 8, 0.5, 1, "iad", "iad", "VSS"),
    ("xmna3", 8, 0.5, 1, "pa", "iad", "VSS"),
]
# the x clamp stands left of the lower adaptive row, near the pair's OUT landings
OTA_CLAMP = [("xmxcl", 2, 0.45, 1, "OUT", "relb", "VSS")]
OTA_SWITCHES = [
    ("xmn3", 80, 0.5, 8, "pd", "nc", "CC"),
    ("xmss", 2, 0.45, 1, "refs", "relb", "VSS"),
    ("xmsw", 4, 0.45, 1, "refsw", "REL", "REF"),
    ("xmrln", 1, 0.45, 1, "relb", "REL", "VSS"),
    ("xmenn", 1, 0.45, 1, "enb", "EN", "VSS"),
    ("xmoff4", 2, 0.45, 1, "nb", "enb", "VSS"),
    ("xmoff5", 2, 0.45, 1, "nc", "enb", "VSS"),
    ("xmoff6", 2, 0.45, 1, "iad", "enb", "VSS"),
    ("xmoff7", 2, 0.45, 1, "ga", "enb", "VSS"),
]
# input pair, common centroid in its own well, which is the tail
OTA_PAIR = [
    PAIR_DUMMY,
    ("xmp1.1", 70, 1, 7, "CC", "refs", "tail"),
    ("xmp2.1", 70, 1, 7, "OUT", "FB", "tail"),
    ("xmp2.2", 70, 1, 7, "OUT", "FB", "tail"),
    ("xmp1.2", 70, 1, 7, "CC", "refs", "tail"),
    PAIR_DUMMY,
]
# pmos beside the pair, in the VIN well
OTA_PMOS_LOWER = [
    MIRROR_DUMMY,
    ("xmp3.1", 16, 1, 1, "pd", "pd", "VIN"),
    ("xmp4.1", 16, 1, 1, "OUT", "pd", "VIN"),
    ("xmp4.2", 16, 1, 1, "OUT", "pd", "VIN"),
    ("xmp3.2", 16, 1, 1, "pd", "pd", "VIN"),
    MIRROR_DUMMY,
    ("xmpga", 64, 1, 8, "ga", "pa", "VIN"),
    ("xmpad", 64, 1, 8, "pa", "pa", "VIN"),
    ("xmpac", 1, 8, 1, "nc", "pa", "VIN"),
    ("xmpbc", 10, 1, 1, "nc", "IB", "VIN"),
    ("xmpbn", 20, 1, 2, "nb", "IB", "VIN"),
    ("xmoff1", 2, 0.45, 1, "IB", "EN", "VIN"),
    ("xmoff2", 2, 0.45, 1, "pa", "EN", "VIN"),
    ("xmoff9", 2, 0.45, 1, "pt", "EN", "VIN"),
    ("xmoff8", 2, 0.45, 1, "pb", "EN", "VIN"),
    ("xmenp", 1, 0.45, 1, "enb", "EN", "VIN"),
    ("xmrlp", 1, 0.45, 1, "relb", "REL", "VIN"),
]
# the bleed source split about its diode
OTA_PMOS_UPPER = [
    ("xmpbs.1", 30, 8, 4, "pd", "pb", "VIN"),
    ("xmpbd", 24, 8, 4, "pb", "pb", "VIN"),
    ("xmpbs.2", 30, 8, 4, "pd", "pb", "VIN"),
    ("xmlim", 200, 1, 20, "iad", "IB", "IADAPT"),
    ("xmptd", 32, 1, 4, "pt", "pt", "VIN"),
    ("xmpta", 80, 1, 10, "tail", "pt", "VIN"),
    ("xmpb", 20, 1, 2, "IB", "IB", "VIN"),
    ("xmpt", 10, 1, 2, "tail", "IB", "VIN"),
]

# Metal4 tracks of each band from the bottom, as (first track's y, nets). FB, OUT
# and CC always have VSS or VIN between them
OTA_BANDS = {
    "sinks": (17.0, ["nb", "CC", "VSS", "OUT", "pb"]),
    "adaptive": (48.5, ["pt", "OUT", "VSS", "CC", "ga", "nc", "refs", "refsw", "iad", "pa"]),
    "middle": (59.5, ["REF", "refsw", "REL", "relb", "EN", "enb", "nb", "nc", "iad", "ga", "pt", "pb", "IB",
                      "pa", "pd", "CC", "VSS", "OUT", "VIN", "FB", "refs", "tail"]),
    "pmos": (86.5, ["pd", "pb", "VIN", "iad", "IB", "IADAPT", "pt", "tail"]),
}
# Metal5 risers as (net, x, bands), clear of the capacitor's plate; VSS and VIN
# also run on Metal3 lines at the cell's edges through every tie
OTA_RISERS = [
    ("tail", 56.0, ("middle", "pmos")),
    ("CC", 59.8, ("sinks", "adaptive", "middle")),
    ("VSS", 60.45, ("sinks", "adaptive", "middle")),
    ("OUT", 61.1, ("sinks", "adaptive", "middle")),
    ("pb", 70.0, ("sinks", "pmos")),
    ("pt", 70.65, ("adaptive", "middle")),
    ("pd", 72.0, ("middle", "pmos")),
    ("ga", 100.0, ("adaptive", "middle")),
    ("nb", 112.0, ("sinks", "middle")),
    ("pb", 112.65, ("sinks", "middle")),
    ("IB", 128.0, ("middle", "pmos")),
    ("refs", 130.0, ("adaptive", "middle")),
    ("refsw", 135.0, ("adaptive", "middle")),
    ("pt", 140.0, ("middle", "pmos")),
    ("iad", 156.0, ("adaptive", "middle", "pmos")),
    ("nc", 158.0, ("adaptive", "middle")),
    ("pa", 171.0, ("adaptive", "middle")),
]
# each port is labelled at the left end of its track in this band
OTA_PORTS = {"VIN": "pmos", "VSS": "sinks", "REF": "middle", "FB": "middle", "OUT": "middle", "CC": "middle",
             "IB": "middle", "IADAPT": "pmos", "EN": "middle", "REL": "middle"}
OTA_LEFT = 1.5
TRACK = 0.4
TRACK_PITCH = 1.0
BAR = 0.5
# side of the soft-start cap_cmim in um (3.9 pF), as xcss in cells/bindr_ota.sp
SOFT_START_CAP_SIDE = 51.3
SOFT_START_SEGMENTS = 14
# half the pitch of an adaptive sink unit, by which the shorter row stands in
ADAPTIVE_OFFSET = 9.155
# rows from the bottom: fixed sinks, adaptive sinks, pmos
ROWS = {"sinks": (0.0, 15.3), "adaptive": (30.5, 47.2), "pmos": (67.2, 85.4)}


def tallest(units):
    return max(width / fingers for _, width, _, fingers, *_ in units)


def draw_ota(layout):
    top = layout.create_cell("bindr_ota")
    tracks = {band: {net: snap(base + index * TRACK_PITCH) for index, net in enumerate(nets)}
              for band, (base, nets) in OTA_BANDS.items()}
    landings = []

    def row(kind, units, x, y, gate, phase, band, gap=None):
        placed, right = unit_row(top, kind, units, x, y, gate, gap=gap, phase=phase, bar=BAR)
        landings.extend((band, net, *landing) for net, landing in placed)
        return right

    # fixed sinks in two rows, gates facing across their band
    lower, upper = ROWS["sinks"]
    right = row("nmosHV", OTA_SINKS[0], OTA_LEFT, lower, "top", 0.0, "sinks")
    row("nmosHV", OTA_SINKS[1], OTA_LEFT, upper, "bottom", 0.65, "sinks")

    # adaptive sinks, then the soft-start resistor and the bias nmos
    lower, upper = ROWS["adaptive"]
    resistor_x = row("nmosHV", OTA_ADAPTIVE[0], OTA_LEFT, lower, "top", 0.0, "adaptive")
    resistor_y = lower + 0.7
    resistor = place(top, "rppd", {"w": "0.5u", "l": f"{snap(190.0 / SOFT_START_SEGMENTS)}u", "b": "0",
                                   "NumberOfSegments": SOFT_START_SEGMENTS, "SegmentConnection": "Serial"},
                     resistor_x, resistor_y)
    ends = [box for box in boxes(resistor, METAL1) if box.width() < 1.0]
    for head, net in zip(sorted(ends, key=lambda box: box.left), ("refsw", "refs")):
        x1, y1 = resistor_x + head.left, resistor_y + head.bottom
        x2, y2 = resistor_x + head.right, resistor_y + head.top
        x_stub = snap(STUB_PITCH * math.ceil((x1 + x2) / 2 / STUB_PITCH))
        vias(top, VIA1, x1, y1, x2, y2, margin_y=0.055)
        rect(top, METAL2, x1, y1 - 0.2, x_stub + 0.3, y2)
        landings.append(("adaptive", net, x_stub, y1 - 0.2, y2))
    bias_x = snap(resistor_x + resistor.dbbox().right + SLOT_GAP)
    right = max(right, row("nmosHV", OTA_BIAS_NMOS, bias_x, lower, "top", 0.0, "adaptive", gap=0.6))
    row("nmosHV", OTA_CLAMP, OTA_LEFT, upper, "bottom", 0.65, "middle")
    switches_x = row("nmosHV", OTA_ADAPTIVE[1], OTA_LEFT + ADAPTIVE_OFFSET, upper, "bottom", 0.65, "adaptive")
    right = max(right, row("nmosHV", OTA_SWITCHES, switches_x, upper, "bottom", 0.65, "middle", gap=0.6))

    # pmos: the pair in its own well, the rest in the VIN well beside and above it
    lower, upper = ROWS["pmos"]
    pair_right = row("pmosHV", OTA_PAIR, OTA_LEFT, lower, "top", 0.0, "middle")
    vin_left = snap(pair_right + 2.4)
    right = max(right, row("pmosHV", OTA_PMOS_LOWER, vin_left, lower, "top", 0.0, "middle"))
    right = max(right, row("pmosHV", OTA_PMOS_UPPER, OTA_LEFT, upper, "bottom", 0.65, "pmos"))
    width = snap(right + 1.5)
    pmos_top = upper + tallest(OTA_PMOS_UPPER)

    # substrate ties below, between and above the nmos rows, on a VSS line at the left edge
    ties = (-3.0, ROWS["sinks"][1] + tallest(OTA_SINKS[1]) + 0.6,
            ROWS["adaptive"][1] + tallest(OTA_ADAPTIVE[1]) + 0.6)
    for y in ties:
        substrate_tie(top, 0.0, width, y)
    vss_line = (0.4, 0.8)
    rect(top, METAL3, vss_line[0], ties[0] + 0.03, vss_line[1], tracks["middle"]["VSS"] + TRACK)
    for y in ties:
        vias(top, VIA2, vss_line[0], y + 0.03, vss_line[1], y + 0.97, margin_x=0.105)
    for band in ("sinks", "adaptive", "middle"):
        y = tracks[band]["VSS"]
        vias(top, VIA3, vss_line[0], y, vss_line[1], y + TRACK, margin_x=0.105)
        landings.append((band, "VSS", snap(sum(vss_line) / 2), None, None))

    # well ties: VIN under the VIN part of the lower row and over the upper row, on a
    # VIN line at the right edge; tail under the pair
    tie_y = lower - 2.0
    substrate_tie(top, OTA_LEFT - 0.3, pair_right - 2.5, tie_y, kind="ntap1")
    vin_line = (width - 0.7, width - 0.3)
    rect(top, METAL3, vin_line[0], tie_y + 0.03, vin_line[1], pmos_top + 1.97)
    for left, y in ((vin_left + 0.5, tie_y), (OTA_LEFT - 0.3, pmos_top + 1.0)):
        substrate_tie(top, left, width - 1.3, y, kind="ntap1")
        rect(top, METAL2, width - 1.8, y + 0.03, vin_line[1], y + 0.97)
        vias(top, VIA2, vin_line[0], y + 0.03, vin_line[1], y + 0.97, margin_x=0.105)
    for band in ("middle", "pmos"):
        y = tracks[band]["VIN"]
        vias(top, VIA3, vin_line[0], y, vin_line[1], y + TRACK, margin_x=0.105)
        landings.append((band, "VIN", snap(sum(vin_line) / 2), None, None))
    # the tail tie's stub rises through the body of xmp1.1, clear of every other stub
    tail_x = snap(OTA_LEFT + 12.5)
    landings.append(("middle", "tail", tail_x, tie_y + 0.03, tie_y + 0.97))
    wells = ((OTA_LEFT - 1.0, tie_y - 0.7, pair_right - 0.5, lower + 10.7),
             (vin_left - 1.0, tie_y - 0.7, width - 0.6, pmos_top + 2.7),
             (OTA_LEFT - 1.0, upper - 1.3, width - 0.6, pmos_top + 2.7))
    for box in wells:
        rect(top, NWELL, *box)
    rect(top, THICK_OXIDE, OTA_LEFT - 1.0, ROWS["sinks"][0] - 0.6, width - 0.6, pmos_top + 2.7)

    # soft-start capacitor over the sinks, its plate on the VSS tracks below and its
    # top plate through an island onto refs
    side = SOFT_START_CAP_SIDE
    cap_x, cap_y = 2.0, 1.0
    place(top, "cmim", {"w": f"{side}u", "l": f"{side}u"}, cap_x, cap_y)
    for band in ("sinks", "adaptive"):
        y = tracks[band]["VSS"]
        vias(top, VIA4, cap_x + 1.0, y, cap_x + side - 1.0, y + TRACK)
    island = (cap_x + 20.0, cap_y + side + 1.2, cap_x + 24.0, cap_y + side + 5.2)
    rect(top, TOP_METAL1, island[0], cap_y + side - 5.0, island[2], island[3])
    rect(top, METAL5, *island)
    for column in range(3):
        for line in range(3):
            x, y = island[0] + 0.52 + column * 1.1, island[1] + 0.52 + line * 1.1
            rect(top, TOP_VIA1, x, y, x + 0.42, y + 0.42)
    refs = tracks["adaptive"]["refs"]
    vias(top, VIA4, island[0], refs, island[2], refs + TRACK)
    landings.append(("adaptive", "refs", island[0], None, None))
    landings.append(("adaptive", "refs", island[2], None, None))

    # risers join a net's tracks in several bands on Metal5
    for net, x, bands in OTA_RISERS:
        ys = [tracks[band][net] for band in bands]
        rect(top, METAL5, x - STUB / 2, min(ys), x + STUB / 2, max(ys) + TRACK)
        for band, y in zip(bands, ys):
            vias(top, VIA4, x - STUB / 2, y, x + STUB / 2, y + TRACK, margin_x=0.105)
            landings.append((band, net, x, None, None))

    # tracks from a net's first landing to its last
    reach = {}
    for band, net, x, _, _ in landings:
        low, high = reach.get((band, net), (x, x))
        reach[band, net] = (min(low, x), max(high, x))
    for (band, net), (low, high) in reach.items():
        y = tracks[band][net]
        rect(top, METAL4, low - 0.5, y, high + 0.5, y + TRACK)
    for net, band in OTA_PORTS.items():
        low, y = reach[band, net][0], tracks[band][net]
        port(top, METAL4, net, low - 0.5, y, low + 0.5, y + TRACK)

    # stubs on Metal3 from each landing to its track
    for band, net, x, y1, y2 in landings:
        if y1 is None:
            continue
        y = tracks[band][net]
        rect(top, METAL3, x - STUB / 2, min(y1, y), x + STUB / 2, max(y2, y + TRACK))
        vias(top, VIA2, x - STUB / 2, y1, x + STUB / 2, y2, margin_x=0.105)
        vias(top, VIA3, x - STUB / 2, y, x + STUB / 2, y + TRACK, margin_x=0.105)
    return top

# channel of metal4 tracks, one a net, over rows of landings
CHANNEL_PITCH = 1.0
SPINE_WIDTH = 0.5
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]


def channel(top, landings, tracks, spines=None, edge=None, ports=()):
    """Joins landings (side, net, (x_stub, y1, y2)), below or above the channel, to the
    Metal4 track of their net (net: y) by Metal3 stubs. A net with a Metal3 spine
    (net: x) runs its track out to it, and a port's track runs out to edge, where it is
    labelled. Stubs that would touch, unless they overlap on one net, and nets that
    share a track and would touch raise an error. Returns each net's span of stubs."""
    spines = spines or {}
    stubs = []
    for side, net, (x_stub, y1, y2) in landings:
        low, high = (y1, tracks[net] + TRACK) if side == "below" else (tracks[net], y2)
        stubs.append((net, x_stub - STUB / 2, x_stub + STUB / 2, low, high))
    for index, (net, x1, x2, low, high) in enumerate(stubs):
        for other, u1, u2, bottom, summit in stubs[index + 1:]:
            close = x1 < u2 + 0.21 and u1 < x2 + 0.21 and low < summit and bottom < high
            merged = net == other and x1 < u2 and u1 < x2
            if close and not merged:
                raise RuntimeError(f"stubs of {net} and {other} touch at x = {x1:.2f}")

    # two stubs of one net that overlap share the first one's Via3, since offset cuts
    # would merge into one that is no square
    reach = {}
    cuts = []
    for (_, net, (_, y1, y2)), (_, x1, x2, low, high) in zip(landings, stubs):
        rect(top, METAL3, x1, low, x2, high)
        vias(top, VIA2, x1, y1, x2, y2, margin_x=0.105)
        if not any(net == other and x1 < u2 and u1 < x2 for other, u1, u2 in cuts):
            vias(top, VIA3, x1, tracks[net], x2, tracks[net] + TRACK, margin_x=0.105)
            cuts.append((net, x1, x2))
        start, end = reach.get(net, (x1, x2))
        reach[net] = (min(start, x1), max(end, x2))
    for net, x in spines.items():
        if net in tracks:
            y = tracks[net]
            vias(top, VIA3, x - SPINE_WIDTH / 2, y, x + SPINE_WIDTH / 2, y + TRACK, margin_x=0.155)
            start, end = reach.get(net, (x, x))
            reach[net] = (min(start, x - SPINE_WIDTH / 2), max(end, x + SPINE_WIDTH / 2))
    shared = sorted((tracks[net], reach[net], net) for net in tracks)
    for (y, (_, end), net), (other_y, (start, _), other) in zip(shared, shared[1:]):
        if y == other_y and start - end < 0.61:
            raise RuntimeError(f"tracks of {net} and {other} touch at y = {y:.2f}")
    for net, y in tracks.items():
        start, end = reach[net]
        if net in ports:
            start = edge + 0.2
            port(top, METAL4, net, edge, y, edge + 1.0, y + TRACK)
        rect(top, METAL4, snap(start - 0.2), y, snap(end + 0.2), y + TRACK)
    return reach


def spine(top, x, y1, y2):
    rect(top, METAL3, x - SPINE_WIDTH / 2, y1, x + SPINE_WIDTH / 2, y2)


def via_stack(top, lower, upper, x1, y1, x2, y2):
    """Metal from level lower to level upper (1 to 5) over one box, with every via between."""
    for level in range(lower, upper + 1):
        rect(top, METALS[level - 1], x1, y1, x2, y2)
    for level in range(lower, upper):
        vias(top, CUTS[level - 1], x1, y1, x2, y2)


def join_heads(top, heads, pitch):
    """Bars on Metal1 between neighbouring resistor heads of one net at one height."""
    rows = {}
    for net, (x1, y1, x2, y2) in heads:
        rows.setdefault((net, round(y1, 3)), []).append((x1, y1, x2, y2))
    for row in rows.values():
        row.sort()
        for (_, y1, x2, y2), (u1, _, _, _) in zip(row, row[1:]):
            if u1 - x2 < pitch:
                rect(top, METAL1, x2, y1, u1, y2)


def head_pad(top, head):
    """A Metal2 pad on a resistor head, through Via1."""
    rect(top, METAL2, *head)
    vias(top, VIA1, *head, margin_y=0.055)


def tie_dummy(top, lower, upper):
    """Joins a dummy resistor's upper head to its lower one on Metal2 over its body."""
    middle = (lower[0] + lower[2]) / 2
    rect(top, METAL2, middle - 0.25, lower[1], middle + 0.25, upper[3])
    head_pad(top, lower)
    head_pad(top, upper)


# bias devices as (name, w, l, ng, drain, gate, source); "dummy" is a shorted unit.
# xn1 takes the same two columns of both core rows, so the 1:4 pair shares one centroid
BIAS_CORE = {"A": ("xn1", 2, 2, 1, "NB", "NB", "VSS"), "B": ("xn2", 2, 2, 1, "PB", "NB", "NS"),
             "D": ("dummy", 2, 2, 1, "VSS", "VSS", "VSS")}
BIAS_CORE_ROW = "DBBABBBBABBD"
BIAS_SINKS = [(f"xsink{index}", 40, 2, 20) for index in range(1, 7)] + [("xsink7", 36, 2, 18)]
BIAS_OUTPUTS = [
    ("xota", 8, 2, 4, "IB_OTA", "NB", "VSS"),
    ("xdrv", 4, 2, 2, "IB_DRV", "NB", "VSS"),
    ("xmon", 2, 2, 1, "IB_MON", "NB", "VSS"),
    ("xsdn", 4, 2, 2, "SENSE", "NB", "VSS"),
    ("xinj", 1, 1, 1, "PB", "SENSE", "VSS"),
    ("xsoff", 1, 0.45, 1, "SENSE", "ENB", "VSS"),
    ("xoffn", 1, 0.45, 1, "NB", "ENB", "VSS"),
    ("xinvn", 1, 0.45, 1, "ENB", "EN", "VSS"),
]
BIAS_MIRROR = [
    ("dummy", 4, 2, 1, "VIN", "VIN", "VIN"),
    ("xp1.1", 4, 2, 1, "NB", "PB", "VIN"),
    ("xp2.1", 4, 2, 1, "PB", "PB", "VIN"),
    ("xp2.2", 4, 2, 1, "PB", "PB", "VIN"),
    ("xp1.2", 4, 2, 1, "NB", "PB", "VIN"),
    ("dummy", 4, 2, 1, "VIN", "VIN", "VIN"),
    ("xoffp", 1, 0.4, 1, "PB", "EN", "VIN"),
    ("xinvp", 1, 0.4, 1, "ENB", "EN", "VIN"),
]
BIAS_STARTUP = [("xsup", 0.5, 50, 1, "SENSE", "ENB", "VIN")]
# xr as six series segments between two dummies, as xr1 to xr6 in cells/bindr_bias.sp
BIAS_RESISTOR = [("dummy", "VSS", "VSS"), ("xr1", "NS", "r1"), ("xr2", "r2", "r1"), ("xr3", "r2", "r3"),
                 ("xr4", "r4", "r3"), ("xr5", "r4", "r5"), ("xr6", "VSS", "r5"), ("dummy", "VSS", "VSS")]
BIAS_SEGMENT = 12.275
RESISTOR_PITCH = 1.85
BIAS_SPINES = {"NB": -1.25, "VSS": -2.25, "IB_SINK": -3.25, "PB": -4.25, "NS": -5.25}
BIAS_EDGE = -7.0
BIAS_PORTS = ["VIN", "EN", "IB_OTA", "IB_DRV", "IB_MON"]
# tracks from the bottom of each channel
BIAS_CORE_TRACKS = ["VSS", "NS", "PB", "NB"]
BIAS_TRACKS = ["VSS", "IB_MON", "IB_DRV", "IB_OTA", "NS", "NB", "SENSE", "PB", "ENB", "EN", "VIN"]
SINK_PITCH = 3.2
# the mirror row starts where its stubs fall between those of the output row
BIAS_MIRROR_X = 1.6


def draw_bias(layout):
    top = layout.create_cell("bindr_bias")

    # minimum-current sink, one instance a row, straps out to the spines
    sink_right = 0.0
    for index, (name, width, length, fingers) in enumerate(BIAS_SINKS):
        y = index * SINK_PITCH
        bars = finger_mos(top, "nmosHV", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)},
                          0, y, gate="top", drain="bottom")
        for terminal, net in (("D", "IB_SINK"), ("G", "NB"), ("S", "VSS")):
            x1, y1, x2, y2 = bars[terminal]
            rect(top, METAL2, BIAS_SPINES["IB_SINK"] - 0.25, y1, x1, y2)
            x = BIAS_SPINES[net]
            vias(top, VIA2, x - 0.25, y1, x + 0.25, y2, margin_x=0.155)
        sink_right = max(sink_right, bars["S"][2])

        # a VSS shield under each row after the first, since the gate bar of one row
        # beside the drain bar of the next coupled VOUT into NB and raised the
        # undershoot at ff_wcs
        if index > 0:
            x = BIAS_SPINES["VSS"]
            rect(top, METAL2, x - 0.25, y - 0.32, bars["S"][2], y + 0.06)
            vias(top, VIA2, x - 0.25, y - 0.32, x + 0.25, y + 0.06, margin_x=0.155, margin_y=0.095)
    sink_top = (len(BIAS_SINKS) - 1) * SINK_PITCH + 2.64
    ties = (-3.0, snap(sink_top + 1.36))

    # core rows, the second shifted by half a stub pitch so that its stubs fall between the first's
    core_y = (ties[1] + 3.0, ties[1] + 3.0 + 3.4 + len(BIAS_CORE_TRACKS) * CHANNEL_PITCH + 0.8)
    lower, core_right = unit_row(top, "nmosHV", [BIAS_CORE[c] for c in BIAS_CORE_ROW], 0.0, core_y[0], "top")
    upper, _ = unit_row(top, "nmosHV", [BIAS_CORE[c] for c in BIAS_CORE_ROW], 0.65, core_y[1], "bottom")
    core_tracks = {net: core_y[0] + 3.4 + index * CHANNEL_PITCH for index, net in enumerate(BIAS_CORE_TRACKS)}
    channel(top, [("below", net, landing) for net, landing in lower] +
            [("above", net, landing) for net, landing in upper],
            core_tracks, spines=BIAS_SPINES)

    # outputs, start-up and enable devices under the upper channel
    ties += (core_y[1] + 3.2,)
    row_y = ties[2] + 2.0
    outputs, outputs_right = unit_row(top, "nmosHV", BIAS_OUTPUTS, 0.0, row_y, "top")
    landings = [("below", net, landing) for net, landing in outputs]
    right = max(sink_right, core_right + 0.65, outputs_right)
    rect(top, THICK_OXIDE, -0.6, -0.7, right + 0.3, core_y[1] + 2.7)
    rect(top, THICK_OXIDE, -0.6, row_y - 0.7, outputs_right - 0.6, row_y + 2.7)

    # substrate ties below the sinks, between sinks and core, and under the outputs
    for y in ties:
        substrate_tie(top, BIAS_SPINES["NS"] - 0.5, right, y)
        x = BIAS_SPINES["VSS"]
        vias(top, VIA2, x - 0.25, y + 0.03, x + 0.25, y + 0.97, margin_x=0.155)
    port(top, METAL2, "VSS", BIAS_SPINES["NS"] - 0.27, -2.97, right - 0.23, -2.03)

    # core resistor right of the outputs, both ends at the bottom beside the tie
    resistor_x = snap(outputs_right + 1.5)
    units = [(name, 1, lower_net, upper_net) for name, lower_net, upper_net in BIAS_RESISTOR]
    heads, resistor_right = resistor_row(top, "rppd", units, resistor_x, row_y, RESISTOR_PITCH, BIAS_SEGMENT)
    join_heads(top, heads, RESISTOR_PITCH)
    for index in (0, len(BIAS_RESISTOR) - 1):
        tie_dummy(top, heads[2 * index][1], heads[2 * index + 1][1])
    for net, (x1, y1, x2, y2) in heads:
        if net == "VSS" and y1 < row_y:
            rect(top, METAL1, x1, ties[2] + 0.03, x2, y2)
        if net == "NS":
            head_pad(top, (x1, y1, x2, y2))
            landings.append(("below", "NS", (snap((x1 + x2) / 2), y1, y2)))
    right = max(right, resistor_right)

    # pmos: the mirror, interdigitated, with the enable devices, and the start-up pull-up above
    track_y = row_y + 3.4
    mirror_y = track_y + len(BIAS_TRACKS) * CHANNEL_PITCH + 0.8
    startup_y = mirror_y + 5.2
    mirror, mirror_right = unit_row(top, "pmosHV", BIAS_MIRROR, BIAS_MIRROR_X, mirror_y, "bottom")
    startup, startup_right = unit_row(top, "pmosHV", BIAS_STARTUP, 0.0, startup_y, "bottom")
    landings += [("above", net, landing) for net, landing in mirror + startup]
    well_right = max(mirror_right, startup_right)
    tie_y = startup_y + 1.5
    place(top, "ntap1", {"w": f"{snap(well_right - 1.0)}u", "l": "1u"}, 0.0, tie_y)
    rect(top, METAL2, 0.3, tie_y + 0.18, well_right - 1.3, tie_y + 0.82)
    vias(top, VIA1, 0.3, tie_y + 0.18, well_right - 1.3, tie_y + 0.82)
    landings.append(("above", "VIN", (snap(mirror_right + 1.0), tie_y + 0.18, tie_y + 0.82)))
    rect(top, NWELL, -0.7, mirror_y - 0.7, well_right, tie_y + 1.7)
    rect(top, THICK_OXIDE, -0.7, mirror_y - 0.7, well_right, tie_y + 1.7)

    # upper channel, its ports labelled at the left edge
    tracks = {net: track_y + index * CHANNEL_PITCH for index, net in enumerate(BIAS_TRACKS)}
    channel(top, landings, tracks, spines=BIAS_SPINES, edge=BIAS_EDGE, ports=BIAS_PORTS)

    # spines from the lowest to the highest track of their net
    reach = {"NB": (0.0, tracks["NB"]), "VSS": (-3.0, tracks["VSS"]), "IB_SINK": (-3.0, sink_top),
             "PB": (core_tracks["PB"], tracks["PB"]), "NS": (core_tracks["NS"], tracks["NS"])}
    for net, (y1, y2) in reach.items():
        spine(top, BIAS_SPINES[net], y1, y2 + TRACK)
    x = BIAS_SPINES["IB_SINK"]
    port(top, METAL3, "IB_SINK", x - 0.25, -3.0, x + 0.25, -2.0)
    return top


# divider units left to right between two dummies: U above the tap, L below it
DIVIDER_ORDER = "ULULUULLUUUL"
DIVIDER_UNIT = (1.5, 56.9)
DIVIDER_PITCH = 2.5
# units in series from VOUT down to FB
DIVIDER_TAP = 7
# track of each link of the chain on its side (link k joins units k - 1 and k);
# links of one track never overlap
DIVIDER_TRACK_ROWS = {1: 0, 2: 0, 3: 0, 4: 0, 5: 0, 6: 0, 7: 0, 8: 1, 9: 0, 10: 1, 11: 1}


def draw_divider(layout):
    top = layout.create_cell("bindr_divider")

    # the chain takes the U units left to right, then the L units right to left
    positions = [index + 1 for index, kind in enumerate(DIVIDER_ORDER) if kind == "U"]
    positions += sorted((index + 1 for index, kind in enumerate(DIVIDER_ORDER) if kind == "L"), reverse=True)
    upper_count = len(DIVIDER_ORDER) - DIVIDER_TAP
    nets = (["VOUT"] + [f"t{k}" for k in range(1, DIVIDER_TAP)] + ["FB"] +
            [f"b{k}" for k in range(1, upper_count)] + ["VSS"])
    width, length = DIVIDER_UNIT
    units = [("dummy", width, "VSS", "VSS") for _ in range(len(DIVIDER_ORDER) + 2)]
    for link, position in enumerate(positions):
        ends = (nets[link], nets[link + 1])
        units[position] = (f"unit{link}", width) + (ends if link % 2 == 0 else ends[::-1])
    heads, right = resistor_row(top, "rppd", units, 0.0, 0.0, DIVIDER_PITCH, length)
    for index in (0, len(units) - 1):
        tie_dummy(top, heads[2 * index][1], heads[2 * index + 1][1])

    # links on channel tracks above and below the row, from pads on the heads
    bases = {"below": (length + 1.2, CHANNEL_PITCH), "above": (-2.0, -CHANNEL_PITCH)}
    tracks = {"below": {}, "above": {}}
    for link in range(1, len(nets) - 1):
        side = "below" if link % 2 == 1 else "above"
        base, step = bases[side]
        tracks[side][nets[link]] = base + DIVIDER_TRACK_ROWS[link] * step
    landings = {"below": [], "above": []}
    for net, head in heads:
        side = "below" if head[1] > 0 else "above"
        if net in tracks[side]:
            head_pad(top, head)
            landings[side].append((side, net, (snap((head[0] + head[2]) / 2), head[1], head[3])))
    for side in ("below", "above"):
        reach = channel(top, landings[side], tracks[side])
        if "FB" in reach:
            y = tracks[side]["FB"]
            port(top, METAL4, "FB", reach["FB"][0] - 0.2, y, reach["FB"][1] + 0.2, y + TRACK)

    # VOUT on a pad at its head, VSS heads down onto the substrate tie
    tie_y = bases["above"][0] - 2 * CHANNEL_PITCH - 0.6
    substrate_tie(top, -1.0, right + 0.4, tie_y)
    for net, (x1, y1, x2, y2) in heads:
        x = (x1 + x2) / 2
        if net == "VOUT":
            head_pad(top, (x1, y1, x2, y2))
            rect(top, METAL2, x1, y1 - 1.0, x2, y2)
            port(top, METAL2, "VOUT", x1, y1 - 1.0, x2, y2)
        elif net == "VSS" and y1 < 0:
            rect(top, METAL2, x - 0.25, tie_y + 0.5, x + 0.25, y2)
            head_pad(top, (x1, y1, x2, y2))
    port(top, METAL2, "VSS", -0.77, tie_y + 0.03, right + 0.17, tie_y + 0.97)
    return top


# compensation: the cmim squares of C_x (31.6 um, 1.5 pF) and Cc (30.8 um, 1.42 pF) and the zero resistor
COMP_CX_SIDE = 31.6
COMP_CC_SIDE = 30.8
COMP_ZERO = 23.1
COMP_GAP = 3.6


def draw_comp(layout):
    top = layout.create_cell("bindr_comp")

    # zero resistor upright at the left, X at its lower head
    heads, _ = resistor_row(top, "rppd", [("xrz", 1, "X", "xz")], 0.0, 0.0, 2.0, COMP_ZERO)
    (_, lower), (_, upper) = heads
    head_pad(top, lower)
    rect(top, METAL2, lower[0], lower[1] - 1.0, lower[2], lower[3])
    port(top, METAL2, "X", lower[0], lower[1] - 1.0, lower[2], lower[3])

    # C_x beside it, Cc beyond; each top plate (TopMetal1) is the first net of its device
    cap_y = 0.0
    x_cx = 3.0
    x_cc = x_cx + COMP_CX_SIDE + COMP_GAP
    side = COMP_CC_SIDE
    for x, square in ((x_cx, COMP_CX_SIDE), (x_cc, COMP_CC_SIDE)):
        place(top, "cmim", {"w": f"{square}u", "l": f"{square}u"}, x, cap_y)

    # xz from the resistor's upper head up to C_x's top plate
    island = (upper[0] - 0.52, upper[1], upper[2] + 0.52, upper[1] + 2.0)
    via_stack(top, 1, 5, *island)
    for column in range(2):
        for row in range(2):
            left, bottom = island[0] + 0.29 + column * 0.86, island[1] + 0.29 + row * 0.86
            rect(top, TOP_VIA1, left, bottom, left + 0.42, bottom + 0.42)
    rect(top, TOP_METAL1, island[0] - 0.13, island[1] - 0.13, x_cx + 2.0, island[3] + 0.13)

    # VSS from C_x's bottom plate down to a substrate tie under the cell
    tie_y = -4.0
    substrate_tie(top, -1.0, x_cc + side + 0.6, tie_y)
    tab = (x_cx + 4.0, tie_y + 0.03, x_cx + 8.0, cap_y - 0.6)
    rect(top, METAL5, *tab)
    via_stack(top, 2, 5, tab[0], tab[1], tab[2], tie_y + 0.97)
    port(top, METAL2, "VSS", -0.77, tie_y + 0.03, x_cc + side + 0.37, tie_y + 0.97)

    # ports on the plates of Cc: CC on the top plate, VOUT on a tab of the bottom plate
    port(top, TOP_METAL1, "CC", x_cc + side / 2 - 1.0, cap_y + side / 2 - 1.0, x_cc + side / 2 + 1.0, cap_y + side / 2 + 1.0)
    vout = (x_cc + side + 0.6, cap_y + side / 2 - 1.0, x_cc + side + 2.6, cap_y + side / 2 + 1.0)
    rect(top, METAL5, x_cc + side, vout[1], vout[2], vout[3])
    port(top, METAL5, "VOUT", *vout)
    return top


# level shifter units as (name, w, l, ng, drain, gate, source); the latch pmos stand side
# by side, and so does the pull-down pair, between two units of its own size
LS_CORE_NMOS = [("xinvn", 0.5, 0.2, 1, "INB", "IN", "VSS")]
LS_CORE_PMOS = [("xinvp", 1, 0.2, 1, "INB", "IN", "VCORE")]
LS_NMOS = [
    ("xforceout", 1, 0.45, 1, "OUT", "RST", "VSS"),
    ("xoutn", 2, 0.45, 1, "OUT", "SETB", "VSS"),
    ("xpulla", 2, 0.45, 1, "SETB", "IN", "VSS"),
    ("xpull", 2, 0.45, 1, "SET", "INB", "VSS"),
    ("xforce", 2, 0.45, 1, "SET", "RST", "VSS"),
    ("xoutbn", 1, 0.45, 1, "OUTB", "SET", "VSS"),
]
LS_PMOS = [
    ("xoutp", 4, 0.4, 1, "OUT", "SETB", "VIN"),
    ("xlatcha", 0.5, 1, 1, "SETB", "SET", "VIN"),
    ("xlatch", 0.5, 1, 1, "SET", "SETB", "VIN"),
    ("xoutbp", 2, 0.4, 1, "OUTB", "SET", "VIN"),
]
# channel tracks from the bottom; OUT and OUTB share one, at opposite ends
LS_TRACKS = [["RST"], ["IN"], ["INB"], ["SETB"], ["SET"], ["OUT", "OUTB"]]
LS_PORTS = ["IN", "RST", "OUT"]
LS_GAP = 0.6
# from the core inverters to the first hv unit, for the wells and the thick oxide
LS_CORE_SPACE = 2.0
# the pmos row stands in by this much, so that no stub from above meets one of another net from below
LS_PMOS_SHIFT = 1.35


def supply_stubs(top, units, landings, net, y1, y2):
    """Joins the terminals of net to a tie strap between y1 and y2: a short single finger
    on its own Metal2 strip, a barred one by a Metal3 stub over its other bars."""
    for (_, width, _, fingers, *_), index in zip(units, range(0, len(landings), 3)):
        for name, (x, low, high) in landings[index:index + 3]:
            if name != net:
                continue
            if fingers == 1 and width < 3.2:
                rect(top, METAL2, x - 0.145, min(low, y1), x + 0.145, max(high, y2))
                continue
            rect(top, METAL3, x - STUB / 2, min(low, y1), x + STUB / 2, max(high, y2))
            vias(top, VIA2, x - STUB / 2, low, x + STUB / 2, high, margin_x=0.105)
            vias(top, VIA2, x - STUB / 2, y1, x + STUB / 2, y2, margin_x=0.105)


def draw_ls(layout):
    top = layout.create_cell("bindr_ls")
    supplies = ("VSS", "VIN", "VCORE")

    # nmos row, the core inverter left of the thick oxide
    nmos_y = 0.0
    core_nmos, core_right = unit_row(top, "nmos", LS_CORE_NMOS, 0.0, nmos_y, "top", gap=LS_GAP)
    hv_left = snap(core_right + LS_CORE_SPACE)
    nmos, nmos_right = unit_row(top, "nmosHV", LS_NMOS, hv_left, nmos_y, "top", gap=LS_GAP)

    # pmos row over the channel: the core inverter in a VCORE well, the rest in the VIN well
    track_y = nmos_y + 3.4
    tracks = {net: snap(track_y + index * CHANNEL_PITCH) for index, nets in enumerate(LS_TRACKS) for net in nets}
    pmos_y = track_y + len(LS_TRACKS) * CHANNEL_PITCH + 0.8
    core_pmos, core_pmos_right = unit_row(top, "pmos", LS_CORE_PMOS, 0.0, pmos_y, "bottom", gap=LS_GAP)
    vin_left = snap(hv_left + LS_PMOS_SHIFT)
    pmos, pmos_right = unit_row(top, "pmosHV", LS_PMOS, vin_left, pmos_y, "bottom", gap=LS_GAP)
    right = snap(max(nmos_right, pmos_right) - LS_GAP)

    landings = [("below", net, landing) for net, landing in core_nmos + nmos if net not in supplies]
    landings += [("above", net, landing) for net, landing in core_pmos + pmos if net not in supplies]
    reach = channel(top, landings, tracks, edge=-1.0, ports=LS_PORTS)
    end = reach["OUTB"][1]
    port(top, METAL4, "OUTB", end - 0.4, tracks["OUTB"], end + 0.2, tracks["OUTB"] + TRACK)

    # substrate tie under the row
    tie_y = nmos_y - 1.6
    substrate_tie(top, -0.6, right, tie_y)
    strap = (tie_y + 0.03, tie_y + 0.97)
    supply_stubs(top, LS_CORE_NMOS, core_nmos, "VSS", *strap)
    supply_stubs(top, LS_NMOS, nmos, "VSS", *strap)
    port(top, METAL2, "VSS", -0.37, strap[0], right - 0.23, strap[1])

    # well ties over the pmos row, on VCORE and VIN
    well_top = pmos_y + max(width for _, width, *_ in LS_PMOS)
    ntap_y = snap(well_top + 0.9)
    strap = (ntap_y + 0.03, ntap_y + 0.97)
    core_tie = (-0.6, snap(core_pmos_right - LS_GAP))
    substrate_tie(top, *core_tie, ntap_y, kind="ntap1")
    substrate_tie(top, vin_left - 0.3, right, ntap_y, kind="ntap1")
    supply_stubs(top, LS_CORE_PMOS, core_pmos, "VCORE", *strap)
    supply_stubs(top, LS_PMOS, pmos, "VIN", *strap)
    port(top, METAL2, "VCORE", core_tie[0] + 0.23, strap[0], core_tie[1] - 0.23, strap[1])
    port(top, METAL2, "VIN", vin_left - 0.07, strap[0], right - 0.23, strap[1])
    rect(top, NWELL, core_tie[0] - 0.31, pmos_y - 0.31, core_tie[1] + 0.31, ntap_y + 1.31)
    rect(top, NWELL, vin_left - 0.92, pmos_y - 0.62, right + 0.62, ntap_y + 1.62)

    # one thick-oxide shape over the hv devices and their ties
    rect(top, THICK_OXIDE, hv_left - 0.62, tie_y - 0.62, right + 0.62, ntap_y + 1.62)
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
# the weak nodes low and tap lie between quiet tracks, and the switched top beside VIN.
# VIN_OK is undriven while VCORE ramps or is absent, so it lies away from IB, which
# follows VIN while the bias is off, and from VCORE; beside either it read as present
# below 1.30 v at slow
MONITOR_TRACKS = ["foot", "EN", "enb", "sense", "mirror", "lift", "gain", "okb", "ok", "VCORE", "low", "IB",
                  "dlyb", "okp", "VIN_OK", "POR_N", "hyst", "det", "dly", "RST", "rstb", "rsts", "tail",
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
          "bindr_bias": draw_bias, "bindr_divider": draw_divider, "bindr_comp": draw_comp,
          "bindr_ls": draw_ls, "bindr_monitor": draw_monitor}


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

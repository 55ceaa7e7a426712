import math
import os

import pya

KIT_LIBRARY = "SG13_dev"
OUTPUT = "build/gds"

VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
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


# one entry a drawn block
BLOCKS = {"bindr_pass": draw_pass}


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

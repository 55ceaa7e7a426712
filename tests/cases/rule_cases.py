"""Generates the small GDS layouts that tests/test_rules.py checks with scripts/rules.py.

Each case is drawn at test time, and its expected figures are listed beside it.
Figures not listed are expected to be zero. tests/test_antenna.py draws its own cases with the
layers and the box helper of this file.
"""
import klayout.db as db

TOP = "rule_case"

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)
METALS = {"metal2": METAL2, "metal3": METAL3, "metal4": METAL4, "metal5": METAL5}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def n_plus(cell, x, y):
    # a 0.5 um square whose corner at (x, y) is its farthest point from the tie
    box(cell, ACTIV, x - 0.5, y - 0.5, x, y)


def tie(cell, x, y, contact=True):
    box(cell, ACTIV, x, y, x + 1.0, y + 1.0)
    box(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    if contact:
        box(cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def pair(cell, layer, width, space, run, narrow, below):
    # a wide line and a narrow one beside it, staggered so that they run side by side for exactly run
    length = run + 5.0
    wide_bottom, narrow_bottom = (narrow + space, 0.0) if below else (0.0, width + space)
    box(cell, layer, 0.0, wide_bottom, length, wide_bottom + width)
    box(cell, layer, length - run, narrow_bottom, 2 * length - run, narrow_bottom + narrow)


def lu_b(distance, contact=True):
    def draw(cell):
        tie(cell, 0.0, 0.0, contact)
        n_plus(cell, 1.0 + distance, 1.0)
    return draw


def lu_b_diagonal(distance):
    # nearest corners apart by distance at 45 degrees
    def draw(cell):
        tie(cell, 0.0, 0.0)
        step = round(distance / 2 ** 0.5, 3)
        n_plus(cell, 1.0 + step, 1.0 + step)
    return draw


def lu_b_in_well(cell):
    box(cell, NWELL, -1.0, -1.0, 4.0, 4.0)
    n_plus(cell, 1.0, 1.0)


def lu_b_partly_far(cell):
    tie(cell, 0.0, 0.0)
    box(cell, ACTIV, 11.0, 0.0, 31.0, 1.0)


def lu_b_no_tie(cell):
    n_plus(cell, 1.0, 1.0)


def lu_b_two_ties(cell):
    # each tie alone leaves part of the strip beyond reach
    tie(cell, 0.0, 0.0)
    tie(cell, 40.0, 0.0)
    box(cell, ACTIV, 11.0, 0.0, 35.0, 1.0)


def lines(layer, width, space, run, narrow=0.16, below=False):
    def draw(cell):
        pair(cell, layer, width, space, run, narrow, below)
    return draw


def notch(layer, width, space):
    # a u shape whose wide arms face each other across the notch
    def draw(cell):
        box(cell, layer, 0.0, 0.0, 5.0, width)
        box(cell, layer, 0.0, width + space, 5.0, 2 * width + space)
        box(cell, layer, 5.0, 0.0, 6.0, 2 * width + space)
    return draw


CASES = {
    "lu_b_near": (lu_b(19.9), {}),
    "lu_b_far": (lu_b(20.1), {"lu_b": 1}),
    "lu_b_tie_without_contact": (lu_b(5.0, contact=False), {"lu_b": 1}),
    "lu_b_diagonal_near": (lu_b_diagonal(19.9), {}),
    "lu_b_diagonal_far": (lu_b_diagonal(20.1), {"lu_b": 1}),
    "lu_b_inside_well": (lu_b_in_well, {}),
    "lu_b_partly_far": (lu_b_partly_far, {"lu_b": 1}),
    "lu_b_no_tie": (lu_b_no_tie, {"lu_b": 1}),
    "lu_b_two_ties": (lu_b_two_ties, {}),
    "metal1_clean": (lines(METAL1, 0.4, 0.22, 5.0), {}),
    "metal1_close": (lines(METAL1, 0.4, 0.215, 5.0), {"metal1_wide_space": 1}),
    "metal1_close_narrow_below": (lines(METAL1, 0.4, 0.215, 5.0, below=True), {"metal1_wide_space": 1}),
    "metal1_not_wide": (lines(METAL1, 0.3, 0.19, 5.0), {}),
    "metal1_run_1um": (lines(METAL1, 0.4, 0.2, 1.0), {}),
    "metal1_run_over_1um": (lines(METAL1, 0.4, 0.2, 1.05), {"metal1_wide_space": 1}),
    "metal1_wide10_clean": (lines(METAL1, 10.5, 0.6, 12.0), {}),
    "metal1_wide10_close": (lines(METAL1, 10.5, 0.55, 12.0), {"metal_wide10_space": 1}),
    "topmetal2_clean": (lines(TOP_METAL2, 5.5, 5.0, 60.0, narrow=2.0), {}),
    "topmetal2_close": (lines(TOP_METAL2, 5.5, 4.9, 60.0, narrow=2.0), {"topmetal2_wide_space": 1}),
    "topmetal2_close_narrow_below": (lines(TOP_METAL2, 5.5, 4.9, 60.0, narrow=2.0, below=True),
                                     {"topmetal2_wide_space": 1}),
    "topmetal2_not_wide": (lines(TOP_METAL2, 5.0, 2.0, 60.0, narrow=2.0), {}),
    "topmetal2_run_50um": (lines(TOP_METAL2, 5.5, 4.9, 50.0, narrow=2.0), {}),
    "topmetal2_run_over_50um": (lines(TOP_METAL2, 5.5, 4.9, 50.1, narrow=2.0), {"topmetal2_wide_space": 1}),
}

for _name, _layer in METALS.items():
    CASES.update({
        f"{_name}_clean": (lines(_layer, 0.4, 0.24, 5.0, narrow=0.2), {}),
        f"{_name}_close": (lines(_layer, 0.4, 0.235, 5.0, narrow=0.2), {"metal_wide_space": 1}),
        f"{_name}_close_narrow_below": (lines(_layer, 0.4, 0.235, 5.0, narrow=0.2, below=True),
                                        {"metal_wide_space": 1}),
        f"{_name}_not_wide": (lines(_layer, 0.39, 0.21, 5.0, narrow=0.2), {}),
        f"{_name}_run_1um": (lines(_layer, 0.4, 0.21, 1.0, narrow=0.2), {}),
        f"{_name}_run_over_1um": (lines(_layer, 0.4, 0.21, 1.05, narrow=0.2), {"metal_wide_space": 1}),
        f"{_name}_notch": (notch(_layer, 0.5, 0.23), {"metal_wide_space": 1}),
        f"{_name}_wide10_clean": (lines(_layer, 10.5, 0.6, 12.0, narrow=0.2), {}),
        f"{_name}_wide10_close": (lines(_layer, 10.5, 0.55, 12.0, narrow=0.2), {"metal_wide10_space": 1}),
        f"{_name}_wide10_run_10um": (lines(_layer, 10.5, 0.55, 10.0, narrow=0.2), {}),
        f"{_name}_width_10um": (lines(_layer, 10.0, 0.55, 12.0, narrow=0.2), {}),
    })


def write(name, path):
    draw, expected = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout.create_cell(TOP))
    layout.write(str(path))
    return expected

#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256

# figure, layers, wider than, run above, space (um)
WIDE_SPACE = (
    ("metal1_wide_space", (METAL1,), 0.3, 1.0, 0.22),
    ("metal_wide_space", (METAL2, METAL3, METAL4, METAL5), 0.39, 1.0, 0.24),
    ("metal_wide10_space", (METAL1, METAL2, METAL3, METAL4, METAL5), 10.0, 10.0, 0.6),
    ("topmetal2_wide_space", (TOP_METAL2,), 5.0, 50.0, 5.0),
)

REPORTED_PLACES = 5


class RuleError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def places(markers, dbu):
    return [f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
            for box in (polygon.bbox() for polygon in markers.each())][:REPORTED_PLACES]


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK)
    outside = n_plus - nwell

    # a p+ tap counts only where a contact lands on it
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))

    # the circle is inscribed, so the reach is short by at most 2 nm and never long
    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    far = (outside - reach.merged()).merged()
    return far, f"{outside.count()} N+ areas outside a well, {ties.count()} substrate ties"


def wide_space(layout, top, layers, width, run, space):
    dbu = layout.dbu
    half = round(width / dbu / 2)
    least_run = round(run / dbu) + 1
    markers = db.Region()
    for layer in layers:
        metal = region(layout, top, layer)
        wide_outline = (metal.sized(-half).sized(half) & metal).edges()

        # space and notch alike, then only where a wide part runs along the gap for more than run
        pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian, None, least_run, None)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                if any(part.length() >= least_run for part in (db.Edges(edge) & wide_outline).each()):
                    markers.insert(db.EdgePairs(pair).polygons())
                    break
    return markers.merged()


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    figures = {}
    notes = []
    far, summary = latchup(layout, top)
    figures["lu_b"] = far.count()
    notes.append(f"lu_b: {summary}")
    notes += [f"lu_b: {place}" for place in places(far, layout.dbu)]
    for name, layers, width, run, space in WIDE_SPACE:
        markers = wide_space(layout, top, layers, width, run, space)
        figures[name] = markers.count()
        notes += [f"{name}: {place}" for place in places(markers, layout.dbu)]
    return top.name, figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing, counted on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--require-zero", action="store_true", help="exit 1 on any violation")
    args = parser.parse_args(argv)
    try:
        name, figures, notes = measure(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {name} in {args.gds}")
    for line in notes:
        print(line)
    for figure, count in figures.items():
        print(f"{figure} = {count}")
    if args.require_zero and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

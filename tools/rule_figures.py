#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a drawn SG13G2 cell.

Prints figures as "name = number", distances in um. Layer numbers and the
derived layers follow the kit's KLayout layer map and DRC deck.
"""

import argparse
import gzip
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LOWER_HALO = 20.0
TOP_HALO = 50.0

# name, layer, width above, parallel run above, search halo, least space (um)
WIDE_CLASSES = [
    ("m1_wide", METAL1, 0.3, 1.0, LOWER_HALO, 0.22),
    ("m1_10um", METAL1, 10.0, 10.0, LOWER_HALO, 0.6),
    ("m2_wide", METAL2, 0.39, 1.0, LOWER_HALO, 0.24),
    ("m2_10um", METAL2, 10.0, 10.0, LOWER_HALO, 0.6),
    ("m3_wide", METAL3, 0.39, 1.0, LOWER_HALO, 0.24),
    ("m3_10um", METAL3, 10.0, 10.0, LOWER_HALO, 0.6),
    ("m4_wide", METAL4, 0.39, 1.0, LOWER_HALO, 0.24),
    ("m4_10um", METAL4, 10.0, 10.0, LOWER_HALO, 0.6),
    ("m5_wide", METAL5, 0.39, 1.0, LOWER_HALO, 0.24),
    ("m5_10um", METAL5, 10.0, 10.0, LOWER_HALO, 0.6),
    ("tm2_wide", TOPMETAL2, 5.0, 50.0, TOP_HALO, 5.0),
]
LUB_MAX = 20.0

# sides of the regular polygon that stands in for the distance disk
DISK_SIDES = 256


class MeasureError(Exception):
    pass


def check_header(path):
    try:
        with open(path, "rb") as handle:
            start = handle.read(4)
        if start[:2] == b"\x1f\x8b":
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}")
    if len(start) < 4 or start[2:4] != b"\x00\x02":
        raise MeasureError(f"{path} is not a GDS file (no HEADER record)")


def load(path, cell_name):
    if not os.path.isfile(path):
        raise MeasureError(f"{path} does not exist")
    check_header(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise MeasureError(f"{path} holds no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise MeasureError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise MeasureError(f"{path} has several top cells ({names}); name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise MeasureError(f"cell {top.name} in {path} is empty")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(tie_pieces, radius):
    # convex pieces keep the Minkowski sum exact where a tie has holes (guard rings)
    shape = disk(radius)
    reach = db.Region()
    for piece in tie_pieces.each():
        reach.insert(piece.minkowski_sum(shape, False))
    return reach


def farthest_distance(nplus, ties):
    """Smallest radius (dbu) at which the ties, grown by a disk, cover every N+ point."""
    tie_pieces = ties.decompose_convex_to_region()
    tie_pieces.merged_semantics = False
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1

    # the disk polygon is inscribed in the true circle, so the result errs high
    # by at most 1/cos(pi/DISK_SIDES) - 1 (0.008 %), and vertex rounding and the
    # bisection add one database unit either way
    uncovered = nplus
    while high - low > 1:
        middle = (low + high) // 2
        window = db.Region(uncovered.bbox().enlarged(middle, middle))
        near = tie_pieces.interacting(window)
        near.merged_semantics = False
        left = uncovered - grown(near, middle)
        if left.is_empty():
            high = middle
        else:
            # what a smaller disk already covers stays covered by every larger one
            low, uncovered = middle, left
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)

    # p-substrate as the kit derives it
    chip = db.Region(top.bbox())
    digisub = flat(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - flat(layout, top, PWELL_BLOCK) - nwell - digisub_gap

    # N+ is Activ without pSD (or nSD block), gate channel included, because the
    # kit's LU.b measures from the whole N+ Activ and never cuts out GatPoly
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    figures = [("lub_nplus_areas", nplus.count()), ("lub_ties", ties.count())]
    if nplus.is_empty():
        return figures
    if ties.is_empty():
        raise MeasureError("N+ active lies outside an N-well but no substrate tie exists, so the LU.b distance is unbounded")
    figures.append(("lub_max_um", round(farthest_distance(nplus, ties) * dbu, 3)))
    return figures


def wide_spacing(layout, top):
    dbu = layout.dbu
    figures = []
    for name, layer, width, run, halo, _ in WIDE_CLASSES:
        metal = flat(layout, top, layer)
        candidates = metal - flat(layout, top, IND) if layer == TOPMETAL2 else metal

        # opening by half the width keeps only parts wider than the limit
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        figures.append((f"{name}_lines", wide.count()))
        if wide.is_empty():
            continue

        # shielding stays off: the wide part of a neighbour coincides with the
        # neighbour itself, and a shielded check then drops the pair between two
        # wide lines altogether
        pairs = metal.separation_check(
            wide,
            round(halo / dbu),
            metrics=db.Region.Projection,
            min_projection=round(run / dbu) + 1,
            shielded=False,
        )
        # a wide line with no neighbour inside the halo reports the halo itself
        space = min((pair.distance() for pair in pairs.each()), default=round(halo / dbu))
        figures.append((f"{name}_space_um", round(space * dbu, 3)))
    return figures


def broken(figures):
    """Figures that break the kit's rule, as (name, value, bound) triples."""
    limits = {"lub_max_um": ("max", LUB_MAX)}
    limits.update({f"{name}_space_um": ("min", space) for name, _, _, _, _, space in WIDE_CLASSES})
    found = []
    for name, value in figures:
        if name in limits:
            sense, bound = limits[name]
            if (value > bound) if sense == "max" else (value < bound):
                found.append((name, value, bound))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--check", action="store_true", help="exit 2 when a figure breaks its rule")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        figures = latchup(layout, top) + wide_spacing(layout, top)
    except MeasureError as error:
        print(f"rule_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    if args.check:
        misses = broken(figures)
        for name, value, bound in misses:
            print(f"rule_figures: {name} = {value} breaks its bound {bound}", file=sys.stderr)
        if misses:
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""LU.b substrate tie distance"""
import argparse
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LIMIT = 20.0
RESOLUTION = 0.002
SIDES = 64


class CheckError(Exception):
    pass


def open_top(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing file")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).strip()})")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # Inscribe the polygon in the circle so that a covered point is truly within reach
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, distance, dbu):
    return nplus - ties.minkowski_sum(disk(distance / dbu)).merged()


def farthest(nplus, ties, dbu):
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, top_name, passive):
    layout, cell = open_top(path, top_name)
    name = pathlib.Path(path).name
    print(f"{name}: top cell {cell.name}")

    # Derive N+ active and ties in the p-well as the kit deck does
    digisub = shapes(layout, cell, DIGISUB)
    pwell_cut = (shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
                 + (digisub - digisub.sized(-round(0.001 / layout.dbu))))
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - pwell_cut).merged()
    ties = ((activ & psd) - pwell_cut).merged()
    print(f"{name}: {nplus.count()} N+ areas outside n-well, {ties.count()} substrate ties")

    if nplus.is_empty():
        if passive:
            print(f"{name}: no N+ area outside n-well, as expected of a passive cell")
            return True
        raise CheckError(f"{path}: no N+ area outside n-well, so there is nothing to measure")
    if ties.is_empty():
        print(f"{name}: farthest N+ unbounded (no substrate tie), {nplus.count()} violating areas")
        return False

    # Count areas with any part beyond the limit
    outside = uncovered(nplus, ties, LIMIT, layout.dbu)
    violating = nplus.interacting(outside).count()
    distance = farthest(nplus, ties, layout.dbu)
    print(f"{name}: farthest N+ {distance:.2f} um from a substrate tie "
          f"(limit {LIMIT:.2f} um), {violating} violating areas")
    return violating == 0


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b: N+ active outside n-well to the nearest substrate tie.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    parser.add_argument("--passive", action="store_true",
                        help="the cells hold no transistors, so no N+ area is acceptable")
    args = parser.parse_args()

    clean = True
    for path in args.gds:
        print(f"check_lub: reading {path}")
        try:
            clean = check(path, args.top, args.passive) and clean
        except CheckError as error:
            print(f"check_lub: {error}")
            clean = False
    print("PASS" if clean else "FAIL")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wide-metal spacing"""
import argparse
import pathlib
import sys

import klayout.db as db

# Layer, GDS layer, rules as (name, wider than, run above, space) in um
RULES = (
    ("Metal1", (8, 0), (("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6))),
    ("Metal2", (10, 0), (("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6))),
    ("Metal3", (30, 0), (("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6))),
    ("Metal4", (50, 0), (("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6))),
    ("Metal5", (67, 0), (("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6))),
    ("TopMetal2", (134, 0), (("TM2.bR", 5.0, 50.0, 5.0),)),
)
IND = (27, 0)
SEARCH = 4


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


def measure_layer(metal, source, rules, dbu):
    """Violation markers per rule and the smallest wide-line space, in dbu."""
    window = SEARCH * max(rule[3] for rule in rules)
    markers = {}
    smallest = None
    for name, width, run, space in rules:
        # Keep the parts wider than the threshold, as the kit deck does
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)

        # Measure without shielding. The outline of a wide line coincides with its own
        # wide part and would hide a second wide line, which the kit deck misses.
        pairs = metal.separation_check(wide, round(window / dbu), False, db.Metrics.Projection,
                                       None, round((run + 0.001) / dbu), None, False)
        marker = db.Region()
        for pair in pairs.each():
            distance = pair.distance()
            smallest = distance if smallest is None else min(smallest, distance)
            if distance < round(space / dbu):
                marker.insert(pair.polygon(1))
        markers[name] = marker.merged()
    return markers, smallest, window


def check(path, top_name):
    layout, cell = open_top(path, top_name)
    name = pathlib.Path(path).name
    dbu = layout.dbu
    print(f"{name}: top cell {cell.name}")

    clean = True
    drawn = False
    inductor = shapes(layout, cell, IND)
    for layer, number, rules in RULES:
        metal = shapes(layout, cell, number).merged()
        if metal.is_empty():
            print(f"{name} {layer}: no shapes")
            continue
        drawn = True

        # Leave inductor turns out of the TopMetal2 wide lines, as the kit deck does
        source = metal - inductor if layer == "TopMetal2" else metal
        markers, smallest, window = measure_layer(metal, source, rules, dbu)
        total = db.Region()
        for marker in markers.values():
            total += marker
        count = total.merged().count()
        detail = " ".join(f"{rule} {marker.count()}" for rule, marker in markers.items())
        if smallest is None:
            figure = f"no wide-line neighbour within {window:.2f} um"
        else:
            figure = f"smallest wide-line space {smallest * dbu:.3f} um"
        print(f"{name} {layer}: violations {count} ({detail}), {figure}")
        clean = clean and count == 0

    if not drawn:
        raise CheckError(f"{path}: no shapes on Metal1 to Metal5 or TopMetal2")
    return clean


def main():
    parser = argparse.ArgumentParser(description="Measure the wide-metal spacing rules.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args()

    clean = True
    for path in args.gds:
        print(f"check_wide_space: reading {path}")
        try:
            clean = check(path, args.top) and clean
        except CheckError as error:
            print(f"check_wide_space: {error}")
            clean = False
    print("PASS" if clean else "FAIL")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())

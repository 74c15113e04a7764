"""Layouts for the kit rule checks"""
import pathlib

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# Substrate tie at the origin
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.5, -0.5, 2.5, 2.5))]


def write(path, boxes, tops=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, (left, bottom, right, top) in boxes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def lub_layouts(folder):
    folder = pathlib.Path(folder)
    paths = {}

    # Farthest corner 10 * sqrt(2) um from the tie corner, and an n-well tap far away
    paths["clean"] = write(folder / "lub_clean.gds", TIE + [
        (ACTIV, (6, 0, 16, 2)),
        (ACTIV, (10, 10, 12, 12)),
        (NWELL, (40, 0, 80, 40)),
        (ACTIV, (70, 30, 75, 32)),
    ])

    # Stripe end 20.5 um from the tie, beside p+ active in an n-well
    paths["violating"] = write(folder / "lub_violating.gds", TIE + [
        (ACTIV, (6, 0, 22.5, 2)),
        (ACTIV, (0, 6, 2, 10)),
        (NWELL, (24, -5, 40, 10)),
        (ACTIV, (25, 0, 30, 2)),
        (PSD, (24.5, -0.5, 30.5, 2.5)),
    ])

    paths["edge"] = write(folder / "lub_edge.gds", TIE + [(ACTIV, (6, 0, 21.5, 2))])
    paths["no_tie"] = write(folder / "lub_no_tie.gds", [(ACTIV, (6, 0, 10, 2))])
    paths["passive"] = write(folder / "lub_passive.gds", TIE + [
        (NWELL, (10, 0, 20, 10)),
        (ACTIV, (12, 2, 14, 4)),
    ])
    paths["two_tops"] = write(folder / "lub_two_tops.gds", TIE + [(ACTIV, (6, 0, 10, 2))],
                              tops=("TOP", "SPARE"))
    return paths


def spacing_layouts(folder):
    folder = pathlib.Path(folder)
    paths = {}

    # Metal1 line 0.5 um wide, 0.23 um from a neighbour, clean on Metal1 only
    metal1 = [(METAL1, (0, 0, 0.5, 3)), (METAL1, (0.73, 0, 0.93, 3))]

    def metal2(space):
        return [(METAL2, (0, 10, 0.5, 12)), (METAL2, (0.5 + space, 10, 0.7 + space, 12))]

    def metal3(space):
        return [(METAL3, (0, 20, 12, 32)), (METAL3, (12 + space, 20, 12.5 + space, 32))]

    # Two wide Metal4 lines, which the kit deck does not measure against each other
    def metal4(space):
        return [(METAL4, (0, 40, 0.5, 42)), (METAL4, (0.5 + space, 40, 1 + space, 42))]

    def topmetal2(space):
        return [(TOPMETAL2, (0, 100, 6, 160)), (TOPMETAL2, (6 + space, 100, 8 + space, 160))]

    # Narrow lines, a short run and an inductor, none of which the rules cover
    exempt = [
        (METAL2, (5, 10, 5.3, 13)), (METAL2, (5.52, 10, 5.82, 13)),
        (METAL2, (10, 10, 10.5, 13)), (METAL2, (10.72, 10, 10.92, 10.8)),
        (IND, (40, 90, 70, 170)),
        (TOPMETAL2, (45, 100, 51, 160)), (TOPMETAL2, (54, 100, 60, 160)),
    ]

    paths["clean"] = write(folder / "space_clean.gds",
                           metal1 + metal2(0.3) + metal3(0.8) + metal4(0.3) + topmetal2(6.0) + exempt)
    paths["violating"] = write(folder / "space_violating.gds",
                               metal1 + metal2(0.23) + metal3(0.55) + metal4(0.23) + topmetal2(4.8))
    paths["edge"] = write(folder / "space_edge.gds",
                          metal1 + metal2(0.25) + metal3(0.61) + metal4(0.25) + topmetal2(5.05))
    paths["no_metal"] = write(folder / "space_no_metal.gds", TIE)
    return paths


def broken_files(folder):
    folder = pathlib.Path(folder)
    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    garbage = folder / "garbage.gds"
    garbage.write_bytes(b"not a stream file\n" * 8)
    return {"missing": folder / "absent.gds", "empty": empty, "garbage": garbage}

"""KLayout helpers for the drawn cells"""
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import schgen  # noqa: E402  (the device table's own parser)

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# GDS layer numbers of the kit; purposes below
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "Substrate": 40, "EXTBlock": 111,
    "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
    "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "TopVia2": 133, "TopMetal2": 134, "MIM": 36, "Vmim": 129,
}
PURPOSES = {"drawing": 0, "pin": 2, "text": 25}

# Metals from bottom to top, each with the cut to the next one: (cut, cut size,
# cut space, cut space in an array of more than 3 by 3 (Vn.b1), enclosure by the
# metal below, enclosure by the metal above)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = [
    ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 1.06, 0.50, 0.50),
]

# Table kind: (PCell name, table parameters passed on)
PCELLS = {
    "nmos": ("nmos", ("w", "l", "ng")),
    "pmos": ("pmos", ("w", "l", "ng")),
    "rppd": ("rppd", ("w", "l", "b")),
    "cmim": ("cmim", ("w", "l")),
}

_loaded = False


def load_library():
    """Register IHP's PCell library SG13_dev once, from $PDK_ROOT."""
    global _loaded
    if _loaded:
        return db.Library.library_by_name(LIBRARY)
    python = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    for path in (python, python / "pycell4klayout-api/source/python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)
    _loaded = True
    return db.Library.library_by_name(LIBRARY)


def new_layout(top_name):
    """A layout of the kit's technology with a 1 nm grid, and its top cell."""
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout, layout.create_cell(top_name)


def read_devices(path):
    """The device table as {name: (kind, nets, params)}; params as written ('2u')."""
    _, _, devices = schgen.parse(pathlib.Path(path))
    return {name: (kind, nets, params) for name, kind, nets, params, _ in devices}


def read_ports(path):
    """The table's ports as a list of names, in order."""
    _, ports, _ = schgen.parse(pathlib.Path(path))
    return [name for name, _ in ports]


def um(value):
    """A table size such as '2u' or '450n' in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    text = str(value).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def size(value):
    """A length in um as a PCell parameter string ('10.5u')."""
    return f"{round(value, 3):g}u"


def pcell(layout, name, params):
    """One variant cell of a kit PCell; params are strings such as '2u'."""
    load_library()
    cell = layout.create_cell(name, LIBRARY, {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {name}")
    return cell


def device_cell(layout, device, **override):
    """The PCell variant of one table device (kind, nets, params), sizes from the table unless overridden."""
    kind, _, params = device
    if kind not in PCELLS:
        raise ValueError(f"no PCell for a device of kind {kind}")
    name, keys = PCELLS[kind]
    chosen = {key: params[key] for key in keys if key in params}
    chosen.update(override)
    return pcell(layout, name, chosen)


def place(cell, child, x, y, rotation=0, mirror=False):
    """Place a cell with its origin at (x, y) um, rotated by a multiple of 90 degrees."""
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(db.DCellInstArray(child.cell_index(), transform))


def place_device(layout, cell, device, x, y, rotation=0, mirror=False, **override):
    """Place the PCell of one table device at (x, y) um; returns the instance."""
    return place(cell, device_cell(layout, device, **override), x, y, rotation, mirror)


def layer(layout, name, purpose="drawing"):
    """Layer index of a kit layer by name, e.g. layer(layout, 'Metal2', 'pin')."""
    return layout.layer(LAYERS[name], PURPOSES[purpose])


def boxes(layout, instance, name, purpose="drawing"):
    """Merged shapes of one layer in a placed instance, as DBoxes in the parent's um, left to right, bottom to top."""
    region = db.Region(instance.cell.begin_shapes_rec(layer(layout, name, purpose)))
    region.transform(instance.cplx_trans)
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))


def rect(layout, cell, name, x1, y1, x2, y2, purpose="drawing"):
    """A rectangle on a named layer, corners in um in any order."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(layout, name, purpose)).insert(box)
    return box


def cut_array(layout, cell, name, box, cut, space, array_space=None):
    """Cuts of one via layer centred in a box (um), as many as fit.

    An array of more than 3 by 3 cuts takes array_space between its cuts.
    """
    def count(length, gap):
        return max(1, int((length + gap + 1e-6) // (cut + gap)))

    columns, rows = count(box.width(), space), count(box.height(), space)
    if array_space and columns > 3 and rows > 3:
        space = array_space
        columns, rows = count(box.width(), space), count(box.height(), space)
    span_x = columns * cut + (columns - 1) * space
    span_y = rows * cut + (rows - 1) * space
    x0 = box.left + (box.width() - span_x) / 2
    y0 = box.bottom + (box.height() - span_y) / 2
    grid = 0.005
    x0 = round(x0 / grid) * grid
    y0 = round(y0 / grid) * grid
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (cut + space)
            y = y0 + j * (cut + space)
            rect(layout, cell, name, x, y, x + cut, y + cut)


def via_stack(layout, cell, bottom, top, x1, y1, x2, y2):
    """Metals from bottom to top over one rectangle (um) with cuts between each pair.

    Each cut array keeps the larger enclosure of its two metals inside the
    rectangle, so the rectangle must be at least a cut plus twice that wide.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    for index in range(low, high + 1):
        rect(layout, cell, METALS[index], box.left, box.bottom, box.right, box.top)
    for index in range(low, high):
        name, cut, space, array_space, below, above = CUTS[index]
        margin = max(below, above)
        inner = box.enlarged(-margin, -margin)
        if inner.width() < cut - 1e-6 or inner.height() < cut - 1e-6:
            raise ValueError(f"via stack {bottom}-{top} at {box} too small for {name}")
        cut_array(layout, cell, name, inner, cut, space, array_space)
    return box


def label(layout, cell, metal, text, x, y, pin_box=None):
    """A port's text on a metal's text layer at (x, y) um, and its pin shape if a box is given."""
    # floats, because DTrans(int, int) reads as a rotation code and a mirror flag
    cell.shapes(layer(layout, metal, "text")).insert(db.DText(text, db.DTrans(float(x), float(y))))
    if pin_box is not None:
        rect(layout, cell, metal, *pin_box, purpose="pin")


def write(layout, cell, path):
    """Write the top cell and everything below it to a GDS file.

    The PCell variants below it take the top cell's name as a prefix, so the
    GDS files of several drawn cells can be read into one layout.
    """
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    for index in cell.called_cells():
        layout.rename_cell(index, f"{cell.name}_{layout.cell(index).name}".replace("$", "_"))
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)

#!/usr/bin/env python3
"""Layout pictures for the documents"""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def picture(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds}: {len(tops)} top cells")
    box = tops[0].dbbox()
    height = max(int(WIDTH * box.height() / box.width()), 64)

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.active_cellview_index = index
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)
    print(f"layout_png: {png.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


def main(argv):
    if not argv:
        print("usage: layout_png.py build/gds/CELL.gds ...", file=sys.stderr)
        return 2
    for item in argv:
        gds = pathlib.Path(item)
        if not gds.is_file():
            print(f"layout_png: {gds}: missing", file=sys.stderr)
            return 1
        picture(gds, ROOT / "doc" / "images" / f"{gds.stem}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
OUT = pathlib.Path(__file__).parent
WIDTH = 900


def plot(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # Height follows the cell's aspect so that the plot is not stretched
    height = max(200, int(WIDTH * box.height() / box.width()))
    target = OUT / f"layout_{gds.stem.removeprefix('alfpump_')}.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target}: {box.width():.1f} x {box.height():.1f} um")


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_layout.py CELL.gds ...")
    for name in sys.argv[1:]:
        gds = pathlib.Path(name)
        if not gds.is_file():
            sys.exit(f"missing layout: {gds}")
        plot(gds)


if __name__ == "__main__":
    main()

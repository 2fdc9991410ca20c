"""Pictures of the drawn blocks for the datasheet: doc/layout_<block>.png from the GDS that
layout/draw.py writes, with the kit's KLayout layer colours, and each block's size.

Usage: python3 doc/layouts.py GDS_FOLDER OUTPUT_FOLDER (make plots).
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ("pixel", "vsd_amp", "mirror", "cds_memory")


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return path


def render(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 600, 450)


def size(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def main(argv):
    folder, output = Path(argv[0]), Path(argv[1])
    properties = layer_properties()
    for block in BLOCKS:
        gds = folder / f"{block}.gds"
        if not gds.exists():
            print(f"layouts: {gds} is missing")
            return 1
        render(gds, output / f"layout_{block}.png", properties)
        width, height = size(gds)
        print(f"{block}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/gds", "doc"]))

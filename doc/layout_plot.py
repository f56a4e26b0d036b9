#!/usr/bin/env python3
"""Picture of a GDS with the PDK's KLayout layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# implant and marker layers hide the devices, so only drawings, labels and pins are shown
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44),  # nwell, diff, tap, poly, licon
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),  # li, mcon, met1, via, met2
    (67, 5), (68, 5), (69, 5), (67, 16), (68, 16), (69, 16),
}


def picture(gds, png, width, shown, texts=True, margin=0.0):
    """Save the top cell of gds as png, width pixels wide, with only the (layer, datatype) in shown."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=ROOT / "build/layout/interpolator.gds")
    parser.add_argument("png", nargs="?", default=ROOT / "doc/interpolator_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    picture(args.gds, args.png, args.width, SHOWN, margin=0.5)


if __name__ == "__main__":
    main()

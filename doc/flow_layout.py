#!/usr/bin/env python3
"""Picture of the routed logic from the flow's final GDS, metal and vias only."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
GDS = ROOT / "build/flow/results/sky130hd/wurtap/base/6_final.gds"

# Cells and their met1 rails make a wash at this scale, so only the routing above them is drawn
SHOWN = {(69, 20), (70, 20), (71, 20), (72, 20)}  # met2 to met5


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=GDS)
    parser.add_argument("png", nargs="?", type=Path, default=ROOT / "doc/flow_layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        raise SystemExit(f"no layout {args.gds}; run the flow bench first")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        layers.next()

    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()

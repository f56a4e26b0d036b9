#!/usr/bin/env python3
"""Picture of the routed logic from the flow's final GDS, metal and vias only."""
import argparse
from pathlib import Path

from layout_plot import picture

ROOT = Path(__file__).resolve().parent.parent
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

    picture(args.gds, args.png, args.width, SHOWN, texts=False)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Supply bench: one slave segment at the loop's lower pair code, its own supply 45 mV either side of
the corner's."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import match  # noqa: E402
from pin import fill  # noqa: E402
from measure import supply  # noqa: E402

DECK = ROOT / "benches" / "supply.sp"
STEP_MV = 45


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "400e6")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("supply: no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    folder = Path(args.dir)

    pair, source = match.lock_pair(args.corner, args.fclk)
    print(f"code = {pair[0]}")
    print(f"code from the lower code of the {source}")

    values = {"code": pair[0], "vdd": f"{args.vdd:.6g}", "period": f"{1 / args.fclk:.6g}", "step_mv": STEP_MV}
    (folder / "supply.sp").write_text(fill(DECK.read_text(), values, {"$SIGNOFF_HEADER": args.header,
                                                                     "$SIGNOFF_NETLIST": args.cells}))
    done = loop.CPU.run("supply", ["ngspice", "-b", "supply.sp"], cwd=folder)
    (folder / "supply.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"supply: ngspice failed, see {folder / 'supply.log'}")
    try:
        found = supply.delays(done.stdout)
        rise, fall = supply.sensitivity(found, STEP_MV)
    except ValueError as error:
        sys.exit(f"supply: {error}")

    for edge in ("rise", "fall"):
        print(f"{edge}_ps = {found[edge, 'nominal']:.5g}")
    print(f"rise_ps_per_mv = {rise:.4g}")
    print(f"fall_ps_per_mv = {fall:.4g}")
    print(f"ps_per_mv = {(rise + fall) / 2:.4g}")
    print(f"cpu_min = {loop.CPU.total():.3g}")


if __name__ == "__main__":
    main()

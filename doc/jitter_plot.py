#!/usr/bin/env python3
"""Random jitter of the slave path by block, from the noise bench's ss run folders."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder that holds the noise bench's run folders (signoff sim --out)")
    parser.add_argument("--out", default=str(HERE / "jitter_by_source.png"))
    args = parser.parse_args()

    # one run folder for each frequency at ss, named by signoff after the corner and fclk
    tables = {}
    for path in sorted(Path(args.runs).rglob("noise_shares.csv")):
        folder = path.parent.name
        if not folder.startswith("ss_"):
            continue
        frequency = float(folder.split("fclk_")[1]) / 1e6
        rows = list(csv.DictReader(open(path)))
        # the worse edge of the two, as the bench reports it
        edge = max(("rise", "fall"), key=lambda name: sum(float(row[f"{name}_rms_ps"]) ** 2 for row in rows))
        tables[frequency] = ([row["block"] for row in rows], [float(row[f"{edge}_rms_ps"]) for row in rows], edge)
    if not tables:
        sys.exit(f"no ss noise_shares.csv under {args.runs}")

    figure, axis = plt.subplots(figsize=(7, 3.2))
    width = 0.8 / len(tables)
    for index, (frequency, (blocks, values, edge)) in enumerate(sorted(tables.items())):
        total = sum(value ** 2 for value in values) ** 0.5
        axis.bar([k + (index - (len(tables) - 1) / 2) * width for k in range(len(blocks))], values, width,
                 label=f"{frequency:.0f} MHz, {edge} edge, {total:.2f} ps in all")
    axis.set_xticks(range(len(blocks)), blocks, fontsize=8)
    axis.set_ylabel("rms jitter (ps)")
    axis.set_title("Random jitter of the slave path by block, ss (estimate)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()

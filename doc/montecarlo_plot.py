#!/usr/bin/env python3
"""Histograms of quarter-cycle error and lock time from the Monte Carlo's results file."""
import argparse
import json
import math
import sys
from collections import Counter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", help="the JSON file that python3 -m model.montecarlo writes")
    parser.add_argument("--out", default=str(HERE / "montecarlo.png"))
    args = parser.parse_args()
    try:
        data = json.loads(Path(args.results).read_text())
        frequencies = data["frequencies"]
        limit = data["limit_ps"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"montecarlo_plot: cannot read {args.results}: {error}")
    if not frequencies:
        sys.exit(f"montecarlo_plot: {args.results} holds no frequency")

    errors = {}
    for fclk, entry in frequencies.items():
        followed = [result for result in entry["results"] if result["qce_rise_ps"] is not None]
        if not followed:
            sys.exit(f"montecarlo_plot: no sample at {fclk} Hz has a quarter-cycle error")
        errors[fclk] = [max(result["qce_rise_ps"], result["qce_fall_ps"], key=abs) for result in followed]
    # 1 ps bins that hold every sample and both limits
    every = [value for values in errors.values() for value in values]
    bins = list(range(math.floor(min(every + [-limit - 3])), math.ceil(max(every + [limit + 3])) + 1))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for fclk, entry in sorted(frequencies.items(), key=lambda item: float(item[0])):
        label = f"{float(fclk) / 1e6:.0f} MHz"
        left.hist(errors[fclk], bins=bins, histtype="step", label=f"{label}, {len(errors[fclk])} samples")

        # lock times fall on whole logic clocks, so each value gets its own bar
        counts = Counter(round(result["lock_time_us"] * 1000, 1) for result in entry["results"]
                         if result["lock_time_us"] is not None)
        times = sorted(counts)
        right.bar(times, [counts[t] for t in times], width=3, label=label, alpha=0.7)

    for side in (-limit, limit):
        left.axvline(side, color="red", linestyle="--", linewidth=1)
    left.set_xlabel("quarter-cycle error, worse edge (ps)")
    left.set_ylabel("samples")
    left.set_title(f"Quarter-cycle error, limit {limit:.0f} ps either way", fontsize=9)
    left.legend(fontsize=7)
    right.set_xlabel("lock time from reset (ns)")
    right.set_ylabel("samples")
    right.set_title("Lock time", fontsize=9)
    right.legend(fontsize=7)
    figure.suptitle(f"Monte Carlo of segment mismatch, tt, seed {data['seed']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from bench run folders: the step table and the lock transient at tt."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop_figures  # noqa: E402


def step_table(steps, out, title):
    rows = list(csv.DictReader(open(steps)))
    codes = [int(row["code"]) for row in rows]
    rise = [float(row["rise_ps"]) for row in rows]
    fall = [float(row["fall_ps"]) for row in rows]
    figure, (delay_axis, step_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    delay_axis.plot(codes, rise, label="rising input")
    delay_axis.plot(codes, fall, label="falling input")
    for quarter in (625, 833.3):
        delay_axis.axhline(quarter, color="grey", linewidth=0.6, linestyle="--")
    delay_axis.set_ylabel("segment delay (ps)")
    delay_axis.legend(loc="upper left")
    delay_axis.set_title(title, fontsize=9)
    step_axis.plot(codes[1:], [b - a for a, b in zip(rise, rise[1:])], label="rising input")
    step_axis.plot(codes[1:], [b - a for a, b in zip(fall, fall[1:])], label="falling input")
    step_axis.axhline(0, color="grey", linewidth=0.6)
    step_axis.set_ylabel("fine step (ps)")
    step_axis.set_xlabel("code n = 16c + f")
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def lock_transient(folder, vdd, period, start, out, title):
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for name, style in (("settling", "-"), ("transistor", "-o")):
        wave = Path(folder) / f"{name}.data"
        times, signal = loop_figures.read(wave, vdd, loop_figures.COLUMNS)
        change_times, codes = loop_figures.trajectory(times, signal, vdd, period, start)
        steps_t = [0.0]
        steps_c = [codes[0]]
        for t, c in zip(change_times[1:], codes[1:]):
            steps_t += [t * 1e9, t * 1e9]
            steps_c += [steps_c[-1], c]
        steps_t.append(times[-1] * 1e9)
        steps_c.append(codes[-1])
        steps_t[0] = change_times[0] * 1e9
        label = "behavioural segments" if name == "settling" else "all transistors"
        axis.plot(steps_t, steps_c, style, markersize=3, label=label)
        flag = loop_figures.edges.crossings(times, signal["locked"], vdd / 2, True)
        if flag:
            axis.axvline(flag[0] * 1e9, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("code")
    axis.legend(loc="lower right")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", required=True, help="steps.csv of a line bench run")
    parser.add_argument("--loop", required=True, help="folder of a loop bench run")
    parser.add_argument("--start", type=int, required=True, help="preset code of that loop run")
    parser.add_argument("--fclk", type=float, default=300e6)
    parser.add_argument("--run", required=True, help="name of the run, for the titles")
    args = parser.parse_args()
    here = Path(__file__).resolve().parent
    step_table(args.steps, here / "step_table_tt.png", f"Step table, tt, schematic ({args.run})")
    lock_transient(args.loop, 1.8, 1 / args.fclk, args.start, here / "lock_transient_tt.png",
                   f"Lock from three codes off, tt, {args.fclk / 1e6:.0f} MHz, schematic ({args.run})")


if __name__ == "__main__":
    main()

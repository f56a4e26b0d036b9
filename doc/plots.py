#!/usr/bin/env python3
"""Datasheet plots from bench run folders: step tables, the model's lock transient and a detector sweep."""
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import edges, loop_figures  # noqa: E402

HERE = Path(__file__).resolve().parent


def read_steps(path):
    rows = list(csv.DictReader(open(path)))
    return ([int(row["code"]) for row in rows], [float(row["rise_ps"]) for row in rows],
            [float(row["fall_ps"]) for row in rows])


def step_tables(tables, out, run):
    figure, (delay_axis, step_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner, path in tables.items():
        codes, rise, fall = read_steps(path)
        line, = delay_axis.plot(codes, rise, label=f"{corner}, rising input")
        delay_axis.plot(codes, fall, "--", color=line.get_color(), label=f"{corner}, falling input")
        step_axis.plot(codes[1:], [b - a for a, b in zip(rise, rise[1:])], color=line.get_color(), linewidth=0.8)
        step_axis.plot(codes[1:], [b - a for a, b in zip(fall, fall[1:])], "--", color=line.get_color(),
                       linewidth=0.8)
    for quarter in (625, 833.3):
        delay_axis.axhline(quarter, color="grey", linewidth=0.6, linestyle=":")
    delay_axis.set_ylabel("segment delay (ps)")
    delay_axis.legend(loc="upper left", fontsize=7, ncol=3)
    delay_axis.set_title(f"Step table, one segment in loop context, schematic ({run})", fontsize=9)
    step_axis.axhline(0, color="grey", linewidth=0.6)
    step_axis.set_ylabel("fine step (ps)")
    step_axis.set_xlabel("code n = 16c + f")
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def staircase(times, codes, end):
    xs, ys = [times[0]], [codes[0]]
    for t, c in zip(times[1:], codes[1:]):
        xs += [t, t]
        ys += [ys[-1], c]
    xs.append(end)
    ys.append(codes[-1])
    return xs, ys


def lock_transient(model_run, loop_folder, fclk, out, run):
    """The model from reset, and the transistor run of the loop bench from its preset."""
    figure, (reset_axis, start_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    records = json.loads(Path(model_run).read_text())["records"]
    times = [record["t_ns"] for record in records]
    reset_axis.plot(*staircase(times, [record["code"] for record in records], times[-1]), linewidth=0.9)
    flag = next((record["t_ns"] for record in records if record["locked"]), None)
    if flag is not None:
        reset_axis.axvline(flag, color="grey", linewidth=0.6, linestyle="--")
    reset_axis.set_xlabel("time from reset release (ns)")
    reset_axis.set_ylabel("code")
    reset_axis.set_title("model, from reset", fontsize=9)

    folder = Path(loop_folder)
    period = 1 / fclk
    settling = json.loads((folder / "model_start.json").read_text())["records"]
    wave_times, signal = loop_figures.read(folder / "transistor.data", 1.8, loop_figures.COLUMNS + loop.BLOCKS)
    start = next(record["code"] for record in settling if record["code"])
    change_times, codes = loop_figures.trajectory(wave_times, signal, 1.8, period, start)
    # a change is seen one logic clock after the bus took it
    taken = [(t - 4 * period) * 1e9 for t in change_times]
    start_axis.plot(*staircase(taken, codes, wave_times[-1] * 1e9), "-o", markersize=3, label="transistors")
    # the model counts from reset release, which the transistor run holds at 3 ns
    model_times = [record["t_ns"] + 3.0 for record in settling]
    start_axis.plot(*staircase(model_times, [record["code"] for record in settling], model_times[-1]), "--",
                    linewidth=0.9, label="model")
    start_axis.set_xlim(0, wave_times[-1] * 1e9)
    start_axis.set_ylim(min(codes) - 2, max(codes) + 2)
    start_axis.set_xlabel("time (ns)")
    start_axis.legend(loc="lower right", fontsize=8)
    start_axis.set_title(f"from three codes below the pair, {fclk / 1e6:.0f} MHz", fontsize=9)
    figure.suptitle(f"Lock transient at tt, schematic and model ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def detector_sweep(folder, out, run):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, edge, title in zip(axes, ("rise", "fall"), ("lock edge", "other crossing (T/2)")):
        rows = list(csv.DictReader(open(Path(folder) / f"samples_{edge}.csv")))
        skew = [float(row["skew_ps"]) for row in rows]
        decision = [float(row["decision_ps"]) for row in rows]
        early = [row["early"] for row in rows]
        if not rows or any(value not in ("0", "1") for value in early):
            raise edges.WaveformError(f"samples_{edge}.csv holds no sample or an undecided one")
        colours = ["tab:blue" if value == "1" else "tab:red" for value in early]
        axis.scatter(skew, decision, c=colours, s=10)
        axis.set_xscale("symlog", linthresh=1)
        axis.set_xlabel("fb less ref at the detector (ps)")
        axis.set_title(f"{title}: blue early, red late", fontsize=9)
    axes[0].set_ylabel("latch decision time (ps)")
    figure.suptitle(f"Detector skew search at tt, schematic ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", nargs=3, metavar=("TT", "SS", "FF"), required=True,
                        help="steps.csv of the line bench at tt, ss and ff")
    parser.add_argument("--model", required=True, help="model_reset.json of the model bench at tt, 300 MHz")
    parser.add_argument("--loop", required=True, help="folder of the loop bench at tt")
    parser.add_argument("--fclk", type=float, default=400e6, help="strobe clock of that loop bench run")
    parser.add_argument("--detector", required=True, help="folder of the detector bench at tt")
    parser.add_argument("--run", required=True, help="name of the run, for the titles")
    args = parser.parse_args()
    step_tables(dict(zip(("tt", "ss", "ff"), args.steps)), HERE / "step_table.png", args.run)
    lock_transient(args.model, args.loop, args.fclk, HERE / "lock_transient_tt.png", args.run)
    detector_sweep(args.detector, HERE / "detector_sweep_tt.png", args.run)


if __name__ == "__main__":
    main()

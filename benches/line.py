#!/usr/bin/env python3
"""Line bench: one segment driven and loaded as in the loop, ramped over every code."""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import code, edges, linearity  # noqa: E402

# A bus state holds two periods. The rising edge that enters one period less 150 ps after the change
# must leave before the next change, and every edge before the next one enters, so the longest
# delay (about 1.8 ns at ss with the extracted interpolator) sets the period.
PERIOD = 2e-9
CHANGE_AFTER_EDGE = 150e-12
EDGE = 50e-12
BUS_EDGE = 60e-12
QUARTER_400 = 625e-12
QUARTER_300 = 833.3e-12
BUS = ([f"sel_a{k}" for k in range(9)] + [f"sel_b{k}" for k in range(9)] + [f"blend{k}" for k in range(16)])


def schedule(codes, boundaries=False):
    """Bus states in time order: (time of change, state, key), and the time the run ends.

    Each state holds two periods. key is the code that the state belongs to, or ("boundary", c)
    for the decoder's state (c, 16) between coarse codes c and c + 1. Neighbouring codes change as
    the logic changes them, a coarse crossing in two steps through that state. With boundaries, a
    jump from coarse code c to c + 1 passes through it too. Any other jump changes the whole bus at
    once.
    """
    codes = list(codes)
    plan, t = [(0.0, code.decode(codes[0]), codes[0])], 4 * PERIOD + CHANGE_AFTER_EDGE
    for old, new in zip(codes, codes[1:]):
        lower = min(old, new) // code.SLICES
        if abs(new - old) == 1:
            states = code.steps(old, new)
        elif boundaries and new - old == code.SLICES and old % code.SLICES == 0:
            states = [code.boundary(lower), code.decode(new)]
        else:
            states = [code.decode(new)]
        for state in states:
            key = new if state == code.decode(new) else ("boundary", lower)
            plan.append((t, state, key))
            t += 2 * PERIOD
    return plan, t + 2 * PERIOD


def pwl(points):
    text, line = [], ""
    for t, v in points:
        line += f" {t:.6e} {v:.4g}"
        if len(line) > 200:
            text.append(line)
            line = ""
    text.append(line)
    return "\n+".join(text)


def bus_sources(plan, vdd):
    levels = {name: [] for name in BUS}
    for t, state, _ in plan:
        for name, level in zip(BUS, code.bits(state)):
            points = levels[name]
            value = vdd * level
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points.append((t, points[-1][1]))
                points.append((t + BUS_EDGE, value))
    lines = []
    for name, points in levels.items():
        # the logic's output driver: a hd buffer is about 1 kohm
        lines.append(f"V{name} d_{name} 0 PWL({pwl(points)})")
        lines.append(f"R{name} d_{name} {name} 1k")
    return "\n".join(lines)


def driver(clock):
    """Source and pre-drivers that give node in the edges a segment sees in the loop, where the
    previous segment's output also drives a second leg that is off."""
    return f"""Vsrc src 0 {clock}
Rsrc src src_r 200
Xpre1 src_r pre1 vdd 0 output_stage
Xpre2 pre1 pre2 vdd 0 output_stage
Xdrive pre2 in vdd 0 output_stage
Xdrive_alt 0 0 in 0 drive_alt vdd 0 input_stage"""


# the next segment's input stage, itself loaded by one more, and a second leg that is off
LOAD = """Xload out vdd 0 0 load vdd 0 input_stage
Xload_alt 0 0 out 0 load_alt vdd 0 input_stage
Xnext load vdd 0 0 next vdd 0 input_stage"""


def control(stop, out, probes=("in", "out")):
    """Transient of a deck, the probed nodes (node in and node out unless told) written to out."""
    vectors = " ".join(f"v({node})" for node in probes)
    return f""".control
set num_threads=1
save {vectors}
tran 10p {stop:.6e}
wrdata {out.name} {vectors}
.endc
.end
"""


def deck(header, includes, plan, stop, vdd, out, probes=("in", "out"), title="wurtap line bench"):
    bus = " ".join(BUS)
    clock = f"PULSE(0 {vdd} {PERIOD - EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    return f"""* {title}
.include {header}
{chr(10).join(f'.include {path}' for path in includes)}
.option method=trap bypass=1 klu
Vdd vdd 0 {vdd}
{driver(clock)}
Xdut in vdd 0 0 out {bus} vdd 0 segment
{LOAD}
{bus_sources(plan, vdd)}
{control(stop, out, probes)}"""


def measure(wave, plan, stop, vdd):
    """Step table {code: (rise, fall)} and the boundary states' delays {c: (rise, fall)}."""
    times, (vin, vout) = edges.read_columns(wave, 2)
    # the segment inverts: a rising input leaves as a falling output
    rises, falls = edges.inverting_pairs(times, vin, vout, vdd / 2)
    ends = [t for t, _, _ in plan[1:]] + [stop]
    table, boundaries = {}, {}
    for (start, _, key), end in zip(plan, ends):
        rise = edges.delay_of(rises, start, end)
        fall = edges.delay_of(falls, start, end)
        if rise is None or fall is None:
            where = f"state ({key[1]}, 16)" if isinstance(key, tuple) else f"code {key}"
            raise edges.WaveformError(f"{where} has no clean edge")
        if isinstance(key, tuple):
            boundaries[key[1]] = (rise, fall)
        else:
            table[key] = (rise, fall)
    return table, boundaries


def run(folder, header, includes, plan, stop, vdd, name="line", cpu=None, boundaries=None):
    """Simulate a plan and return its step table {code: (rise, fall)} in seconds.

    cpu, where given, is an object whose run method starts the simulator and books its CPU time.
    boundaries, where given, is a dict that takes the delays of the boundary states {c: (rise, fall)}.
    """
    wave = folder / f"{name}.data"
    deck_text = deck(header, includes, plan, stop, vdd, wave)
    (folder / f"{name}.sp").write_text(deck_text)
    command = ["ngspice", "-b", f"{name}.sp"]
    if cpu is None:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    else:
        done = cpu.run(name, command, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not wave.exists():
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    table, found = measure(wave, plan, stop, vdd)
    if boundaries is not None:
        boundaries.update(found)
    return table


def figures(table):
    codes = sorted(table)
    rise = [table[n][0] for n in codes]
    fall = [table[n][1] for n in codes]
    reversed_steps = sum(1 for k in range(1, len(codes)) if rise[k] <= rise[k - 1] or fall[k] <= fall[k - 1])
    low = max(rise[0], fall[0])
    high = min(rise[-1], fall[-1])
    coarse = (high - low) / ((codes[-1] - codes[0]) / code.SLICES)
    rise_dnl, rise_at, _ = linearity.worst_dnl(rise)
    fall_dnl, fall_at, _ = linearity.worst_dnl(fall)
    return {
        "low_spare_steps": (QUARTER_400 - low) / coarse,
        "high_spare_steps": (high - QUARTER_300) / coarse,
        "reversed_steps": reversed_steps,
        "min_delay_ps": low * 1e12,
        "max_delay_ps": high * 1e12,
        "coarse_step_ps": coarse * 1e12,
        "fine_step_max_ps": max(max(rise[k] - rise[k - 1], fall[k] - fall[k - 1]) for k in range(1, len(codes))) * 1e12,
        "edge_skew_max_ps": max(abs(r - f) for r, f in zip(rise, fall)) * 1e12,
        "dnl_worst_steps": max(rise_dnl, fall_dnl),
        "dnl_rise_steps": rise_dnl,
        "dnl_rise_code": codes[rise_at],
        "dnl_fall_steps": fall_dnl,
        "dnl_fall_code": codes[fall_at],
    }


def report(folder, table, key, found):
    """Write the delay table to steps.csv, keyed by key, and print the figures and the CPU minutes."""
    with open(folder / "steps.csv", "w") as stream:
        stream.write(f"{key},rise_ps,fall_ps\n")
        for n in sorted(table):
            stream.write(f"{n},{table[n][0] * 1e12:.3f},{table[n][1] * 1e12:.3f}\n")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")


def segment_arguments(name, parser):
    """Parse a one-segment bench's command line: (arguments, included netlists, run folder)."""
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--include", nargs="*", default=None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args()
    if not args.header:
        sys.exit(f"{name}: no model header (SIGNOFF_HEADER or --header)")
    includes = args.include
    if includes is None:
        includes = [os.environ["SIGNOFF_NETLIST"], str(ROOT / "spice" / "segment.spice")]
    return args, includes, Path(args.dir)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--last", type=int, default=code.CODES - 1)
    args, includes, folder = segment_arguments("line", parser)
    plan, stop = schedule(range(args.first, args.last + 1))
    table = run(folder, args.header, includes, plan, stop, args.vdd)
    report(folder, table, "code", figures(table))


if __name__ == "__main__":
    main()

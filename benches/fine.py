#!/usr/bin/env python3
"""Fine bench: the interpolator between two edges one coarse step apart, over its 17 blend states,
then line A moved on by one coarse position with every slice still on b."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from measure import edges, fine  # noqa: E402

# A state starts on a rising source edge and holds two periods, and the two input edges that
# enter in the second are measured. The later one enters half a period after the other and must
# leave before the next change, which leaves about 870 ps at ss against the longest delay there,
# 546 ps on the extracted layout. The last state turns line A at its stage 1 instead of stage 0,
# as the decoder moves the idle line from (c, 16) to (c + 1, 0), and ideally leaves the delay of
# the state before it.
PERIOD = 2e-9
EDGE = 50e-12
BUS_EDGE = 60e-12
WARMUP = 2 * PERIOD
BLEND = [f"blend{k}" for k in range(fine.SLICES)]
IDLE_MOVED = fine.SLICES + 1  # the state after line A moved


def changes():
    """Start of the window of each state, 0 to 16 slices on b and then line A moved, and the end
    of the run."""
    starts = [WARMUP + 2 * PERIOD * state for state in range(IDLE_MOVED + 1)]
    return starts, starts[-1] + 2 * PERIOD


def blend_sources(starts, vdd):
    lines = []
    for k, name in enumerate(BLEND):
        # thermometer: slice k moves to b when state k + 1 starts
        rise = starts[k + 1]
        points = [(0.0, 0.0), (rise, 0.0), (rise + BUS_EDGE, vdd)]
        lines.append(f"V{name} d_{name} 0 PWL({line.pwl(points)})")
        lines.append(f"R{name} d_{name} {name} 1k")
    # line A's turnaround moves from stage 0 to stage 1 in the last state
    fall = starts[IDLE_MOVED]
    points = [(0.0, vdd), (fall, vdd), (fall + BUS_EDGE, 0.0)]
    lines.append(f"Vsel_a0 d_sel_a0 0 PWL({line.pwl(points)})")
    lines.append("Rsel_a0 d_sel_a0 sel_a0 1k")
    return "\n".join(lines)


def deck(header, includes, starts, stop, vdd, out):
    clock = f"PULSE(0 {vdd} {PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    ports = " ".join(reversed(BLEND))
    return f"""* wurtap interpolator fine-step bench
.include {header}
{chr(10).join(f'.include {path}' for path in includes)}
.option method=trap bypass=1 klu
Vdd vdd 0 {vdd}

* clock and pre-drivers as in the line bench
{line.driver(clock)}

* front of one segment: input stage, line A turned at stage 0 and then at stage 1, line B at
* stage 0; the last stage's ret_in is tied high, as the parked stage beyond holds it
Xinput in vdd 0 0 start vdd 0 input_stage
Xoffset start start_b vdd 0 line_offset
XA0 start fa0 ra1 a sel_a0 vdd 0 mirror_stage
XA1 fa0 fa1 vdd ra1 vdd vdd 0 mirror_stage
XB0 start_b fb0 vdd b vdd vdd 0 mirror_stage

* interpolator under test and the segment's output stage
Xblend a b {ports} sum vdd 0 interpolator
Xoutput sum out vdd 0 output_stage
{line.LOAD}
Cstart start 0 2f
Cout out 0 5f

{blend_sources(starts, vdd)}
{line.control(stop, out)}"""


def measure(wave, starts, stop, vdd):
    """Delays {state: (rise, fall)} of rising and falling input edges, in seconds, with state 17
    the one after line A moved."""
    times, (vin, vout) = edges.read_columns(wave, 2)
    # inverting path: a rising input leaves as a falling output
    rises, falls = edges.inverting_pairs(times, vin, vout, vdd / 2)

    table = {}
    ends = starts[1:] + [stop]
    for state, (start, end) in enumerate(zip(starts, ends)):
        rise = edges.delay_of(rises, start + PERIOD, end)
        fall = edges.delay_of(falls, start + PERIOD, end)
        if rise is None or fall is None:
            raise edges.WaveformError(f"state {state} has no clean edge in its second period")
        table[state] = (rise, fall)
    return table


def figures(table):
    states = range(fine.SLICES + 1)
    rise = [table[state][0] for state in states]
    fall = [table[state][1] for state in states]
    _, error, _ = fine.worse_edge(rise, fall)
    _, idle, shifts = fine.idle_shift(rise, fall, table[IDLE_MOVED])
    spans = [delays[-1] - delays[0] for delays in (rise, fall)]
    steps = [later - earlier for delays in (rise, fall) for earlier, later in zip(delays, delays[1:])]
    return {
        "dnl_steps": error,
        "mean_step_ps": sum(spans) / 2 / fine.SLICES * 1e12,
        "span_ps": sum(spans) / 2 * 1e12,
        "min_step_ps": min(steps) * 1e12,
        "idle_shift_steps": idle,
        "idle_shift_rise_ps": shifts["rise"] * 1e12,
        "idle_shift_fall_ps": shifts["fall"] * 1e12,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        sys.exit("fine: no model header or interpolator netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    cells = ["mirror_stage", "input_stage", "line_offset", "output_stage"]
    includes = [args.netlist] + [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in cells]
    folder = Path(args.dir)
    starts, stop = changes()

    wave = folder / "fine.data"
    wave.unlink(missing_ok=True)
    (folder / "fine.sp").write_text(deck(args.header, includes, starts, stop, args.vdd, wave))
    done = subprocess.run(["ngspice", "-b", "fine.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "fine.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not wave.exists():
        sys.exit(f"fine: ngspice failed, see {folder / 'fine.log'}")
    try:
        table = measure(wave, starts, stop, args.vdd)
    except edges.WaveformError as error:
        sys.exit(f"fine: {error}")

    found = figures(table)
    del table[IDLE_MOVED]
    line.report(folder, table, "on_b", found)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Selector bench: the slave in segment 4's place in front of the detector, flip code against prediction."""
import argparse
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
import loop  # noqa: E402
from measure import code, edges, loop_figures  # noqa: E402
from measure.detector import level, value_at  # noqa: E402

FCLK = 400e6
CODES = 8
# the decisions read are those of ref edges after the line has settled from its operating point
PERIODS = 7
SETTLED_PERIODS = 2.5
# at most three ngspice runs at once, the coarse table's two halves included
RUNS_AT_ONCE = 3
PROBES = ["xdut.ref_n", "xdut.fb_n", "early"]


def predicted_sum(wave, vdd, period):
    """Delay of the compared edge from the strobe clock to fb_n with the slave in segment 4's
    place, less the reference's input stage, from the five-segment deck with the select low.

    The detector compares fb's falling edge with the falling clock edge, so the edge enters
    segment 1 falling, segment 2 rising, segment 3 falling and the slave rising, and both input
    stages in front of the detector take a falling edge.
    """
    times, signal = loop_figures.read(wave, vdd, loop.SEGMENT_NODES + loop.CONTEXT_NODES)
    start, stop = (share * period for share in loop.CONTEXT_WINDOW)

    def delay(entry, exit_node):
        return loop_figures.segment_delays(times, signal[entry], signal[exit_node], vdd, start, stop)

    segments = [delay(entry, exit_node) for entry, exit_node in zip(loop.SEGMENT_NODES[:3], loop.SEGMENT_NODES[1:4])]
    slave = delay("xdut.dqs", "xdut.slave_out")
    reference, feedback = delay("xdut.ck", "xdut.ref_n"), delay("xdut.fb", "xdut.fb_n")
    return segments[0][1] + segments[1][0] + segments[2][1] + slave[0] + feedback[1] - reference[1]


def prediction(table, n0, sum0, period):
    """(first code whose sum reaches one period, fractional code of the crossing).

    The sum moves from code n0 as the master delay of the step table does, since the four
    segments on the compared edge take two rising and two falling inputs, as the master's do.
    """
    codes = sorted(table)

    def total(n):
        return sum0 + loop_figures.master_delay(*table[n]) - loop_figures.master_delay(*table[n0])

    for earlier, later in zip(codes, codes[1:]):
        if later - earlier == 1 and total(earlier) < period <= total(later):
            return later, earlier + (period - total(earlier)) / (total(later) - total(earlier))
    sys.exit("selector: the predicted sum crosses one period at no pair of neighbouring measured codes")


def select_deck(header, includes, vdd, vddq, period, n, wave):
    """The analog top level with detector_select_slave high, read_enable low and every segment at code n."""
    levels = ["vdd" if bit else "0" for bit in code.bits(code.decode(n))]
    nodes = " ".join(["ck_t ck_c dqs_t dqs_c vdd 0 clk early dqs_delayed"] + levels + levels + ["vdd vdd 0"]
                     + loop.TIED_SUPPLIES)
    probes = " ".join(f"v({node})" for node in PROBES)
    return f"""{loop.head(f"wurtap slave in segment 4's place at code {n}", header, includes, vdd, vddq, period,
                      "bypass=1 klu")}
{loop.wrap('Xdut ' + nodes + ' wurtap_top')}
Cload dqs_delayed 0 100f
{loop.control(PERIODS * period, wave, probes)}"""


def readings(wave, vdd, period):
    """early at every rising ref edge after the settling time, each the decision of the edge before."""
    times, columns = edges.read_columns(wave, len(PROBES))
    ref, early = columns[0], columns[2]
    rises = [t for t in edges.crossings(times, ref, vdd / 2, True) if t > SETTLED_PERIODS * period]
    return [(t, level(value_at(times, early, t), vdd)) for t in rises[1:]]


def sweep(folder, header, includes, vdd, vddq, period, codes):
    """{code: [(time, early)]}, three runs at a time."""
    gate = threading.Semaphore(RUNS_AT_ONCE)

    def one(n):
        with gate:
            name = f"select_{n}"
            wave = folder / f"{name}.data"
            loop.simulate(folder, name, select_deck(header, includes, vdd, vddq, period, n, wave))
            return readings(wave, vdd, period)

    return loop.in_parallel([(n, lambda n=n: one(n)) for n in codes])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("selector: no model header or cell netlist")
    folder = Path(args.dir)
    period = 1 / FCLK
    includes = [args.cells, str(ROOT / "spice" / "segment.spice")]
    top = includes + [str(ROOT / "spice" / "master_line.spice"), str(ROOT / "spice" / "wurtap_top.spice")]

    # prediction from the select low
    coarse = loop.coarse_table(folder, args.header, includes, args.vdd)
    n0 = loop.estimated_lock(coarse, period)
    found = loop.in_parallel([
        ("fine", lambda: line.run(folder, args.header, includes, *line.schedule(loop.fine_codes(coarse, [period])),
                                  args.vdd, name="fine", cpu=loop.CPU)),
        ("context", lambda: loop.context(folder, args.header, top, args.vdd, args.vddq, period, n0, "context"))])
    table = {**coarse, **found["fine"]}
    sum0 = predicted_sum(folder / "context.data", args.vdd, period)
    predicted, crossing = prediction(table, n0, sum0, period)
    print(f"context_code = {n0}")
    print(f"predicted sum at the context code (ps): {sum0 * 1e12:.1f}")

    # flip with the select high
    codes = range(predicted - CODES // 2, predicted + CODES // 2)
    found = sweep(folder, args.header, top, args.vdd, args.vddq, period, codes)
    with open(folder / "early.csv", "w") as stream:
        stream.write("code,ref_edge_ns,early\n")
        for n in codes:
            for t, value in found[n]:
                stream.write(f"{n},{t * 1e9:.4f},{'' if value is None else int(value)}\n")
    states = {}
    for n in codes:
        values = {value for _, value in found[n]}
        print(f"code {n}: early {' '.join('-' if v is None else str(int(v)) for _, v in found[n])}")
        states[n] = values.pop() if len(values) == 1 else None
    first = states[codes[0]]
    late = [n for n in codes if states[n] is not None and states[n] != first]
    if first is None or not late:
        sys.exit("selector: early does not flip cleanly within the codes swept")
    measured = late[0]
    if any(states[n] != first for n in codes if n < measured) or any(states[n] == first for n in codes if n > measured):
        print("early is not monotonic in the code")
    print(f"flip_code = {measured}")
    print(f"predicted_flip_code = {predicted}")
    print(f"predicted_crossing_code = {crossing:.4g}")
    print(f"flip_error_codes = {measured - predicted}")
    print(f"cpu_min = {loop.CPU.total():.3g}")


if __name__ == "__main__":
    main()

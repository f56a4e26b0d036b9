#!/usr/bin/env python3
"""Pin bench: strobe pads to dqs_delayed at the slave's lock code, differential and, on request,
single-ended."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import pad_release  # noqa: E402
from measure import burst, code, edges, loop_figures, pin  # noqa: E402

DECK = ROOT / "benches" / "pin.sp"
PERIODS = 4
# The first rising edge leaves the operating point a few picoseconds late, as in the pad-release
# bench, so the delays are the mean of each kind's edges from the second on.
STEADY_FROM = 1
MODES = {"differential": 0, "single_ended": 1}
COLUMNS = ["dqs_t", "dqs_c", "segment_in", "segment_out", "pin"]


def fill(template, values, includes):
    """The deck with each named .param given its value and each .include path resolved.

    includes maps a placeholder path to the file it stands for; any other path is taken from the
    deck's own folder. A parameter that the deck does not define exactly once is an error.
    """
    found = dict.fromkeys(values, 0)

    def parameter(match):
        name = match[1]
        if name not in values:
            return match[0]
        found[name] += 1
        return f".param {name} = {values[name]}"

    def include(match):
        path = includes.get(match[1]) or (DECK.parent / match[1]).resolve()
        return f".include {path}"

    text = re.sub(r"(?m)^\.param[ \t]+(\w+)[ \t]*=.*$", parameter, template)
    text = re.sub(r"(?m)^\.include[ \t]+(\S+)[ \t]*$", include, text)
    wrong = [name for name, count in found.items() if count != 1]
    if wrong:
        raise ValueError(f"the deck defines {', '.join(wrong)} other than once")
    return text


def deck(args, n, period, single):
    values = {"code": n, "vdd": f"{args.vdd:.6g}", "vddq": f"{args.vddq:.6g}", "period": f"{period:.6g}",
              "periods": PERIODS, "single": single, "pad_r": f"{loop.PAD_R:g}", "pad_c": f"{loop.PAD_C:g}",
              "pad_edge": f"{loop.PAD_EDGE:g}"}
    return fill(DECK.read_text(), values, {"$SIGNOFF_HEADER": args.header, "$SIGNOFF_NETLIST": args.cells})


def run(folder, args, n, period, mode):
    """One run of the deck in a folder of its own, its bus held to code n, and the path's edges."""
    where = folder / mode
    where.mkdir(exist_ok=True)
    wave = where / "pin.data"
    wave.unlink(missing_ok=True)
    loop.simulate(where, "pin", deck(args, n, period, MODES[mode]))
    pin.check_bus((where / "pin.log").read_text(), loop.BUS, code.bits(code.decode(n)), args.vdd)
    times, signal = loop_figures.read(wave, args.vdd, COLUMNS)
    found = pin.follow(times, signal, args.vdd / 2, period)
    if len(found.entries) != 2 * PERIODS:
        raise edges.WaveformError(f"the pads made {len(found.entries)} edges in the {mode} run, not {2 * PERIODS}")
    return times, signal, found


def report(mode, rows):
    for k, (rising, pad, into, out, end) in enumerate(rows):
        print(f"{mode} edge {k + 1}, {'rising' if rising else 'falling'}: pad to pin {(end - pad) * 1e12:.2f} ps, "
              f"slave {(out - into) * 1e12:.2f} ps, insertion {(end - pad - out + into) * 1e12:.2f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "400e6")))
    # The single-ended run doubles the CPU and no row judges it, so only benches/pin.toml asks for it.
    parser.add_argument("--single-ended", action="store_true", help="also run dqs_c at vddq/2")
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("pin: no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    folder = Path(args.dir)
    period = 1 / args.fclk

    # lock code
    n, source = pad_release.lock_choice(args, folder, [args.cells, str(ROOT / "spice" / "segment.spice")], period)
    print(f"code = {n}")
    print(f"code from the {source}")

    # differential, then single-ended
    single = single_delays = None
    try:
        times, signal, differential = run(folder, args, n, period, "differential")
        lifted = burst.off_rail({node: signal[node][0] for node in pin.NODES}, args.vdd, pad_release.RAIL_MARGIN)
        if lifted:
            raise edges.WaveformError("the operating point left " + ", ".join(
                f"{node} at {level:.3f} V" for node, level in lifted.items()) + ", not at a rail")
        if differential.rows is None:
            raise edges.WaveformError(f"the differential path does not follow the pads: {differential.fault}")
        rise, fall = pin.insertion(differential.rows, STEADY_FROM)
        slave = pin.segment(differential.rows, STEADY_FROM)
        whole = pin.split(differential.rows, STEADY_FROM)
        if args.single_ended:
            _, _, single = run(folder, args, n, period, "single_ended")
            single_delays = pin.insertion(single.rows, STEADY_FROM) if single.rows else None
    except edges.WaveformError as error:
        sys.exit(f"pin: {error}")

    # figures
    report("differential", differential.rows)
    if single and single.rows:
        report("single-ended", single.rows)
    elif single:
        print(f"single-ended path does not follow the pads: {single.fault}")
    print(f"driven_edges = {len(differential.entries)}")
    print(f"edges = {differential.counts['pin']}")
    print(f"slave_rise_ps = {slave[0] * 1e12:.5g}")
    print(f"slave_fall_ps = {slave[1] * 1e12:.5g}")
    print(f"insertion_rise_ps = {rise * 1e12:.5g}")
    print(f"insertion_fall_ps = {fall * 1e12:.5g}")
    print(f"insertion_ps = {(rise + fall) / 2 * 1e12:.5g}")
    print(f"split_ps = {(rise - fall) * 1e12:.4g}")
    print(f"pin_split_ps = {whole * 1e12:.4g}")
    if single:
        print(f"single_ended_driven_edges = {len(single.entries)}")
        print(f"single_ended_edges = {single.counts['pin']}")
    if single_delays:
        print(f"single_ended_rise_ps = {single_delays[0] * 1e12:.5g}")
        print(f"single_ended_fall_ps = {single_delays[1] * 1e12:.5g}")
        print(f"single_ended_less_differential_rise_ps = {(single_delays[0] - rise) * 1e12:.4g}")
        print(f"single_ended_less_differential_fall_ps = {(single_delays[1] - fall) * 1e12:.4g}")
    print(f"cpu_min = {loop.CPU.total():.3g}")


if __name__ == "__main__":
    main()

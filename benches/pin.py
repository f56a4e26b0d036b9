#!/usr/bin/env python3
"""Pin bench: strobe pads to dqs_delayed at both codes of the loop's dither pair, differential and,
on request, single-ended."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import match  # noqa: E402
import pad_release  # noqa: E402
from measure import burst, code, edges, loop_figures, pin  # noqa: E402

DECK = ROOT / "benches" / "pin.sp"
PERIODS = 4
# The steady delays are the mean of each kind's edges from the second on; the first edge of each
# kind, which leaves the operating point with the strobe idle, is judged against them.
STEADY_FROM = 1
MODES = {"differential": 0, "single_ended": 1}
COLUMNS = ["dqs_t", "dqs_c", "segment_in", "start", "sum", "segment_out", "behind", "pin", "line_a", "line_b"]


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


def deck(args, pair, period, single):
    values = {"code": pair[0], "code_high": pair[1], "vdd": f"{args.vdd:.6g}", "vddq": f"{args.vddq:.6g}",
              "period": f"{period:.6g}", "periods": PERIODS, "single": single, "pad_r": f"{loop.PAD_R:g}",
              "pad_c": f"{loop.PAD_C:g}", "pad_edge": f"{loop.PAD_EDGE:g}"}
    return fill(DECK.read_text(), values, {"$SIGNOFF_HEADER": args.header, "$SIGNOFF_NETLIST": args.cells})


def run(folder, args, pair, period, mode):
    """One run of the deck in a folder of its own, its bus held to each code of the pair in turn,
    and {code: (times, signal, the path's edges)}."""
    where = folder / mode
    where.mkdir(exist_ok=True)
    waves = {n: where / f"pin_{name}.data" for name, n in zip(("low", "high"), pair)}
    for wave in waves.values():
        wave.unlink(missing_ok=True)
    (where / "pin.sp").write_text(deck(args, pair, period, MODES[mode]))
    done = loop.CPU.run("pin", ["ngspice", "-b", "pin.sp"], cwd=where)
    (where / "pin.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise edges.WaveformError(f"the {mode} run failed, see {where / 'pin.log'}")
    for wave in waves.values():
        if not wave.exists():
            raise edges.WaveformError(f"the {mode} run wrote no {wave.name}, see {where / 'pin.log'}")
    sections = pin.bus_sections((where / "pin.log").read_text(), ["bus at the low code", "bus at the high code"])
    results = {}
    for n, text in zip(pair, sections):
        pin.check_bus(text, loop.BUS, code.bits(code.decode(n)), args.vdd)
        times, signal = loop_figures.read(waves[n], args.vdd, COLUMNS)
        found = pin.follow(times, signal, args.vdd / 2, period)
        if len(found.entries) != 2 * PERIODS:
            raise edges.WaveformError(f"the pads made {len(found.entries)} edges in the {mode} run at code {n}, "
                                      f"not {2 * PERIODS}")
        results[n] = times, signal, found
    return results


def report(mode, n, rows):
    for k, (rising, pad, into, out, end) in enumerate(rows):
        print(f"{mode} at code {n}, edge {k + 1}, {'rising' if rising else 'falling'}: pad to pin "
              f"{(end - pad) * 1e12:.2f} ps, slave {(out - into) * 1e12:.2f} ps, insertion "
              f"{(end - pad - out + into) * 1e12:.2f} ps")


def differential(n, times, signal, found, vdd):
    """The figures of the differential run at code n."""
    lifted = burst.off_rail({node: signal[node][0] for node in pin.NODES}, vdd, pad_release.RAIL_MARGIN)
    if lifted:
        raise edges.WaveformError(f"at code {n} the operating point left " + ", ".join(
            f"{node} at {level:.3f} V" for node, level in lifted.items()) + ", not at a rail")
    if found.rows is None:
        raise edges.WaveformError(f"the differential path does not follow the pads at code {n}: {found.fault}")
    excess = pin.node_excess(found.crossings)
    return {
        "trace": found,
        "insertion": pin.insertion(found.rows, STEADY_FROM),
        "slave": pin.segment(found.rows, STEADY_FROM),
        "steady_split": pin.split(found.rows, STEADY_FROM),
        "split": pin.split_every_edge(found.rows),
        "first": pin.first_edge(found.rows),
        "shares": pin.block_shares(excess, code.decode(n)[2] / code.SLICES),
    }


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
    # Its figures are those of the pair's lower code.
    parser.add_argument("--single-ended", action="store_true", help="also run dqs_c at vddq/2")
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("pin: no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    folder = Path(args.dir)
    period = 1 / args.fclk

    # both codes of the loop's pair
    pair, source = match.lock_pair(args.corner, args.fclk)
    print(f"code_low = {pair[0]}")
    print(f"code_high = {pair[1]}")
    print(f"codes from the {source}")

    # differential, then single-ended
    single = single_delays = None
    try:
        found = {n: differential(n, *traced, args.vdd)
                 for n, traced in run(folder, args, pair, period, "differential").items()}
        if args.single_ended:
            single = run(folder, args, pair, period, "single_ended")[pair[0]][2]
            single_delays = pin.insertion(single.rows, STEADY_FROM) if single.rows else None
    except edges.WaveformError as error:
        sys.exit(f"pin: {error}")

    # each code's edges and the first edge's share by block
    for n, figures in found.items():
        report("differential", n, figures["trace"].rows)
        for kind, k in (("rising", 0), ("falling", 1)):
            print(f"first {kind} edge less steady at code {n}, by block (ps): " + ", ".join(
                f"{block} {share[k] * 1e12:+.2f}" for block, share in figures["shares"].items())
                + f", at the pin {figures['first'][k] * 1e12:+.2f}")
    if single and single.rows:
        report("single-ended", pair[0], single.rows)
    elif single:
        print(f"single-ended path does not follow the pads: {single.fault}")

    # figures of each code, then the worse of the pair for the rows
    for name, n in zip(("low", "high"), pair):
        figures = found[n]
        rise, fall = figures["insertion"]
        print(f"insertion_rise_ps_{name} = {rise * 1e12:.5g}")
        print(f"insertion_fall_ps_{name} = {fall * 1e12:.5g}")
        print(f"slave_rise_ps_{name} = {figures['slave'][0] * 1e12:.5g}")
        print(f"slave_fall_ps_{name} = {figures['slave'][1] * 1e12:.5g}")
        print(f"first_rise_ps_{name} = {figures['first'][0] * 1e12:.4g}")
        print(f"first_fall_ps_{name} = {figures['first'][1] * 1e12:.4g}")
        print(f"steady_split_ps_{name} = {figures['steady_split'] * 1e12:.4g}")
        print(f"pin_split_ps_{name} = {figures['split'] * 1e12:.4g}")
    print(f"driven_edges = {min(len(figures['trace'].entries) for figures in found.values())}")
    print(f"edges = {min(figures['trace'].counts['pin'] for figures in found.values())}")
    insertion = [value for figures in found.values() for value in figures["insertion"]]
    print(f"insertion_ps = {sum(insertion) / len(insertion) * 1e12:.5g}")
    print(f"first_edge_ps = {pin.signed_worst(v for figures in found.values() for v in figures['first']) * 1e12:.4g}")
    print(f"pin_split_ps = {pin.signed_worst(figures['split'] for figures in found.values()) * 1e12:.4g}")
    if single:
        print(f"single_ended_driven_edges = {len(single.entries)}")
        print(f"single_ended_edges = {single.counts['pin']}")
    if single_delays:
        rise, fall = found[pair[0]]["insertion"]
        print(f"single_ended_rise_ps = {single_delays[0] * 1e12:.5g}")
        print(f"single_ended_fall_ps = {single_delays[1] * 1e12:.5g}")
        print(f"single_ended_less_differential_rise_ps = {(single_delays[0] - rise) * 1e12:.4g}")
        print(f"single_ended_less_differential_fall_ps = {(single_delays[1] - fall) * 1e12:.4g}")
    print(f"cpu_min = {loop.CPU.total():.3g}")


if __name__ == "__main__":
    main()

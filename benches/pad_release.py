#!/usr/bin/env python3
"""Pad-release bench: a read burst through the slave path, then the strobe pads left floating."""
import argparse
import os
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import match  # noqa: E402
from measure import burst, code, edges, loop_figures  # noqa: E402

BURST_PERIODS = 8
# The strobe is driven low from the start and its first rising edge comes 3 1/8 periods in, an
# eighth of a period after a clock edge as in the loop bench, once the master has settled.
FIRST_EDGE_PERIODS = 3.125
# read_enable rises one period before the first strobe edge and drops half a period after the last
# falling one, both while the strobe is low; the driver lets go half a period later
ENABLE_LEAD_PERIODS = 1
ENABLE_LAG_PERIODS = 0.5
RELEASE_LAG_PERIODS = 1
FLOAT_PERIODS = 24
# the driver's output stage turns off over one pad edge
RELEASE_EDGE = loop.PAD_EDGE
# The released pads are drawn to one level through 2 kohm (1 ns with the pad's 0.5 pF), far more
# strongly than a real pad leaks, so that they reach the level they idle at within a few periods
# instead of microseconds and the rest of the run tests the receiver at equal inputs.
LEAK_R = 2e3
# 3 mV rms on each pad, a new sample every 100 ps, stands for crosstalk from the neighbouring lanes
# and supply bounce. It is 30 times the pad's own kT/C noise (0.09 mV rms on 0.5 pF), so a receiver
# that toggles on it would toggle in silicon.
NOISE_RMS = 3e-3
NOISE_STEP = 100e-12
NOISE_SEED = 1
# the burst's first edge of each kind against the mean of those from the third on
STEADY_FROM = 2
PROBES = ["dqs_t", "dqs_c", "xdut.dqs", "xdut.xslave.start", "xdut.slave_out", "read_enable", "xdut.slave_enable",
          "dqs_delayed"]
# Nodes along the slave path and whether each inverts dqs_t: the receiver's output, the slave's
# input stage and output, and dqs_delayed behind the input stage and output buffer that load it.
PATH = {"xdut.dqs": False, "xdut.xslave.start": True, "xdut.slave_out": True, "dqs_delayed": False}
# the logic levels of the slave path must start at a rail, a tenth of vdd at most from it
RESTING = ["xdut.dqs", "xdut.xslave.start", "xdut.slave_out", "xdut.slave_enable", "dqs_delayed"]
RAIL_MARGIN = 0.1
LABELS = ("low", "high")


def lock_choice(args, *_):
    """(code, where it came from) for a bench that runs one code, which the pin bench does: the lower
    code of the model's dither pair. It still passes the folder and netlists of the coarse table that
    once stood in for a missing case file."""
    pair, source = match.lock_pair(args.corner, args.fclk)
    return pair[0], f"lower code of the {source}"


def timeline(period):
    first = FIRST_EDGE_PERIODS * period
    last_fall = first + (BURST_PERIODS - 0.5) * period
    return {"first": first, "enable_on": first - ENABLE_LEAD_PERIODS * period,
            "enable_off": last_fall + ENABLE_LAG_PERIODS * period,
            "release": last_fall + RELEASE_LAG_PERIODS * period,
            "stop": last_fall + (RELEASE_LAG_PERIODS + FLOAT_PERIODS) * period}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def strobe(vddq, period, first, inverted):
    """Driver source of one pad: low through the preamble, BURST_PERIODS periods, then low."""
    low, high = (vddq, 0.0) if inverted else (0.0, vddq)
    points = [(0.0, low)]
    for k in range(BURST_PERIODS):
        rise = first + k * period
        fall = rise + period / 2
        points += [(rise, low), (rise + loop.PAD_EDGE, high), (fall, high), (fall + loop.PAD_EDGE, low)]
    return pwl(points)


def noise(seed, release, stop):
    """Seeded Gaussian samples every NOISE_STEP from the release on, zero before it."""
    draw = random.Random(seed)
    points = [(0.0, 0.0), (release, 0.0)]
    t = release + NOISE_STEP
    while t <= stop + NOISE_STEP:
        points.append((t, draw.gauss(0.0, NOISE_RMS)))
        t += NOISE_STEP
    return pwl(points)


def deck(args, includes, period, n, wave):
    """The analog top level at code n with the burst's pads on dqs_t and dqs_c."""
    times = timeline(period)
    title = f"wurtap strobe pads released after a read burst at code {n}"
    # Device bypass stays off. At ff the operating point's dynamic gmin stepping fails, and true gmin
    # stepping with bypass then stops with nodes of the top level at non-logic levels (select_n at
    # 1.44 V), from which the run made an edge pair at dqs_delayed in its first 250 ps.
    text = loop.head(title, args.header, includes, args.vdd, args.vddq, period, "klu")
    # loop.head's free-running strobe gives way to the burst's own pads
    kept = [line for line in text.splitlines() if not re.match(r"[VRC]dqs_[tc] ", line)]
    if len(text.splitlines()) - len(kept) != 6:
        sys.exit("pad_release: loop.head no longer holds the six strobe pad lines it is expected to")
    levels = ["vdd" if bit else "0" for bit in code.bits(code.decode(n))]
    nodes = " ".join(["ck_t ck_c dqs_t dqs_c vdd read_enable clk early dqs_delayed"] + levels + levels + ["0 vdd 0"]
                     + loop.TIED_SUPPLIES)
    enable = pwl([(0.0, 0.0), (times["enable_on"], 0.0), (times["enable_on"] + loop.BRIDGE_EDGE, args.vdd),
                  (times["enable_off"], args.vdd), (times["enable_off"] + loop.BRIDGE_EDGE, 0.0)])
    release = pwl([(0.0, 0.0), (times["release"], 0.0), (times["release"] + RELEASE_EDGE, 1.0)])
    pads = []
    for pad, inverted, seed in (("t", False, NOISE_SEED), ("c", True, NOISE_SEED + 1)):
        pads += [f"Vstrobe_{pad} strobe_{pad} 0 {strobe(args.vddq, period, times['first'], inverted)}",
                 f"Bdrive_{pad} 0 dqs_{pad} I = (1 - v(release)) * (v(strobe_{pad}) - v(dqs_{pad})) / {loop.PAD_R}",
                 f"Bleak_{pad} 0 dqs_{pad} I = v(release) * (v(float) - v(dqs_{pad})) / {LEAK_R:g}",
                 f"Cdqs_{pad} dqs_{pad} noise_{pad} {loop.PAD_C}",
                 f"Vnoise_{pad} noise_{pad} 0 {noise(seed, times['release'], times['stop'])}"]
    probes = " ".join(f"v({node})" for node in PROBES)
    return "\n".join(kept) + f"""
{loop.wrap('Xdut ' + nodes + ' wurtap_top')}
Cload dqs_delayed 0 100f

* read enable from the PHY
Vread read_enable 0 {enable}

* Strobe driver, 40 ohm with the pad's edges. Its output stage turns off as release rises, and a
* leak then draws each pad to the float level. The noise sits in the return of the pad capacitance.
Vrelease release 0 {release}
Vfloat float 0 {args.float_level * args.vddq:.6g}
{chr(10).join(loop.wrap(line) for line in pads)}
{loop.control(times["stop"], wave, probes)}"""


def measure(wave, vdd, vddq, period):
    times, signal = loop_figures.read(wave, vdd, PROBES)
    moments = timeline(period)
    release = moments["release"]
    entries = [edge for edge in burst.transitions(times, signal["dqs_t"], vddq / 2) if edge[0] < release]
    leaving = {node: burst.transitions(times, signal[node], vdd / 2) for node in PATH}
    print(f"dqs_t edges before the release: {len(entries)}, dqs_delayed edges in the run: "
          f"{len(leaving['dqs_delayed'])}")
    lifted = burst.off_rail({node: signal[node][0] for node in RESTING}, vdd, RAIL_MARGIN)
    if lifted:
        raise edges.WaveformError("the operating point left " + ", ".join(
            f"{node} at {level:.3f} V" for node, level in lifted.items()) + ", not at a rail")
    if len(entries) != 2 * BURST_PERIODS:
        raise edges.WaveformError(f"the pads carried {len(entries)} edges before the release, not {2 * BURST_PERIODS}")
    pairs, extra = {}, {}
    for node, inverting in PATH.items():
        pairs[node], extra[node] = burst.pair(entries, leaving[node], inverting, period / 2)
    return {
        "pairs": pairs,
        "extra": extra["dqs_delayed"],
        "receiver_toggles": burst.count_after(leaving["xdut.dqs"], release),
        "receiver_idle_max": max(v for t, v in zip(times, signal["xdut.dqs"]) if t >= release),
        "enable_edges": len(burst.transitions(times, signal["xdut.slave_enable"], vdd / 2)),
        "idle_swing": burst.swing(times, signal["dqs_delayed"], release),
        # the pads' difference over the second half of the float, where the leak has settled them
        "pad_difference": max(abs(true - complement) for t, true, complement
                              in zip(times, signal["dqs_t"], signal["dqs_c"])
                              if t >= moments["stop"] - FLOAT_PERIODS * period / 2),
    }


def combined(found):
    """Figures of the pair's two runs together: every extra edge and receiver toggle counts, and on
    each edge the first edge's excess at dqs_delayed of larger magnitude, sign kept."""
    missing = [label for label in LABELS if label not in found]
    if missing:
        raise ValueError(f"no run at the {' and '.join(missing)} code")
    excess = [found[label]["excess"]["dqs_delayed"] for label in LABELS]
    return {"extra_edges": sum(len(found[label]["extra"]) for label in LABELS),
            "receiver_toggles": sum(found[label]["receiver_toggles"] for label in LABELS),
            "first_rise_excess": loop_figures.worse(*(rise for rise, _ in excess)),
            "first_fall_excess": loop_figures.worse(*(fall for _, fall in excess))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "400e6")))
    # level the released pads settle at, as a share of vddq
    parser.add_argument("--float-level", type=float,
                        default=float(os.environ.get("SIGNOFF_FLOAT_LEVEL", "0.5")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("pad_release: no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    folder = Path(args.dir)
    period = 1 / args.fclk
    includes = [args.cells, str(ROOT / "spice" / "segment.spice")]
    top = includes + [str(ROOT / "spice" / "master_line.spice"), str(ROOT / "spice" / "wurtap_top.spice")]

    # one run at each code of the pair: preamble, burst, postamble, floating pads
    pair, source = match.lock_pair(args.corner, args.fclk)
    print(f"code_low = {pair[0]}")
    print(f"code_high = {pair[1]}")
    print(f"codes from the {source}")
    found = {}
    for n, label in zip(pair, LABELS):
        name = f"pad_release_{label}"
        wave = folder / f"{name}.data"
        wave.unlink(missing_ok=True)
        loop.simulate(folder, name, deck(args, top, period, n, wave))
        try:
            found[label] = measure(wave, args.vdd, args.vddq, period)
            pairs = found[label]["pairs"]["dqs_delayed"]
            found[label]["steady"] = burst.steady_delays(pairs, STEADY_FROM)
            found[label]["excess"] = {node: burst.first_edge_excess(found[label]["pairs"][node], STEADY_FROM)
                                      for node in PATH}
        except edges.WaveformError as error:
            sys.exit(f"pad_release: code {n}: {error}")

    # figures at each code
    for n, label in zip(pair, LABELS):
        result = found[label]
        for k, (start, end, rising) in enumerate(result["pairs"]["dqs_delayed"]):
            print(f"code {n}, burst edge {k + 1}, {'rising' if rising else 'falling'}: {(end - start) * 1e12:.2f} ps")
        for t, rising in result["extra"]:
            print(f"code {n}, extra edge at dqs_delayed: {'rising' if rising else 'falling'} at {t * 1e9:.4f} ns")
        print(f"extra_edges_{label} = {len(result['extra'])}")
        print(f"receiver_toggles_{label} = {result['receiver_toggles']}")
        print(f"receiver_idle_max_{label}_v = {result['receiver_idle_max']:.4g}")
        print(f"slave_enable_edges_{label} = {result['enable_edges']}")
        print(f"idle_swing_{label}_mv = {result['idle_swing'] * 1e3:.4g}")
        print(f"pad_difference_{label}_mv = {result['pad_difference'] * 1e3:.4g}")
        print(f"steady_rise_{label}_ps = {result['steady'][0] * 1e12:.5g}")
        print(f"steady_fall_{label}_ps = {result['steady'][1] * 1e12:.5g}")
        print(f"first_rise_excess_{label}_ps = {result['excess']['dqs_delayed'][0] * 1e12:.4g}")
        print(f"first_fall_excess_{label}_ps = {result['excess']['dqs_delayed'][1] * 1e12:.4g}")
        # where the first edge's excess builds up, from dqs_t to each node of the path
        print(f"code {n}, first-edge excess from dqs_t, rising/falling (ps): " + ", ".join(
            f"{node} {rise * 1e12:.2f}/{fall * 1e12:.2f}" for node, (rise, fall) in result["excess"].items()))

    # both codes together
    print(f"float_level_v = {args.float_level * args.vddq:.4g}")
    together = combined(found)
    print(f"extra_edges = {together['extra_edges']}")
    print(f"receiver_toggles = {together['receiver_toggles']}")
    print(f"first_rise_excess_ps = {together['first_rise_excess'] * 1e12:.4g}")
    print(f"first_fall_excess_ps = {together['first_fall_excess'] * 1e12:.4g}")
    print(f"cpu_min = {loop.CPU.total():.3g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Noise bench: random jitter of the slave path, from .noise at frozen bias points and kicked edges."""
import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from match import lock_pair  # noqa: E402
from measure import code, edges, noise  # noqa: E402
from measure.detector import value_at  # noqa: E402

BLOCKS = ["receiver", "input stage", "lines", "interpolator", "output stage", "output buffer"]
# The receiver's bias settles over the first few periods and the delay still drifts by about
# 5 fs a period after that, so kicked edges are taken against a line through the unkicked ones.
WARMUP_PERIODS = 3
REFERENCE_PERIODS = 2
# A node's edge is sampled where it has covered these shares of its swing: the noise at every
# level, the kicks at KICK_LEVELS. With one kick level the sensitivity is taken as flat across
# the window. That overstates the jitter, since a kick late in a node's edge moves the output
# less: kicks at all three levels gave 0.27 ps at ss, 300 MHz against 0.33 ps from the middle
# one, for twice the CPU.
LEVELS = [0.1, 0.5, 0.9]
KICK_LEVELS = [0.5]
# kicked a second time with the larger charge
LINEARITY_NODES = ["xrx_dqs.amp", "xslave.fb1", "slave_out"]
# Trapezoid kicks of 2 ps ramps and a 6 ps top carry 8 ps times the peak current. At the nodes
# that matter the smaller kick moves the output by 0.1 to 4 ps, against 3 to 17 fs between
# unkicked edges, and at ss and tt twice the charge moves it twice as far within 10 %. Only
# nodes of a line that carries one or two slices fall near that spread, and their share is
# negligible.
KICK_CHARGE = 0.5e-15
LARGE_KICK = 2
KICK_RAMP = 2e-12
KICK_TOP = 6e-12
# The white density is taken at 1 GHz: from 100 MHz to 1 GHz it is flat within 1 %, and above
# that the free inner nodes' capacitance lifts it. A second point at 1 MHz gives each node's
# flicker corner, and flicker is added as the share of the white variance that an edge of the
# node's own width samples, down to 1 kHz, which stands for a millisecond of reads.
NOISE_FREQUENCY = 1e9
FLICKER_FREQUENCY = 1e6
LOWEST_FREQUENCY = 1e3


def path(bus, divider=True):
    """The slave path of the top level, strobe pins to dqs_delayed, with its loads."""
    return f"""Xrx_dqs dqs_t dqs_c dqs vdd 0 receiver
Xdqs_ref dqs vdd 0 0 dqs_ref_n vdd 0 input_stage
{"Xdqs_div dqs dqs_div vdd 0 divider" if divider else ""}
Cdqs dqs 0 6f
{loop.wrap('Xslave dqs vdd 0 0 slave_out ' + bus + ' vdd 0 segment')}
Xslave_load slave_out vdd 0 0 slave_n vdd 0 input_stage
Xfb_leg 0 vdd slave_out 0 fb_leg vdd 0 input_stage
Xout slave_n dqs_delayed vdd 0 output_buffer
Cload dqs_delayed 0 100f"""


def bus_levels(n):
    return " ".join("vdd" if bit else "0" for bit in code.bits(code.decode(n)))


def nodes(n):
    """Switching nodes of the path at code n, in path order, {node: block}.

    A line that carries no weight at this code is left out, as are the stages past each
    turnaround, whose outputs stay parked.
    """
    found = {"xrx_dqs.bias": "receiver", "xrx_dqs.amp": "receiver", "xrx_dqs.x": "receiver",
             "dqs": "receiver", "xslave.start": "input stage"}
    stage_a, stage_b, _ = state = code.decode(n)
    for name, stage, weighted in zip("ab", (stage_a, stage_b), code.carries_weight(state)):
        if not weighted:
            continue
        if name == "b":
            found["xslave.xoffset.mid"] = "lines"
            found["xslave.start_b"] = "lines"
        for k in range(stage):
            found[f"xslave.f{name}{k}"] = "lines"
        found[f"xslave.x{name}{stage}.turn"] = "lines"
        for k in range(stage, -1, -1):
            found[f"xslave.r{name}{k}"] = "lines"
    found["xslave.sum"] = "interpolator"
    found["slave_out"] = "output stage"
    found["slave_n"] = "input stage"
    found["xout.mid"] = "output buffer"
    found["dqs_delayed"] = "output buffer"
    return found


def head(title, args, includes, options="bypass=1 klu"):
    return f"""* {title}
.include {args.header}
{chr(10).join(f'.include {path}' for path in includes)}
.option method=trap {options}
Vdd vdd 0 {args.vdd}"""


def strobe_edges(period, count):
    """Start of each rising and falling strobe edge at the pins, period by period, as loop.pads
    places them."""
    begin = period / 8 + period / 2
    return [(begin + k * period, begin + k * period + period / 2) for k in range(count)]


# Kicked transient

def kick_source(index, node, kicks):
    points = [(0.0, 0.0)]
    for time, charge in kicks:
        current = charge / (KICK_TOP + KICK_RAMP)
        start = time - KICK_TOP / 2 - KICK_RAMP
        points += [(start, 0.0), (start + KICK_RAMP, current), (start + KICK_RAMP + KICK_TOP, current),
                   (start + 2 * KICK_RAMP + KICK_TOP, 0.0)]
    # nine digits: six would round the ramps of the later kicks to 0.1 ps
    text = " ".join(f"{t:.9e} {i:.4g}" for t, i in points)
    return loop.wrap(f"Ikick{index} 0 {node} PWL({text})")


def transient_deck(args, includes, n, periods, kicks, probes, wave):
    sources = [kick_source(index, node, entries) for index, (node, entries) in enumerate(sorted(kicks.items()))]
    saved = " ".join(f"v({node})" for node in probes)
    stop = strobe_edges(args.period, periods)[-1][1] + 0.75 * args.period
    return f"""{head("wurtap noise bench, kicked strobe edges", args, includes)}
{loop.pads(args.vddq, args.period)}
{path(bus_levels(n))}
{chr(10).join(sources)}
.control
set num_threads=1
save {saved}
tran 10p {stop:.6e}
wrdata {wave.name} {saved}
.endc
.end
"""


def simulate(folder, name, text, output=None):
    output = output or folder / f"{name}.data"
    output.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = loop.CPU.run(name, ["ngspice", "-b", f"{name}.sp"], cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.exists() or "FATAL" in done.stdout:
        sys.exit(f"noise: the {name} run failed, see {folder / (name + '.log')}")
    return done.stdout


def waveforms(wave, probes):
    times, values = edges.read_columns(wave, len(probes))
    return times, dict(zip(probes, values))


def node_edge(times, values, start, stop, node):
    """Times at which a node has covered each share of LEVELS of its swing after start.

    The swing runs from the value at start to the farthest value before stop, so a node that
    returns, as the receiver's bias does, is sampled on its way out.
    """
    first = next(k for k, t in enumerate(times) if t >= start)
    last = next((k for k, t in enumerate(times) if t >= stop), len(times))
    origin = value_at(times, values, start)
    peak = max(range(first, last), key=lambda k: abs(values[k] - origin))
    swing = values[peak] - origin
    if abs(swing) < 0.05:
        raise edges.WaveformError(f"{node} does not switch on the edge at {start:.4g} s")
    found = []
    for level in LEVELS:
        target = origin + level * swing
        crossing = edges.crossings(times[first:peak + 1], values[first:peak + 1], target, swing > 0)
        if not crossing:
            raise edges.WaveformError(f"{node} does not reach {level:.0%} of its swing")
        found.append(crossing[0])
    return found


def output_times(times, out, starts, vdd, earliest):
    """Output edge that follows each strobe edge start by more than earliest, and its direction.

    The path holds the slave's quarter period, so with earliest at T/4 an edge's own output is
    never skipped, and the output of the edge half a period before it has passed while the path's
    latency stays under 3T/4. The first edge after the start itself is not enough: at ss, 400 MHz
    the latency from the pins to dqs_delayed is 1253 ps, just over T/2.
    """
    rising = edges.crossings(times, out, vdd / 2, True)
    falling = edges.crossings(times, out, vdd / 2, False)
    found = []
    for start in starts:
        begin = start + earliest
        after = [(t, True) for t in rising if t > begin] + [(t, False) for t in falling if t > begin]
        if not after:
            raise edges.WaveformError(f"no output edge after the strobe edge at {start:.4g} s")
        found.append(min(after))
    return found


# Noise at frozen bias points

def noise_deck(args, includes, held, n, points):
    """.noise with every switching node and both pins held at their transient values.

    Each node's noise current then flows into its own holding source, whose current a CCVS turns
    into the output voltage. points holds (edge, node, time, {node: volts}) for each analysis.
    ngspice 45 runs .noise only with its own sparse solver, so this deck goes without klu. The
    divider only loads dqs, which is held here, and its latches send every operating point into
    gmin stepping, so it is left out.
    """
    lines = [f"Vhold{k} {node} 0 dc 0" for k, node in enumerate(held)]
    lines += [f"Hprobe{k} probe{k} 0 Vhold{k} 1" for k in range(len(held))]
    index = {node: k for k, node in enumerate(held)}
    steps = []
    for number, (_, node, _, bias) in enumerate(points):
        steps += [f"alter vhold{index[name]} dc = {volts:.6g}" for name, volts in bias.items()]
        for frequency in (NOISE_FREQUENCY, FLICKER_FREQUENCY):
            steps += [f"noise v(probe{index[node]}) vnoise lin 1 {frequency:g} {frequency:g}",
                      f"echo noise_point {number} {frequency:g}", "print onoise_spectrum", "destroy all"]
    return f"""{head("wurtap noise bench, frozen bias points", args, includes, "bypass=1")}
Vnoise nin 0 dc 0 ac 1
Rnoise nin 0 1k
{path(bus_levels(n), divider=False)}
{chr(10).join(lines)}
.control
set num_threads=1
{chr(10).join(steps)}
echo noise_done
.endc
.end
"""


def read_noise(stdout, count, frequency=NOISE_FREQUENCY):
    """One-sided current densities (A^2/Hz) of each analysis at one frequency, in order."""
    found, current = {}, None
    for text in stdout.splitlines():
        words = text.split()
        if len(words) == 3 and words[0] == "noise_point":
            current = int(words[1]) if float(words[2]) == frequency else None
        elif len(words) == 3 and words[0] == "onoise_spectrum" and current is not None:
            try:
                found[current] = float(words[2]) ** 2
            except ValueError:
                raise noise.NoiseError(f"noise point {current}: not a number: {words[2]}") from None
            current = None
    if "noise_done" not in stdout or sorted(found) != list(range(count)):
        raise noise.NoiseError(f"noise output holds {len(found)} of {count} points at {frequency:g} Hz")
    return [found[k] for k in range(count)]


# Bench

def report(folder, results, floor, linearity, flicker):
    """White variance by block and flicker by node ({polarity: {node: (corner, variance)}})."""
    white = {polarity: sum(blocks.values()) for polarity, blocks in results.items()}
    added = {polarity: sum(variance for _, variance in nodes.values()) for polarity, nodes in flicker.items()}
    rms = {polarity: math.sqrt(white[polarity] + added[polarity]) * 1e12 for polarity in white}
    worse, value = noise.worse_edge(rms["rise"], rms["fall"])
    print(f"rj_rms_ps = {value:.4g}")
    print(f"rj_rise_ps = {rms['rise']:.4g}")
    print(f"rj_fall_ps = {rms['fall']:.4g}")
    print(f"noise: the {worse} strobe edge is the worse")
    print(f"rj_white_ps = {math.sqrt(white[worse]) * 1e12:.4g}")
    print(f"flicker_pct_of_white = {100 * added[worse] / white[worse]:.3g}")
    # corner of the node that adds the most flicker on the worse edge
    node, (corner, _) = max(flicker[worse].items(), key=lambda item: item[1][1])
    print(f"noise: flicker corner {corner / 1e6:.3g} MHz at {node}, the node adding the most flicker")
    parts = {polarity: noise.shares(blocks) for polarity, blocks in results.items()}
    for block in BLOCKS:
        print(f"share_{block.replace(' ', '_')}_pct = {parts[worse].get(block, 0.0):.3g}")
    print(f"unkicked_spread_fs = {floor * 1e15:.3g}")
    print(f"kick_linearity_pct = {linearity * 100:.3g}")
    for polarity, blocks in results.items():
        print(f"noise: {polarity} edge, rms by block (ps): "
              + ", ".join(f"{block} {math.sqrt(blocks.get(block, 0.0)) * 1e12:.3g}" for block in BLOCKS))
    with open(folder / "noise_shares.csv", "w") as stream:
        stream.write("block,rise_rms_ps,fall_rms_ps,rise_share_pct,fall_share_pct\n")
        for block in BLOCKS:
            row = [math.sqrt(results[polarity].get(block, 0.0)) * 1e12 for polarity in ("rise", "fall")]
            row += [parts[polarity].get(block, 0.0) for polarity in ("rise", "fall")]
            stream.write(block + "," + ",".join(f"{x:.4g}" for x in row) + "\n")
    runs = ("reference", "kicks", "bias")
    print("noise: CPU (min) " + ", ".join(f"{name} {loop.CPU.minutes(name):.2g}" for name in runs))
    print(f"cpu_min = {loop.CPU.total():.3g}")


def kick_plan(block_of, crossings, period):
    """Kicked edges, smaller charge at every node and then the larger at LINEARITY_NODES.

    Returns the number of periods, {node: [(time, charge)]} for the sources and
    {(edge, period): (node, charge, time after the strobe edge)}.
    """
    plan = {"rise": [], "fall": []}
    for polarity in plan:
        plan[polarity] = [(node, level, KICK_CHARGE) for node in block_of for level in KICK_LEVELS]
        plan[polarity] += [(node, KICK_LEVELS[len(KICK_LEVELS) // 2], LARGE_KICK * KICK_CHARGE)
                           for node in LINEARITY_NODES if node in block_of]
    first = WARMUP_PERIODS + REFERENCE_PERIODS
    periods = first + max(len(entries) for entries in plan.values()) + REFERENCE_PERIODS
    starts = strobe_edges(period, periods)
    sources, kicked = {}, {}
    for polarity, column in (("rise", 0), ("fall", 1)):
        for number, (node, level, charge) in enumerate(plan[polarity]):
            offset = crossings[polarity, node][LEVELS.index(level)]
            sources.setdefault(node, []).append((starts[first + number][column] + offset, charge))
            kicked[polarity, first + number] = (node, charge, offset)
    for entries in sources.values():
        entries.sort()
    return periods, sources, kicked


def drift_line(periods, delays):
    """Least-squares line through (period, delay), as a function of the period."""
    count = len(periods)
    mean_period, mean_delay = sum(periods) / count, sum(delays) / count
    slope = (sum((k - mean_period) * (d - mean_delay) for k, d in zip(periods, delays))
             / sum((k - mean_period) ** 2 for k in periods))
    return lambda k: mean_delay + slope * (k - mean_period)


def sensitivities(wave, period, periods, kicked, vdd):
    """Output shift per coulomb of each kick against the unkicked edges of the same kind.

    Returns {(edge, node): [(time, s/C)]} from the smaller kicks, the widest spread of the
    unkicked edges about their line (s) and the largest relative difference between the two
    kick sizes where the smaller stands 20 times above that spread.
    """
    starts = strobe_edges(period, periods)
    times, (out,) = edges.read_columns(wave, 1)
    found = output_times(times, out, [t for pair in starts for t in pair], vdd, period / 4)
    first, last = WARMUP_PERIODS + REFERENCE_PERIODS, periods - REFERENCE_PERIODS
    sensitivity, spread, linearity = {}, 0.0, 0.0
    for polarity, column in (("rise", 0), ("fall", 1)):
        own = found[column::2]
        if len({direction for _, direction in own[WARMUP_PERIODS:]}) != 1:
            raise edges.WaveformError(f"{polarity} strobe edges leave dqs_delayed in both directions")
        delays = [t - pair[column] for (t, _), pair in zip(own, starts)]
        unkicked = list(range(WARMUP_PERIODS, first)) + list(range(last, periods))
        base = drift_line(unkicked, [delays[k] for k in unkicked])
        spread = max(spread, max(abs(delays[k] - base(k)) for k in unkicked))
        small = {}
        for (which, number), (node, charge, offset) in sorted(kicked.items(), key=lambda item: item[0][1]):
            if which != polarity:
                continue
            value = (delays[number] - base(number)) / charge
            if charge == KICK_CHARGE:
                small[node, offset] = value
                sensitivity.setdefault((polarity, node), []).append((offset, value))
            elif abs(small[node, offset]) * KICK_CHARGE > 20 * spread:
                linearity = max(linearity, abs(value / small[node, offset] - 1))
    for rows in sensitivity.values():
        rows.sort()
    return sensitivity, spread, linearity


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "300e6")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("noise: no model header or cell netlist")
    args.period = 1 / args.fclk
    folder = Path(args.dir)
    includes = [args.cells, str(ROOT / "spice" / "segment.spice")]
    # the lower code of the pair: one code is enough for an estimate that the row holds with a wide margin
    pair, source = lock_pair(args.corner, args.fclk)
    n = pair[0]
    block_of = nodes(n)
    held = ["dqs_t", "dqs_c"] + list(block_of)
    print("noise: every figure below is an estimate (.noise at frozen bias points, kicked edges)")
    print(f"code = {n}")
    print(f"code from the lower code of the {source}")

    try:
        # reference edge: where each node switches, and the bias along the way
        reference = folder / "reference.data"
        simulate(folder, "reference", transient_deck(args, includes, n, WARMUP_PERIODS + 1, {}, held, reference))
        times, signal = waveforms(reference, held)
        crossings, points = {}, []
        for polarity, start in zip(("rise", "fall"), strobe_edges(args.period, WARMUP_PERIODS + 1)[-1]):
            for node in block_of:
                found = node_edge(times, signal[node], start, start + args.period / 2, node)
                crossings[polarity, node] = [t - start for t in found]
                points += [(polarity, node, t - start, {name: value_at(times, signal[name], t) for name in held})
                           for t in found]

        periods, sources, kicked = kick_plan(block_of, crossings, args.period)
        wave = folder / "kicks.data"
        simulate(folder, "kicks", transient_deck(args, includes, n, periods, sources, ["dqs_delayed"], wave))
        stdout = simulate(folder, "bias", noise_deck(args, includes, held, n, points), folder / "bias.log")

        sensitivity, spread, linearity = sensitivities(wave, args.period, periods, kicked, args.vdd)
        smallest = min(abs(rows[0][1]) * KICK_CHARGE for rows in sensitivity.values())
        if smallest < 20 * spread:
            print(f"noise: the smallest kick moves the output {smallest * 1e15:.3g} fs, "
                  f"against {spread * 1e15:.3g} fs between unkicked edges")

        density = read_noise(stdout, len(points))
        low = read_noise(stdout, len(points), FLICKER_FREQUENCY)
        results, flicker = {}, {}
        for polarity in ("rise", "fall"):
            table, low_table = {}, {}
            for (which, node, offset, _), value, low_value in zip(points, density, low):
                if which == polarity:
                    table.setdefault(node, []).append((offset, value))
                    low_table.setdefault(node, []).append(low_value)
            own = {node: rows for (which, node), rows in sensitivity.items() if which == polarity}
            variances = noise.edge_variances(table, own)
            results[polarity] = noise.by_block(variances, block_of)
            flicker[polarity] = {}
            for node, variance in variances.items():
                white = sum(value for _, value in table[node]) / len(table[node])
                corner = noise.flicker_corner(sum(low_table[node]) / len(low_table[node]), white,
                                              FLICKER_FREQUENCY)
                width = crossings[polarity, node][-1] - crossings[polarity, node][0]
                flicker[polarity][node] = (corner, variance * noise.flicker_share(width, corner, LOWEST_FREQUENCY))
            with open(folder / f"nodes_{polarity}.csv", "w") as stream:
                stream.write("node,block,sensitivity_ps_per_fc,mean_density_a2_per_hz\n")
                for node, rows in table.items():
                    stream.write(f"{node},{block_of[node]},{own[node][0][1] * 1e-3:.4g},"
                                 f"{sum(value for _, value in rows) / len(rows):.4g}\n")
    except (edges.WaveformError, noise.NoiseError) as error:
        sys.exit(f"noise: {error}")

    report(folder, results, spread, linearity, flicker)


if __name__ == "__main__":
    main()

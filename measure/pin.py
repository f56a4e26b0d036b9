"""Delays of the strobe path from the pad crossing to the pin: the insertion beyond the slave segment
and the whole path's rise-fall split."""
import math
import re
from dataclasses import dataclass

from . import burst, edges

# nodes behind the pads, in path order, and whether each inverts dqs_t: the receiver's output, the
# slave's start node, summing node and output, the input stage behind it and dqs_delayed
NODES = {"segment_in": False, "start": True, "sum": False, "segment_out": True, "behind": False, "pin": False}
# the two lines' outputs, which cross in either order and may follow the summing node's crossing
LINES = {"line_a": True, "line_b": True}
# blocks of the path, each from the node before it, for the first edge's share
BLOCKS = {"receiver": "segment_in", "input stage": "start", "lines": "lines", "interpolator": "sum",
          "output stage": "segment_out", "stage behind": "behind", "output buffer": "pin"}
PRINTED = re.compile(r"^v\((\w+)\)\[0\] = (\S+)[ \t]*$", re.M)


def pad_edges(times, true, complement):
    """Crossings of dqs_t through dqs_c as (time, rising dqs_t), in time order."""
    if not len(times) == len(true) == len(complement):
        raise edges.WaveformError("the pad waveforms and the time axis differ in length")
    return burst.transitions(times, [t - c for t, c in zip(true, complement)], 0.0)


@dataclass
class Trace:
    """Pad edges, each node's edge count and, where the path follows the pads, a row of crossing
    times (rising, pad, segment in, segment out, pin) for each pad edge. Otherwise rows is None and
    fault says why."""
    entries: list
    counts: dict
    rows: list = None
    fault: str = ""
    crossings: list = None


def follow(times, signal, level, period):
    """Every pad edge through the path, signal holding dqs_t, dqs_c, the NODES and the LINES.

    The path follows the pads when each node makes one edge for each pad edge, the way the path
    turns it, after the node ahead of it and within a period of the pad edge. Each line's edge
    must follow the start node's. crossings then holds, for each pad edge, the crossing time of
    the pad and of every node.
    """
    missing = [name for name in ("dqs_t", "dqs_c", *NODES, *LINES) if name not in signal]
    if missing:
        raise edges.WaveformError(f"no waveform for {', '.join(missing)}")
    entries = pad_edges(times, signal["dqs_t"], signal["dqs_c"])
    if not entries:
        raise edges.WaveformError("no edge at the pads")
    for k, (t, rising) in enumerate(entries):
        if rising != (k % 2 == 0):
            raise edges.WaveformError(f"the pad edge at {t:.4g} s is {'rising' if rising else 'falling'} out of turn")
    turns = {**NODES, **LINES}
    found = {node: burst.transitions(times, signal[node], level) for node in turns}
    counts = {node: len(found[node]) for node in turns}
    missed = [node for node in turns if counts[node] != len(entries)]
    if missed:
        return Trace(entries, counts, fault=", ".join(f"{counts[node]} edges at {node}" for node in missed)
                     + f" for {len(entries)} at the pads")

    rows, crossings = [], []
    for k, (t, rising) in enumerate(entries):
        moments = {"pad": t}
        for node, inverting in turns.items():
            moment, went_up = found[node][k]
            if went_up != (rising != inverting):
                return Trace(entries, counts, fault=f"{node} went {'up' if went_up else 'down'} for the "
                                                    f"{'rising' if rising else 'falling'} pad edge at {t:.4g} s")
            ahead = moments["start"] if node in LINES else moments[([*moments][-1])]
            if not ahead < moment < t + period:
                return Trace(entries, counts, fault=f"{node} crossed at {moment:.4g} s, out of order for the pad "
                                                    f"edge at {t:.4g} s")
            moments[node] = moment
        rows.append((rising, t, moments["segment_in"], moments["segment_out"], moments["pin"]))
        crossings.append((rising, moments))
    return Trace(entries, counts, rows, crossings=crossings)


def insertion(rows, steady_from):
    """(rise, fall): mean pad-to-pin delay less the segment's own, over each kind's edges from
    index steady_from on."""
    return burst.steady_delays([(pad + out - into, pin, rising) for rising, pad, into, out, pin in rows], steady_from)


def segment(rows, steady_from):
    """(rise, fall): mean delay from the segment's input to its output, for a rising and a falling pad edge."""
    return burst.steady_delays([(into, out, rising) for rising, _, into, out, _ in rows], steady_from)


def split(rows, steady_from):
    """Mean pad-to-pin delay of a rising pad edge less that of a falling one, over each kind's edges
    from index steady_from on."""
    if not rows:
        raise edges.WaveformError("no path rows to measure the split from")
    if not all(len(row) == 5 and all(math.isfinite(t) for t in row[1:]) for row in rows):
        raise edges.WaveformError("a path row is not five finite crossing times")
    rise, fall = burst.steady_delays([(pad, pin, rising) for rising, pad, _, _, pin in rows], steady_from)
    return rise - fall


def check_bus(text, names, bits, vdd, margin=0.1):
    """Hold the bus levels that the deck printed at time 0 to the code's bits: each within margin
    times vdd of its rail."""
    printed = {}
    for name, value in PRINTED.findall(text):
        try:
            printed[name.lower()] = float(value)
        except ValueError:
            raise edges.WaveformError(f"the level of {name} reads {value!r}") from None
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise edges.WaveformError(f"no level printed for {', '.join(missing)}")
    if len(names) != len(bits):
        raise edges.WaveformError(f"{len(names)} bus lines against {len(bits)} bits")
    wrong = [name for name, bit in zip(names, bits)
             if not math.isfinite(printed[name.lower()]) or abs(printed[name.lower()] - bit * vdd) > margin * vdd]
    if wrong:
        raise edges.WaveformError("the bus differs from the code at " + ", ".join(
            f"{name} ({printed[name.lower()]:.3g} V)" for name in wrong))


def signed_worst(values):
    """The value of largest size, with its sign; the first of equal sizes."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise edges.WaveformError(f"no finite values to take the worst of: {values}")
    return max(values, key=abs)


def first_edge(rows):
    """(rising, falling): the first edge of each kind, pads to pin, less the mean of the later ones."""
    if not rows:
        raise edges.WaveformError("no path rows to measure the first edge from")
    return burst.first_edge_excess([(pad, pin, rising) for rising, pad, _, _, pin in rows], 1)


def split_every_edge(rows):
    """The rise less fall delay, pads to pin, of largest size among the first and the steady edges of
    each kind: the steady split, either first edge against the other kind's steady mean, and the two
    first edges against each other."""
    if not rows:
        raise edges.WaveformError("no path rows to measure the split from")
    delays = {rising: [pin - pad for kind, pad, _, _, pin in rows if kind == rising] for rising in (True, False)}
    if min(len(found) for found in delays.values()) < 3:
        raise edges.WaveformError("fewer than three edges of a kind to split into first and steady")
    rise, fall = [(found[0], sum(found[1:]) / len(found[1:])) for found in (delays[True], delays[False])]
    return signed_worst(r - f for r in rise for f in fall)


def node_excess(crossings):
    """{node: (rising, falling)}: the first edge of each kind less the mean of the later ones, from
    the pad crossing to each node's."""
    if not crossings:
        raise edges.WaveformError("no crossings to measure the first edge from")
    nodes = [node for node in crossings[0][1] if node != "pad"]
    return {node: burst.first_edge_excess([(moments["pad"], moments[node], rising) for rising, moments in crossings], 1)
            for node in nodes}


def block_shares(excess, late_share):
    """{block: (rising, falling)}: each block's part of the first edge's excess, from the excess at
    its output less that at its input. The lines' excess is the mean of both lines weighted by the
    share of slices on line b (late_share, from 0 to 1), the interpolator's input."""
    if not 0 <= late_share <= 1:
        raise ValueError(f"a share of slices of {late_share}")
    missing = [node for node in (*NODES, *LINES) if node not in excess]
    if missing:
        raise edges.WaveformError(f"no first-edge excess at {', '.join(missing)}")
    at = dict(excess)
    at["lines"] = tuple((1 - late_share) * a + late_share * b for a, b in zip(excess["line_a"], excess["line_b"]))
    shares, before = {}, (0.0, 0.0)
    for block, node in BLOCKS.items():
        shares[block] = tuple(after - earlier for after, earlier in zip(at[node], before))
        before = at[node]
    return shares


def bus_sections(text, names):
    """The parts of a run's log that follow each marker line in names, in order: the bus levels
    that the deck printed after each of its runs. Each marker must stand exactly once, in order."""
    lines = text.splitlines()
    found = [lines.index(name) if lines.count(name) == 1 else None for name in names]
    if None in found or found != sorted(found):
        raise edges.WaveformError("the log does not hold each of " + ", ".join(repr(name) for name in names)
                                  + " once and in order")
    ends = found[1:] + [len(lines)]
    return ["\n".join(lines[start + 1:end]) for start, end in zip(found, ends)]

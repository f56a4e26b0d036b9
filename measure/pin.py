"""Delays of the strobe path from the pad crossing to the pin: the insertion beyond the slave segment
and the whole path's rise-fall split."""
import math
import re
from dataclasses import dataclass

from . import burst, edges

# nodes behind the pads, in path order, and whether each inverts dqs_t
NODES = {"segment_in": False, "segment_out": True, "pin": False}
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


def follow(times, signal, level, period):
    """Every pad edge through the path, signal holding dqs_t, dqs_c and the NODES.

    The path follows the pads when each node makes one edge for each pad edge, the way the path
    turns it, after the node ahead of it and within a period of the pad edge.
    """
    missing = [name for name in ("dqs_t", "dqs_c", *NODES) if name not in signal]
    if missing:
        raise edges.WaveformError(f"no waveform for {', '.join(missing)}")
    entries = pad_edges(times, signal["dqs_t"], signal["dqs_c"])
    if not entries:
        raise edges.WaveformError("no edge at the pads")
    for k, (t, rising) in enumerate(entries):
        if rising != (k % 2 == 0):
            raise edges.WaveformError(f"the pad edge at {t:.4g} s is {'rising' if rising else 'falling'} out of turn")
    found = {node: burst.transitions(times, signal[node], level) for node in NODES}
    counts = {node: len(found[node]) for node in NODES}
    missed = [node for node in NODES if counts[node] != len(entries)]
    if missed:
        return Trace(entries, counts, fault=", ".join(f"{counts[node]} edges at {node}" for node in missed)
                     + f" for {len(entries)} at the pads")

    rows = []
    for k, (t, rising) in enumerate(entries):
        row = [t]
        for node, inverting in NODES.items():
            moment, went_up = found[node][k]
            if went_up != (rising != inverting):
                return Trace(entries, counts, fault=f"{node} went {'up' if went_up else 'down'} for the "
                                                    f"{'rising' if rising else 'falling'} pad edge at {t:.4g} s")
            if not row[-1] < moment < t + period:
                return Trace(entries, counts, fault=f"{node} crossed at {moment:.4g} s, out of order for the pad "
                                                    f"edge at {t:.4g} s")
            row.append(moment)
        rows.append((rising, *row))
    return Trace(entries, counts, rows)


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

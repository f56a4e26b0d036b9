"""Detector decisions, the skew search around the flip, and early against the logic clock."""
import bisect
from typing import NamedTuple, Optional

from . import edges

# a level within this share of a rail counts as decided
RAIL_SHARE = 0.1


class Sample(NamedTuple):
    delay: float
    skew: float
    early: Optional[bool]
    decision_time: float


def value_at(times, values, t):
    """Waveform value at t, interpolated between the two points around it."""
    if not times or t < times[0] or t > times[-1]:
        raise edges.WaveformError(f"t = {t} lies outside the waveform")
    k = bisect.bisect_left(times, t)
    if times[k] == t or k == 0:
        return values[k]
    t0, t1 = times[k - 1], times[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def level(value, vdd):
    """True or False for a level within RAIL_SHARE of a rail, None in between."""
    if value > (1 - RAIL_SHARE) * vdd:
        return True
    if value < RAIL_SHARE * vdd:
        return False
    return None


def nearest(crossings, t):
    if not crossings:
        raise edges.WaveformError("no edge to pair with")
    return min(crossings, key=lambda x: abs(x - t))


def samples(times, waves, vdd, falling, delays, first, period):
    """One sample for each delay, from the rising ref edges first, first + 1, and so on.

    waves holds ref and fb at the detector's inputs, the latch outputs lp and ln, the latch
    output q that the retiming flop takes, and early. The skew is the fb crossing less the ref
    crossing, both at vdd / 2. A sample's early is None where q is not within RAIL_SHARE of a
    rail at the falling ref edge. The flop takes q on the next rising ref edge, so early is read
    at the falling ref edge after that.
    """
    half = vdd / 2
    ref_rises = edges.crossings(times, waves["ref"], half, True)
    ref_falls = edges.crossings(times, waves["ref"], half, False)
    fb_edges = edges.crossings(times, waves["fb"], half, not falling)
    if len(ref_rises) < first + len(delays) + 1:
        raise edges.WaveformError(f"{len(ref_rises)} rising ref edges for {len(delays)} samples from edge {first}")
    found = []
    for index, delay in enumerate(delays):
        sampled = ref_rises[first + index]
        following = ref_rises[first + index + 1]
        if abs(following - sampled - period) > period / 4:
            raise edges.WaveformError(f"ref edges at {sampled} and {following} are not one period apart")
        skew = nearest(fb_edges, sampled) - sampled
        if abs(skew) > period / 4:
            raise edges.WaveformError(f"no fb edge within a quarter period of the ref edge at {sampled}")
        retime = [t for t in ref_falls if sampled < t < following]
        if len(retime) != 1:
            raise edges.WaveformError(f"{len(retime)} falling ref edges after the ref edge at {sampled}")
        latched = level(value_at(times, waves["q"], retime[0]), vdd)
        shown = [t for t in ref_falls if following < t < following + period]
        if len(shown) != 1:
            raise edges.WaveformError(f"{len(shown)} falling ref edges after the ref edge at {following}")
        out = level(value_at(times, waves["early"], shown[0]), vdd)
        if latched is not None and out != latched:
            raise edges.WaveformError(f"early does not follow the latch after the ref edge at {sampled}")
        found.append(Sample(delay, skew, latched, decision_time(times, waves, vdd, sampled, following)))
    return found


def decision_time(times, waves, vdd, start, stop):
    """Time from start until the latch outputs lp and ln lie within 10 % of opposite rails."""
    apart = (1 - 2 * RAIL_SHARE) * vdd
    begin = bisect.bisect_left(times, start)
    for k in range(begin, len(times)):
        if times[k] > stop:
            break
        if abs(waves["lp"][k] - waves["ln"][k]) >= apart:
            return times[k] - start
    return stop - start


def seen(sample, falling):
    """Whether the latch saw fb's new level: early for a rising fb edge, late for a falling one."""
    if sample.early is None:
        return None
    return sample.early != falling


def bounds(found, falling):
    """The two samples that enclose the flip: the top of the unbroken run, from the lowest skew
    up, of samples that saw fb's new level, and the bottom of the run, from the highest skew
    down, of samples that did not. Every undecided or out-of-order sample lies between them.
    """
    ordered = sorted(found, key=lambda s: s.skew)
    if len({s.skew for s in ordered}) != len(ordered):
        raise ValueError("two samples with the same skew")
    marks = [seen(s, falling) for s in ordered]
    lower = next((k for k, m in enumerate(marks) if m is not True), len(marks)) - 1
    upper = len(marks) - next((k for k, m in enumerate(reversed(marks)) if m is not False), len(marks))
    if lower < 0 or upper >= len(marks):
        raise ValueError("the samples do not bracket the flip")
    return ordered[lower], ordered[upper]


def path_difference(found):
    """Mean skew less fb pad delay over the samples: how much later fb's path delivers its edge than
    the reference's does."""
    if not found:
        raise ValueError("no samples to take the path difference from")
    return sum(sample.skew - sample.delay for sample in found) / len(found)


def offset_and_window(found, falling):
    """(offset, window) in seconds.

    The offset is the skew at the middle of the flip, positive when fb may arrive that much
    after ref and its new level is still seen. The window is the span between the two samples
    that enclose the flip.
    """
    lower, upper = bounds(found, falling)
    return (lower.skew + upper.skew) / 2, upper.skew - lower.skew


def next_delays(found, falling, count, resolution):
    """Delays for the next run, spread over the gaps still wider than resolution; [] when done."""
    ordered = sorted(found, key=lambda s: s.skew)
    lower, upper = bounds(found, falling)
    inner = ordered[ordered.index(lower) + 1:ordered.index(upper)]
    if inner:
        gaps = [(lower, inner[0]), (inner[-1], upper)]
    else:
        gaps = [(lower, upper)]
    gaps = [(a, b) for a, b in gaps if b.skew - a.skew > resolution]
    if not gaps:
        return []
    shares = [count // len(gaps) + (1 if k < count % len(gaps) else 0) for k in range(len(gaps))]
    delays = []
    for (a, b), share in zip(gaps, shares):
        delays += [a.delay + (b.delay - a.delay) * (k + 1) / (share + 1) for k in range(share)]
    return delays


def early_clock_skew(early_changes, clock_rises, period):
    """(before, after): the changes of early closest to a rising logic clock edge on either side.

    before is the latest change within a period ahead of a clock edge, less that edge, so it is
    negative, and after is the earliest change within a period from a clock edge, less that edge.
    Each is the worst over the clock edges that have such a change.
    """
    before, after = [], []
    for clock in clock_rises:
        ahead = [t - clock for t in early_changes if -period < t - clock < 0]
        behind = [t - clock for t in early_changes if 0 <= t - clock < period]
        if ahead:
            before.append(max(ahead))
        if behind:
            after.append(min(behind))
    if not before or not after:
        raise edges.WaveformError("no rising clk edge with a change of early within a period on either side")
    return max(before), min(after)


def hold_margin(data_changes, clock_rises):
    """Least time from the flop clock edge that closes the master to the next change of its input.

    Each change pairs with the nearest clock edge, so a change that beats its edge is negative.
    """
    if not data_changes:
        raise edges.WaveformError("the flop input never changed")
    return min(t - nearest(clock_rises, t) for t in data_changes)

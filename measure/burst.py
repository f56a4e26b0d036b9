"""Edges of a read burst through the slave path, and any edge the path makes outside it."""
from . import edges


def transitions(times, values, level):
    """Every crossing of level as (time, rising), in time order."""
    found = [(t, True) for t in edges.crossings(times, values, level, True)]
    found += [(t, False) for t in edges.crossings(times, values, level, False)]
    return sorted(found)


def pair(entries, exits, inverting, last_span):
    """Pair each edge of a burst with the output edge it makes, and list the output edges left over.

    entries and exits are (time, rising) in time order. An entry owns the exits from its own time
    to the next entry, and the last one those within last_span of it. The first exit an entry owns
    must go the way the path turns it, and every further exit it owns, like every exit before the
    burst or after its last span, is extra. Returns ([(entry time, exit time, rising entry)],
    [extra (time, rising)]).
    """
    if not entries:
        raise edges.WaveformError("no edge entered the path")
    for (t0, rising0), (t1, rising1) in zip(entries, entries[1:]):
        if t1 <= t0:
            raise edges.WaveformError(f"entering edges out of order at {t0:.4g} s")
        if rising1 == rising0:
            raise edges.WaveformError(f"two {'rising' if rising0 else 'falling'} edges entered in a row at {t0:.4g} "
                                      f"and {t1:.4g} s")
    if last_span <= 0:
        raise edges.WaveformError("the last edge has no span to leave in")

    ends = [t for t, _ in entries[1:]] + [entries[-1][0] + last_span]
    pairs = []
    extra = [exit_edge for exit_edge in exits if exit_edge[0] < entries[0][0]]
    for (t, rising), end in zip(entries, ends):
        owned = [exit_edge for exit_edge in exits if t <= exit_edge[0] < end]
        if not owned:
            raise edges.WaveformError(f"the edge that entered at {t:.4g} s never left")
        leaving, leaving_rising = owned[0]
        if leaving_rising != (rising != inverting):
            raise edges.WaveformError(f"the {'rising' if rising else 'falling'} edge that entered at {t:.4g} s left "
                                      f"{'rising' if leaving_rising else 'falling'}")
        pairs.append((t, leaving, rising))
        extra += owned[1:]
    extra += [exit_edge for exit_edge in exits if exit_edge[0] >= ends[-1]]
    return pairs, extra


def first_edge_excess(pairs, steady_from):
    """(rising, falling): the delay of the first edge of each kind less the mean delay of that kind's
    edges from index steady_from on."""
    result = []
    for rising in (True, False):
        delays = [end - start for start, end, kind in pairs if kind == rising]
        steady = delays[steady_from:]
        if steady_from < 1 or len(steady) < 2:
            raise edges.WaveformError(f"{len(delays)} {'rising' if rising else 'falling'} edges leave fewer than two "
                                      f"after the first {steady_from}")
        result.append(delays[0] - sum(steady) / len(steady))
    return tuple(result)


def steady_delays(pairs, steady_from):
    """(rising, falling) mean delay of each kind's edges from index steady_from on."""
    result = []
    for rising in (True, False):
        steady = [end - start for start, end, kind in pairs if kind == rising][steady_from:]
        if len(steady) < 2:
            raise edges.WaveformError(f"fewer than two {'rising' if rising else 'falling'} edges in the steady state")
        result.append(sum(steady) / len(steady))
    return tuple(result)


def count_after(found, start):
    """Number of (time, rising) edges at or after start."""
    return sum(1 for t, _ in found if t >= start)


def off_rail(levels, vdd, margin):
    """{name: level} of the levels that lie more than margin times vdd from both rails."""
    return {name: level for name, level in levels.items()
            if not (abs(level) <= margin * vdd or abs(level - vdd) <= margin * vdd)}


def swing(times, values, start):
    """Peak-to-peak of a waveform from start to the end of the run."""
    window = [v for t, v in zip(times, values) if t >= start]
    if len(window) < 2:
        raise edges.WaveformError(f"fewer than two samples after {start:.4g} s")
    return max(window) - min(window)

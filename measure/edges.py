"""Edge times from sampled waveforms."""
import math


class WaveformError(ValueError):
    pass


def crossings(times, values, level, rising):
    """Times where the waveform crosses level in one direction, by linear interpolation."""
    if len(times) != len(values) or len(times) < 2:
        raise WaveformError("waveform has fewer than two points or unequal columns")
    found = []
    for k in range(1, len(times)):
        t0, t1, v0, v1 = times[k - 1], times[k], values[k - 1], values[k]
        if not all(math.isfinite(x) for x in (t0, t1, v0, v1)):
            raise WaveformError(f"non-finite sample near t = {t0}")
        if t1 < t0:
            raise WaveformError(f"time runs backwards at t = {t0}")
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair per vector."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise WaveformError(f"{path}:{number}: expected {2 * columns} numbers, found {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: no waveform")
    times = [row[0] for row in rows]
    return times, [[row[2 * k + 1] for row in rows] for k in range(columns)]


def pair(entries, exits):
    """(entry, exit) for each entering edge and the first exit after it.

    Exits before the first entry, where a line settles from its starting state, pair with nothing,
    and an entry with no exit after it ends the list, as an edge still in flight at the end. Each
    exit must come before the next entry: a later one means an edge was lost, and a second exit
    before it means an edge was added.
    """
    pairs = []
    index = 0
    while index < len(exits) and entries and exits[index] <= entries[0]:
        index += 1
    for k, t in enumerate(entries):
        if index == len(exits):
            break
        following = entries[k + 1] if k + 1 < len(entries) else None
        if following is not None and exits[index] >= following:
            raise WaveformError(f"the edge that entered at {t} left after the next one entered")
        pairs.append((t, exits[index]))
        index += 1
        if following is not None and index < len(exits) and exits[index] < following:
            raise WaveformError(f"two edges left after the one that entered at {t}")
    return pairs


def delay_of(pairs, entered_after, left_before):
    """Delay of the last (entry, exit) pair that entered after one time and left before another."""
    chosen = None
    for start, end in pairs:
        if start > entered_after and end < left_before:
            chosen = end - start
    return chosen


def inverting_pairs(times, vin, vout, level):
    """Rising and falling input edges of an inverting path, each paired with the output edge it makes.

    More than one edge lost or added on either side is a broken path, not a measurement.
    """
    rises_in, rises_out = crossings(times, vin, level, True), crossings(times, vout, level, False)
    falls_in, falls_out = crossings(times, vin, level, False), crossings(times, vout, level, True)
    if abs(len(rises_out) - len(rises_in)) > 1 or abs(len(falls_out) - len(falls_in)) > 1:
        raise WaveformError(f"edges lost or added: {len(rises_in)}/{len(rises_out)} rising, "
                            f"{len(falls_in)}/{len(falls_out)} falling")
    return pair(rises_in, rises_out), pair(falls_in, falls_out)

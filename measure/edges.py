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


def delay_of(entries, exits, entered_after, left_before):
    """Delay of the last edge that entered after one time and left before another.

    entries and exits pair up by order, so both lists must hold the same number of edges.
    """
    if len(entries) != len(exits):
        raise WaveformError(f"{len(entries)} edges went in and {len(exits)} came out")
    chosen = None
    for start, end in zip(entries, exits):
        if start > entered_after and end < left_before:
            chosen = end - start
    return chosen

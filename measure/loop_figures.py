"""Figures of a closed-loop run: lock flag, codes, quarter-cycle error and power."""
from . import edges

COLUMNS = ["ck", "fb", "dqs", "slave_out", "clk", "locked", "lost"] + [f"code{k}" for k in range(8)] + ["supply"]


def master_delay(rise, fall):
    """Master delay of four inverting segments: each edge passes two of each kind."""
    return 2 * (rise + fall)


def codes_at(times, bits, sample_times, level):
    """Code value on the bus at each sample time."""
    values = []
    index = 0
    for t in sample_times:
        while index + 1 < len(times) and times[index + 1] <= t:
            index += 1
        values.append(sum(1 << k for k, bit in enumerate(bits) if bit[index] > level))
    return values


def updates(samples):
    """(time, code) at every change of code, in order."""
    changes = []
    for (t0, c0), (t1, c1) in zip(samples, samples[1:]):
        if c1 != c0:
            changes.append((t1, c1))
    return changes


def delays(entries, exits):
    """Delay of each entering edge to the first exit after it."""
    result = []
    index = 0
    for t in entries:
        while index < len(exits) and exits[index] <= t:
            index += 1
        if index == len(exits):
            break
        result.append((t, exits[index] - t))
    return result


def mean(values):
    if not values:
        raise edges.WaveformError("no edge in the measuring window")
    return sum(values) / len(values)


def average_power(times, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the source current (negative into the circuit)."""
    energy = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 > t0:
            energy += -0.5 * (current[k - 1] + current[k]) * (t1 - t0) * vdd
    if stop <= start:
        raise edges.WaveformError("empty power window")
    return energy / (stop - start)


def read(wave, vdd, names):
    times, columns = edges.read_columns(wave, len(names))
    return times, dict(zip(names, columns))


def trajectory(times, signal, vdd, period, start_code):
    """Codes on the bus from the preset on: (times of each change, codes)."""
    level = vdd / 2
    clock_edges = edges.crossings(times, signal["clk"], level, True)
    if len(clock_edges) < 8:
        raise edges.WaveformError(f"logic clock has {len(clock_edges)} edges")
    # sample the bus just before each logic clock edge, where it has settled
    samples = list(zip(clock_edges, codes_at(times, [signal[f"code{k}"] for k in range(8)],
                                             [t - 0.1 * period for t in clock_edges], level)))
    moves = updates(samples)
    trail = [c for _, c in moves]
    if start_code not in trail:
        raise edges.WaveformError(f"the preset code {start_code} never appeared on the bus: {trail}")
    first = trail.index(start_code)
    return [t for t, _ in moves][first:], trail[first:]


def lock_flag(times, signal, vdd):
    """1 when the lock flag rose and held to the end of the run."""
    level = vdd / 2
    wave = signal["locked"]
    rises = edges.crossings(times, wave, level, True)
    falls = edges.crossings(times, wave, level, False)
    return int(bool(rises) and wave[-1] > level and not [t for t in falls if t > rises[0]])


def toward(start_code, lock_code, codes, count=3):
    """1 when the first count updates each move the code toward the lock code."""
    direction = 1 if lock_code > start_code else -1
    moves = [b - a for a, b in zip(codes, codes[1:count + 1])]
    return int(len(moves) == count and all(move * direction > 0 for move in moves))


def slave_error(times, signal, vdd, period, window):
    """Slave delay less T/4 for rising and falling strobe edges, averaged over the window."""
    level = vdd / 2
    dqs, slave = signal["dqs"], signal["slave_out"]
    # the slave segment inverts
    rise = delays(edges.crossings(times, dqs, level, True), edges.crossings(times, slave, level, False))
    fall = delays(edges.crossings(times, dqs, level, False), edges.crossings(times, slave, level, True))
    quarter = period / 4
    qce_rise = mean([d for t, d in rise if window[0] < t < window[1]]) - quarter
    qce_fall = mean([d for t, d in fall if window[0] < t < window[1]]) - quarter
    return qce_rise, qce_fall


def worse(first, second):
    return first if abs(first) >= abs(second) else second


def master_error(times, signal, vdd, period, window):
    """Master delay less one period, from each fb edge to the reference edge a period before."""
    level = vdd / 2
    ck_rises = edges.crossings(times, signal["ck"], level, True)
    errors = []
    for t in edges.crossings(times, signal["fb"], level, True):
        if window[0] < t < window[1]:
            origin = min(ck_rises, key=lambda c: abs(t - period - c))
            errors.append(t - origin - period)
    return mean(errors)

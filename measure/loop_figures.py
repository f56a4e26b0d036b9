"""Figures of a closed-loop run: lock flag, codes, quarter-cycle error, power and model agreement."""
from collections import Counter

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
    if stop <= start:
        raise edges.WaveformError("empty power window")
    energy = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 > t0:
            energy += -0.5 * (current[k - 1] + current[k]) * (t1 - t0) * vdd
    return energy / (stop - start)


def read(wave, vdd, names):
    times, columns = edges.read_columns(wave, len(names))
    return times, dict(zip(names, columns))


def trajectory(times, signal, vdd, period, start_code):
    """Codes of the loop from the preset on: (times of each change, codes).

    The first entry is the preset itself. A change time is the logic clock edge before which the
    new code was first seen, one logic clock after the bus took it.
    """
    level = vdd / 2
    clock_edges = edges.crossings(times, signal["clk"], level, True)
    if len(clock_edges) < 8:
        raise edges.WaveformError(f"logic clock has {len(clock_edges)} edges")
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
    if lock_code == start_code:
        raise ValueError("the start code is the lock code, so no update can move toward it")
    direction = 1 if lock_code > start_code else -1
    moves = [b - a for a, b in zip(codes, codes[1:count + 1])]
    return int(len(moves) == count and all(move * direction > 0 for move in moves))


def first_reversal(codes):
    """(index of the code after the first reversal, (lower, upper) code of its pair), or None."""
    moves = [b - a for a, b in zip(codes, codes[1:])]
    if any(abs(move) != 1 for move in moves):
        raise edges.WaveformError(f"the code jumped: {codes}")
    for k in range(1, len(moves)):
        if moves[k] != moves[k - 1]:
            pair = sorted((codes[k], codes[k + 1]))
            return k + 1, (pair[0], pair[1])
    return None


def dither_pair(codes):
    """The two neighbouring codes visited most often, lower first."""
    counts = Counter(codes)
    pairs = [(counts[n] + counts[n + 1], n) for n in counts if n + 1 in counts]
    if not pairs:
        raise edges.WaveformError(f"no two neighbouring codes in the dither: {codes}")
    # the lower pair wins a tie, so the choice does not hang on dictionary order
    best = max(pairs, key=lambda item: (item[0], -item[1]))
    return best[1], best[1] + 1


def code_windows(change_times, codes, period, stop):
    """(code, first, last) entry times of edges that see one settled bus state.

    The bus takes a code one logic clock (4T) before the change time and a coarse change takes a
    second clock, so a window opens at the change time. It closes 4T + T before the next change,
    so an edge in flight never sees the next code.
    """
    if len(change_times) != len(codes):
        raise ValueError("change times and codes differ in number")
    windows = []
    ends = [t - 5 * period for t in change_times[1:]] + [stop - period]
    for t, n, end in zip(change_times, codes, ends):
        if end > t:
            windows.append((n, t, end))
    return windows


def segment_delays(times, entry, exit_wave, vdd, start, stop):
    """Mean delay of an inverting segment for rising and falling input edges that enter in [start, stop]."""
    level = vdd / 2
    rise = delays(edges.crossings(times, entry, level, True), edges.crossings(times, exit_wave, level, False))
    fall = delays(edges.crossings(times, entry, level, False), edges.crossings(times, exit_wave, level, True))
    return (mean([d for t, d in rise if start <= t <= stop]), mean([d for t, d in fall if start <= t <= stop]))


def delays_by_code(times, entry, exit_wave, vdd, windows):
    """{code: (rise, fall)} mean segment delay of the edges in each code's windows."""
    collected = {}
    for n, start, stop in windows:
        try:
            rise, fall = segment_delays(times, entry, exit_wave, vdd, start, stop)
        except edges.WaveformError:
            continue
        collected.setdefault(n, []).append((rise, fall))
    return {n: (mean([r for r, _ in pairs]), mean([f for _, f in pairs])) for n, pairs in collected.items()}


def quarter_cycle_error(slave, pair, period):
    """Slave delay less T/4 on each strobe edge, averaged over the two codes of the pair with equal weight."""
    missing = [n for n in pair if n not in slave]
    if missing:
        raise edges.WaveformError(f"no slave delay measured at code {missing[0]}")
    quarter = period / 4
    return tuple(mean([slave[n][edge] for n in pair]) - quarter for edge in (0, 1))


def worse(first, second):
    return first if abs(first) >= abs(second) else second


def duty_low(times, wave, vdd, start, stop):
    """Share of the time in [start, stop] spent below mid-supply, over whole periods of falling edges."""
    level = vdd / 2
    falls = [t for t in edges.crossings(times, wave, level, False) if start <= t <= stop]
    rises = edges.crossings(times, wave, level, True)
    if len(falls) < 2:
        raise edges.WaveformError("fewer than two falling edges in the duty window")
    low = 0.0
    for t0, t1 in zip(falls, falls[1:]):
        after = [t for t in rises if t0 < t < t1]
        if len(after) != 1:
            raise edges.WaveformError(f"{len(after)} rising edges in one period at t = {t0}")
        low += after[0] - t0
    return low / (falls[-1] - falls[0])


def master_errors(times, signal, vdd, period, rising=False):
    """(origin, error) of each compared fb edge: the strobe clock edge a period before it, and the
    master delay less one period."""
    level = vdd / 2
    ck = edges.crossings(times, signal["ck"], level, rising)
    if not ck:
        raise edges.WaveformError("no strobe clock edge")
    found = []
    for t in edges.crossings(times, signal["fb"], level, rising):
        origin = min(ck, key=lambda c: abs(t - period - c))
        # an fb edge with no clock edge near a period before it is the line settling from reset
        if abs(t - period - origin) < period / 2:
            found.append((origin, t - origin - period))
    return found


def master_error(errors, windows, pair):
    """Master error at the dither pair: the mean over each code's windows, the two codes weighted
    equally, as for the quarter-cycle error."""
    by_code = {}
    for n, start, stop in windows:
        by_code.setdefault(n, []).extend(error for origin, error in errors if start <= origin <= stop)
    missing = [n for n in pair if not by_code.get(n)]
    if missing:
        raise edges.WaveformError(f"no master edge measured at code {missing[0]}")
    return mean([mean(by_code[n]) for n in pair])


def model_error_pct(model, transistor, initial_error):
    """Largest model less transistor slave delay, either edge, as a percentage of the initial error.

    model and transistor hold one (rise, fall) pair for each update compared.
    """
    if len(model) != len(transistor) or not model:
        raise ValueError(f"{len(model)} model and {len(transistor)} transistor updates to compare")
    if initial_error == 0:
        raise ValueError("the initial error is zero, so no share of it can be taken")
    largest = max(abs(m - t) for pair_m, pair_t in zip(model, transistor) for m, t in zip(pair_m, pair_t))
    return 100 * largest / abs(initial_error)

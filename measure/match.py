"""Slave against master: segment delays of one mismatch sample and the slave's error."""
import math

from . import edges, loop_figures
from .loop_figures import worse  # noqa: F401  the error of larger magnitude, sign kept, rise on a tie

MASTER = ("segment1", "segment2", "segment3", "segment4")
SEGMENTS = MASTER + ("slave",)
EDGES = ("rise", "fall")


def edge_delays(times, entry, exit_wave, level, start, end=None):
    """Delay (rise, fall) of the first rising and the first falling input edge that enter after start.

    The segment inverts, so each input edge is paired with the first output edge of the other
    direction after it. Where end is given, both edges must have left by then: an edge still in
    the segment at end is an error, not a reason to take a later one.
    """
    found = []
    for rising in (True, False):
        name = "rising" if rising else "falling"
        entries = [t for t in edges.crossings(times, entry, level, rising) if t >= start]
        exits = edges.crossings(times, exit_wave, level, not rising)
        pairs = loop_figures.delays(entries, exits)
        if not pairs:
            raise edges.WaveformError(f"no {name} edge entered after {start:.4g} s and left before the end of the run")
        entered, delay = pairs[0]
        if end is not None and entered + delay > end:
            raise edges.WaveformError(f"the {name} edge that entered at {entered:.4g} s left at {entered + delay:.4g} s, "
                                      f"after {end:.4g} s")
        found.append(delay)
    return tuple(found)


def checked(delays):
    """Every segment's (rise, fall) delay as floats.

    A missing segment, or a value that is not a positive finite number, raises ValueError.
    """
    missing = [name for name in SEGMENTS if name not in delays]
    if missing:
        raise ValueError(f"no delay for {', '.join(missing)}")
    result = {}
    for name in SEGMENTS:
        pair = delays[name]
        if len(pair) != len(EDGES):
            raise ValueError(f"{name}: expected a rising and a falling delay, found {len(pair)} values")
        for edge, value in zip(EDGES, pair):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name}, {edge} edge: {value!r} is not a delay")
        result[name] = tuple(float(value) for value in pair)
    return result


def slave_errors(delays):
    """(rise, fall): slave delay less the mean of the master segments on the same input edge."""
    delays = checked(delays)
    return tuple(delays["slave"][edge] - sum(delays[name][edge] for name in MASTER) / len(MASTER)
                 for edge in range(len(EDGES)))


def segment_means(delays):
    """Each segment's delay as the mean of its two edges."""
    return {name: sum(pair) / len(pair) for name, pair in checked(delays).items()}


def worse_code(errors):
    """(code, error) of larger magnitude from {code: error}, sign kept, the lower code on a tie."""
    if not errors:
        raise ValueError("no code to compare")
    return max(sorted(errors.items()), key=lambda item: abs(item[1]))

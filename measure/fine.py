"""Fine-step linearity of the interpolator from its delay at each blend state."""
import math

from measure.code import SLICES


def dnl(delays):
    """(DNL of each fine step in mean steps, mean step) from the delays at 0 to 16 slices on b.

    A span that is not positive leaves no step to scale by, so every DNL is then infinite.
    """
    delays = list(delays)
    if len(delays) != SLICES + 1:
        raise ValueError(f"expected {SLICES + 1} delays, found {len(delays)}")
    for delay in delays:
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
            raise ValueError(f"delay {delay!r} is not a finite number")

    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    mean = (delays[-1] - delays[0]) / SLICES
    if mean <= 0:
        return [math.inf] * SLICES, mean
    return [(step - mean) / mean for step in steps], mean


def worse_edge(rise, fall):
    """The edge whose largest DNL magnitude is greater: (edge, that magnitude, its mean step)."""
    found = {}
    for edge, delays in (("rise", rise), ("fall", fall)):
        errors, mean = dnl(delays)
        found[edge] = (max(abs(error) for error in errors), mean)
    edge = max(found, key=lambda name: found[name][0])
    return edge, found[edge][0], found[edge][1]

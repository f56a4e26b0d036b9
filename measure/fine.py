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


def idle_shift(rise, fall, moved):
    """Output shift when the idle line moves one coarse position with every slice on b.

    rise and fall are the delays at 0 to 16 slices on b, and moved is the (rise, fall) pair after
    the move. Returns (edge, magnitude of its shift in its own mean steps, {edge: shift in
    seconds}) for the edge whose shift in steps is larger. A mean step that is not positive makes
    the shift in steps infinite.
    """
    moved = tuple(moved)
    if len(moved) != 2:
        raise ValueError(f"expected a rise and a fall delay after the move, found {len(moved)}")
    for delay in moved:
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
            raise ValueError(f"delay {delay!r} is not a finite number")

    shifts, steps = {}, {}
    for edge, delays, after in (("rise", rise, moved[0]), ("fall", fall, moved[1])):
        delays = list(delays)
        _, mean = dnl(delays)
        shifts[edge] = after - delays[-1]
        steps[edge] = abs(shifts[edge]) / mean if mean > 0 else math.inf
    edge = max(steps, key=lambda name: steps[name])
    return edge, steps[edge], shifts

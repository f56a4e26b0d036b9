"""Differential non-linearity of a delay line over consecutive codes."""
import math


def worst_dnl(delays):
    """(largest |step / mean step - 1|, the code that step ends on, mean step) over consecutive codes.

    A span that is not positive leaves no step to scale by, so the DNL is then infinite.
    """
    delays = list(delays)
    if len(delays) < 2:
        raise ValueError(f"expected at least two delays, found {len(delays)}")
    for delay in delays:
        if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
            raise ValueError(f"delay {delay!r} is not a finite number")

    mean = (delays[-1] - delays[0]) / (len(delays) - 1)
    if mean <= 0:
        return math.inf, 1, mean
    errors = [abs((later - earlier) / mean - 1) for earlier, later in zip(delays, delays[1:])]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst + 1, mean

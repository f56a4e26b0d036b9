"""A segment's delay against its own supply, from the supply deck's three cases."""
import math
import re

CASES = ("minus", "nominal", "plus")
FIGURE = re.compile(r"^((?:rise|fall)_ps_(?:minus|nominal|plus)) = (\S+)[ \t]*$", re.M)


def delays(text):
    """{(edge, case): delay in ps} from the deck's printed figures, every edge and case exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        edge, _, case = name.split("_")
        try:
            delay = float(value)
        except ValueError:
            raise ValueError(f"{name} reads {value!r}") from None
        if (edge, case) in found or not math.isfinite(delay) or delay <= 0:
            raise ValueError(f"{name} is printed twice or is not a positive delay")
        found[edge, case] = delay
    missing = [f"{edge}_ps_{case}" for edge in ("rise", "fall") for case in CASES if (edge, case) not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the supply deck's output")
    return found


def sensitivity(found, step_mv):
    """(rise, fall) change of delay per mV of the segment's supply, in ps/mV, from the cases at
    minus and plus step_mv."""
    if not step_mv > 0:
        raise ValueError(f"a supply step of {step_mv} mV")
    return tuple((found[edge, "plus"] - found[edge, "minus"]) / (2 * step_mv) for edge in ("rise", "fall"))

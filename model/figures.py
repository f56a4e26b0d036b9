"""Figures of a model run from its per-clock records, and what a characterization sweep can report."""
import math

FIELDS = ("t_ns", "code", "slave_code", "early", "locked", "lost", "range_error",
          "slave_rise_ps", "slave_fall_ps", "tau_ps")


class RecordError(ValueError):
    pass


def check(records):
    if not records:
        raise RecordError("no records")
    previous = -math.inf
    for index, record in enumerate(records):
        missing = [name for name in FIELDS if name not in record]
        if missing:
            raise RecordError(f"record {index} has no {', '.join(missing)}")
        values = [record[name] for name in FIELDS]
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise RecordError(f"record {index} holds a value that is not a finite number")
        if record["t_ns"] <= previous:
            raise RecordError(f"record {index}: time does not rise")
        previous = record["t_ns"]


def lock_index(records):
    """Index of the first record with the lock flag set, or None."""
    return next((index for index, record in enumerate(records) if record["locked"]), None)


def updates(records):
    """[t_ns, code] at every change of the master code."""
    return [[now["t_ns"], now["code"]] for before, now in zip(records, records[1:]) if now["code"] != before["code"]]


def peak_to_peak(values):
    return max(values) - min(values)


def worse_spread(rise, fall):
    """Peak-to-peak of the edge that spreads more."""
    return max(peak_to_peak(rise), peak_to_peak(fall))


def summary(records, period_ps):
    """Lock time, dither and quarter-cycle error. The dither runs from the lock flag to the end."""
    check(records)
    first = lock_index(records)
    result = {"lock_time_us": None, "dither_codes": [], "dither_pp_ps": None,
              "qce_rise_ps": None, "qce_fall_ps": None, "updates": updates(records)}
    if first is None:
        return result
    dither = records[first:]
    rise = [record["slave_rise_ps"] for record in dither]
    fall = [record["slave_fall_ps"] for record in dither]
    result.update({
        "lock_time_us": records[first]["t_ns"] / 1000,
        "dither_codes": sorted({record["code"] for record in dither}),
        "dither_pp_ps": worse_spread(rise, fall),
        "qce_rise_ps": sum(rise) / len(rise) - period_ps / 4,
        "qce_fall_ps": sum(fall) / len(fall) - period_ps / 4,
    })
    return result


def sweep_expectation(probabilities, first, samples, floor=1e-6):
    """Lock code and width ranges that a sweep can report, from the chance of a high sample per code.

    Codes between the last certain high and the first certain low can come out all high or all low
    by chance, which narrows the width, unless that chance is below floor.
    """
    high_last = low_first = None
    for index, probability in enumerate(probabilities):
        if probability == 1.0:
            high_last = index
        if probability == 0.0 and high_last is not None:
            low_first = index
            break
    if low_first is None:
        return None
    width_high = low_first - high_last + 1
    width_low = width_high
    for a in range(high_last, low_first):
        for b in range(a + 1, low_first + 1):
            a_possible = a == high_last or probabilities[a] ** samples > floor
            b_possible = b == low_first or (1 - probabilities[b]) ** samples > floor
            if a_possible and b_possible:
                width_low = min(width_low, b - a + 1)
    return (first + high_last + 1, first + low_first), (width_low, width_high)

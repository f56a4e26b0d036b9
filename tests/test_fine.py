import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import fine  # noqa: E402


def ramp(step=5e-12, start=300e-12, wide=None, extra=0.0):
    """Delays for 0 to 16 slices on b, evenly spaced, with one step made wider by extra."""
    delays, delay = [start], start
    for k in range(fine.SLICES):
        delay += step + (extra if k == wide else 0.0)
        delays.append(delay)
    return delays


def test_even_ramp_has_no_error():
    errors, mean = fine.dnl(ramp())
    assert mean == pytest.approx(5e-12)
    assert errors == pytest.approx([0.0] * 16, abs=1e-9)


def test_one_wide_step():
    # step 7 is 2 ps wider, so the mean is 82/16 ps
    errors, mean = fine.dnl(ramp(wide=7, extra=2e-12))
    assert mean == pytest.approx(5.125e-12)
    assert errors[7] == pytest.approx(1.875 / 5.125)
    assert errors[0] == pytest.approx(-0.125 / 5.125)
    assert max(errors, key=abs) == errors[7]


def test_reversed_step_reads_more_than_one_step():
    errors, mean = fine.dnl(ramp(wide=3, extra=-6e-12))
    assert mean > 0
    assert errors[3] == pytest.approx((-1e-12 - mean) / mean)
    assert errors[3] < -1


def test_span_that_is_not_positive_gives_infinite_error():
    errors, mean = fine.dnl(ramp(step=-1e-12))
    assert mean == pytest.approx(-1e-12)
    assert all(math.isinf(error) for error in errors)
    errors, mean = fine.dnl([300e-12] * 17)
    assert mean == 0 and all(math.isinf(error) for error in errors)


def test_worse_edge_in_both_orders():
    small, large = ramp(wide=4, extra=1e-12), ramp(step=6e-12, wide=11, extra=3e-12)
    edge, error, mean = fine.worse_edge(small, large)
    assert edge == "fall"
    assert error == pytest.approx((9 - 99 / 16) / (99 / 16))
    assert mean == pytest.approx(99 / 16 * 1e-12)
    edge, error, mean = fine.worse_edge(large, small)
    assert edge == "rise"
    assert error == pytest.approx((9 - 99 / 16) / (99 / 16))
    assert mean == pytest.approx(99 / 16 * 1e-12)


def test_worse_edge_takes_a_negative_error_by_magnitude():
    narrow, wide = ramp(wide=9, extra=-4e-12), ramp(wide=9, extra=1e-12)
    assert fine.worse_edge(wide, narrow)[0] == "fall"
    assert fine.worse_edge(narrow, wide)[0] == "rise"


@pytest.mark.parametrize("delays", [
    ramp()[:16],
    ramp() + [400e-12],
    [],
    ramp()[:8] + [math.nan] + ramp()[9:],
    ramp()[:8] + [math.inf] + ramp()[9:],
    ramp()[:8] + [None] + ramp()[9:],
    ramp()[:8] + ["3e-10"] + ramp()[9:],
])
def test_missing_or_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        fine.dnl(delays)
    with pytest.raises(ValueError):
        fine.worse_edge(ramp(), delays)
    with pytest.raises(ValueError):
        fine.worse_edge(delays, ramp())


def test_idle_shift_known_answer():
    rise, fall = ramp(), ramp()
    edge, steps, shifts = fine.idle_shift(rise, fall, (rise[-1] + 1.5e-12, fall[-1] - 2.5e-12))
    assert edge == "fall"
    assert steps == pytest.approx(0.5)
    assert shifts["rise"] == pytest.approx(1.5e-12)
    assert shifts["fall"] == pytest.approx(-2.5e-12)


def test_idle_shift_scales_each_edge_by_its_own_step():
    # the same 2 ps is 0.4 of a 5 ps step and 0.5 of a 4 ps one
    five, four = ramp(step=5e-12), ramp(step=4e-12)
    edge, steps, _ = fine.idle_shift(five, four, (five[-1] + 2e-12, four[-1] + 2e-12))
    assert edge == "fall" and steps == pytest.approx(0.5)
    edge, steps, _ = fine.idle_shift(four, five, (four[-1] + 2e-12, five[-1] + 2e-12))
    assert edge == "rise" and steps == pytest.approx(0.5)


def test_idle_shift_in_both_orders():
    rise, fall = ramp(), ramp(start=320e-12)
    edge, steps, _ = fine.idle_shift(rise, fall, (rise[-1] - 3e-12, fall[-1] + 1e-12))
    assert edge == "rise" and steps == pytest.approx(0.6)
    edge, steps, _ = fine.idle_shift(fall, rise, (fall[-1] + 1e-12, rise[-1] - 3e-12))
    assert edge == "fall" and steps == pytest.approx(0.6)


def test_idle_shift_with_no_positive_step_is_infinite():
    flat = [300e-12] * 17
    edge, steps, _ = fine.idle_shift(ramp(), flat, (ramp()[-1], 300e-12))
    assert edge == "fall" and math.isinf(steps)


@pytest.mark.parametrize("moved", [
    (),
    (380e-12,),
    (380e-12, 380e-12, 380e-12),
    (380e-12, None),
    (math.nan, 380e-12),
    (380e-12, math.inf),
    ("3.8e-10", 380e-12),
    (True, 380e-12),
])
def test_missing_or_garbled_moved_delays_fail(moved):
    with pytest.raises(ValueError):
        fine.idle_shift(ramp(), ramp(), moved)


def test_idle_shift_with_garbled_delays_fails():
    with pytest.raises(ValueError):
        fine.idle_shift(ramp()[:16], ramp(), (380e-12, 380e-12))
    with pytest.raises(ValueError):
        fine.idle_shift(ramp(), ramp()[:8] + [None] + ramp()[9:], (380e-12, 380e-12))

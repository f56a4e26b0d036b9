import math

import pytest

from measure import linearity


def ramp(codes=256, step=5e-12, at=None, extra=0.0):
    """Delays of a line with equal steps, one step made longer by extra where at is given."""
    delays, delay = [], 400e-12
    for n in range(codes):
        if n == at:
            delay += extra
        delays.append(delay)
        delay += step
    return delays


def test_equal_steps_have_no_dnl():
    error, _, mean = linearity.worst_dnl(ramp())
    assert error == pytest.approx(0, abs=1e-9)
    assert mean == pytest.approx(5e-12)


def test_one_wide_step_is_found_at_its_code():
    # a step 0.7 of a mean step too long at code 80, the size of a coarse boundary shift
    delays = ramp(at=80, extra=3.5e-12)
    error, at, mean = linearity.worst_dnl(delays)
    assert at == 80
    assert mean == pytest.approx(5e-12 + 3.5e-12 / 255)
    assert error == pytest.approx((5e-12 + 3.5e-12) / mean - 1, rel=1e-9)
    assert 0.65 < error < 0.72


def test_a_short_step_counts_by_its_magnitude():
    error, at, _ = linearity.worst_dnl(ramp(at=17, extra=-4e-12))
    assert at == 17
    assert 0.75 < error < 0.85


def test_the_larger_of_two_errors_wins_in_either_order():
    delays = ramp(at=40, extra=1e-12)
    delays = [d + (3e-12 if n >= 200 else 0) for n, d in enumerate(delays)]
    assert linearity.worst_dnl(delays)[1] == 200
    delays = ramp(at=200, extra=1e-12)
    delays = [d + (3e-12 if n >= 40 else 0) for n, d in enumerate(delays)]
    assert linearity.worst_dnl(delays)[1] == 40


def test_a_falling_line_has_infinite_dnl():
    assert linearity.worst_dnl(ramp(step=-1e-12))[0] == math.inf


@pytest.mark.parametrize("delays", [[], [1e-10], [1e-10, float("nan")], [1e-10, "2e-10"], [1e-10, True]])
def test_garbled_delays_fail(delays):
    with pytest.raises(ValueError):
        linearity.worst_dnl(delays)

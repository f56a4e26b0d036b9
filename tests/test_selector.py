"""Tests of the selector bench's flip prediction."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import selector  # noqa: E402

PERIOD = 2.5e-9


def ramp(step_rise, step_fall, codes=range(50, 70)):
    """Segment delays that grow by a fixed step a code, rising and falling apart."""
    return {n: (600e-12 + step_rise * (n - 50), 610e-12 + step_fall * (n - 50)) for n in codes}


def test_known_crossing():
    # master delay grows by 2 * (3 + 5) = 16 ps a code, so 2400 ps at code 60 reaches 2500 ps
    # 6.25 codes later
    table = ramp(3e-12, 5e-12)
    flip, crossing = selector.prediction(table, 60, 2400e-12, PERIOD)
    assert crossing == pytest.approx(66.25)
    assert flip == 67


def test_a_step_twice_as_long_halves_the_distance():
    table = ramp(6e-12, 10e-12)
    _, crossing = selector.prediction(table, 60, 2400e-12, PERIOD)
    assert crossing == pytest.approx(63.125)


def test_sum_above_the_period_looks_below_the_context_code():
    table = ramp(3e-12, 5e-12)
    flip, crossing = selector.prediction(table, 60, 2580e-12, PERIOD)
    assert crossing == pytest.approx(55.0)
    assert flip == 55


def test_no_crossing_in_the_table_fails():
    table = ramp(3e-12, 5e-12)
    with pytest.raises(SystemExit):
        selector.prediction(table, 60, 1000e-12, PERIOD)


def test_gap_in_the_codes_is_not_bridged():
    table = ramp(3e-12, 5e-12, codes=[50, 51, 52, 60, 70, 71])
    with pytest.raises(SystemExit):
        selector.prediction(table, 60, 2400e-12, PERIOD)

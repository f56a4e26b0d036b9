import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import detector, edges  # noqa: E402

PERIOD = 2.5e-9
VDD = 1.8
STEP = 5e-12
EDGE = 50e-12


def square(times, rises, falls, start_high=False):
    """A waveform with linear edges of EDGE starting at the given times."""
    changes = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    values = []
    for t in times:
        value = VDD if start_high else 0.0
        for start, up in changes:
            if t >= start + EDGE:
                value = VDD if up else 0.0
            elif t > start:
                share = (t - start) / EDGE
                value = VDD * share if up else VDD * (1 - share)
                break
            else:
                break
        values.append(value)
    return values


def bench_waves(skews, falling=False, q_levels=None, early_levels=None, cycles=None):
    """ref rises at (k + 0.75) T; fb's edge of interest sits at skew after it.

    The edges start EDGE / 2 ahead of their crossing, so a crossing lies exactly at its time.
    """
    cycles = cycles or len(skews) + 2
    times = [k * STEP for k in range(int(cycles * PERIOD / STEP) + 1)]
    ref_rise = [(k + 0.75) * PERIOD - EDGE / 2 for k in range(cycles)]
    ref_fall = [(k + 0.25) * PERIOD - EDGE / 2 for k in range(cycles)]
    fb_near = [(k + 0.75) * PERIOD + skew - EDGE / 2 for k, skew in enumerate(skews)]
    fb_far = [(k + 0.25) * PERIOD - EDGE / 2 for k in range(len(skews))]
    if falling:
        fb = square(times, fb_far, fb_near)
    else:
        fb = square(times, fb_near, fb_far, start_high=True)
    q_levels = q_levels or [VDD] * len(skews)
    early_levels = early_levels or q_levels
    # q settles 300 ps after each ref rise, and early takes it on the next one
    q = square(times, [], [])
    early = square(times, [], [])
    for k, (q_level, early_level) in enumerate(zip(q_levels, early_levels)):
        for index, t in enumerate(times):
            if t >= ref_rise[k] + 300e-12:
                q[index] = q_level
            if t >= ref_rise[k] + PERIOD + 150e-12:
                early[index] = early_level
    lp = square(times, [t + 400e-12 for t in ref_fall], [t + 200e-12 for t in ref_rise], start_high=True)
    ln = [VDD] * len(times)
    return times, {"ref": square(times, ref_rise, ref_fall, start_high=True), "fb": fb, "q": q, "lp": lp,
                   "ln": ln, "early": early}


def sample(skew, early, delay=None):
    return detector.Sample(delay if delay is not None else skew, skew, early, 400e-12)


# waveform to samples

def test_rising_fb_skew_has_its_sign_and_size():
    times, waves = bench_waves([20e-12, -35e-12])
    found = detector.samples(times, waves, VDD, False, [1.0, 2.0], 0, PERIOD)
    assert [s.skew for s in found] == pytest.approx([20e-12, -35e-12], abs=1e-15)
    assert [s.early for s in found] == [True, True]
    assert [s.delay for s in found] == [1.0, 2.0]


def test_falling_fb_skew_and_decision():
    times, waves = bench_waves([-15e-12], falling=True, q_levels=[0.0])
    found = detector.samples(times, waves, VDD, True, [0.0], 0, PERIOD)
    assert found[0].skew == pytest.approx(-15e-12, abs=1e-15)
    assert found[0].early is False


def test_the_other_fb_edge_is_refused():
    times, waves = bench_waves([20e-12])
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, True, [0.0], 0, PERIOD)


def test_decision_time_from_the_latch_outputs():
    times, waves = bench_waves([0.0])
    found = detector.samples(times, waves, VDD, False, [0.0], 0, PERIOD)
    # lp falls from 200 ps after the ref edge starts; the outputs are 0.8 vdd apart 40 ps into
    # its 50 ps edge, and the ref crossing lies 25 ps into its own edge
    assert found[0].decision_time == pytest.approx(200e-12 + 40e-12 - 25e-12, abs=STEP)


def test_a_latch_between_the_rails_is_undecided():
    times, waves = bench_waves([1e-12], q_levels=[0.5 * VDD], early_levels=[VDD])
    assert detector.samples(times, waves, VDD, False, [0.0], 0, PERIOD)[0].early is None


def test_early_that_does_not_follow_the_latch_fails():
    times, waves = bench_waves([1e-12], q_levels=[VDD], early_levels=[0.0])
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, False, [0.0], 0, PERIOD)
    times, waves = bench_waves([1e-12], q_levels=[VDD], early_levels=[0.5 * VDD])
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, False, [0.0], 0, PERIOD)


def test_early_is_read_after_the_next_rising_ref_edge():
    times, waves = bench_waves([-20e-12, 20e-12], q_levels=[VDD, 0.0])
    found = detector.samples(times, waves, VDD, False, [0.0, 1.0], 0, PERIOD)
    assert [s.early for s in found] == [True, False]


def test_a_run_that_ends_before_early_shows_the_last_decision_fails():
    times, waves = bench_waves([-20e-12, 20e-12], q_levels=[VDD, 0.0], cycles=3)
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, False, [0.0, 1.0], 0, PERIOD)


def test_missing_or_garbled_waveforms_fail():
    times, waves = bench_waves([0.0, 0.0])
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, False, [0.0, 0.0, 0.0], 0, PERIOD)
    waves["fb"][100] = math.nan
    with pytest.raises(edges.WaveformError):
        detector.samples(times, waves, VDD, False, [0.0], 0, PERIOD)
    with pytest.raises(edges.WaveformError):
        detector.value_at(times, waves["q"], times[-1] + 1e-12)
    with pytest.raises(KeyError):
        detector.samples(times, {"ref": waves["ref"]}, VDD, False, [0.0], 0, PERIOD)


def test_value_between_points_and_levels():
    assert detector.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 1.5) == pytest.approx(2.0)
    assert detector.level(0.95 * VDD, VDD) is True
    assert detector.level(0.05 * VDD, VDD) is False
    assert detector.level(0.5 * VDD, VDD) is None


# offset and window

def test_offset_and_window_known_answer_at_the_lock_edge():
    found = [sample(-3e-12, True), sample(0.12e-12, True), sample(0.18e-12, False), sample(2e-12, False)]
    offset, window = detector.offset_and_window(found, False)
    assert offset == pytest.approx(0.15e-12)
    assert window == pytest.approx(0.06e-12)


def test_offset_of_the_falling_edge_keeps_its_sign():
    # at the falling edge the late decision means fb's low level was seen
    found = [sample(-28.0e-12, False), sample(-27.9e-12, True), sample(-20e-12, True)]
    offset, window = detector.offset_and_window(found, True)
    assert offset == pytest.approx(-27.95e-12)
    assert window == pytest.approx(0.1e-12)


def test_a_swapped_edge_does_not_bracket():
    found = [sample(-1e-12, True), sample(1e-12, False)]
    with pytest.raises(ValueError):
        detector.offset_and_window(found, True)


def test_window_holds_the_undecided_samples():
    found = [sample(-1e-12, True), sample(-0.2e-12, True), sample(0.0, None), sample(0.1e-12, None),
             sample(0.3e-12, False), sample(1e-12, False)]
    offset, window = detector.offset_and_window(found, False)
    assert window == pytest.approx(0.5e-12)
    assert offset == pytest.approx(0.05e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_window_holds_out_of_order_samples_in_either_order(order):
    found = [sample(-1e-12, True), sample(0.0, False), sample(0.2e-12, True), sample(1e-12, False)][::order]
    lower, upper = detector.bounds(found, False)
    assert (lower.skew, upper.skew) == (-1e-12, 1e-12)


def test_samples_that_miss_the_flip_fail():
    with pytest.raises(ValueError):
        detector.offset_and_window([sample(-1e-12, True), sample(1e-12, True)], False)
    with pytest.raises(ValueError):
        detector.offset_and_window([sample(-1e-12, None), sample(1e-12, False)], False)
    with pytest.raises(ValueError):
        detector.offset_and_window([], False)
    with pytest.raises(ValueError):
        detector.offset_and_window([sample(0.0, True), sample(0.0, False)], False)


# search

def test_next_delays_split_the_gap():
    found = [sample(-4e-12, True, delay=10e-12), sample(4e-12, False, delay=18e-12)]
    assert detector.next_delays(found, False, 3, 0.1e-12) == pytest.approx([12e-12, 14e-12, 16e-12])


def test_next_delays_refine_both_sides_of_undecided_samples():
    found = [sample(-1e-12, True), sample(0.0, None), sample(1e-12, False)]
    assert detector.next_delays(found, False, 2, 0.1e-12) == pytest.approx([-0.5e-12, 0.5e-12])
    found = [sample(-1e-12, True), sample(-0.95e-12, None), sample(1e-12, False)]
    assert detector.next_delays(found, False, 2, 0.1e-12) == pytest.approx([-0.95e-12 + 1.95e-12 / 3,
                                                                          -0.95e-12 + 3.9e-12 / 3])


def test_search_ends_at_the_resolution():
    found = [sample(0.0, True), sample(0.09e-12, False)]
    assert detector.next_delays(found, False, 8, 0.1e-12) == []


# early against the logic clock

@pytest.mark.parametrize("order", [1, -1])
def test_early_clock_skew_takes_the_closest_change_each_side_in_either_order(order):
    clock = [10e-9, 20e-9]
    changes = [10e-9 - 1340e-12, 10e-9 + 1160e-12, 20e-9 - 1290e-12, 20e-9 + 1210e-12][::order]
    before, after = detector.early_clock_skew(changes, clock, PERIOD)
    assert before == pytest.approx(-1290e-12)
    assert after == pytest.approx(1160e-12)


def test_early_clock_skew_keeps_the_nearer_change_before_an_edge():
    # early changing on the divider's own edge, just ahead of clk
    changes = [10e-9 - 87e-12, 10e-9 - 87e-12 + PERIOD, 10e-9 - 87e-12 - PERIOD]
    before, after = detector.early_clock_skew(changes, [10e-9], PERIOD)
    assert before == pytest.approx(-87e-12)
    assert after == pytest.approx(PERIOD - 87e-12)


def test_early_clock_skew_counts_a_change_on_the_edge_as_after():
    before, after = detector.early_clock_skew([10e-9, 10e-9 - 1e-9], [10e-9], PERIOD)
    assert (before, after) == (pytest.approx(-1e-9), 0.0)


def test_early_clock_skew_needs_a_change_on_either_side():
    with pytest.raises(edges.WaveformError):
        detector.early_clock_skew([10e-9 + 1.2e-9], [10e-9], PERIOD)
    with pytest.raises(edges.WaveformError):
        detector.early_clock_skew([10e-9 - 1.2e-9], [10e-9], PERIOD)
    with pytest.raises(edges.WaveformError):
        detector.early_clock_skew([10e-9 - 3e-9, 10e-9 + 3e-9], [10e-9], PERIOD)
    with pytest.raises(edges.WaveformError):
        detector.early_clock_skew([10e-9], [], PERIOD)
    with pytest.raises(edges.WaveformError):
        detector.early_clock_skew([], [10e-9], PERIOD)


# retiming hold margin

@pytest.mark.parametrize("order", [1, -1])
def test_hold_margin_is_the_least_in_either_order(order):
    clock = [1e-9, 3.5e-9, 6e-9]
    changes = [1e-9 + 180e-12, 3.5e-9 + 95e-12, 6e-9 + 400e-12][::order]
    assert detector.hold_margin(changes, clock) == pytest.approx(95e-12)


def test_a_change_before_its_clock_edge_is_negative():
    assert detector.hold_margin([3.5e-9 - 20e-12, 1e-9 + 150e-12], [1e-9, 3.5e-9]) == pytest.approx(-20e-12)


def test_hold_margin_needs_a_change_and_a_clock():
    with pytest.raises(edges.WaveformError):
        detector.hold_margin([], [1e-9])
    with pytest.raises(edges.WaveformError):
        detector.hold_margin([1e-9], [])


def test_path_difference_has_its_sign_and_size():
    later = [detector.Sample(delay, delay + 290e-12, False, 0.0) for delay in (-250e-12, 0.0, 250e-12)]
    assert detector.path_difference(later) == pytest.approx(290e-12)
    earlier = [detector.Sample(delay, delay - 50e-12, True, 0.0) for delay in (-100e-12, 100e-12)]
    assert detector.path_difference(earlier) == pytest.approx(-50e-12)


def test_path_difference_is_a_mean_in_either_order():
    samples = [detector.Sample(0.0, 100e-12, False, 0.0), detector.Sample(0.0, 300e-12, False, 0.0)]
    assert detector.path_difference(samples) == pytest.approx(200e-12)
    assert detector.path_difference(samples[::-1]) == pytest.approx(200e-12)


def test_path_difference_of_no_samples_fails():
    with pytest.raises(ValueError):
        detector.path_difference([])

"""Tests of the burst edge pairing and counting of the pad-release bench."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import burst, edges  # noqa: E402

PERIOD = 2.5e-9
PS = 1e-12


def square(edge_times, stop, high=1.0, step=10e-12, start_high=False):
    """Sampled square wave that flips at each of edge_times, with 20 ps linear edges."""
    times, values = [], []
    t = 0.0
    while t <= stop:
        level = start_high
        value = float(high) if level else 0.0
        for flip in edge_times:
            if t >= flip + 20e-12:
                level = not level
                value = high if level else 0.0
            elif t > flip:
                share = (t - flip) / 20e-12
                value = high * (1 - share if level else share)
                break
        times.append(t)
        values.append(value)
        t += step
    return times, values


def entering(count=8, first=5e-9):
    """A burst of count periods: rising at first + k T, falling half a period later."""
    found = []
    for k in range(count):
        found += [(first + k * PERIOD, True), (first + (k + 0.5) * PERIOD, False)]
    return found


def leaving(entries, rise_delay, fall_delay, inverting=False):
    return [(t + (rise_delay if rising else fall_delay), rising != inverting) for t, rising in entries]


# pairing

def test_known_delays_and_no_extra_edge():
    entries = entering()
    pairs, extra = burst.pair(entries, leaving(entries, 900 * PS, 930 * PS), False, PERIOD / 2)
    assert extra == []
    assert len(pairs) == 16
    assert [rising for _, _, rising in pairs] == [True, False] * 8
    assert pairs[0][1] - pairs[0][0] == pytest.approx(900 * PS)
    assert pairs[1][1] - pairs[1][0] == pytest.approx(930 * PS)


def test_inverting_path():
    entries = entering()
    pairs, extra = burst.pair(entries, leaving(entries, 700 * PS, 650 * PS, inverting=True), True, PERIOD / 2)
    assert extra == []
    assert pairs[0][1] - pairs[0][0] == pytest.approx(700 * PS)


def test_edges_after_the_burst_and_before_it_are_extra():
    entries = entering()
    exits = leaving(entries, 900 * PS, 930 * PS)
    idle = [(1e-9, True), (1.2e-9, False), (60e-9, True), (61e-9, False), (62e-9, True)]
    pairs, extra = burst.pair(entries, sorted(exits + idle), False, PERIOD / 2)
    assert len(pairs) == 16
    assert extra == idle


def test_a_glitch_inside_the_burst_is_extra_and_leaves_the_delay():
    entries = entering()
    exits = leaving(entries, 900 * PS, 930 * PS)
    glitch = [(exits[3][0] + 100 * PS, True), (exits[3][0] + 150 * PS, False)]
    pairs, extra = burst.pair(entries, sorted(exits + glitch), False, PERIOD / 2)
    assert extra == glitch
    assert pairs[3][1] - pairs[3][0] == pytest.approx(930 * PS)


def test_a_swapped_edge_fails():
    entries = entering()
    exits = leaving(entries, 900 * PS, 930 * PS)
    exits[5] = (exits[5][0], not exits[5][1])
    with pytest.raises(edges.WaveformError, match="left rising"):
        burst.pair(entries, exits, False, PERIOD / 2)


def test_the_wrong_polarity_fails():
    entries = entering()
    with pytest.raises(edges.WaveformError):
        burst.pair(entries, leaving(entries, 900 * PS, 930 * PS), True, PERIOD / 2)


def test_a_lost_edge_fails():
    entries = entering()
    exits = leaving(entries, 900 * PS, 930 * PS)
    del exits[7]
    with pytest.raises(edges.WaveformError, match="never left"):
        burst.pair(entries, exits, False, PERIOD / 2)


def test_a_last_edge_that_leaves_too_late_fails():
    entries = entering()
    exits = leaving(entries, 900 * PS, 930 * PS)
    exits[-1] = (entries[-1][0] + 0.6 * PERIOD, exits[-1][1])
    with pytest.raises(edges.WaveformError, match="never left"):
        burst.pair(entries, exits, False, PERIOD / 2)


@pytest.mark.parametrize("entries", [
    [],
    [(5e-9, True), (6e-9, True)],
    [(6e-9, True), (5e-9, False)],
])
def test_garbled_entries_fail(entries):
    with pytest.raises(edges.WaveformError):
        burst.pair(entries, [(7e-9, True)], False, PERIOD / 2)


# first edge against the steady state

def pairs_with(first_rise, first_fall, rise=900 * PS, fall=930 * PS):
    pairs = []
    for k, (t, rising) in enumerate(entering()):
        delay = rise if rising else fall
        if k == 0:
            delay = first_rise
        elif k == 1:
            delay = first_fall
        pairs.append((t, t + delay, rising))
    return pairs


def test_first_edge_excess_known_answer():
    rise, fall = burst.first_edge_excess(pairs_with(903 * PS, 928 * PS), 2)
    assert rise == pytest.approx(3 * PS)
    assert fall == pytest.approx(-2 * PS)


def test_first_edge_excess_keeps_the_edges_apart():
    # a first rising edge that is slow by the falling edges' standard would read 33 ps here
    rise, fall = burst.first_edge_excess(pairs_with(930 * PS, 930 * PS), 2)
    assert rise == pytest.approx(30 * PS)
    assert fall == pytest.approx(0.0, abs=1e-16)


def test_steady_state_leaves_out_the_first_edges():
    pairs = pairs_with(990 * PS, 990 * PS)
    assert burst.steady_delays(pairs, 2) == pytest.approx((900 * PS, 930 * PS))
    assert burst.steady_delays(pairs, 0)[0] > 900 * PS


@pytest.mark.parametrize("steady_from", [0, 7, 8])
def test_too_few_steady_edges_fail(steady_from):
    with pytest.raises(edges.WaveformError):
        burst.first_edge_excess(pairs_with(903 * PS, 928 * PS), steady_from)


# counting on sampled waveforms

def test_transitions_and_count_after():
    times, values = square([1e-9, 2e-9, 3e-9, 4.5e-9], 6e-9)
    found = burst.transitions(times, values, 0.5)
    assert [rising for _, rising in found] == [True, False, True, False]
    assert found[2][0] == pytest.approx(3e-9 + 10e-12, abs=1e-13)
    assert burst.count_after(found, 2.5e-9) == 2
    assert burst.count_after(found, 0.0) == 4
    assert burst.count_after(found, 5e-9) == 0


def test_swing():
    times, values = square([1e-9, 2e-9], 4e-9, high=1.8)
    assert burst.swing(times, values, 0.0) == pytest.approx(1.8)
    assert burst.swing(times, values, 2.5e-9) == pytest.approx(0.0)


def test_off_rail():
    levels = {"low": 0.05, "high": 1.75, "middle": 0.9, "just_out": 0.19, "above": 1.9, "negative": -0.3}
    assert burst.off_rail(levels, 1.8, 0.1) == {"middle": 0.9, "just_out": 0.19, "negative": -0.3}
    assert burst.off_rail({"low": 0.05, "high": 1.75}, 1.8, 0.1) == {}


def test_garbled_waveform_fails():
    with pytest.raises(edges.WaveformError):
        burst.transitions([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(edges.WaveformError):
        burst.transitions([0.0, 1e-9], [0.0], 0.5)
    with pytest.raises(edges.WaveformError):
        burst.swing([0.0, 1e-9], [0.0, 1.0], 5e-9)

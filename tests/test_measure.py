import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from measure import code, edges, loop_figures  # noqa: E402


def ramp(t0, t1, v0, v1, points=11):
    times = [t0 + (t1 - t0) * k / (points - 1) for k in range(points)]
    return times, [v0 + (v1 - v0) * k / (points - 1) for k in range(points)]


# edges

def test_crossing_of_a_ramp_is_exact():
    times, values = ramp(0.0, 1e-9, 0.0, 1.8)
    assert edges.crossings(times, values, 0.9, True) == pytest.approx([0.5e-9], rel=1e-9)
    assert edges.crossings(times, values, 0.9, False) == []


def test_falling_crossing_is_found_only_as_falling():
    times, values = ramp(0.0, 1e-9, 1.8, 0.0)
    assert edges.crossings(times, values, 0.45, False) == pytest.approx([0.75e-9], rel=1e-9)
    assert edges.crossings(times, values, 0.45, True) == []


def test_garbled_waveforms_fail():
    with pytest.raises(edges.WaveformError):
        edges.crossings([0.0, 1.0], [0.0], 0.5, True)
    with pytest.raises(edges.WaveformError):
        edges.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, True)
    with pytest.raises(edges.WaveformError):
        edges.crossings([0.0, 2.0, 1.0], [0.0, 0.2, 1.0], 0.5, True)


def test_read_columns(tmp_path):
    good = tmp_path / "good.data"
    good.write_text(" 0 0 0 1\n 1e-9 1.8 1e-9 0\n")
    times, (a, b) = edges.read_columns(good, 2)
    assert times == [0.0, 1e-9] and a == [0.0, 1.8] and b == [1.0, 0.0]
    bad = tmp_path / "bad.data"
    bad.write_text(" 0 0 0 1\n 1e-9 1.8 oops 0\n")
    with pytest.raises(edges.WaveformError):
        edges.read_columns(bad, 2)
    short = tmp_path / "short.data"
    short.write_text(" 0 0 0\n")
    with pytest.raises(edges.WaveformError):
        edges.read_columns(short, 2)
    with pytest.raises(OSError):
        edges.read_columns(tmp_path / "missing.data", 2)


def test_delay_of_takes_the_last_clean_edge_and_refuses_lost_edges():
    entries, exits = [1.0, 3.0, 5.0], [1.5, 3.7, 5.2]
    assert edges.delay_of(entries, exits, 2.0, 6.0) == pytest.approx(0.2)
    assert edges.delay_of(entries, exits, 2.0, 5.1) == pytest.approx(0.7)
    with pytest.raises(edges.WaveformError):
        edges.delay_of(entries, exits[:2], 0.0, 9.0)


# code bus

def test_decode_known_codes():
    assert code.decode(0) == (0, 0, 0)
    assert code.decode(15) == (0, 0, 15)
    assert code.decode(16) == (1, 0, 16)
    assert code.decode(17) == (1, 0, 15)
    assert code.decode(32) == (1, 1, 0)
    assert code.decode(255) == (8, 7, 1)
    with pytest.raises(ValueError):
        code.decode(256)


def test_select_is_a_thermometer():
    levels = code.bits((2, 5, 3))
    assert levels[:9] == [0, 0, 1, 1, 1, 1, 1, 1, 1]
    assert levels[9:18] == [0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert levels[18:] == [1, 1, 1] + [0] * 13


@pytest.mark.parametrize("old,new", [(n, n + 1) for n in range(255)] + [(n + 1, n) for n in range(255)])
def test_a_line_moves_only_while_it_carries_no_weight(old, new):
    before = code.decode(old)
    for state in code.steps(old, new):
        for line_index in (0, 1):
            if state[line_index] != before[line_index]:
                assert not code.carries_weight(before)[line_index]
                assert not code.carries_weight(state)[line_index]
        before = state
    assert before == code.decode(new)


def test_coarse_change_order():
    up = code.steps(15, 16)
    assert up == [(0, 0, 16), (1, 0, 16)]
    down = code.steps(16, 15)
    assert down == [(0, 0, 16), (0, 0, 15)]


# line figures

def table_of(rise0, fall0, step_rise, step_fall):
    return {n: (rise0 + n * step_rise, fall0 + n * step_fall) for n in range(256)}


def test_spare_steps_known_answer():
    # 16 codes a coarse step of 64 ps, minimum 497 ps: two steps below 625 ps
    table = table_of(497e-12, 497e-12, 4e-12, 4e-12)
    result = line.figures(table)
    assert result["coarse_step_ps"] == pytest.approx(64.0)
    assert result["low_spare_steps"] == pytest.approx(2.0)
    assert result["high_spare_steps"] == pytest.approx((497 + 255 * 4 - 833.3) / 64)
    assert result["reversed_steps"] == 0


def test_spare_steps_take_the_worse_edge_in_either_order():
    slow_rise = line.figures(table_of(561e-12, 497e-12, 4e-12, 4e-12))
    slow_fall = line.figures(table_of(497e-12, 561e-12, 4e-12, 4e-12))
    # the slower minimum, 561 ps, against a mean step of (1517 - 561) / (255 / 16) ps
    expected = (625 - 561) / ((1517 - 561) / (255 / 16))
    assert slow_rise["low_spare_steps"] == pytest.approx(expected, rel=1e-6)
    assert slow_fall["low_spare_steps"] == pytest.approx(expected, rel=1e-6)


def test_reversed_steps_counted_on_either_edge():
    table = table_of(400e-12, 400e-12, 4e-12, 4e-12)
    table[100] = (table[99][0] - 1e-12, table[100][1])
    table[200] = (table[200][0], table[199][1])
    assert line.figures(table)["reversed_steps"] == 2


# loop figures

def test_master_delay_is_two_of_each_edge():
    assert loop_figures.master_delay(400e-12, 433e-12) == pytest.approx(1666e-12)


def test_slave_delays_pair_each_edge_with_the_next_exit():
    pairs = loop_figures.delays([0.0, 10.0, 20.0], [2.0, 12.5, 23.0])
    assert pairs == [(0.0, 2.0), (10.0, 2.5), (20.0, 3.0)]


def test_average_power_sign_and_value():
    times = [0.0, 1e-9, 2e-9]
    current = [-1e-3, -1e-3, -1e-3]
    assert loop_figures.average_power(times, current, 1.8, 0.0, 2e-9) == pytest.approx(1.8e-3)
    with pytest.raises(edges.WaveformError):
        loop_figures.average_power(times, current, 1.8, 1e-9, 1e-9)


def test_mean_of_nothing_fails():
    with pytest.raises(edges.WaveformError):
        loop_figures.mean([])


def test_codes_on_the_bus():
    times = [0.0, 1.0, 2.0]
    bits = [[0.0, 1.8, 1.8], [0.0, 0.0, 1.8]] + [[0.0, 0.0, 0.0]] * 6
    assert loop_figures.codes_at(times, bits, [0.5, 1.5, 2.5], 0.9) == [0, 1, 3]
    assert loop_figures.updates([(0, 0), (1, 0), (2, 5), (3, 4)]) == [(2, 5), (3, 4)]

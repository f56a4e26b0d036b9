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


def test_delay_of_takes_the_last_clean_edge():
    pairs = edges.pair([1.0, 3.0, 5.0], [1.5, 3.7, 5.2])
    assert edges.delay_of(pairs, 2.0, 6.0) == pytest.approx(0.2)
    assert edges.delay_of(pairs, 2.0, 5.1) == pytest.approx(0.7)
    assert edges.delay_of(pairs, 5.5, 9.0) is None


def test_pair_skips_a_settling_exit_and_an_edge_in_flight():
    # an output edge before any input edge, and the last input edge still inside the line
    assert edges.pair([1.0, 3.0, 5.0], [0.4, 1.5, 3.7]) == [(1.0, 1.5), (3.0, 3.7)]
    assert edges.pair([1.0, 3.0], [1.5, 3.7]) == [(1.0, 1.5), (3.0, 3.7)]


def test_pair_refuses_lost_and_added_edges():
    with pytest.raises(edges.WaveformError):
        edges.pair([1.0, 3.0, 5.0], [1.5, 5.2])
    with pytest.raises(edges.WaveformError):
        edges.pair([1.0, 3.0, 5.0], [1.5, 1.8, 3.7, 5.2])




def sampled(edges_at, first_level, stop=10e-9, step=10e-12):
    """square() on a common grid of times, 0 to 1 V."""
    grid = [k * step for k in range(int(round(stop / step)) + 1)]
    return grid, resample(square(edges_at, first_level, stop, vdd=1.0), grid)

def test_inverting_pairs_known_answer():
    # input rises at 1 ns and falls at 3 ns; the inverted output follows 0.4 ns and 0.7 ns later
    times, vin = sampled([1e-9, 3e-9], 0)
    _, vout = sampled([1.4e-9, 3.7e-9], 1)
    rises, falls = edges.inverting_pairs(times, vin, vout, 0.5)
    assert [b - a for a, b in rises] == pytest.approx([0.4e-9], abs=1e-12)
    assert [b - a for a, b in falls] == pytest.approx([0.7e-9], abs=1e-12)


def test_inverting_pairs_refuse_lost_and_added_edges():
    times, vin = sampled([1e-9, 3e-9, 5e-9, 7e-9], 0)
    _, quiet = sampled([], 1)
    with pytest.raises(edges.WaveformError):
        edges.inverting_pairs(times, vin, quiet, 0.5)
    _, ringing = sampled([1.4e-9, 2.0e-9, 2.5e-9, 3.7e-9, 4.0e-9, 4.5e-9, 5.4e-9, 7.7e-9], 1)
    with pytest.raises(edges.WaveformError):
        edges.inverting_pairs(times, vin, ringing, 0.5)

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


def test_boundary_state_is_the_intermediate_state_both_ways():
    for c in range(15):
        assert code.steps(16 * c + 15, 16 * c + 16)[0] == code.boundary(c) == code.steps(16 * c + 16, 16 * c + 15)[0]
    assert code.boundary(0) == (0, 0, 16)
    assert code.boundary(1) == (1, 0, 0)
    for c in (-1, 15):
        with pytest.raises(ValueError):
            code.boundary(c)


# line bench plan

def test_every_state_holds_two_periods_and_the_boundary_has_its_own_key():
    plan, stop = line.schedule([15, 16, 17])
    assert [key for _, _, key in plan] == [15, ("boundary", 0), 16, 17]
    assert plan[1][1] == code.boundary(0)
    starts = [t for t, _, _ in plan]
    assert [b - a for a, b in zip(starts[1:], starts[2:])] == pytest.approx([2 * line.PERIOD] * 2)
    assert stop - starts[-1] == pytest.approx(4 * line.PERIOD)
    down, _ = line.schedule([33, 32, 31])
    assert [key for _, _, key in down] == [33, 32, ("boundary", 1), 31]


def test_coarse_jumps_pass_the_boundary_only_when_asked():
    keys = [key for _, _, key in line.schedule([0, 16, 32, 255], boundaries=True)[0]]
    assert keys == [0, ("boundary", 0), 16, ("boundary", 1), 32, 255]
    assert [key for _, _, key in line.schedule([0, 16, 32, 255])[0]] == [0, 16, 32, 255]


def plan_wave(path, plan, stop, delays, vdd=1.8, step=5e-12, ramp=10e-12):
    """wrdata columns of an inverting segment whose (rise, fall) delay is delays[key] of the state
    in force when an input edge enters."""
    starts = [t for t, _, _ in plan]
    entries = []
    t, rising = line.PERIOD - line.EDGE / 2, True
    while t < stop:
        index = max(k for k, start in enumerate(starts) if start <= t)
        rise, fall = delays[plan[index][2]]
        entries.append((t, rising, t + (rise if rising else fall)))
        t, rising = t + line.PERIOD / 2, not rising

    def level(t, flips, start_high):
        value = start_high
        for moment in flips:
            if t >= moment + ramp / 2:
                value = not value
            elif t > moment - ramp / 2:
                share = (t - moment + ramp / 2) / ramp
                return vdd * (1 - share if value else share)
        return vdd * value

    ins, outs = [e[0] for e in entries], sorted(e[2] for e in entries)
    with open(path, "w") as stream:
        for k in range(int(stop / step)):
            t = k * step
            stream.write(f"{t:.6e} {level(t, ins, False):.6e} {t:.6e} {level(t, outs, True):.6e}\n")


def test_line_measure_takes_codes_and_boundary_states_apart(tmp_path):
    plan, stop = line.schedule([15, 16, 17])
    delays = {15: (300e-12, 420e-12), ("boundary", 0): (310e-12, 440e-12), 16: (330e-12, 445e-12),
              17: (340e-12, 460e-12)}
    plan_wave(tmp_path / "w.data", plan, stop, delays)
    table, boundaries = line.measure(tmp_path / "w.data", plan, stop, 1.8)
    assert sorted(table) == [15, 16, 17]
    for n in table:
        assert table[n] == pytest.approx(delays[n], abs=0.5e-12)
    assert list(boundaries) == [0]
    assert boundaries[0] == pytest.approx((310e-12, 440e-12), abs=0.5e-12)


def test_line_measure_fails_on_a_state_with_no_clean_edge(tmp_path):
    plan, stop = line.schedule([15, 16, 17])
    delays = {15: (300e-12, 420e-12), ("boundary", 0): (310e-12, 440e-12), 16: (330e-12, 445e-12),
              17: (340e-12, 460e-12)}
    plan_wave(tmp_path / "w.data", plan, stop, delays)
    # a plan that ends early leaves the last state's edges outside its window
    with pytest.raises(edges.WaveformError):
        line.measure(tmp_path / "w.data", plan + [(stop - 1e-12, code.decode(18), 18)], stop, 1.8)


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


# gating figures of the loop bench

def square(edges_at, first_level, stop, vdd=1.8, edge=10e-12):
    """Piecewise-linear wave toggling at each time in edges_at, starting at first_level (0 or 1)."""
    times, values, level = [0.0], [first_level * vdd], first_level
    for t in edges_at:
        times += [t - edge / 2, t + edge / 2]
        values += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    times.append(stop)
    values.append(level * vdd)
    return times, values


def resample(wave, times):
    """Values of a piecewise-linear wave at the given times."""
    out, k = [], 0
    for t in times:
        while k + 1 < len(wave[0]) - 1 and wave[0][k + 1] <= t:
            k += 1
        t0, t1, v0, v1 = wave[0][k], wave[0][k + 1], wave[1][k], wave[1][k + 1]
        out.append(v0 if t1 == t0 else v0 + (v1 - v0) * min(max((t - t0) / (t1 - t0), 0.0), 1.0))
    return out


def inverting_segment(period, rise_delay, fall_delay, cycles=6):
    """An input clock and an inverting segment's output, each edge delayed by its own amount."""
    rises = [period * (k + 0.25) for k in range(cycles)]
    falls = [period * (k + 0.75) for k in range(cycles)]
    stop = period * (cycles + 1)
    entry = square(sorted(rises + falls), 0, stop)
    # a rising input leaves as a falling output
    exits = sorted([t + rise_delay for t in rises] + [t + fall_delay for t in falls])
    exit_wave = square(exits, 1, stop)
    times = sorted(set(entry[0] + exit_wave[0]))
    return times, resample(entry, times), resample(exit_wave, times)


def test_segment_delays_keep_rise_and_fall_apart():
    times, entry, exit_wave = inverting_segment(2e-9, 300e-12, 340e-12)
    rise, fall = loop_figures.segment_delays(times, entry, exit_wave, 1.8, 1e-9, 9e-9)
    assert rise == pytest.approx(300e-12, abs=0.1e-12)
    assert fall == pytest.approx(340e-12, abs=0.1e-12)
    times, entry, exit_wave = inverting_segment(2e-9, 340e-12, 300e-12)
    assert loop_figures.segment_delays(times, entry, exit_wave, 1.8, 1e-9, 9e-9) == pytest.approx(
        (340e-12, 300e-12), abs=0.1e-12)
    with pytest.raises(edges.WaveformError):
        loop_figures.segment_delays(times, entry, exit_wave, 1.8, 20e-9, 30e-9)


def test_duty_low_known_answer():
    period = 2e-9
    falls = [period * k for k in range(1, 6)]
    rises = [t + 0.6 * period for t in falls]
    times, values = square(sorted(falls + rises), 1, 7 * period)
    assert loop_figures.duty_low(times, values, 1.8, 0.5 * period, 6 * period) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(edges.WaveformError):
        loop_figures.duty_low(times, values, 1.8, 0.0, 1.5 * period)


def master_path(period, errors):
    """Strobe clock and fb waves: each fb edge comes one period and its own error after its clock edge."""
    ck_edges = [period * (k + 0.5) for k in range(len(errors) + 2)]
    fb_edges = [t + period + error for t, error in zip(ck_edges, errors)]
    ck = square(ck_edges, 0, (len(errors) + 3) * period)
    fb = square(fb_edges, 0, (len(errors) + 3) * period)
    times = sorted(set(ck[0] + fb[0]))
    return times, {"ck": resample(ck, times), "fb": resample(fb, times)}


def test_master_errors_on_the_compared_edge():
    period = 2.5e-9
    # fb's falling edges come 6 ps late, its rising edges 20 ps early
    times, signal = master_path(period, [-20e-12 if k % 2 == 0 else 6e-12 for k in range(6)])
    falling = loop_figures.master_errors(times, signal, 1.8, period)
    rising = loop_figures.master_errors(times, signal, 1.8, period, rising=True)
    assert [error for _, error in falling] == pytest.approx([6e-12] * 3, abs=0.1e-12)
    assert [error for _, error in rising] == pytest.approx([-20e-12] * 3, abs=0.1e-12)
    assert [origin for origin, _ in falling] == pytest.approx([period * (k + 1.5) for k in (0, 2, 4)], abs=1e-13)
    with pytest.raises(edges.WaveformError):
        loop_figures.master_errors(times, {"ck": [0.0] * len(times), "fb": signal["fb"]}, 1.8, period)


def test_master_error_at_the_pair_not_over_the_approach():
    period = 1e-9
    # three codes of approach 60, 40 and 20 ps short, then the pair at -4 and +2 ps, visited
    # unequally often, so the pair mean (-1 ps) differs from the run mean and the edge mean
    errors = [(k * period, e) for k, e in enumerate([-60e-12, -40e-12, -20e-12, -4e-12, 2e-12, 2e-12, 2e-12, -4e-12])]
    windows = [(38, 0.0, 0.5 * period), (39, 0.9 * period, 1.5 * period), (40, 1.9 * period, 2.5 * period),
               (41, 2.9 * period, 3.5 * period), (42, 3.9 * period, 6.5 * period), (41, 6.9 * period, 7.5 * period)]
    assert loop_figures.master_error(errors, windows, (41, 42)) == pytest.approx(-1e-12)
    assert loop_figures.master_error(errors, windows, (42, 41)) == pytest.approx(-1e-12)
    assert loop_figures.master_error(errors, windows, (40, 41)) == pytest.approx(-12e-12)
    with pytest.raises(edges.WaveformError):
        loop_figures.master_error(errors, windows, (42, 43))
    with pytest.raises(edges.WaveformError):
        loop_figures.master_error([], windows, (41, 42))


def test_worse_takes_the_larger_magnitude_in_either_order():
    assert loop_figures.worse(3e-12, -11e-12) == -11e-12
    assert loop_figures.worse(-11e-12, 3e-12) == -11e-12
    assert loop_figures.worse(12e-12, 5e-12) == 12e-12
    assert loop_figures.worse(5e-12, 12e-12) == 12e-12


def test_quarter_cycle_error_weights_the_pair_equally():
    period = 1 / 300e6
    slave = {40: (840e-12, 820e-12), 41: (850e-12, 830e-12), 42: (900e-12, 900e-12)}
    rise, fall = loop_figures.quarter_cycle_error(slave, (40, 41), period)
    assert rise == pytest.approx(845e-12 - period / 4)
    assert fall == pytest.approx(825e-12 - period / 4)
    assert rise > 0 > fall
    with pytest.raises(edges.WaveformError):
        loop_figures.quarter_cycle_error(slave, (43, 44), period)


def test_first_update_direction():
    assert loop_figures.toward(10, 13, [10, 11, 12, 13]) == 1
    assert loop_figures.toward(10, 13, [10, 11, 10, 11]) == 0
    assert loop_figures.toward(13, 10, [13, 12, 11, 10]) == 1
    assert loop_figures.toward(13, 10, [13, 14, 15, 16]) == 0
    assert loop_figures.toward(10, 13, [10, 11]) == 0
    with pytest.raises(ValueError):
        loop_figures.toward(10, 10, [10, 11, 12, 13])


def test_lock_flag_must_rise_and_hold():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert loop_figures.lock_flag(times, {"locked": [0, 0, 1.8, 1.8, 1.8]}, 1.8) == 1
    assert loop_figures.lock_flag(times, {"locked": [0, 1.8, 1.8, 0, 0]}, 1.8) == 0
    assert loop_figures.lock_flag(times, {"locked": [0, 1.8, 0, 1.8, 1.8]}, 1.8) == 0
    assert loop_figures.lock_flag(times, {"locked": [0, 0, 0, 0, 0]}, 1.8) == 0


def test_trajectory_from_the_preset_on():
    period = 1e-9
    clock_edges = [4 * period * (k + 1) for k in range(10)]
    clk = square(sorted(clock_edges + [t + 2 * period for t in clock_edges]), 0, 50 * period)
    times = clk[0]
    # the code register: 0 until the preset (5) after edge 2, then 6 after edge 5 and 7 after edge 8
    value = [0 if t < clock_edges[1] else 5 if t < clock_edges[4] else 6 if t < clock_edges[7] else 7 for t in times]
    signal = {"clk": clk[1]}
    for k in range(8):
        signal[f"code{k}"] = [1.8 * ((v >> k) & 1) for v in value]
    changes, codes = loop_figures.trajectory(times, signal, 1.8, period, 5)
    assert codes == [5, 6, 7]
    assert changes == pytest.approx([clock_edges[2], clock_edges[5], clock_edges[8]], abs=1e-11)
    with pytest.raises(edges.WaveformError):
        loop_figures.trajectory(times, signal, 1.8, period, 9)


def test_first_reversal_and_its_pair():
    assert loop_figures.first_reversal([5, 6, 7, 8, 9, 8]) == (5, (8, 9))
    assert loop_figures.first_reversal([9, 8, 7, 6, 7]) == (4, (6, 7))
    assert loop_figures.first_reversal([5, 6, 7, 8]) is None
    with pytest.raises(edges.WaveformError):
        loop_figures.first_reversal([5, 6, 8, 7])


def test_dither_pair_is_the_most_visited_neighbours():
    assert loop_figures.dither_pair([40, 41, 40, 41, 42, 41]) == (40, 41)
    assert loop_figures.dither_pair([41, 42, 41, 42, 40, 41]) == (41, 42)
    assert loop_figures.dither_pair([41, 40, 41, 42]) == (40, 41)
    with pytest.raises(edges.WaveformError):
        loop_figures.dither_pair([40, 42, 40])


def test_code_windows_skip_the_bus_moves():
    period = 1e-9
    windows = loop_figures.code_windows([10e-9, 26e-9, 42e-9], [5, 6, 7], period, 50e-9)
    assert windows == [(5, 10e-9, pytest.approx(21e-9)), (6, 26e-9, pytest.approx(37e-9)),
                       (7, 42e-9, pytest.approx(49e-9))]
    with pytest.raises(ValueError):
        loop_figures.code_windows([10e-9], [5, 6], period, 50e-9)


def test_delays_by_code_known_answer():
    times, entry, exit_wave = inverting_segment(2e-9, 300e-12, 340e-12, cycles=8)
    result = loop_figures.delays_by_code(times, entry, exit_wave, 1.8, [(3, 0.0, 6e-9), (4, 8e-9, 14e-9)])
    assert result[3] == pytest.approx((300e-12, 340e-12), abs=0.1e-12)
    assert set(result) == {3, 4}


def test_model_error_share_of_the_initial_error():
    model = [(101e-12, 99e-12), (110e-12, 108e-12), (117e-12, 115e-12)]
    transistors = [(100e-12, 100e-12), (110e-12, 110e-12), (118e-12, 116e-12)]
    assert loop_figures.model_error_pct(model, transistors, -20e-12) == pytest.approx(10.0)
    assert loop_figures.model_error_pct(transistors, model, 20e-12) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        loop_figures.model_error_pct(model[:2], transistors, 20e-12)
    with pytest.raises(ValueError):
        loop_figures.model_error_pct(model, transistors, 0.0)

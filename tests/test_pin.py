"""Tests of the pin bench's measurement and of its deck filling."""
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pin as bench  # noqa: E402
from measure import code, edges, pin  # noqa: E402

PERIOD = 2.5e-9
FIRST = PERIOD / 2 + PERIOD / 8
PS = 1e-12
VDD = 1.8
VDDQ = 1.1
STEP = 5e-12
RAMP = 40e-12


def level(edge_times, start_high, high, t):
    """A waveform that flips at each edge time, crossing mid-level there on a linear RAMP."""
    value = high if start_high else 0.0
    for flip in edge_times:
        if t <= flip - RAMP / 2:
            break
        target = 0.0 if value else high
        if t >= flip + RAMP / 2:
            value = target
        else:
            share = (t - flip + RAMP / 2) / RAMP
            return value + (target - value) * share
    return value


def pad_times(periods=4):
    return [FIRST + k * PERIOD / 2 for k in range(2 * periods)]


def run(receiver=100 * PS, slave=(625 * PS, 615 * PS), buffers=(340 * PS, 330 * PS), periods=4,
        single_ended=False, first_late=0.0):
    """Sampled pads and path nodes. Each delay is (after a rising pad edge, after a falling one)."""
    pads = pad_times(periods)
    into, out, end = [], [], []
    for k, t in enumerate(pads):
        rising = k % 2 == 0
        late = first_late if k == 0 else 0.0
        into.append(t + receiver)
        out.append(into[-1] + slave[not rising])
        end.append(out[-1] + buffers[not rising] + late)
    stop = pads[-1] + PERIOD
    times = [k * STEP for k in range(int(stop / STEP) + 1)]
    signal = {
        "dqs_t": [level(pads, False, VDDQ, t) for t in times],
        "dqs_c": [VDDQ / 2 if single_ended else level(pads, True, VDDQ, t) for t in times],
        "segment_in": [level(into, False, VDD, t) for t in times],
        "segment_out": [level(out, True, VDD, t) for t in times],
        "pin": [level(end, False, VDD, t) for t in times],
    }
    return times, signal


def follow(times, signal):
    return pin.follow(times, signal, VDD / 2, PERIOD)


# known answers

def test_known_insertion_and_segment_delay():
    found = follow(*run())
    assert found.fault == ""
    assert len(found.entries) == 8
    assert found.counts == {"segment_in": 8, "segment_out": 8, "pin": 8}
    rise, fall = pin.insertion(found.rows, 1)
    assert rise == pytest.approx(440 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(430 * PS, abs=0.05 * PS)
    assert pin.segment(found.rows, 1) == pytest.approx((625 * PS, 615 * PS), abs=0.05 * PS)


@pytest.mark.parametrize("buffers, expected", [
    ((340 * PS, 310 * PS), (440 * PS, 410 * PS)),
    ((310 * PS, 340 * PS), (410 * PS, 440 * PS)),
])
def test_unequal_rise_and_fall_in_both_orders(buffers, expected):
    found = follow(*run(buffers=buffers))
    assert pin.insertion(found.rows, 1) == pytest.approx(expected, abs=0.05 * PS)


def test_the_slave_delay_does_not_enter_the_insertion():
    slow = follow(*run(slave=(830 * PS, 840 * PS)))
    assert pin.insertion(slow.rows, 1) == pytest.approx((440 * PS, 430 * PS), abs=0.05 * PS)


def test_a_single_ended_pad_crosses_its_reference():
    found = follow(*run(single_ended=True))
    assert found.fault == ""
    assert pin.insertion(found.rows, 1) == pytest.approx((440 * PS, 430 * PS), abs=0.05 * PS)


def test_the_first_edge_is_left_out_of_the_steady_figure():
    found = follow(*run(first_late=20 * PS))
    assert pin.insertion(found.rows, 1)[0] == pytest.approx(440 * PS, abs=0.05 * PS)
    assert pin.insertion(found.rows, 0)[0] == pytest.approx(445 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("slave, buffers, expected", [
    ((625 * PS, 615 * PS), (340 * PS, 330 * PS), 20 * PS),
    ((600 * PS, 630 * PS), (345 * PS, 330 * PS), -15 * PS),
    ((630 * PS, 600 * PS), (330 * PS, 345 * PS), 15 * PS),
])
def test_known_split_of_the_whole_path(slave, buffers, expected):
    found = follow(*run(slave=slave, buffers=buffers))
    assert pin.split(found.rows, 1) == pytest.approx(expected, abs=0.05 * PS)


def test_the_split_leaves_out_the_first_edge():
    found = follow(*run(first_late=20 * PS))
    assert pin.split(found.rows, 1) == pytest.approx(20 * PS, abs=0.05 * PS)
    assert pin.split(found.rows, 0) == pytest.approx(25 * PS, abs=0.05 * PS)


def test_too_few_steady_edges_fail():
    found = follow(*run(periods=2))
    with pytest.raises(edges.WaveformError):
        pin.insertion(found.rows, 1)


# a path that does not follow

def test_a_path_that_does_not_toggle_is_counted():
    times, signal = run()
    for node in pin.NODES:
        signal[node] = [0.0] * len(times)
    found = follow(times, signal)
    assert found.rows is None
    assert len(found.entries) == 8
    assert found.counts == {"segment_in": 0, "segment_out": 0, "pin": 0}
    assert "0 edges at pin for 8" in found.fault


def test_an_extra_edge_at_the_pin_is_no_measurement():
    times, signal = run()
    glitch = pad_times()[2] + 300 * PS
    signal["pin"] = [max(value, level([glitch, glitch + 100 * PS], False, VDD, t))
                     for t, value in zip(times, signal["pin"])]
    found = follow(times, signal)
    assert found.rows is None
    assert found.counts["pin"] == 10


def test_an_inverted_pin_is_no_measurement():
    times, signal = run()
    signal["pin"] = [VDD - value for value in signal["pin"]]
    found = follow(times, signal)
    assert found.rows is None
    assert "pin went down for the rising pad edge" in found.fault


def test_a_pin_edge_a_period_late_is_no_measurement():
    found = follow(*run(buffers=(2 * PERIOD, 330 * PS)))
    assert found.rows is None


# garbled input

def test_a_missing_waveform_fails():
    times, signal = run()
    del signal["segment_out"]
    with pytest.raises(edges.WaveformError, match="segment_out"):
        follow(times, signal)


def test_a_short_pad_waveform_fails():
    times, signal = run()
    signal["dqs_c"] = signal["dqs_c"][:-1]
    with pytest.raises(edges.WaveformError):
        follow(times, signal)


def test_a_non_finite_sample_fails():
    times, signal = run()
    signal["pin"][200] = math.nan
    with pytest.raises(edges.WaveformError):
        follow(times, signal)


def test_pads_that_start_high_fail():
    times, signal = run()
    signal["dqs_t"], signal["dqs_c"] = signal["dqs_c"], signal["dqs_t"]
    with pytest.raises(edges.WaveformError, match="out of turn"):
        follow(times, signal)


def test_quiet_pads_fail():
    times, signal = run()
    signal["dqs_t"] = [0.0] * len(times)
    signal["dqs_c"] = [VDDQ] * len(times)
    with pytest.raises(edges.WaveformError, match="no edge"):
        follow(times, signal)


def test_a_split_without_rows_fails():
    with pytest.raises(edges.WaveformError, match="no path rows"):
        pin.split(None, 1)
    with pytest.raises(edges.WaveformError, match="no path rows"):
        pin.split([], 1)


@pytest.mark.parametrize("garble", [
    lambda row: (*row[:4], math.nan),
    lambda row: (row[0], row[1], math.inf, *row[3:]),
    lambda row: row[:4],
])
def test_a_garbled_row_fails_the_split(garble):
    rows = follow(*run()).rows
    rows[3] = garble(rows[3])
    with pytest.raises(edges.WaveformError, match="five finite"):
        pin.split(rows, 1)


# bus levels printed by the deck

def printed(n, volts=VDD):
    return "\n".join(f"v({name})[0] = {bit * volts:.10e}" for name, bit in zip(bench.loop.BUS, code.bits(code.decode(n))))


def test_the_bus_of_the_code_passes():
    pin.check_bus("Doing analysis\n" + printed(73) + "\nNote: done", bench.loop.BUS, code.bits(code.decode(73)), VDD)


def test_a_bus_of_another_code_fails():
    with pytest.raises(edges.WaveformError, match="differs"):
        pin.check_bus(printed(74), bench.loop.BUS, code.bits(code.decode(73)), VDD)


def test_a_bus_at_mid_level_fails():
    with pytest.raises(edges.WaveformError, match="differs"):
        pin.check_bus(printed(73, VDD / 2), bench.loop.BUS, code.bits(code.decode(73)), VDD)


def test_a_missing_bus_line_fails():
    text = "\n".join(line for line in printed(73).splitlines() if not line.startswith("v(blend15)"))
    with pytest.raises(edges.WaveformError, match="blend15"):
        pin.check_bus(text, bench.loop.BUS, code.bits(code.decode(73)), VDD)


def test_a_garbled_bus_level_fails():
    text = printed(73).replace("v(sel_b3)[0] = 1.8000000000e+00", "v(sel_b3)[0] = 1.8e+0x")
    with pytest.raises(edges.WaveformError, match="sel_b3"):
        pin.check_bus(text, bench.loop.BUS, code.bits(code.decode(73)), VDD)


# deck filling

def test_fill_sets_parameters_and_includes():
    template = "* title\n.include $MODELS\n.include ../spice/segment.spice\n.param code = 0\n.param vdd=1.8\n"
    text = bench.fill(template, {"code": 131, "vdd": "1.71"}, {"$MODELS": "/tmp/header.spice"})
    assert ".param code = 131" in text
    assert ".param vdd = 1.71" in text
    assert ".include /tmp/header.spice" in text
    assert f".include {ROOT / 'spice' / 'segment.spice'}" in text


@pytest.mark.parametrize("template", ["* title\n.param vdd = 1.8\n", "* title\n.param code = 0\n.param code = 1\n"])
def test_fill_fails_without_exactly_one_definition(template):
    with pytest.raises(ValueError, match="code"):
        bench.fill(template, {"code": 73}, {})


def test_the_deck_takes_every_parameter():
    args = SimpleNamespace(vdd=1.71, vddq=1.045, header="/tmp/header.spice", cells="/tmp/cells.spice")
    text = bench.deck(args, 31, PERIOD, 1)
    assert text.startswith("* ")
    for line in (".param code = 31", ".param vdd = 1.71", ".param single = 1", f".param periods = {bench.PERIODS}",
                 ".include /tmp/header.spice", ".include /tmp/cells.spice"):
        assert line in text.splitlines()
    assert "$SIGNOFF" not in text

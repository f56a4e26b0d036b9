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


# delays after the receiver's output inside the slave segment, rising and falling pad edge alike
START = 80 * PS
LINE_A = 250 * PS
LINE_B = 300 * PS
SUM = 400 * PS
BEHIND = 60 * PS


def run(receiver=100 * PS, slave=(625 * PS, 615 * PS), buffers=(340 * PS, 330 * PS), periods=4,
        single_ended=False, first_late=0.0, late_at=None, first_fall_late=0.0, lines=(LINE_A, LINE_B)):
    """Sampled pads and path nodes. Each delay is (after a rising pad edge, after a falling one).

    first_late delays the first rising edge at the pin alone, first_fall_late the first falling one;
    late_at maps a node to a delay that the first rising edge picks up there and carries to every
    node behind it; a line's own delay stays on that line.
    """
    late_at = late_at or {}
    pads = pad_times(periods)
    chain = ("segment_in", "start", "line_a", "line_b", "sum", "segment_out", "behind", "pin")
    moments = {node: [] for node in chain}
    for k, t in enumerate(pads):
        rising = k % 2 == 0
        carried = 0.0
        late = {}
        for node in chain:
            own = late_at.get(node, 0.0) if k == 0 else 0.0
            late[node] = carried + own
            if node not in ("line_a", "line_b"):
                carried += own
        into = t + receiver + late["segment_in"]
        moments["segment_in"].append(into)
        moments["start"].append(into + START + late["start"] - late["segment_in"])
        moments["line_a"].append(moments["start"][-1] + lines[0] + late["line_a"] - late["start"])
        moments["line_b"].append(moments["start"][-1] + lines[1] + late["line_b"] - late["start"])
        moments["sum"].append(moments["start"][-1] + SUM + late["sum"] - late["start"])
        out = into + slave[not rising] + late["segment_out"] - late["segment_in"]
        moments["segment_out"].append(out)
        moments["behind"].append(out + BEHIND + late["behind"] - late["segment_out"])
        extra = (first_late if k == 0 else 0.0) + (first_fall_late if k == 1 else 0.0)
        moments["pin"].append(out + buffers[not rising] + late["pin"] - late["segment_out"] + extra)
    stop = pads[-1] + PERIOD
    times = [k * STEP for k in range(int(stop / STEP) + 1)]
    starts_high = {"segment_in": False, "start": True, "line_a": True, "line_b": True, "sum": False,
                   "segment_out": True, "behind": False, "pin": False}
    signal = {
        "dqs_t": [level(pads, False, VDDQ, t) for t in times],
        "dqs_c": [VDDQ / 2 if single_ended else level(pads, True, VDDQ, t) for t in times],
    }
    for node in chain:
        signal[node] = [level(moments[node], starts_high[node], VDD, t) for t in times]
    return times, signal


def follow(times, signal):
    return pin.follow(times, signal, VDD / 2, PERIOD)


# known answers

def test_known_insertion_and_segment_delay():
    found = follow(*run())
    assert found.fault == ""
    assert len(found.entries) == 8
    assert found.counts == dict.fromkeys([*pin.NODES, *pin.LINES], 8)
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


# first edge of a burst

def test_known_first_edge_at_the_pin():
    found = follow(*run(first_late=20 * PS))
    assert pin.first_edge(found.rows) == pytest.approx((20 * PS, 0.0), abs=0.05 * PS)


def test_a_late_first_falling_edge_is_its_own_kind():
    found = follow(*run(first_fall_late=-7 * PS))
    assert pin.first_edge(found.rows) == pytest.approx((0.0, -7 * PS), abs=0.05 * PS)


@pytest.mark.parametrize("values, expected", [((3, -7), -7), ((-7, 3), -7), ((7, -3), 7), ((-3, 7), 7), ((-5, 5), -5)])
def test_the_worst_keeps_its_sign_in_both_orders(values, expected):
    assert pin.signed_worst(values) == expected


@pytest.mark.parametrize("values", [(), (1.0, math.nan), (math.inf,)])
def test_a_worst_of_nothing_or_of_non_finite_values_fails(values):
    with pytest.raises(edges.WaveformError):
        pin.signed_worst(values)


def test_a_first_edge_without_rows_fails():
    with pytest.raises(edges.WaveformError, match="no path rows"):
        pin.first_edge([])


# split counting every edge

def test_the_split_of_every_edge_counts_a_late_first_rise():
    # steady split +20 ps as in the plain case, first rising edge 10 ps later still
    found = follow(*run(first_late=10 * PS))
    assert pin.split(found.rows, 1) == pytest.approx(20 * PS, abs=0.05 * PS)
    assert pin.split_every_edge(found.rows) == pytest.approx(30 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("first_late, first_fall_late, expected", [
    (0.0, 50 * PS, -30 * PS),
    (0.0, -30 * PS, 50 * PS),
    (-50 * PS, 0.0, -30 * PS),
    (0.0, 10 * PS, 20 * PS),
])
def test_the_split_of_every_edge_picks_the_worst_with_its_sign(first_late, first_fall_late, expected):
    found = follow(*run(first_late=first_late, first_fall_late=first_fall_late))
    assert pin.split_every_edge(found.rows) == pytest.approx(expected, abs=0.05 * PS)


def test_the_split_of_every_edge_needs_first_and_steady_edges():
    with pytest.raises(edges.WaveformError, match="fewer than three"):
        pin.split_every_edge(follow(*run(periods=2)).rows)
    with pytest.raises(edges.WaveformError, match="no path rows"):
        pin.split_every_edge([])


# first edge by block

def shares(found, late_share=0.0):
    return pin.block_shares(pin.node_excess(found.crossings), late_share)


def test_known_shares_by_block():
    found = follow(*run(late_at={"segment_in": 5 * PS, "behind": 3 * PS}))
    got = shares(found)
    assert got["receiver"] == pytest.approx((5 * PS, 0.0), abs=0.05 * PS)
    assert got["stage behind"] == pytest.approx((3 * PS, 0.0), abs=0.05 * PS)
    for block in ("input stage", "lines", "interpolator", "output stage", "output buffer"):
        assert got[block] == pytest.approx((0.0, 0.0), abs=0.05 * PS)
    assert sum(share[0] for share in got.values()) == pytest.approx(pin.first_edge(found.rows)[0], abs=0.05 * PS)


def test_the_lines_are_weighted_by_the_slices_on_each():
    # line b alone picks up 4 ps that the summing node does not carry
    found = follow(*run(late_at={"line_b": 4 * PS}))
    got = shares(found, late_share=0.25)
    assert got["lines"][0] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert got["interpolator"][0] == pytest.approx(-1 * PS, abs=0.05 * PS)
    assert shares(found, late_share=1.0)["lines"][0] == pytest.approx(4 * PS, abs=0.05 * PS)


def test_the_lines_may_cross_in_either_order_after_the_start_node():
    found = follow(*run(lines=(320 * PS, 260 * PS)))
    assert found.fault == ""
    late = follow(*run(lines=(-20 * PS, 260 * PS)))
    assert late.rows is None
    assert "line_a crossed" in late.fault


def test_shares_without_a_node_or_with_a_wrong_share_fail():
    excess = pin.node_excess(follow(*run()).crossings)
    del excess["line_b"]
    with pytest.raises(edges.WaveformError, match="line_b"):
        pin.block_shares(excess, 0.5)
    with pytest.raises(ValueError):
        pin.block_shares(pin.node_excess(follow(*run()).crossings), 1.5)
    with pytest.raises(edges.WaveformError):
        pin.node_excess([])


def test_a_missing_line_waveform_fails():
    times, signal = run()
    del signal["line_b"]
    with pytest.raises(edges.WaveformError, match="line_b"):
        follow(times, signal)


# a path that does not follow

def test_a_path_that_does_not_toggle_is_counted():
    times, signal = run()
    for node in pin.NODES:
        signal[node] = [0.0] * len(times)
    found = follow(times, signal)
    assert found.rows is None
    assert len(found.entries) == 8
    assert found.counts == {**dict.fromkeys(pin.NODES, 0), **dict.fromkeys(pin.LINES, 8)}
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


def test_the_bus_of_each_run_is_read_from_its_own_section():
    text = "\n".join(["Note: start", "bus at the low code", printed(70), "Note: reset", "bus at the high code",
                      printed(71)])
    low, high = pin.bus_sections(text, ["bus at the low code", "bus at the high code"])
    pin.check_bus(low, bench.loop.BUS, code.bits(code.decode(70)), VDD)
    pin.check_bus(high, bench.loop.BUS, code.bits(code.decode(71)), VDD)
    with pytest.raises(edges.WaveformError, match="differs"):
        pin.check_bus(low, bench.loop.BUS, code.bits(code.decode(71)), VDD)


@pytest.mark.parametrize("markers", [["bus at the low code"], ["bus at the high code", "bus at the low code"],
                                     ["bus at the low code", "bus at the low code", "bus at the high code"]])
def test_a_log_without_each_marker_once_and_in_order_fails(markers):
    text = "\n".join(line for marker in markers for line in (marker, printed(70)))
    with pytest.raises(edges.WaveformError, match="once and in order"):
        pin.bus_sections(text, ["bus at the low code", "bus at the high code"])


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
    text = bench.deck(args, (31, 32), PERIOD, 1)
    assert text.startswith("* ")
    for line in (".param code = 31", ".param code_high = 32", ".param vdd = 1.71", ".param single = 1", f".param periods = {bench.PERIODS}",
                 ".include /tmp/header.spice", ".include /tmp/cells.spice"):
        assert line in text.splitlines()
    assert "$SIGNOFF" not in text

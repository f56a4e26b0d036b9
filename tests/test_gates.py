import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, gates  # noqa: E402

STEP = 0.01
RAMP = 0.04


def wave(times, transitions, start):
    """Levels 0 and 1 with a linear ramp of width RAMP centred on each transition time."""
    points = [(times[0], start)]
    level = start
    for t in transitions:
        points += [(t - RAMP / 2, level), (t + RAMP / 2, 1 - level)]
        level = 1 - level
    points.append((times[-1], level))
    values, k = [], 0
    for t in times:
        while points[k + 1][0] < t:
            k += 1
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


# two inverters in a row: the first slow to fall, the second slow to fall too
ENTRIES = [1.0, 2.0, 3.0, 4.0]
RISE_FIRST, FALL_FIRST = 0.30, 0.15
RISE_SECOND, FALL_SECOND = 0.10, 0.25
CHAIN = [("first", "in", "mid", True), ("second", "mid", "out", True), ("both", "in", "out", False)]


def chain_waves():
    times = [STEP * k for k in range(int(5.5 / STEP) + 1)]
    mid = [t + (RISE_FIRST if k % 2 == 0 else FALL_FIRST) for k, t in enumerate(ENTRIES)]
    out = [t + (RISE_FIRST + RISE_SECOND if k % 2 == 0 else FALL_FIRST + FALL_SECOND)
           for k, t in enumerate(ENTRIES)]
    return times, {"in": wave(times, ENTRIES, 0), "mid": wave(times, mid, 1), "out": wave(times, out, 0)}


def test_each_gate_gets_its_own_rise_and_fall():
    times, waves = chain_waves()
    table = gates.gate_delays(times, waves, "in", CHAIN, 0.5)
    assert table["first"] == pytest.approx((RISE_FIRST, FALL_FIRST), abs=1e-9)
    assert table["second"] == pytest.approx((RISE_SECOND, FALL_SECOND), abs=1e-9)
    assert table["both"] == pytest.approx((RISE_FIRST + RISE_SECOND, FALL_FIRST + FALL_SECOND), abs=1e-9)


def test_polarities_follow_the_inversions():
    assert gates.polarities("in", CHAIN) == {"in": True, "mid": False, "out": True}


def test_polarities_refuse_a_gate_list_that_disagrees():
    with pytest.raises(ValueError):
        gates.polarities("in", [("first", "in", "mid", True), ("both", "in", "mid", False)])
    with pytest.raises(ValueError):
        gates.polarities("in", [("second", "mid", "out", True)])


def test_largest_difference_keeps_its_sign_in_either_order():
    slow_rise = ("slow_rise", (0.40, 0.10))
    slow_fall = ("slow_fall", (0.10, 0.50))
    for order in ([slow_rise, slow_fall], [slow_fall, slow_rise]):
        name, difference = gates.largest_difference(dict(order))
        assert name == "slow_fall"
        assert difference == pytest.approx(-0.40)
    with pytest.raises(ValueError):
        gates.largest_difference({})


def test_a_node_that_never_moves_fails():
    times, waves = chain_waves()
    waves["mid"] = [1.0] * len(times)
    with pytest.raises(edges.WaveformError):
        gates.gate_delays(times, waves, "in", CHAIN, 0.5)


def test_a_missing_or_garbled_node_fails():
    times, waves = chain_waves()
    del waves["out"]
    with pytest.raises(edges.WaveformError):
        gates.gate_delays(times, waves, "in", CHAIN, 0.5)
    times, waves = chain_waves()
    waves["mid"][200] = math.nan
    with pytest.raises(edges.WaveformError):
        gates.gate_delays(times, waves, "in", CHAIN, 0.5)


def test_the_bench_paths_agree_at_every_code():
    spec = importlib.util.spec_from_file_location("gate_bench", ROOT / "benches" / "gates.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for n in range(256):
        sense = gates.polarities("in", bench.path(n))
        assert sense["out"] is False and sense["xdut.start"] is False and sense["xdut.sum"] is True

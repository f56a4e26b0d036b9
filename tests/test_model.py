import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import code  # noqa: E402
from model import figures, loop, parameters  # noqa: E402

PERIOD_300 = 1e12 / 300e6


def bus_words(state):
    """Integer sel_a, sel_b and blend of a decoded bus state."""
    levels = code.bits(state)
    words = []
    for start, width in ((0, 9), (9, 9), (18, 16)):
        words.append(sum(bit << k for k, bit in enumerate(levels[start:start + width])))
    return words


def boundary_rows(rows):
    """States (c, 16) at the delay of code 16c + 16, linear between the rows."""
    codes = [row[0] for row in rows]
    return [[c, *(float(np.interp(16 * c + 16, codes, [row[k] for row in rows])) for k in (1, 2))]
            for c in range(15)]


def parameter_data(rows=None, offsets=None, detector=None, duty=0.5, compared_edge="rise", boundaries=None):
    rows = rows if rows is not None else [[0, 100.0, 200.0], [255, 355.0, 710.0]]
    offsets = offsets or {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    detector = detector or {"offset_ps": 0.0, "window_ps": 10.0, "offset_fall_ps": 0.0, "window_fall_ps": 10.0}
    boundaries = boundaries if boundaries is not None else boundary_rows(rows)
    return {"corner": "tt", "vdd": 1.8, "run": "test", "segment_ps": rows, "boundary_ps": boundaries,
            "offset_ps": {"300e6": offsets, "400e6": offsets}, "detector": detector,
            "fb_duty": {"300e6": duty, "400e6": duty}, "compared_edge": compared_edge}


def make_loop(**options):
    seed = options.pop("seed", 1)
    return loop.Loop(parameters.parse(parameter_data(**options)), 300e6, seed=seed)


# bus code

def bus_code(sel_a, sel_b, blend):
    return loop.bus_state(sel_a, sel_b, blend)[0]


def test_bus_code_reads_every_code_back():
    for n in range(code.CODES):
        assert bus_code(*bus_words(code.decode(n))) == n


def test_intermediate_state_counts_as_the_next_coarse_code():
    up = code.steps(15, 16)[0]
    assert up == (0, 0, 16)
    assert bus_code(*bus_words(up)) == 16
    down = code.steps(48, 47)[0]
    assert bus_code(*bus_words(down)) == 48


def test_bus_state_marks_only_the_intermediate_state():
    for n in range(code.CODES):
        assert loop.bus_state(*bus_words(code.decode(n))) == (n, None)
    for c in range(15):
        assert loop.bus_state(*bus_words(code.boundary(c))) == (16 * c + 16, c)


def test_intermediate_state_takes_its_measured_delay():
    boundaries = boundary_rows([[0, 100.0, 200.0], [255, 355.0, 710.0]])
    boundaries[4] = [4, 150.0, 290.0]
    model = make_loop(boundaries=boundaries)
    # code 80 lies at 180 and 360 ps; the state (4, 16) before the idle line moves is measured apart
    assert model.segment(80, loop.RISE) == pytest.approx(180.0)
    assert model.segment(80, loop.RISE, 4) == pytest.approx(150.0)
    assert model.segment(80, loop.FALL, 4) == pytest.approx(290.0)
    assert model.slave_delays(80, boundary=4) == pytest.approx((150.0, 290.0))
    assert model.master_delay(80, boundary=4) == pytest.approx(2 * 150 + 2 * 290)
    assert model.master_delay(80, 80, slave_boundary=4) == pytest.approx(180 + 360 + 180 + 290)


def test_garbled_bus_fails():
    sel_a, sel_b, blend = bus_words(code.decode(40))
    with pytest.raises(loop.BusError):
        bus_code(0b101111000, sel_b, blend)
    with pytest.raises(loop.BusError):
        bus_code(sel_a, 0, blend)
    with pytest.raises(loop.BusError):
        bus_code(sel_a, sel_b, 0b1011)
    with pytest.raises(loop.BusError):
        bus_code(0x1ff << 4 & 0x1ff, 0x1ff << 1 & 0x1ff, 0)


# delays

def test_master_delay_takes_rise_fall_rise_fall_with_each_offset():
    offsets = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    offsets["segment1"] = [1.0, 10.0]
    offsets["segment2"] = [0.0, 3.0]
    model = make_loop(offsets=offsets)
    # code 10: rise 110 ps, fall 220 ps
    assert model.segment(10, loop.RISE) == pytest.approx(110.0)
    assert model.segment(10, loop.FALL) == pytest.approx(220.0)
    assert model.master_delay(10) == pytest.approx(110 + 1 + 220 + 3 + 110 + 220)
    assert model.master_delay(10, factor=1.5) == pytest.approx(1.5 * 664)


def test_master_delay_from_the_falling_clock_edge_takes_fall_rise_fall_rise():
    offsets = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    offsets["segment1"] = [1.0, 10.0]
    offsets["segment4"] = [4.0, 40.0]
    model = make_loop(offsets=offsets, compared_edge="fall")
    assert model.master_delay(10) == pytest.approx(220 + 10 + 110 + 220 + 110 + 4)
    with pytest.raises(parameters.ParameterError):
        make_loop(compared_edge="both")


def test_slave_takes_segment_4_place_with_its_own_offset():
    offsets = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    offsets["slave"] = [5.0, 7.0]
    offsets["segment4"] = [100.0, 100.0]
    model = make_loop(offsets=offsets)
    # master at 10 for three segments, the slave's falling input edge at code 20 (240 ps)
    assert model.master_delay(10, slave_code=20) == pytest.approx(110 + 220 + 110 + 240 + 7)


def test_slave_edges_are_not_swapped():
    offsets = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    offsets["slave"] = [5.0, 7.0]
    rise, fall = make_loop(offsets=offsets).slave_delays(30)
    assert rise == pytest.approx(130 + 5)
    assert fall == pytest.approx(260 + 7)


def test_delay_is_linear_between_measured_codes():
    model = make_loop(rows=[[0, 100.0, 100.0], [100, 300.0, 200.0], [255, 400.0, 400.0]])
    assert model.segment(50, loop.RISE) == pytest.approx(200.0)
    assert model.segment(50, loop.FALL) == pytest.approx(150.0)
    assert model.segment(100, loop.RISE) == pytest.approx(300.0)


def test_crossing_code():
    model = make_loop()
    # rise 100 + n and fall 200 + 2n, so the master delay is 600 + 6n ps
    assert model.crossing(1803.0) == pytest.approx(200.5)
    assert model.crossing(100.0) == 0.0
    assert model.crossing(1e6) is None


# detector

def test_lock_edge_ramp_and_sign():
    model = make_loop()
    assert model.high_probability(PERIOD_300 - 20) == 1.0
    assert model.high_probability(PERIOD_300 + 20) == 0.0
    assert model.high_probability(PERIOD_300) == pytest.approx(0.5)
    assert model.high_probability(PERIOD_300 + 2.5) == pytest.approx(0.25)
    assert model.high_probability(PERIOD_300 - 2.5) == pytest.approx(0.75)


def test_detector_offset_moves_the_lock_edge_later():
    detector = {"offset_ps": 5.0, "window_ps": 10.0, "offset_fall_ps": 0.0, "window_fall_ps": 10.0}
    model = make_loop(detector=detector)
    assert model.high_probability(PERIOD_300 + 5) == pytest.approx(0.5)
    assert model.high_probability(PERIOD_300 + 2.5) == pytest.approx(0.75)


def test_fall_crossing_at_the_duty_cycle():
    detector = {"offset_ps": 0.0, "window_ps": 10.0, "offset_fall_ps": 3.0, "window_fall_ps": 4.0}
    model = make_loop(detector=detector, duty=0.4)
    fall_point = 0.6 * PERIOD_300
    assert model.high_probability(fall_point + 20) == 1.0
    assert model.high_probability(fall_point - 20) == 0.0
    assert model.high_probability(fall_point + 3) == pytest.approx(0.5)
    assert model.high_probability(fall_point + 4) == pytest.approx(0.75)
    assert model.high_probability(0.5 * PERIOD_300) == 0.0


def test_detector_repeats_every_period():
    model = make_loop()
    assert model.high_probability(2 * PERIOD_300 - 20) == 1.0
    assert model.high_probability(2 * PERIOD_300 + 20) == 0.0
    assert model.high_probability(1.5 * PERIOD_300 + 20) == 1.0
    assert model.high_probability(100.0) == 0.0


def test_duty_error_moves_the_fall_crossing():
    params = parameters.parse(parameter_data())
    model = loop.Loop(params, 300e6, duty_error=-0.02)
    assert model.high_probability(0.52 * PERIOD_300 + 1) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        loop.Loop(params, 300e6, duty_error=0.6)


def test_early_is_drawn_from_the_ramp_and_repeats_with_the_seed():
    # 2.5 ps past the lock edge of a 10 ps window reads high a quarter of the time
    first, second = make_loop(seed=7), make_loop(seed=7)
    factor = (PERIOD_300 + 2.5) / first.master_delay(0)
    runs = []
    for model in (first, second):
        model.scale = loop.Profile([(0.0, factor)])
        runs.append([model.step(0.0, 0, 0, 1, 0)[1] for _ in range(4000)])
    assert runs[0] == runs[1]
    assert sum(runs[0]) / 4000 == pytest.approx(0.25, abs=0.03)


def test_line_off_reads_low():
    model = make_loop()
    model.scale = loop.Profile([(0.0, (PERIOD_300 - 50) / model.master_delay(0))])
    assert {model.step(0.0, 0, 0, 0, 0)[1] for _ in range(50)} == {0}
    assert {model.step(0.0, 0, 0, 1, 0)[1] for _ in range(50)} == {1}


def test_profile_ramps_steps_and_holds():
    profile = loop.Profile([(100.0, 1.0), (200.0, 1.2), (200.0, 2.0)])
    assert profile(0.0) == 1.0
    assert profile(150.0) == pytest.approx(1.1)
    assert profile(200.0) == 2.0
    assert profile(1e6) == 2.0
    with pytest.raises(ValueError):
        loop.Profile([(200.0, 1.0), (100.0, 1.0)])


# summary figures

def record(t_ns, n, locked, rise, fall):
    return {"t_ns": t_ns, "code": n, "slave_code": n, "early": 0, "locked": locked, "lost": 0,
            "range_error": 0, "slave_rise_ps": rise, "slave_fall_ps": fall, "tau_ps": 0.0}


def test_summary_known_answer():
    quarter = PERIOD_300 / 4
    records = [record(1000.0, 70, 0, 800.0, 800.0), record(1500.0, 76, 1, quarter + 2, quarter - 4),
               record(1553.3, 77, 1, quarter + 6, quarter + 4), record(1606.7, 76, 1, quarter + 2, quarter - 4)]
    result = figures.summary(records, PERIOD_300)
    assert result["lock_time_us"] == pytest.approx(1.5)
    assert result["dither_codes"] == [76, 77]
    assert result["qce_rise_ps"] == pytest.approx(10 / 3)
    assert result["qce_fall_ps"] == pytest.approx(-4 / 3)
    assert result["dither_pp_ps"] == pytest.approx(8.0)
    assert result["updates"] == [[1500.0, 76], [1553.3, 77], [1606.7, 76]]


def test_dither_takes_the_worse_edge_in_either_order():
    assert figures.worse_spread([1.0, 4.0], [2.0, 10.0]) == 8.0
    assert figures.worse_spread([2.0, 10.0], [1.0, 4.0]) == 8.0


def test_summary_without_lock():
    result = figures.summary([record(10.0, 0, 0, 400.0, 400.0), record(20.0, 16, 0, 450.0, 450.0)], PERIOD_300)
    assert result["lock_time_us"] is None and result["qce_rise_ps"] is None and result["dither_pp_ps"] is None
    assert result["updates"] == [[20.0, 16]]


def test_garbled_records_fail():
    good = record(10.0, 0, 0, 400.0, 400.0)
    with pytest.raises(figures.RecordError):
        figures.summary([], PERIOD_300)
    with pytest.raises(figures.RecordError):
        figures.summary([{k: v for k, v in good.items() if k != "tau_ps"}], PERIOD_300)
    with pytest.raises(figures.RecordError):
        figures.summary([good, {**good, "slave_rise_ps": float("nan"), "t_ns": 20.0}], PERIOD_300)
    with pytest.raises(figures.RecordError):
        figures.summary([good, good], PERIOD_300)


# parameter file

def test_parameter_file_loads(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(parameter_data()))
    loaded = parameters.load(path)
    assert list(loaded.codes) == [0, 255]
    assert loaded.duty_at(400e6) == 0.5
    with pytest.raises(parameters.ParameterError):
        loaded.offsets_at(350e6)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "segment_ps": [[0, 1')
    with pytest.raises(parameters.ParameterError):
        parameters.load(garbled)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("detector"),
    lambda d: d["segment_ps"].pop(),
    lambda d: d["segment_ps"].insert(1, [200, 1.0, 1.0]),
    lambda d: d["segment_ps"][0].__setitem__(1, float("nan")),
    lambda d: d["segment_ps"][0].__setitem__(2, -5.0),
    lambda d: d["segment_ps"][0].__setitem__(0, 0.5),
    lambda d: d["offset_ps"]["300e6"].pop("slave"),
    lambda d: d["offset_ps"]["400e6"].__setitem__("segment1", [1.0]),
    lambda d: d["fb_duty"].__setitem__("300e6", 1.2),
    lambda d: d["fb_duty"].pop("400e6"),
    lambda d: d["detector"].__setitem__("window_ps", -1.0),
    lambda d: d["detector"].__setitem__("offset_ps", "0"),
    lambda d: d.__setitem__("offset_ps", {"fast": d["offset_ps"]["300e6"]}),
    lambda d: d.pop("boundary_ps"),
    lambda d: d["boundary_ps"].pop(3),
    lambda d: d["boundary_ps"].append([3, 1.0, 1.0]),
    lambda d: d["boundary_ps"].append([15, 1.0, 1.0]),
    lambda d: d["boundary_ps"][2].__setitem__(1, -1.0),
    lambda d: d["boundary_ps"][2].__setitem__(0, 2.5),
])
def test_bad_parameters_fail(change):
    data = parameter_data(rows=[[0, 100.0, 200.0], [100, 200.0, 300.0], [255, 355.0, 710.0]])
    change(data)
    with pytest.raises(parameters.ParameterError):
        parameters.parse(data)


# whole run

def run_model(*options):
    return subprocess.run([sys.executable, "-m", "model.run", *options], cwd=ROOT, capture_output=True, text=True)


def test_run_fails_on_a_missing_or_garbled_parameter_file(tmp_path):
    missing = run_model("--params", str(tmp_path / "none.json"), "--fclk", "300e6", "--build",
                        str(tmp_path / "build"), "--json", str(tmp_path / "out.json"))
    assert missing.returncode != 0 and not (tmp_path / "out.json").exists()
    garbled = tmp_path / "garbled.json"
    garbled.write_text("corner = tt\n")
    result = run_model("--params", str(garbled), "--fclk", "300e6", "--build", str(tmp_path / "build"),
                       "--json", str(tmp_path / "out.json"))
    assert result.returncode != 0 and not (tmp_path / "out.json").exists()


def test_run_from_a_preset_walks_to_the_crossing(tmp_path):
    # one segment 400 + 3n ps each edge: 4 d(n) = T at n = 144.4 at 300 MHz
    params = tmp_path / "p.json"
    params.write_text(json.dumps(parameter_data(rows=[[0, 400.0, 400.0], [255, 1165.0, 1165.0]])))
    out = tmp_path / "out.json"
    result = run_model("--params", str(params), "--fclk", "300e6", "--build", str(tmp_path / "build"),
                       "--json", str(out), "--start", "140", "--cycles", "80", "--seed", "3")
    assert result.returncode == 0, result.stderr
    data = json.loads(out.read_text())
    summary = data["summary"]
    codes = [n for _, n in summary["updates"]]
    assert codes[:5] == [140, 141, 142, 143, 144]
    assert summary["dither_codes"] == [144, 145]
    assert len(data["records"]) == 80
    # slave 400 + 3n ps against T/4 = 833.3 ps: 832 and 835 ps at the dither codes
    assert -1.4 < summary["qce_rise_ps"] < 1.7
    assert summary["qce_rise_ps"] == pytest.approx(summary["qce_fall_ps"])
    assert summary["cpu_s"] > 0


# characterization sweep

def test_sweep_expectation_of_a_clean_and_a_mixed_transition():
    assert figures.sweep_expectation([1.0, 1.0, 0.0, 0.0], 40, 31) == ((42, 42), (2, 2))
    # one code at even odds: 31 samples never come out all one way, 3 samples can
    assert figures.sweep_expectation([1.0, 1.0, 0.5, 0.0, 0.0], 10, 31) == ((12, 13), (3, 3))
    assert figures.sweep_expectation([1.0, 1.0, 0.5, 0.0, 0.0], 10, 3) == ((12, 13), (2, 3))


def test_sweep_without_a_high_to_low_transition():
    assert figures.sweep_expectation([0.0, 0.0, 1.0, 1.0], 0, 15) is None
    assert figures.sweep_expectation([1.0, 1.0, 1.0], 0, 15) is None

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import match as bench  # noqa: E402
from measure import edges, match  # noqa: E402

PERIOD = 1 / 300e6
VDD = 1.8


def delays(slave=(830e-12, 845e-12)):
    """Master segments whose rising delays average 815 ps and falling delays 855 ps."""
    return {"segment1": (800e-12, 840e-12), "segment2": (810e-12, 850e-12), "segment3": (820e-12, 860e-12),
            "segment4": (830e-12, 870e-12), "slave": slave}


# slave error

def test_known_answer():
    # 830 - 815 on the rising edge, 845 - 855 on the falling edge
    rise, fall = match.slave_errors(delays())
    assert rise == pytest.approx(15e-12, abs=1e-15)
    assert fall == pytest.approx(-10e-12, abs=1e-15)
    assert match.worse(rise, fall) == pytest.approx(15e-12, abs=1e-15)


def test_segment_means():
    means = match.segment_means(delays())
    assert means["segment1"] == pytest.approx(820e-12)
    assert means["segment4"] == pytest.approx(850e-12)
    assert means["slave"] == pytest.approx(837.5e-12)


@pytest.mark.parametrize("slave, expected", [
    ((795e-12, 860e-12), -20e-12),
    ((820e-12, 835e-12), -20e-12),
    ((840e-12, 850e-12), 25e-12),
    ((810e-12, 885e-12), 30e-12),
])
def test_worse_edge_in_both_orders(slave, expected):
    assert match.worse(*match.slave_errors(delays(slave))) == pytest.approx(expected, abs=1e-15)


def test_worse_keeps_the_sign_and_takes_rise_on_a_tie():
    assert match.worse(3.0, -7.0) == -7.0
    assert match.worse(-7.0, 3.0) == -7.0
    assert match.worse(-4.0, 4.0) == -4.0


@pytest.mark.parametrize("change", [
    lambda table: table.pop("segment3"),
    lambda table: table.pop("slave"),
    lambda table: table.update(segment2=(810e-12,)),
    lambda table: table.update(segment2=(810e-12, 850e-12, 860e-12)),
    lambda table: table.update(segment4=(math.nan, 870e-12)),
    lambda table: table.update(slave=(830e-12, math.inf)),
    lambda table: table.update(segment1=(None, 840e-12)),
    lambda table: table.update(segment1=("8e-10", 840e-12)),
    lambda table: table.update(slave=(-830e-12, 845e-12)),
    lambda table: table.update(slave=(0.0, 845e-12)),
])
def test_missing_or_garbled_delays_fail(change):
    table = delays()
    change(table)
    with pytest.raises(ValueError):
        match.slave_errors(table)
    with pytest.raises(ValueError):
        match.segment_means(table)


# edge pairing

def square(times, first_rise, high, period):
    """Wave of 20 ps edges rising at first_rise + k period and high for high seconds."""
    values = []
    for t in times:
        phase = (t - first_rise) % period if t >= first_rise else -1.0
        up = min(1.0, phase / 20e-12) if phase >= 0 else 0.0
        down = min(1.0, max(0.0, (phase - high) / 20e-12)) if phase >= 0 else 0.0
        values.append(VDD * (up - down) if phase >= 0 else 0.0)
    return values


def test_edge_delays_known_answer():
    times = [k * 5e-12 for k in range(2000)]
    entry = square(times, 1e-9, 1.5e-9, 3e-9)
    # the output falls 600 ps after each rising input and rises 650 ps after each falling input
    exit_wave = [VDD - v for v in square(times, 1.6e-9, 1.55e-9, 3e-9)]
    rise, fall = match.edge_delays(times, entry, exit_wave, VDD / 2, 3.5e-9)
    assert rise == pytest.approx(600e-12, abs=1e-13)
    assert fall == pytest.approx(650e-12, abs=1e-13)


def test_an_output_that_never_moves_fails():
    times = [k * 5e-12 for k in range(2000)]
    entry = square(times, 1e-9, 1.5e-9, 3e-9)
    with pytest.raises(edges.WaveformError):
        match.edge_delays(times, entry, [VDD] * len(times), VDD / 2, 3.5e-9)


def test_a_nan_sample_fails():
    times = [k * 5e-12 for k in range(2000)]
    entry = square(times, 1e-9, 1.5e-9, 3e-9)
    exit_wave = [VDD - v for v in square(times, 1.6e-9, 1.55e-9, 3e-9)]
    exit_wave[900] = math.nan
    with pytest.raises(edges.WaveformError):
        match.edge_delays(times, entry, exit_wave, VDD / 2, 3.5e-9)


def test_an_edge_still_in_the_segment_at_the_end_of_its_window_fails():
    times = [k * 5e-12 for k in range(2000)]
    entry = square(times, 1e-9, 1.5e-9, 3e-9)
    exit_wave = [VDD - v for v in square(times, 1.6e-9, 1.55e-9, 3e-9)]
    # the rising edge enters at 4 ns and leaves at 4.6 ns, the falling one leaves at 6.15 ns
    assert match.edge_delays(times, entry, exit_wave, VDD / 2, 3.5e-9, 6.2e-9)[1] == pytest.approx(650e-12, abs=1e-13)
    with pytest.raises(edges.WaveformError, match="after"):
        match.edge_delays(times, entry, exit_wave, VDD / 2, 3.5e-9, 6.1e-9)
    with pytest.raises(edges.WaveformError, match="rising"):
        match.edge_delays(times, entry, exit_wave, VDD / 2, 3.5e-9, 4.5e-9)


@pytest.mark.parametrize("errors, expected", [
    ({126: 4e-12, 127: -9e-12}, (127, -9e-12)),
    ({126: -9e-12, 127: 4e-12}, (126, -9e-12)),
    ({127: 6e-12, 126: -6e-12}, (126, -6e-12)),
])
def test_worse_code_in_both_orders(errors, expected):
    assert match.worse_code(errors) == expected


def test_worse_code_of_nothing_fails():
    with pytest.raises(ValueError):
        match.worse_code({})


# bus of the pair

def pwl_points(line):
    words = line[line.index("(") + 1:line.rindex(")")].split()
    return [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]


def test_bus_moves_only_the_bits_that_differ_and_in_the_decoder_order():
    period = 1 / 300e6
    # 127 is (7, 15): line A at stage 4, line B at stage 3, one slice on B; 128 is (8, 0): line B
    # moves to stage 4 only after the last slice has left it
    nodes, sources = bench.bus((127, 128), period, VDD)
    moving = {line.split()[0][len("Vbus_"):]: pwl_points(line) for line in sources}
    assert sorted(moving) == ["blend0", "sel_b3"]
    assert nodes[bench.loop.BUS.index("sel_b3")] == "bus_sel_b3"
    assert nodes[bench.loop.BUS.index("sel_a4")] == "vdd" and nodes[bench.loop.BUS.index("sel_a3")] == "0"
    change = bench.CHANGE_PERIODS * period
    edge = bench.loop.BRIDGE_EDGE
    for name, moved in (("blend0", change), ("sel_b3", change + bench.STEP_GAP)):
        assert moving[name][0] == (0.0, VDD)
        assert moving[name][-2] == pytest.approx((moved, VDD), abs=1e-15)
        assert moving[name][-1] == pytest.approx((moved + edge, 0.0), abs=1e-15)


def test_bus_within_a_coarse_code_moves_one_slice_at_once():
    _, sources = bench.bus((126, 127), 1 / 300e6, VDD)
    assert [line.split()[0] for line in sources] == ["Vbus_blend1"]


def test_bus_of_one_code_moves_nothing():
    nodes, sources = bench.bus((126, 126), 1 / 300e6, VDD)
    assert sources == [] and set(nodes) == {"vdd", "0"}


# the bench, with a stand-in for ngspice that copies a prepared waveform

MASTER_DELAYS = {name: (835e-12, 835e-12) for name in ("segment1", "segment2", "segment3", "segment4")}


def ramps(times, crossings, start_high):
    """Levels of a wave with 20 ps ramps that cross mid-supply at the given times, in turn."""
    values = []
    for t in times:
        level, direction = (1.0, -1.0) if start_high else (0.0, 1.0)
        for crossing in crossings:
            level += direction * min(1.0, max(0.0, (t - crossing + 10e-12) / 20e-12))
            direction = -direction
        values.append(VDD * level)
    return values


def chain_waves(first=None, second=None):
    """Columns of the bench's probes: strobe clock, three master taps, fb, strobe and the slave's
    output. Each segment takes its (rise, fall) delay from first for an edge that enters before the
    bus moves and from second for one that enters after it; by default every segment is 835 ps."""
    first = first or {**MASTER_DELAYS, "slave": (835e-12, 835e-12)}
    second = second or first
    change = bench.CHANGE_PERIODS * PERIOD
    times = [k * 5e-12 for k in range(int(bench.STOP_PERIODS * PERIOD / 5e-12))]
    columns = []
    for origin, chain in ((0.5, ["segment1", "segment2", "segment3", "segment4"]), (0.625, ["slave"])):
        edges_in = [((origin + k / 2) * PERIOD, k % 2 == 0) for k in range(8)]
        columns.append(ramps(times, [t for t, _ in edges_in], False))
        for index, name in enumerate(chain):
            edges_in = [(t + (first if t < change else second)[name][0 if rising else 1], not rising)
                        for t, rising in edges_in]
            columns.append(ramps(times, [t for t, _ in edges_in], index % 2 == 0))
    return times, columns


def write_wave(path, times, waves):
    with open(path, "w") as stream:
        for k, t in enumerate(times):
            stream.write(" ".join(f"{t:.6e} {wave[k]:.6e}" for wave in waves) + "\n")


def write_case(folder, pairs, corner="tt"):
    (folder / f"model_{corner}.json").write_text(json.dumps(
        {"run": "make model-cases, model bench at tt with both lock points", "lock_pair": pairs}))


def run_bench(tmp_path, text, pairs=None):
    """Run the bench with a stand-in for ngspice that writes text as the waveform, or none where text is
    None, and a case file that holds pairs."""
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    if text is None:
        stand_in.write_text("#!/bin/sh\n")
    else:
        (tmp_path / "prepared.data").write_text(text)
        stand_in.write_text(f"#!/bin/sh\ncp {tmp_path / 'prepared.data'} match.data\n")
    stand_in.chmod(0o755)
    cases = tmp_path / "cases"
    cases.mkdir()
    write_case(cases, {"300e6": [126, 127]} if pairs is None else pairs)
    environment = dict(os.environ, PATH=f"{stand_in.parent}:{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_FCLK"):
        environment.pop(name, None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "match.py"), "--header", "header.spice",
                           "--cells", "cells.spice", "--dir", str(tmp_path), "--cases", str(cases)],
                          capture_output=True, text=True, env=environment)


def figures_of(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def prepared(tmp_path, first=None, second=None):
    times, waves = chain_waves(first, second)
    path = tmp_path / "wave.txt"
    write_wave(path, times, waves)
    return path.read_text()


def test_bench_prints_the_figures(tmp_path):
    done = run_bench(tmp_path, prepared(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert figures["code_low"] == "126" and figures["code_high"] == "127"
    assert float(figures["slave_error_ps"]) == pytest.approx(0, abs=0.1)
    assert float(figures["segment4_high_ps"]) == pytest.approx(835, abs=0.1)
    assert float(figures["slave_low_ps"]) == pytest.approx(835, abs=0.1)
    assert "codes from the model's dither pair from reset in" in done.stdout


# the slave +10/-5 ps off the master at the first code and -5/+17 ps at the second
SLAVE_FIRST = {**MASTER_DELAYS, "slave": (845e-12, 830e-12)}
SLAVE_SECOND = {**MASTER_DELAYS, "slave": (830e-12, 852e-12)}


@pytest.mark.parametrize("first, second, worse_code, rise, fall, worst", [
    (SLAVE_FIRST, SLAVE_SECOND, 127, 10, 17, 17),
    (SLAVE_SECOND, SLAVE_FIRST, 126, 10, 17, 17),
])
def test_bench_reports_each_code_and_the_worse_in_both_orders(tmp_path, first, second, worse_code, rise, fall, worst):
    done = run_bench(tmp_path, prepared(tmp_path, first, second))
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    low, high = (10, -5), (-5, 17)
    if first is SLAVE_SECOND:
        low, high = high, low
    assert float(figures["slave_error_low_rise_ps"]) == pytest.approx(low[0], abs=0.1)
    assert float(figures["slave_error_low_fall_ps"]) == pytest.approx(low[1], abs=0.1)
    assert float(figures["slave_error_high_rise_ps"]) == pytest.approx(high[0], abs=0.1)
    assert float(figures["slave_error_high_fall_ps"]) == pytest.approx(high[1], abs=0.1)
    assert int(figures["worse_code"]) == worse_code
    assert float(figures["slave_error_rise_ps"]) == pytest.approx(rise, abs=0.1)
    assert float(figures["slave_error_fall_ps"]) == pytest.approx(fall, abs=0.1)
    assert float(figures["slave_error_ps"]) == pytest.approx(worst, abs=0.1)


@pytest.mark.parametrize("text", [
    None,
    "",
    "1e-12 0.0 1e-12\n2e-12 0.0 2e-12\n",
    "0 0 0 0 0 0 0 0 0 0 0 0 0 nan\n" * 3,
])
def test_bench_stops_on_a_missing_or_garbled_waveform(tmp_path, text):
    done = run_bench(tmp_path, text)
    assert done.returncode != 0
    assert "match:" in done.stderr


def test_bench_stops_on_a_dead_slave(tmp_path):
    times, waves = chain_waves()
    waves[-1] = [VDD] * len(times)
    path = tmp_path / "wave.txt"
    write_wave(path, times, waves)
    done = run_bench(tmp_path, path.read_text())
    assert done.returncode != 0
    assert "match:" in done.stderr


def test_bench_stops_where_the_second_code_has_no_edge_left(tmp_path):
    # a run cut short after the bus moved: the second code's edges never leave segment 1
    text = prepared(tmp_path)
    lines = text.splitlines()
    cut = "\n".join(lines[:int(len(lines) * 3.3 / bench.STOP_PERIODS)]) + "\n"
    done = run_bench(tmp_path, cut)
    assert done.returncode != 0
    assert "left before the end" in done.stderr


def test_bench_stops_without_a_pair(tmp_path):
    done = run_bench(tmp_path, prepared(tmp_path), pairs={"400e6": [70, 71]})
    assert done.returncode != 0
    assert "no lock pair" in done.stderr


# lock pair from a parameter file

def test_lock_pair_known_answer(tmp_path):
    write_case(tmp_path, {"300e6": [126, 127], "400e6": [70, 71]})
    pair, source = bench.lock_pair("tt", 400e6, tmp_path)
    assert pair == (70, 71)
    assert "model_tt.json" in source and "dither pair" in source
    assert bench.lock_pair("tt", 300e6, tmp_path)[0] == (126, 127)


@pytest.mark.parametrize("pairs", [{"300e6": [126, 127]}, {"400e6": [71, 70]}, {"400e6": [71]},
                                   {"400e6": [70.0, 71.0]}, {"400e6": [255, 256]}, {"400e6": "70 71"}])
def test_lock_pair_missing_or_garbled_fails(tmp_path, pairs):
    write_case(tmp_path, pairs)
    with pytest.raises(SystemExit):
        bench.lock_pair("tt", 400e6, tmp_path)


def test_lock_pair_of_a_file_that_names_no_run_fails(tmp_path):
    (tmp_path / "model_tt.json").write_text(json.dumps({"lock_pair": {"400e6": [70, 71]}}))
    with pytest.raises(SystemExit, match="what run"):
        bench.lock_pair("tt", 400e6, tmp_path)


def test_lock_pair_without_a_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.lock_pair("unmeasured", 400e6, tmp_path)

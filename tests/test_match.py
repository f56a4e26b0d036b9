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


# the bench, with a stand-in for ngspice that copies a prepared waveform

def chain_waves():
    """Columns of the bench's probes: strobe clock and strobe, every segment 835 ps on both edges."""
    times = [k * 10e-12 for k in range(int(bench.STOP_PERIODS * PERIOD / 10e-12))]
    waves = []
    for first, count in ((0.5 * PERIOD, 5), (0.625 * PERIOD, 2)):
        for stage in range(count):
            wave = square(times, first + stage * 835e-12, PERIOD / 2, PERIOD)
            waves.append([VDD - v for v in wave] if stage % 2 else wave)
    return times, waves


def write_wave(path, times, waves):
    with open(path, "w") as stream:
        for k, t in enumerate(times):
            stream.write(" ".join(f"{t:.6e} {wave[k]:.6e}" for wave in waves) + "\n")


def run_bench(tmp_path, text):
    """Run the bench with a stand-in for ngspice that writes text as the waveform, or none where text is None."""
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    if text is None:
        stand_in.write_text("#!/bin/sh\n")
    else:
        (tmp_path / "prepared.data").write_text(text)
        stand_in.write_text(f"#!/bin/sh\ncp {tmp_path / 'prepared.data'} match.data\n")
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{stand_in.parent}:{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_FCLK"):
        environment.pop(name, None)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "match.py"), "--header", "header.spice",
                           "--cells", "cells.spice", "--dir", str(tmp_path)],
                          capture_output=True, text=True, env=environment)


def test_bench_prints_the_figures(tmp_path):
    times, waves = chain_waves()
    path = tmp_path / "wave.txt"
    write_wave(path, times, waves)
    done = run_bench(tmp_path, path.read_text())
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["slave_error_ps"]) == pytest.approx(0, abs=0.1)
    assert float(figures["segment4_ps"]) == pytest.approx(835, abs=0.1)
    assert float(figures["slave_ps"]) == pytest.approx(835, abs=0.1)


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


# lock pair from a parameter file

def write_case(folder, pairs, corner="tt"):
    (folder / f"model_{corner}.json").write_text(json.dumps(
        {"run": "make model-cases, model bench at tt with both lock points", "lock_pair": pairs}))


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

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise as noise_bench  # noqa: E402
from measure import edges, noise  # noqa: E402

BOLTZMANN = 1.380649e-23


def flat(value, start=0.0, stop=100e-12, points=5):
    step = (stop - start) / (points - 1)
    return [(start + k * step, value) for k in range(points)]


def test_white_noise_constant_sensitivity():
    # 4kT/R one-sided from 1 kohm at 300 K, 1 ps/fC for 100 ps: two-sided 2kT/R times h^2 times T
    density = 4 * BOLTZMANN * 300 / 1e3
    variance = noise.node_variance(flat(density), [(50e-12, 1e-12 / 1e-15)])
    assert variance == pytest.approx(2 * BOLTZMANN * 300 / 1e3 * 1e6 * 100e-12, rel=1e-9)
    assert math.sqrt(variance) == pytest.approx(28.78e-15, rel=1e-3)


def test_one_sided_density_is_halved():
    # the same figure from the one-sided density taken as two-sided would be twice as large
    variance = noise.node_variance(flat(2.0), [(0.0, 1.0)])
    assert variance == pytest.approx(100e-12)


def test_linear_density_and_sensitivity():
    # S = t and h = t over [0, 1]: integral of t^3 / 2 is 1/8
    variance = noise.node_variance([(0.0, 0.0), (1.0, 1.0)], [(0.0, 0.0), (1.0, 1.0)])
    assert variance == pytest.approx(1 / 8)


def test_sensitivity_held_outside_its_samples():
    variance = noise.node_variance(flat(2.0, points=3), [(40e-12, 3.0), (60e-12, 3.0)])
    assert variance == pytest.approx(9 * 100e-12)


def test_nodes_add():
    table = {"a": flat(2.0), "b": flat(8.0)}
    variances = noise.edge_variances(table, {"a": [(0.0, 1.0)], "b": [(0.0, 0.5)]})
    assert variances["a"] == pytest.approx(100e-12)
    assert variances["b"] == pytest.approx(100e-12)
    blocks = noise.by_block(variances, {"a": "lines", "b": "lines"})
    assert blocks == {"lines": pytest.approx(200e-12)}


def test_shares():
    assert noise.shares({"lines": 3.0, "receiver": 1.0}) == {"lines": 75.0, "receiver": 25.0}


@pytest.mark.parametrize("rise, fall, expected", [(1.2, 0.7, ("rise", 1.2)), (0.7, 1.2, ("fall", 1.2))])
def test_worse_edge_either_order(rise, fall, expected):
    assert noise.worse_edge(rise, fall) == expected


def test_worse_edge_refuses_nan():
    with pytest.raises(noise.NoiseError):
        noise.worse_edge(float("nan"), 1.0)


def test_node_without_sensitivity_fails():
    with pytest.raises(noise.NoiseError, match="b"):
        noise.edge_variances({"a": flat(1.0), "b": flat(1.0)}, {"a": [(0.0, 1.0)]})


def test_sensitivity_without_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.edge_variances({"a": flat(1.0)}, {"a": [(0.0, 1.0)], "b": [(0.0, 1.0)]})


@pytest.mark.parametrize("table", [[], [(0.0, 1.0)], [(0.0, 1.0), (1e-12, float("nan"))],
                                   [(0.0, 1.0), (0.0, 1.0)], [(0.0, -1.0), (1e-12, 1.0)]])
def test_garbled_noise_table_fails(table):
    with pytest.raises(noise.NoiseError):
        noise.node_variance(table, [(0.0, 1.0)])


@pytest.mark.parametrize("sensitivity", [[], [(0.0, float("inf"))], [(1.0, 1.0), (0.5, 1.0)]])
def test_garbled_sensitivity_fails(sensitivity):
    with pytest.raises(noise.NoiseError):
        noise.node_variance(flat(1.0), sensitivity)


def test_no_nodes_fails():
    with pytest.raises(noise.NoiseError):
        noise.edge_variances({}, {})


# the bench's reading of ngspice's output

sys.path.insert(0, str(ROOT / "benches"))
import noise as bench  # noqa: E402


TWO_FREQUENCIES = ("noise_point 0 1e+09\nonoise_spectrum = 2e-12\nnoise_point 0 1e+06\nonoise_spectrum = 5e-12\n"
                   "noise_point 1 1e+09\nonoise_spectrum = 3e-12\nnoise_point 1 1e+06\nonoise_spectrum = 7e-12\n"
                   "noise_done\n")


def test_bench_reads_noise_points():
    assert bench.read_noise(TWO_FREQUENCIES, 2) == pytest.approx([4e-24, 9e-24])
    assert bench.read_noise(TWO_FREQUENCIES, 2, 1e6) == pytest.approx([25e-24, 49e-24])


@pytest.mark.parametrize("text", ["noise_point 0 1e+09\nonoise_spectrum = 2e-12\nnoise_done\n",
                                  "noise_point 0 1e+09\nonoise_spectrum = 2e-12\nnoise_point 1 1e+09\n"
                                  "onoise_spectrum = 3e-12\n",
                                  "noise_point 0 1e+09\nonoise_spectrum = nonsense\nnoise_point 1 1e+09\n"
                                  "onoise_spectrum = 3e-12\nnoise_done\n", ""])
def test_bench_refuses_missing_or_garbled_noise(text):
    with pytest.raises(noise.NoiseError):
        bench.read_noise(text, 2)


def test_bench_refuses_a_missing_frequency():
    with pytest.raises(noise.NoiseError):
        bench.read_noise(TWO_FREQUENCIES.replace("1e+06", "1e+07"), 2, 1e6)


def test_flicker_corner_known_answer():
    # S(1 MHz) five times the white density puts the corner at 4 MHz
    assert noise.flicker_corner(5e-24, 1e-24, 1e6) == pytest.approx(4e6)
    assert noise.flicker_corner(1e-24, 1e-24, 1e6) == 0


def test_flicker_share_known_answer():
    # 100 ps edge, 4 MHz corner, down to 1 kHz: 2 * 1e-10 * 4e6 * ln(1e10 / 1e3)
    assert noise.flicker_share(1e-10, 4e6, 1e3) == pytest.approx(8e-4 * math.log(1e7))
    # twice the edge width: twice the share, less the shorter span of frequencies
    assert noise.flicker_share(2e-10, 4e6, 1e3) == pytest.approx(1.6e-3 * math.log(5e6))


@pytest.mark.parametrize("arguments", [(0.0, 1e-24, 1e6), (5e-24, float("nan"), 1e6), (5e-24, 1e-24, -1)])
def test_flicker_corner_refuses_garbled_input(arguments):
    with pytest.raises(noise.NoiseError):
        noise.flicker_corner(*arguments)


@pytest.mark.parametrize("arguments", [(0.0, 4e6, 1e3), (1e-10, -1.0, 1e3), (1e-10, 4e6, 1e11)])
def test_flicker_share_refuses_garbled_input(arguments):
    with pytest.raises(noise.NoiseError):
        noise.flicker_share(*arguments)


def strobe_path(period, latency, count=6, vdd=1.8):
    """Strobe edge starts and an output that follows each of them, same direction, latency later."""
    starts = [(period * (k + 0.5), period * (k + 1)) for k in range(count)]
    flat_starts = [t for pair in starts for t in pair]
    times, values, level = [0.0], [0.0], 0
    for t in flat_starts:
        edge = t + latency
        times += [edge - 5e-12, edge + 5e-12]
        values += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    times.append(period * (count + 2))
    values.append(level * vdd)
    return times, values, flat_starts


@pytest.mark.parametrize("share", [0.3, 0.5012, 0.7])
def test_output_edge_paired_with_its_own_strobe_edge(share):
    period = 2.5e-9
    times, values, starts = strobe_path(period, share * period)
    found = noise_bench.output_times(times, values, starts, 1.8, period / 4)
    assert [t - start for (t, _), start in zip(found, starts)] == pytest.approx([share * period] * len(starts),
                                                                                 abs=1e-13)
    assert [direction for _, direction in found] == [True, False] * (len(starts) // 2)


def test_output_pairing_with_no_output_fails():
    period = 2.5e-9
    times, values, starts = strobe_path(period, 0.4 * period)
    with pytest.raises(edges.WaveformError):
        noise_bench.output_times(times, values, starts + [times[-1]], 1.8, period / 4)
    with pytest.raises(edges.WaveformError):
        noise_bench.output_times(times[:1], values[:1], starts, 1.8, period / 4)

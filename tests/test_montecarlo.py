import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mismatch, montecarlo, parameters  # noqa: E402
from model.loop import Loop  # noqa: E402

PERIOD = 1 / 300e6
VDD = 1.8
# (rise, fall) of each segment's input edge, ps
DELAYS = {"segment1": (830.0, 840.0), "segment2": (825.0, 845.0), "segment3": (835.0, 838.0),
          "segment4": (828.0, 850.0), "slave": (840.0, 826.0)}


# a match run folder written by hand

def wave(times, crossings, start_high):
    """Levels of a wave with 20 ps ramps that cross mid-supply at the given times, in turn."""
    values = []
    for t in times:
        level, direction = (1.0, -1.0) if start_high else (0.0, 1.0)
        for crossing in crossings:
            level += direction * min(1.0, max(0.0, (t - crossing + 10e-12) / 20e-12))
            direction = -direction
        values.append(VDD * level)
    return values


def chain(first, delays, later=None, change=math.inf):
    """Crossing times at each node of a chain of inverting segments, from an input that rises first.
    An edge that enters a segment after change takes its delay from later."""
    later = later or delays
    nodes = [first]
    for index, (early, late) in enumerate(zip(delays, later)):
        # the input of an odd segment starts low, so its even crossings rise
        rising = [(k % 2 == 0) == (index % 2 == 0) for k in range(len(first))]
        nodes.append([t + (early if t < change else late)[0 if up else 1] * 1e-12
                      for t, up in zip(nodes[-1], rising)])
    return nodes


def slave_error(delays):
    return [delays["slave"][edge] - sum(delays[name][edge] for name in mismatch.SEGMENTS[:4]) / 4 for edge in (0, 1)]


def write_sample(folder, delays=DELAYS, seed=1, logged=None, second=None):
    """A sample folder as signoff leaves it: header, the bench's log and its waveform. The second code's
    delays are those of the first unless given."""
    second = second or delays
    folder.mkdir(parents=True)
    bench = mismatch.match_bench()
    change = bench.CHANGE_PERIODS * PERIOD
    strobe = [(k + offset) * PERIOD for k in range(5) for offset in (0.1, 0.6)]
    master = chain(strobe, [delays[name] for name in mismatch.SEGMENTS[:4]],
                   [second[name] for name in mismatch.SEGMENTS[:4]], change)
    slave = chain(strobe, [delays["slave"]], [second["slave"]], change)
    times = [k * 5e-12 for k in range(int(bench.STOP_PERIODS * PERIOD / 5e-12))]
    columns = [wave(times, crossings, index % 2 == 1) for index, crossings in enumerate(master)]
    columns += [wave(times, slave[0], False), wave(times, slave[1], True)]
    with open(folder / "match.data", "w") as stream:
        for k, t in enumerate(times):
            stream.write(" ".join(f"{t:.9e} {column[k]:.6e}" for column in columns) + "\n")
    (folder / "header.spice").write_text(f"* tt fclk=300000000.0 sample 1\n.option seed={seed} \n.temp 25\n"
                                         ".param vdd=1.8\n.param fclk=300000000.0\n")
    logged = logged or slave_error(delays) + slave_error(second)
    (folder / "command.log").write_text("code_low = 131\ncode_high = 132\n" + "".join(
        f"slave_error_{label}_{edge}_ps = {logged[2 * index + k]:.4g}\n" for index, label in enumerate(("low", "high"))
        for k, edge in enumerate(("rise", "fall"))) + "cpu_min = 0.9\n")


def test_sample_folder_known_answer(tmp_path):
    write_sample(tmp_path / "tt_fclk_300000000.0_sample_4", seed=4)
    sample = mismatch.read_sample(tmp_path / "tt_fclk_300000000.0_sample_4", mismatch.match_bench())
    assert sample["seed"] == 4 and sample["code"] == (131, 132)
    for name, (rise, fall) in DELAYS.items():
        assert sample["delay_ps"][name] == pytest.approx([rise, fall], abs=0.01)


def test_sample_folder_takes_the_mean_of_the_two_codes(tmp_path):
    # the second code is 4 ps longer in segment 2 on the rising edge and 6 ps shorter in the slave on
    # the falling edge
    second = {**DELAYS, "segment2": (829.0, 845.0), "slave": (840.0, 820.0)}
    write_sample(tmp_path / "tt_sample_1", second=second)
    sample = mismatch.read_sample(tmp_path / "tt_sample_1", mismatch.match_bench())
    assert sample["delay_ps"]["segment2"] == pytest.approx([827.0, 845.0], abs=0.01)
    assert sample["delay_ps"]["slave"] == pytest.approx([840.0, 823.0], abs=0.01)
    assert sample["delay_ps"]["segment1"] == pytest.approx([830.0, 840.0], abs=0.01)


@pytest.mark.parametrize("logged", [[-17.25, 10.5, 10.5, -17.25], [10.5, -17.25, -17.25, 10.5]])
def test_sample_folder_whose_log_disagrees_fails(tmp_path, logged):
    # the log of a sample with the slave's edges the other way round (10.5 and -17.25 ps) at one code
    write_sample(tmp_path / "run_sample_1", logged=logged)
    with pytest.raises(mismatch.MismatchError, match="slave error"):
        mismatch.read_sample(tmp_path / "run_sample_1", mismatch.match_bench())


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "match.data").unlink(),
    lambda folder: (folder / "match.data").write_text("0 1 2\n"),
    lambda folder: (folder / "command.log").write_text("code_low = 131\ncode_high = 132\ncpu_min = 0.9\n"),
    lambda folder: (folder / "command.log").write_text("code_low = 131\nslave_error_low_rise_ps = fast\n"),
    lambda folder: (folder / "command.log").write_text(
        (folder / "command.log").read_text().replace("slave_error_high_fall_ps", "slave_error_fall_ps")),
    lambda folder: (folder / "header.spice").write_text(".param vdd=1.8\n.param fclk=300000000.0\n"),
])
def test_missing_or_garbled_sample_folder_fails(tmp_path, damage):
    folder = tmp_path / "run_sample_1"
    write_sample(folder)
    damage(folder)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_sample(folder, mismatch.match_bench())


def test_run_with_too_few_or_repeated_samples_fails(tmp_path):
    for k in (1, 2, 3):
        write_sample(tmp_path / f"tt_sample_{k}", seed=k)
    assert list(mismatch.read_run(tmp_path)) == [1, 2, 3]
    with pytest.raises(mismatch.MismatchError, match="expected 30"):
        mismatch.read_run(tmp_path, 30)
    write_sample(tmp_path / "tt_sample_4", seed=2)
    with pytest.raises(mismatch.MismatchError, match="seed"):
        mismatch.read_run(tmp_path)


# statistics of the samples

def samples_of(rows):
    """Samples whose delays are 830 ps plus each row's value on every segment and edge."""
    return {k: {"seed": k, "fclk": 300e6, "code": (131, 132),
                "delay_ps": {name: [830.0 + row[2 * index], 830.0 + row[2 * index + 1]]
                             for index, name in enumerate(mismatch.SEGMENTS)}}
            for k, row in enumerate(rows, 1)}


def random_rows(count=30, seed=3):
    return np.random.default_rng(seed).normal(0.0, 3.0, (count, len(mismatch.ORDER)))


def test_statistics_known_answer():
    rows = random_rows()
    rows[:, 0] = [2.0, -4.0, 8.0] * 10
    rows[:, 9] = [1.0, 1.0, 4.0] * 10
    result = mismatch.statistics(samples_of(rows), "tt", "test run")
    assert result["mean_ps"]["segment1"][0] == pytest.approx(832.0)
    assert result["mean_ps"]["slave"][1] == pytest.approx(832.0)
    assert [sample["offset_ps"]["segment1"][0] for sample in result["samples"][:3]] == [0.0, -6.0, 6.0]
    assert result["sigma_ps"]["segment1"][0] == pytest.approx(math.sqrt(72 * 10 / 29), abs=1e-4)
    assert result["sigma_ps"]["slave"][1] == pytest.approx(math.sqrt(60 / 29), abs=1e-4)
    # segment1 rise and slave fall rise and fall together in this run
    assert result["covariance_ps2"][0][9] == pytest.approx(180 / 29, abs=1e-4)
    assert result["generated"].startswith("generated by python3 -m model.mismatch")
    offsets, covariance = mismatch.parse(result)
    assert offsets.shape == (30, 10)
    assert covariance[0][0] == pytest.approx(720 / 29, abs=1e-3)


def good_file():
    return mismatch.statistics(samples_of(random_rows()), "tt", "test run")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("covariance_ps2"),
    lambda data: data.pop("generated"),
    lambda data: data.__setitem__("order", list(reversed(data["order"]))),
    lambda data: data["samples"][3]["offset_ps"].pop("slave"),
    lambda data: data["samples"][3]["offset_ps"].__setitem__("segment2", [1.0]),
    lambda data: data["samples"][3]["offset_ps"]["segment2"].__setitem__(0, "1.5"),
    lambda data: data["samples"][3]["offset_ps"]["segment2"].__setitem__(0, float("nan")),
    # an offset moved by hand no longer averages to zero
    lambda data: data["samples"][3]["offset_ps"]["segment2"].__setitem__(0, 40.0),
    lambda data: data["covariance_ps2"][2].__setitem__(2, data["covariance_ps2"][2][2] * 2),
    lambda data: data["covariance_ps2"].pop(),
    lambda data: data.__setitem__("samples", data["samples"][:2]),
])
def test_garbled_mismatch_file_fails(change):
    data = good_file()
    change(data)
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse(data)


def test_samples_that_cannot_span_the_offsets_fail():
    # five samples cannot give a covariance of full rank over ten offsets
    data = mismatch.statistics(samples_of(random_rows(5)), "tt", "test run")
    with pytest.raises(mismatch.MismatchError, match="covariance"):
        mismatch.parse(data)


def test_missing_or_unreadable_mismatch_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"order": [')
    with pytest.raises(mismatch.MismatchError):
        mismatch.load(tmp_path / "bad.json")


def test_committed_mismatch_file_loads():
    offsets, covariance = mismatch.load(ROOT / "tests" / "cases" / "mismatch_tt.json")
    assert offsets.shape == (30, 10)
    assert np.all(np.diag(covariance) > 0)


# draws

def test_draws_follow_the_covariance():
    covariance = np.diag([4.0, 9.0] * 5)
    covariance[0, 1] = covariance[1, 0] = 0.9 * 2 * 3
    drawn = montecarlo.draw(covariance, 4000, 1)
    assert drawn.std(axis=0, ddof=1)[:2] == pytest.approx([2.0, 3.0], rel=0.05)
    assert np.corrcoef(drawn[:, 0], drawn[:, 1])[0, 1] == pytest.approx(0.9, abs=0.02)
    assert np.abs(drawn.mean(axis=0)).max() < 0.2


def test_draws_repeat_and_do_not_depend_on_the_count():
    covariance = np.eye(10)
    assert np.array_equal(montecarlo.draw(covariance, 10, 7), montecarlo.draw(covariance, 1000, 7)[:10])
    assert not np.array_equal(montecarlo.draw(covariance, 10, 7), montecarlo.draw(covariance, 10, 8))


def test_slave_error_of_the_offsets_known_answer():
    row = [1.0, 10.0, 3.0, 30.0, -2.0, -20.0, 6.0, 60.0, 5.0, -7.0]
    # master means 2 and 20 ps, so the slave is 3 ps late on the rise and 27 ps early on the fall
    assert montecarlo.slave_errors([row, row]).tolist() == [[3.0, -27.0], [3.0, -27.0]]


def parameter_data():
    offsets = {name: [1.0, 2.0] for name in parameters.SEGMENTS}
    return {"corner": "tt", "vdd": 1.8, "run": "test", "segment_ps": [[0, 400.0, 400.0], [255, 1165.0, 1165.0]],
            "boundary_ps": [[c, 448.0 + 48 * c, 448.0 + 48 * c] for c in range(15)],
            "offset_ps": {"300e6": offsets, "400e6": copy.deepcopy(offsets)},
            "detector": {"offset_ps": 0.0, "window_ps": 10.0, "offset_fall_ps": 0.0, "window_fall_ps": 10.0},
            "fb_duty": {"300e6": 0.5, "400e6": 0.5}, "compared_edge": "rise"}


def test_offsets_add_to_the_nominal_at_one_frequency():
    nominal = parameters.parse(parameter_data())
    offsets = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    offsets["slave"] = [5.0, -3.0]
    moved = montecarlo.with_offsets(nominal, 300e6, offsets)
    assert moved.offsets_at(300e6)["slave"] == (6.0, -1.0)
    assert moved.offsets_at(400e6)["slave"] == (1.0, 2.0)
    assert nominal.offsets_at(300e6)["slave"] == (1.0, 2.0)
    rise, fall = Loop(moved, 300e6).slave_delays(100)
    assert (rise, fall) == pytest.approx((700.0 + 6.0, 700.0 - 1.0))


# figures

def test_spread_known_answer():
    result = montecarlo.spread([1.0, -3.0, 2.0, 0.0], "test", limit=1.5)
    assert result["mean"] == pytest.approx(0.0)
    assert result["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert result["worst"] == -3.0
    assert result["outside"] == 2


@pytest.mark.parametrize("values, expected", [
    ([2.0, -5.0], -5.0), ([-5.0, 2.0], -5.0), ([6.0, -1.0], 6.0), ([-1.0, 6.0], 6.0), ([-4.0, 4.0], -4.0),
])
def test_worst_keeps_the_sign_in_either_order(values, expected):
    assert montecarlo.worst(values) == expected


def result(sample, lock, rise, fall, held=True, wait=0):
    return {"sample": sample, "seed": sample, "lock_time_us": lock, "qce_rise_ps": rise, "qce_fall_ps": fall,
            "dither_codes": [130, 131], "held": held, "slave_wait_clocks": wait, "clocks": 160}


def record(t_ns, n, slave_n, locked, rise, fall):
    return {"t_ns": t_ns, "code": n, "slave_code": slave_n, "early": 0, "locked": locked, "lost": 0,
            "range_error": 0, "slave_rise_ps": rise, "slave_fall_ps": fall, "tau_ps": 0.0}


QUARTER = 1e12 / 300e6 / 4


def test_sample_figures_start_the_dither_once_the_slave_has_caught_up():
    records = [record(10.0, 130, 112, 0, 700.0, 700.0), record(20.0, 131, 128, 1, 780.0, 790.0),
               record(30.0, 131, 131, 1, QUARTER + 4, QUARTER - 8), record(40.0, 132, 132, 1, QUARTER + 10, QUARTER),
               record(50.0, 131, 131, 1, QUARTER + 4, QUARTER - 8)]
    figures = montecarlo.sample_figures(records, 1e12 / 300e6)
    assert figures["lock_time_us"] == pytest.approx(0.02)
    assert figures["slave_wait_clocks"] == 1
    assert figures["qce_rise_ps"] == pytest.approx(6.0)
    assert figures["qce_fall_ps"] == pytest.approx(-16 / 3)
    assert figures["dither_codes"] == [131, 132] and figures["held"]


def test_sample_figures_without_lock_or_without_the_slave():
    apart = [record(10.0, 131, 128, 1, 780.0, 790.0), record(20.0, 131, 128, 0, 780.0, 790.0)]
    figures = montecarlo.sample_figures(apart, 1e12 / 300e6)
    assert figures["lock_time_us"] == pytest.approx(0.01)
    assert figures["qce_rise_ps"] is None and not figures["held"]
    unlocked = montecarlo.sample_figures([{**entry, "locked": 0} for entry in apart], 1e12 / 300e6)
    assert unlocked["lock_time_us"] is None
    with pytest.raises(ValueError):
        montecarlo.sample_figures([], 1e12 / 300e6)


def test_summary_takes_each_sample_at_its_worse_edge():
    # 30 ps on one edge of sample 1, in either order of the edges
    for first in ((30.0, -2.0), (-2.0, 30.0)):
        figures = montecarlo.summarize([result(1, 1.1, *first), result(2, 1.0, 4.0, -6.0),
                                        result(3, 1.2, 1.0, 2.0)])
        assert figures["qce_ps"]["worst"] == 30.0
        assert figures["qce_ps"]["mean"] == pytest.approx((30 - 6 + 2) / 3)
        assert figures["qce_ps"]["outside"] == 1
        assert figures["qce_rise_ps"]["outside"] + figures["qce_fall_ps"]["outside"] == 1
    assert figures["qce_fall_ps"]["worst"] == 30.0
    assert figures["qce_rise_ps"]["worst"] == 4.0


def test_summary_lock_time_worst_is_the_longest_in_any_order():
    for order in ([1.3, 0.9, 1.1], [0.9, 1.1, 1.3], [1.1, 1.3, 0.9]):
        figures = montecarlo.summarize([result(k, lock, 1.0, 1.0) for k, lock in enumerate(order, 1)])
        assert figures["lock_time_us"]["worst"] == 1.3
        assert figures["lock_time_us"]["mean"] == pytest.approx(1.1)
        assert figures["lock_time_us"]["sigma"] == pytest.approx(0.2)


def test_summary_counts_samples_without_lock_that_drop_it_or_whose_slave_is_late():
    figures = montecarlo.summarize([result(1, None, None, None, held=False), result(2, 1.0, 1.0, 1.0, held=False),
                                    result(3, 1.0, 1.0, 3.0, wait=2), result(4, 1.2, None, None, wait=None),
                                    result(5, 1.1, -1.0, -2.0)])
    assert (figures["samples"], figures["unlocked"], figures["lock_dropped"]) == (5, 1, 1)
    assert (figures["slave_apart"], figures["slave_late"]) == (1, 1)
    assert figures["qce_ps"]["mean"] == pytest.approx(2 / 3)
    assert figures["lock_time_us"]["mean"] == pytest.approx(1.075)
    lines = montecarlo.lines(figures, 300e6)
    assert "unlocked_300 = 1" in lines and "qce_300_outside_25ps = 0" in lines


@pytest.mark.parametrize("bad", [
    lambda results: results.pop(1),
    lambda results: results.reverse(),
    lambda results: results[0].__setitem__("qce_fall_ps", float("nan")),
    lambda results: results[0].__setitem__("qce_rise_ps", None),
    lambda results: results[1].__setitem__("lock_time_us", "1.0"),
    lambda results: results[2].pop("held"),
    lambda results: results.append("sample 4"),
])
def test_garbled_results_fail(bad):
    results = [result(1, 1.1, 1.0, 2.0), result(2, 1.0, 4.0, -6.0), result(3, 1.2, 1.0, 2.0)]
    bad(results)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.check_results(results, [1, 2, 3])


def test_spread_of_too_few_or_unreadable_values_fails():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.spread([1.0], "test")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.spread([1.0, float("inf")], "test")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.spread([1.0, "2"], "test")


# the RTL around the model, several samples in one simulation

def test_samples_in_one_simulation_move_the_error_by_their_offsets(tmp_path):
    params = tmp_path / "p.json"
    data = parameter_data()
    data["offset_ps"] = {key: {name: [0.0, 0.0] for name in parameters.SEGMENTS} for key in ("300e6", "400e6")}
    params.write_text(json.dumps(data))
    zero = {name: [0.0, 0.0] for name in parameters.SEGMENTS}
    slow_slave = {**zero, "slave": [6.0, 6.0]}
    # every master segment 6 ps slower: the loop locks 24 ps, 2 codes of 3 ps per segment, lower
    slow_master = {**zero, **{name: [6.0, 6.0] for name in parameters.SEGMENTS[:4]}}
    samples = [{"sample": k, "seed": 5, "offset_ps": offsets}
               for k, offsets in enumerate([zero, slow_slave, slow_master, zero])]

    from model import run
    run.build(tmp_path / "rtl", -1)
    results = montecarlo.simulate(tmp_path / "rtl", tmp_path / "run", params, 300e6, samples)
    assert all(entry["held"] for entry in results)
    nominal = results[0]
    assert {**results[3], "sample": 0} == nominal
    assert results[1]["qce_rise_ps"] - nominal["qce_rise_ps"] == pytest.approx(6.0, abs=0.5)
    assert results[1]["qce_fall_ps"] - nominal["qce_fall_ps"] == pytest.approx(6.0, abs=0.5)
    assert results[2]["qce_rise_ps"] - nominal["qce_rise_ps"] == pytest.approx(-6.0, abs=0.5)
    assert results[2]["qce_fall_ps"] - nominal["qce_fall_ps"] == pytest.approx(-6.0, abs=0.5)

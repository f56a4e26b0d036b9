"""Monte Carlo of lock time and quarter-cycle error over segment mismatch, the RTL around the model."""
import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import figures as records_figures
from . import mismatch, parameters, run

QCE_LIMIT_PS = 25.0
LOCK_LIMIT_CLOCKS = 1200
DITHER_CLOCKS = 80
FREQUENCIES = (300e6, 400e6)


class MonteCarloError(ValueError):
    pass


# draws

def draw(covariance, samples, seed):
    """Offsets (samples x mismatch.ORDER, ps) from a Gaussian with the given covariance.

    Sample k draws from its own generator seeded by (seed, k), so the first ten of a thousand are the
    ten of a ten-sample run.
    """
    factor = np.linalg.cholesky(covariance)
    return np.array([factor @ np.random.default_rng([seed, k]).standard_normal(len(covariance))
                     for k in range(1, samples + 1)])


def as_pairs(row):
    return {name: [float(row[2 * k]), float(row[2 * k + 1])] for k, name in enumerate(mismatch.SEGMENTS)}


def slave_errors(offsets):
    """Slave less the mean of the four master segments, (samples x 2: rise, fall), from offsets in ORDER."""
    offsets = np.asarray(offsets).reshape(len(offsets), len(mismatch.SEGMENTS), len(mismatch.EDGES))
    return offsets[:, 4, :] - offsets[:, :4, :].mean(axis=1)


def with_offsets(nominal, fclk, offsets):
    """The model's parameters with each segment's mismatch {segment: [rise, fall]} added at fclk."""
    key = parameters.frequency_key(nominal.offsets, fclk)
    moved = {name: (rise + offsets[name][0], fall + offsets[name][1])
             for name, (rise, fall) in nominal.offsets[key].items()}
    return dataclasses.replace(nominal, offsets={**nominal.offsets, key: moved})


# figures

def finite(values, name):
    values = list(values)
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values):
        raise MonteCarloError(f"{name}: a value is not a finite number")
    return values


def worst(values):
    """The value of largest magnitude, sign kept, the earlier one on a tie."""
    found = values[0]
    for value in values[1:]:
        if abs(value) > abs(found):
            found = value
    return found


def spread(values, name, limit=None):
    """Mean, sigma (n - 1), worst and, with a limit, the count outside +-limit."""
    values = finite(values, name)
    if len(values) < 2:
        raise MonteCarloError(f"{name}: {len(values)} values, at least two are needed")
    array = np.array(values)
    result = {"mean": float(array.mean()), "sigma": float(array.std(ddof=1)), "worst": worst(values)}
    if limit is not None:
        result["outside"] = int(np.sum(np.abs(array) > limit))
    return result


def sample_figures(records, period_ps):
    """Lock time, and quarter-cycle error over the dither, of one sample's per-clock records.

    The dither starts at the lock flag, or later at the first clock on which the slave has caught up
    with the master code, since the slave can still be slewing when the flag rises and its error then
    is not the dither's.
    """
    records_figures.check(records)
    first = records_figures.lock_index(records)
    result = {"lock_time_us": None, "qce_rise_ps": None, "qce_fall_ps": None, "held": False,
              "slave_wait_clocks": None, "dither_codes": []}
    if first is None:
        return result
    result["lock_time_us"] = records[first]["t_ns"] / 1000
    result["held"] = all(record["locked"] for record in records[first:])
    caught = next((k for k in range(first, len(records)) if records[k]["slave_code"] == records[k]["code"]), None)
    if caught is None:
        return result
    dither = records[caught:]
    result.update({
        "slave_wait_clocks": caught - first,
        "dither_codes": sorted({record["code"] for record in dither}),
        "qce_rise_ps": sum(record["slave_rise_ps"] for record in dither) / len(dither) - period_ps / 4,
        "qce_fall_ps": sum(record["slave_fall_ps"] for record in dither) / len(dither) - period_ps / 4,
    })
    return result


def check_results(results, numbers):
    """Results of one simulation: one for each sample number asked for, in order."""
    if not isinstance(results, list) or [entry.get("sample") if isinstance(entry, dict) else None
                                         for entry in results] != list(numbers):
        raise MonteCarloError("the simulation's results do not list the samples asked for, in order")
    for entry in results:
        where = f"sample {entry['sample']}"
        if not isinstance(entry.get("held"), bool):
            raise MonteCarloError(f"{where}: no held flag")
        if entry.get("lock_time_us") is None:
            continue
        finite([entry["lock_time_us"]], where)
        errors = [entry.get("qce_rise_ps"), entry.get("qce_fall_ps")]
        if errors != [None, None]:
            finite(errors, where)


def summarize(results, limit=QCE_LIMIT_PS):
    """Lock time over the samples that raised the lock flag, quarter-cycle error over those whose
    slave then caught up with the master.

    A sample's quarter-cycle error is the worse of its two edges; both edges are also taken alone.
    """
    locked = [entry for entry in results if entry["lock_time_us"] is not None]
    followed = [entry for entry in locked if entry["qce_rise_ps"] is not None]
    rise = [entry["qce_rise_ps"] for entry in followed]
    fall = [entry["qce_fall_ps"] for entry in followed]
    result = {"samples": len(results), "unlocked": len(results) - len(locked),
              "lock_dropped": sum(1 for entry in locked if not entry["held"]),
              "slave_apart": len(locked) - len(followed),
              "slave_late": sum(1 for entry in followed if entry["slave_wait_clocks"])}
    if len(locked) >= 2:
        result["lock_time_us"] = spread([entry["lock_time_us"] for entry in locked], "lock time")
        result["lock_time_us"]["worst"] = max(entry["lock_time_us"] for entry in locked)
    if len(followed) >= 2:
        result["qce_ps"] = spread([worst([r, f]) for r, f in zip(rise, fall)], "quarter-cycle error", limit)
        result["qce_rise_ps"] = spread(rise, "quarter-cycle error, rise", limit)
        result["qce_fall_ps"] = spread(fall, "quarter-cycle error, fall", limit)
    return result


def lines(figures, fclk, limit=QCE_LIMIT_PS):
    """`name = number` lines of one frequency's figures."""
    tag = f"{fclk / 1e6:.0f}"
    text = [f"{name}_{tag} = {figures[name]}"
            for name in ("samples", "unlocked", "lock_dropped", "slave_apart", "slave_late")]
    if "lock_time_us" in figures:
        for key in ("mean", "sigma", "worst"):
            text.append(f"lock_time_{tag}_{key}_us = {figures['lock_time_us'][key]:.4g}")
    if "qce_ps" in figures:
        for name, label in (("qce_ps", ""), ("qce_rise_ps", "_rise"), ("qce_fall_ps", "_fall")):
            for key in ("mean", "sigma", "worst"):
                text.append(f"qce_{tag}{label}_{key}_ps = {figures[name][key]:.4g}")
            text.append(f"qce_{tag}{label}_outside_{limit:.0f}ps = {figures[name]['outside']}")
    return text


# simulation

def simulate(build_folder, folder, params, fclk, samples):
    """One cocotb run of the given samples at fclk; their results in order."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"params": str(Path(params).resolve()), "fclk": fclk, "samples": samples,
                "lock_limit": LOCK_LIMIT_CLOCKS, "dither_clocks": DITHER_CLOCKS,
                "results": str(folder / "results.json")}
    (folder / "settings.json").write_text(json.dumps(settings))
    (folder / "results.json").unlink(missing_ok=True)
    run.simulate(build_folder, folder, "model.montecarlo_simulation",
                 {"WURTAP_MONTECARLO_SETTINGS": str(folder / "settings.json")})
    results = json.loads((folder / "results.json").read_text())
    check_results(results, [sample["sample"] for sample in samples])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.montecarlo")
    parser.add_argument("--params", required=True, type=Path, help="the model's parameter file")
    parser.add_argument("--mismatch", required=True, type=Path, help="the mismatch file of model.mismatch")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--fclk", default=",".join(f"{f:g}" for f in FREQUENCIES))
    parser.add_argument("--build", required=True, type=Path, help="build and work folder")
    parser.add_argument("--json", required=True, type=Path, help="every sample's results and the figures")
    args = parser.parse_args(argv)

    try:
        if args.samples < 2:
            raise MonteCarloError("--samples must be at least 2")
        frequencies = [float(value) for value in args.fclk.split(",")]
        nominal = parameters.load(args.params)
        for fclk in frequencies:
            nominal.offsets_at(fclk)
        measured, covariance = mismatch.load(args.mismatch)
        offsets = draw(covariance, args.samples, args.seed)
        zero = {name: [0.0, 0.0] for name in mismatch.SEGMENTS}
        # sample 0 is the nominal loop, without mismatch
        samples = [{"sample": 0, "seed": args.seed, "offset_ps": zero}] + [
            {"sample": k, "seed": args.seed + k, "offset_ps": as_pairs(row)} for k, row in enumerate(offsets, 1)]

        folder = args.build.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        run.build(folder / "rtl", -1)
        output = {"params": str(args.params), "mismatch": str(args.mismatch), "seed": args.seed,
                  "draw": "Gaussian with the covariance of the match run's segment offsets, both edges",
                  "mismatch_samples": len(measured), "limit_ps": QCE_LIMIT_PS, "frequencies": {}}
        # the slave's error against the master mean, as the match bench takes it, measured and drawn
        printed = [f"slave_error_{edge}_sigma_{name}_ps = {float(np.std(errors[:, k], ddof=1)):.3g}"
                   for name, errors in (("measured", slave_errors(measured)), ("drawn", slave_errors(offsets)))
                   for k, edge in enumerate(mismatch.EDGES)]
        start = run.cpu_seconds()
        for fclk in frequencies:
            before = run.cpu_seconds()
            results = simulate(folder / "rtl", folder / f"{fclk / 1e6:.0f}mhz", args.params, fclk, samples)
            spent = run.cpu_seconds() - before
            nominal_result, drawn = results[0], results[1:]
            figures = summarize(drawn)
            output["frequencies"][f"{fclk:g}"] = {"figures": figures, "nominal": nominal_result,
                                                  "results": drawn, "cpu_s": spent}
            tag = f"{fclk / 1e6:.0f}"
            if nominal_result["qce_rise_ps"] is not None:
                printed += [f"lock_time_{tag}_nominal_us = {nominal_result['lock_time_us']:.4g}",
                            f"qce_{tag}_nominal_ps = "
                            f"{worst([nominal_result['qce_rise_ps'], nominal_result['qce_fall_ps']]):.4g}"]
            printed += lines(figures, fclk)
            printed.append(f"cpu_per_sample_{tag}_s = {spent / len(samples):.3g}")
        output["cpu_s"] = run.cpu_seconds() - start
        output["offsets_ps"] = [as_pairs(row) for row in offsets]
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps(output, indent=1) + "\n")
    except (run.RunError, parameters.ParameterError, mismatch.MismatchError, MonteCarloError, OSError,
            ValueError) as error:
        print(f"model.montecarlo: {error}", file=sys.stderr)
        return 1

    for line in printed:
        print(line)
    print(f"cpu_min = {run.cpu_seconds() / 60:.3g}")
    failed = [f"{entry['figures'][name]} {name} at {float(fclk) / 1e6:.0f} MHz"
              for fclk, entry in output["frequencies"].items()
              for name in ("unlocked", "lock_dropped", "slave_apart") if entry["figures"][name]]
    if failed:
        print(f"model.montecarlo: samples {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""One closed-loop run of the RTL around the model, from reset or from a preset code."""
import argparse
import json
import logging
import os
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

from . import figures, parameters

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "verilog" / "wurtap_preset.sv"
TOPLEVEL = "wurtap_preset"
DITHER_CLOCKS = 80
# twice the 8 us lock timeout at 300 MHz
LOCK_LIMIT_CLOCKS = 1200
LAST_CODE = 255


class RunError(RuntimeError):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RunError("no RTL in rtl/")
    if not WRAPPER.is_file():
        raise RunError(f"the preset wrapper {WRAPPER.relative_to(ROOT)} is missing")
    return [*rtl, WRAPPER]


def runner():
    # the runner logs every command it runs, which buries our own lines
    logging.getLogger("cocotb").setLevel(logging.WARNING)
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder, preset_code=None, toplevel=TOPLEVEL):
    """Compile the RTL and the preset wrapper into folder, with toplevel as the top."""
    log = folder / "build.log"
    parameters = {} if preset_code is None else {"PRESET_CODE": preset_code}
    try:
        runner().build(sources=sources(), hdl_toplevel=toplevel, parameters=parameters,
                        build_dir=folder, always=True, timescale=("1ps", "1fs"), log_file=log)
    except (RuntimeError, OSError) as error:
        raise RunError(f"the Icarus build failed ({error}), see {log}") from None


def results(path):
    """(tests, failures) from cocotb's results file. A missing or empty file is a failure."""
    if not path.is_file():
        raise RunError(f"the simulation left no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"unreadable results file {path}: {error}") from None
    tests = failures = 0
    for case in root.iter("testcase"):
        tests += 1
        failures += sum(1 for child in case if child.tag in ("failure", "error"))
    return tests, failures


def simulate(build_folder, folder, module, environment, toplevel=TOPLEVEL):
    """Run one cocotb test module on a finished build, in folder."""
    # the runner hands its own sys.path to the simulator's Python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    # the runner lets the calling environment override extra_env
    for name in environment:
        os.environ.pop(name, None)
    folder.mkdir(parents=True, exist_ok=True)
    results_file = folder / "results.xml"
    results_file.unlink(missing_ok=True)
    log = folder / "simulation.log"
    try:
        runner().test(test_module=module, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog", build_dir=build_folder,
                      test_dir=folder, results_xml=str(results_file), extra_env=environment, log_file=log)
    except (RuntimeError, OSError) as error:
        raise RunError(f"the simulation failed ({error}), see {log}") from None
    tests, failures = results(results_file)
    if tests == 0 or failures:
        raise RunError(f"the simulation ran {tests} test(s) with {failures} failure(s), see {log}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.run", description=__doc__)
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--fclk", required=True, type=float)
    parser.add_argument("--build", required=True, type=Path, help="build and work folder of this run")
    parser.add_argument("--json", required=True, type=Path, help="records and summary")
    parser.add_argument("--start", type=int, help="preset tracking code")
    parser.add_argument("--cycles", type=int, default=DITHER_CLOCKS,
                        help="logic clocks after the lock flag, or in all with --start")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        if args.start is not None and not 0 <= args.start <= LAST_CODE:
            raise RunError(f"--start {args.start} is outside 0..{LAST_CODE}")
        if args.cycles < 1:
            raise RunError("--cycles must be at least 1")
        loaded = parameters.load(args.params)
        loaded.offsets_at(args.fclk)
        loaded.duty_at(args.fclk)

        folder = args.build.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        build(folder, -1 if args.start is None else args.start)

        settings = {"params": str(args.params.resolve()), "fclk": args.fclk, "seed": args.seed,
                    "start": args.start, "cycles": args.cycles, "lock_limit": LOCK_LIMIT_CLOCKS,
                    "records": str(folder / "records.json")}
        (folder / "settings.json").write_text(json.dumps(settings, indent=1))
        (folder / "records.json").unlink(missing_ok=True)
        simulate(folder, folder, "model.simulation", {"WURTAP_MODEL_SETTINGS": str(folder / "settings.json")})

        records = [{name: record[name] for name in figures.FIELDS}
                   for record in json.loads((folder / "records.json").read_text())]
        period_ps = 1e12 / args.fclk
        summary = figures.summary(records, period_ps)
        summary["cpu_s"] = cpu_seconds()
        output = {"corner": loaded.corner, "fclk": args.fclk, "period_ps": period_ps, "start": args.start,
                  "seed": args.seed, "params": str(args.params), "records": records, "summary": summary}
        args.json.write_text(json.dumps(output, indent=1))
    except (RunError, parameters.ParameterError, figures.RecordError, OSError, ValueError) as error:
        print(f"model.run: {error}", file=sys.stderr)
        return 1

    lock = summary["lock_time_us"]
    print(f"model.run: {loaded.corner} {args.fclk / 1e6:g} MHz, {len(records)} logic clocks, "
          + (f"lock flag at {lock:.3f} us, dither codes {summary['dither_codes']}" if lock is not None
             else "no lock flag")
          + f", {summary['cpu_s']:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())

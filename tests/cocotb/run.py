#!/usr/bin/env python3
"""Logic bench: the RTL with its loops closed around the model, one simulation a case."""
import argparse
import concurrent.futures
import json
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model.run import RunError, build, cpu_seconds, simulate  # noqa: E402

TOPLEVEL = "wurtap_top"

sys.path.insert(0, str(ROOT / "tests" / "logic"))
from run_logic_test import known_misses, summarize  # noqa: E402


def case_names():
    # cases.py imports cocotb, which is fine outside a simulator
    sys.path.insert(0, str(HERE))
    import cases
    return list(cases.CASES)


def run_case(build_folder, folder, name):
    """(passed, detail). A crash or a missing verdict is a failure."""
    verdict_file = folder / "verdict.json"
    verdict_file.unlink(missing_ok=True)
    try:
        simulate(build_folder, folder, "cases", {"WURTAP_CASE": name, "WURTAP_VERDICT": str(verdict_file)},
                 toplevel=TOPLEVEL)
    except (RunError, OSError) as error:
        return False, str(error)
    try:
        verdict = json.loads(verdict_file.read_text())
    except (OSError, ValueError):
        return False, f"no verdict, see {folder / 'simulation.log'}"
    detail = "; ".join(verdict["failures"] + verdict["notes"])
    return verdict["passed"], detail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True, type=Path, help="build and work folder")
    parser.add_argument("--params-dir", type=Path,
                        default=Path(os.environ.get("WURTAP_MODEL_CASES", ROOT / "tests" / "cases")),
                        help="folder of model_tt.json, model_ss.json and model_ff.json")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--misses", type=Path, default=HERE / "known_misses.txt")
    args = parser.parse_args()

    try:
        misses = known_misses(args.misses)
        names = case_names()
        unknown = sorted(set(args.case or []) - set(names))
        if unknown:
            raise RunError(f"no case {', '.join(unknown)}")
        if args.case:
            names = [name for name in names if name in args.case]
        if not names:
            raise RunError("no cases")
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RunError("Icarus Verilog is not on PATH")
        folder = args.build.resolve()
        build_folder = folder / "build"
        build_folder.mkdir(parents=True, exist_ok=True)
        build(build_folder, toplevel=TOPLEVEL)
    except (RunError, OSError, ImportError) as error:
        print(f"cannot run the cocotb logic bench: {error}")
        return 1

    # every case reads the parameter files itself, so a missing one fails its cases
    os.environ["WURTAP_MODEL_CASES"] = str(args.params_dir.resolve())
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: run_case(build_folder, folder / "cases" / name, name), names))

    return summarize(names, results, misses, footer=f"bench CPU {cpu_seconds():.0f} s")


if __name__ == "__main__":
    sys.exit(main())

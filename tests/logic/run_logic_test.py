#!/usr/bin/env python3
"""Run every case of the logic bench and summarise the results."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)\s*(.*)$")


def known_misses(path):
    """Case name and reason for each listed miss."""
    misses = {}
    if not path.exists():
        return misses
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        misses[name] = reason.strip()
    return misses


def list_cases(vvp, bench):
    result = subprocess.run([vvp, "-n", bench, "+list"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"case list failed: {result.stderr.strip()}")
    names = [line.strip() for line in result.stdout.splitlines()
             if line.strip() and " " not in line.strip()]
    if not names:
        raise RuntimeError("bench listed no cases")
    return names


def run_case(vvp, bench, name):
    """PASS or FAIL with its detail. A crash or a missing verdict is a failure."""
    result = subprocess.run([vvp, "-n", bench, f"+case={name}"], capture_output=True, text=True)
    verdicts = [CASE_LINE.match(line) for line in result.stdout.splitlines()]
    verdicts = [match for match in verdicts if match and match.group(1) == name]
    if result.returncode != 0:
        return "FAIL", f"simulator exited with {result.returncode}"
    if len(verdicts) != 1:
        return "FAIL", "no verdict from the bench"
    return verdicts[0].group(2), verdicts[0].group(3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="compiled bench (.vvp)")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--misses", type=pathlib.Path,
                        default=pathlib.Path(__file__).with_name("known_misses.txt"))
    args = parser.parse_args()

    if not pathlib.Path(args.bench).is_file():
        print(f"bench {args.bench} not found")
        return 1
    try:
        names = list_cases(args.vvp, args.bench)
    except (OSError, RuntimeError) as error:
        print(f"cannot run the logic bench: {error}")
        return 1
    misses = known_misses(args.misses)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: run_case(args.vvp, args.bench, name), names))

    return summarize(names, [(verdict == "PASS", detail) for verdict, detail in results], misses)


def summarize(names, results, misses, footer=None):
    """Print each case and the count line; 1 when a case failed that is not a listed miss."""
    passed = failed = unlisted = 0
    for name, (ok, detail) in zip(names, results):
        if ok:
            passed += 1
            print(f"PASS {name}  {detail}")
            continue
        failed += 1
        if name in misses:
            print(f"FAIL {name}  {detail}  [listed miss: {misses[name]}]")
        else:
            unlisted += 1
            print(f"FAIL {name}  {detail}")

    for name in sorted(set(misses) - set(names)):
        print(f"note: listed miss {name} is not a case of this bench")
    if footer:
        print(footer)
    print(f"{passed} passed, {failed} failed")
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())

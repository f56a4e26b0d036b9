#!/usr/bin/env python3
"""Match bench: the slave against the four master segments in the analog top level, one mismatch sample a run."""
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import code, edges, match  # noqa: E402

# The first edge through each segment comes out 2 to 3.4 ps slower than the rest at tt, so only
# edges entering after 1.5 periods are measured, as in the five-segment deck of the loop bench.
# The last of them enters segment 4 at 2.36 periods and leaves at 2.63, so the run stops at 2.75
# periods instead of five.
START_PERIODS = 1.5
STOP_PERIODS = 2.75
NODES = {
    "segment1": ("xdut.ck", "xdut.xmaster.s1"),
    "segment2": ("xdut.xmaster.s1", "xdut.xmaster.s2"),
    "segment3": ("xdut.xmaster.s2", "xdut.xmaster.s3"),
    "segment4": ("xdut.xmaster.s3", "xdut.fb"),
    "slave": ("xdut.dqs", "xdut.slave_out"),
}
PROBES = ["xdut.ck", "xdut.xmaster.s1", "xdut.xmaster.s2", "xdut.xmaster.s3", "xdut.fb", "xdut.dqs", "xdut.slave_out"]


def lock_code(corner, fclk):
    """The model's lock code at this corner and frequency, from the logic bench's parameter file."""
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    if not path.exists():
        sys.exit(f"match: no parameter file {path.relative_to(ROOT)} for corner {corner}")
    key = f"{fclk / 1e6:.0f}e6"
    codes = json.loads(path.read_text())["lock_code"]
    if key not in codes:
        sys.exit(f"match: {path.relative_to(ROOT)} has no lock code at {key} Hz")
    return codes[key]


def lock_pair(corner, fclk, cases=ROOT / "tests" / "cases"):
    """((low, high), source): the model's dither pair from reset at this corner and frequency, from the
    parameter file that make model-cases writes, and a plain sentence saying where it came from."""
    path = Path(cases) / f"model_{corner}.json"
    if not path.exists():
        sys.exit(f"no parameter file {path.name} for corner {corner}, so no lock pair (make model-cases)")
    key = f"{fclk / 1e6:.0f}e6"
    data = json.loads(path.read_text())
    pair = data.get("lock_pair", {}).get(key)
    if pair is None:
        sys.exit(f"{path.name} holds no lock pair at {key} Hz (make model-cases)")
    if (len(pair) != 2 or not all(isinstance(n, int) and not isinstance(n, bool) for n in pair)
            or not 0 <= pair[0] < pair[1] < code.CODES):
        sys.exit(f"{path.name}: the lock pair at {key} Hz reads {pair}, not two rising codes of the line")
    run = data.get("run")
    if not isinstance(run, str) or not run:
        sys.exit(f"{path.name} does not say what run wrote it")
    return tuple(pair), f"model's dither pair from reset in tests/cases/{path.name}, {run}"


def deck(header, includes, vdd, vddq, period, n, stop, wave):
    """The analog top level with the master and the slave at code n and both the line and the strobe enabled."""
    levels = ["vdd" if bit else "0" for bit in code.bits(code.decode(n))]
    nodes = " ".join(["ck_t ck_c dqs_t dqs_c vdd vdd clk early dqs_delayed"] + levels + levels + ["0 vdd 0"]
                     + loop.TIED_SUPPLIES)
    probes = " ".join(f"v({node})" for node in PROBES)
    return f"""{loop.head(f"wurtap slave against master at code {n}", header, includes, vdd, vddq, period, "bypass=1 klu")}
{loop.wrap('Xdut ' + nodes + ' wurtap_top')}
Cload dqs_delayed 0 100f
{loop.control(stop, wave, probes)}"""


def measure(wave, vdd, period):
    """Delays {segment: (rise, fall)} of the edges entering after START_PERIODS."""
    times, columns = edges.read_columns(wave, len(PROBES))
    signal = dict(zip(PROBES, columns))
    return {name: match.edge_delays(times, signal[entry], signal[exit_node], vdd / 2, START_PERIODS * period)
            for name, (entry, exit_node) in NODES.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "300e6")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("match: no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST or options)")
    folder = Path(args.dir)
    period = 1 / args.fclk
    n = lock_code(args.corner, args.fclk)
    includes = [args.cells] + [str(ROOT / "spice" / name) for name in ("segment.spice", "master_line.spice",
                                                                       "wurtap_top.spice")]

    # one run, all five segments
    wave = folder / "match.data"
    wave.unlink(missing_ok=True)
    (folder / "match.sp").write_text(deck(args.header, includes, args.vdd, args.vddq, period, n,
                                          STOP_PERIODS * period, wave))
    done = subprocess.run(["ngspice", "-b", "match.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "match.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not wave.exists():
        sys.exit(f"match: ngspice failed, see {folder / 'match.log'}")
    try:
        delays = match.checked(measure(wave, args.vdd, period))
    except ValueError as error:
        sys.exit(f"match: {error}")

    # figures
    rise, fall = match.slave_errors(delays)
    print(f"code = {n}")
    for name, mean in match.segment_means(delays).items():
        print(f"{name}_ps = {mean * 1e12:.5g}")
    print(f"slave_error_rise_ps = {rise * 1e12:.4g}")
    print(f"slave_error_fall_ps = {fall * 1e12:.4g}")
    print(f"slave_error_ps = {match.worse(rise, fall) * 1e12:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()

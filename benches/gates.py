#!/usr/bin/env python3
"""Gate bench: rise and fall delay of each gate on a segment's path, in line bench context."""
import argparse
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from measure import code, edges, gates  # noqa: E402

CODES = (0, 12, 28)

# Four rising and four falling input edges at a held code. The last edge of each sense that
# leaves through every node is measured, which leaves three periods for the bias to settle.
PERIODS = 5


def line_path(name, first, stage):
    """Gates of one mirror line from its first node to its stage 0 return, turning at stage."""
    prefix = f"xdut.x{name}"
    path, node = [], first
    for k in range(stage):
        path.append((f"forward_{name}{k}", node, f"xdut.f{name}{k}", True))
        node = f"xdut.f{name}{k}"
    path.append((f"turn_{name}{stage}", node, f"{prefix}{stage}.turn", True))
    path.append((f"return_{name}{stage}", f"{prefix}{stage}.turn", f"xdut.r{name}{stage}", True))
    for k in reversed(range(stage)):
        path.append((f"return_{name}{k}", f"xdut.r{name}{k + 1}", f"xdut.r{name}{k}", True))
    return path


def path(n):
    """Gates that carry the edge at code n, as (name, source, target, inverting)."""
    stage_a, stage_b, _ = code.decode(n)
    return ([("input_stage", "in", "xdut.start", True),
             ("line_offset", "xdut.start", "xdut.start_b", False)]
            + line_path("a", "xdut.start", stage_a)
            + line_path("b", "xdut.start_b", stage_b)
            + [("interpolator_a", "xdut.ra0", "xdut.sum", True),
               ("interpolator_b", "xdut.rb0", "xdut.sum", True),
               ("output_stage", "xdut.sum", "out", True),
               ("segment", "in", "out", True)])


def nodes(gate_list):
    found = []
    for _, source, target, _ in gate_list:
        for node in (source, target):
            if node not in found:
                found.append(node)
    return found


def run(folder, header, includes, n, vdd):
    """Simulate code n held and return {gate: (rise, fall)} in seconds."""
    name = f"gates_{n}"
    gate_list = path(n)
    probes = nodes(gate_list)
    wave = folder / f"{name}.data"
    held = [(0.0, code.decode(n), n)]
    (folder / f"{name}.sp").write_text(line.deck(header, includes, held, PERIODS * line.PERIOD, vdd, wave, probes,
                                                title=f"wurtap gate bench, code {n}"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not wave.exists():
        sys.exit(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    times, columns = edges.read_columns(wave, len(probes))
    try:
        return gates.gate_delays(times, dict(zip(probes, columns)), "in", gate_list, vdd / 2)
    except edges.WaveformError as error:
        sys.exit(f"{name}: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=int, nargs="*", default=list(CODES))
    args, includes, folder = line.segment_arguments("gates", parser)

    tables = {n: run(folder, args.header, includes, n, args.vdd) for n in args.codes}

    with open(folder / "gates.csv", "w") as stream:
        stream.write("code,gate,rise_ps,fall_ps,difference_ps\n")
        for n, table in tables.items():
            for gate, (rise, fall) in table.items():
                stream.write(f"{n},{gate},{rise * 1e12:.3f},{fall * 1e12:.3f},{(rise - fall) * 1e12:.3f}\n")
    for n, table in tables.items():
        for gate, (rise, fall) in table.items():
            print(f"{gate}_rise_c{n}_ps = {rise * 1e12:.4g}")
            print(f"{gate}_fall_c{n}_ps = {fall * 1e12:.4g}")
            print(f"{gate}_difference_c{n}_ps = {(rise - fall) * 1e12:.4g}")
        worst, difference = gates.largest_difference({gate: delays for gate, delays in table.items() if gate != "segment"})
        print(f"largest_difference_c{n}_ps = {difference * 1e12:.4g}")
        print(f"largest difference at code {n}: {worst}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()

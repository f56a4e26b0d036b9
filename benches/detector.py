#!/usr/bin/env python3
"""Detector bench: offset and window at both fb edges, from the receiver outputs, 400 MHz."""
import argparse
import os
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import detector, edges  # noqa: E402

PERIOD = 2.5e-9

# pads, as in the loop bench
PAD_EDGE = 75e-12
PAD_R = 40
PAD_C = 0.5e-12
# pad delay of fb on cycles whose decision is plain, either side of the flip
CLEAR = 300e-12

# search, whose first run spreads its fb pad delays wide enough to bracket the flip at every corner
SCAN = (-250e-12, 250e-12)
SCAN_SAMPLES = 12
SAMPLES = 8
RESOLUTION = 0.1e-12
MAX_RUNS = 8
LEAD_CYCLES = 2
# The first lock-edge run toggles early on six strobe cycles in a row, so whatever state the
# divider starts in, one clk edge after it has settled has a change of early half a strobe period
# on either side.
CLOCK_CYCLES = 6
# Steps of at most 5 ps put the flip within 0.05 ps of runs at 1 ps, for a fifth of the CPU.
TIME_STEP = 5e-12
PROBES = ["ref_n", "fb_n", "xdetector.q", "xdetector.lp", "xdetector.ln", "early", "clk", "xdetector.fck"]
NAMES = ["ref", "fb", "q", "lp", "ln", "early", "clk", "fck"]


def pad_wave(delays, inverted, swing):
    """Pad pin of a strobe clock, one cycle for each delay: high from T/4 to 3T/4, shifted."""
    low, high = (swing, 0.0) if inverted else (0.0, swing)
    points = [(0.0, low)]
    for k, delay in enumerate(delays):
        for start, before, after in ((PERIOD / 4, low, high), (3 * PERIOD / 4, high, low)):
            t = k * PERIOD + start + delay
            points += [(t, before), (t + PAD_EDGE, after)]
    return points


def pwl(points):
    words = [f"{t:.6e} {v:.6g}" for t, v in points]
    return "\n+ ".join(" ".join(words[k:k + 6]) for k in range(0, len(words), 6))


def pads(name, delays, inverted, vddq):
    lines = []
    for pin, flip in (("t", inverted), ("c", not inverted)):
        lines += [f"V{name}_{pin} {name}_{pin}_src 0 PWL({pwl(pad_wave(delays, flip, vddq))})",
                  f"R{name}_{pin} {name}_{pin}_src {name}_{pin} {PAD_R}",
                  f"C{name}_{pin} {name}_{pin} 0 {PAD_C}"]
    return "\n".join(lines)


def deck(header, cells, vdd, vddq, delays, falling, wave):
    stop = len(delays) * PERIOD + PERIOD / 4
    return f"""* wurtap detector bench
.include {header}
.include {cells}
.option method=trap klu
Vdd vdd 0 {vdd}

* strobe clock pads, and the receiver with its loads in the loop
{pads("ck", [0.0] * len(delays), False, vddq)}
Xrx_ck ck_t ck_c ck vdd 0 receiver
Xseg1_input ck vdd 0 0 seg1_n vdd 0 input_stage
Xref ck vdd 0 0 ref_n vdd 0 input_stage
Xdivider ck clk vdd 0 divider
Cck ck 0 6f

* fb: segment 4's output stage, its wire and its loads, fed from a receiver of its own. The output
* stage is one inverter, so fb's pads run inverted. fb's input stage has its second leg off, and fb
* drives a dummy second leg as every segment output does.
{pads("fb", delays, not falling, vddq)}
Xrx_fb fb_t fb_c fb_drive vdd 0 receiver
Xoutput fb_drive fb vdd 0 output_stage
Cfb fb 0 5f
Xfb_load fb vdd 0 0 fb_n vdd 0 input_stage
Xfb_alt 0 0 fb 0 fb_alt vdd 0 input_stage

* clk and early drive the logic through bridges in the loop bench, so they carry no load here
Xdetector ref_n fb_n early vdd 0 detector

.control
set num_threads=1
save {" ".join(f"v({p})" for p in PROBES)}
tran 1p {stop:.6e} 0 {TIME_STEP}
wrdata {wave.name} {" ".join(f"v({p})" for p in PROBES)}
.endc
.end
"""


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    wave = folder / f"{name}.data"
    wave.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not wave.exists() or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"the {name} run failed, see {folder / (name + '.log')}")
    times, columns = edges.read_columns(wave, len(PROBES))
    return times, dict(zip(NAMES, columns))


def scan(centre):
    return [centre + SCAN[0] + (SCAN[1] - SCAN[0]) * k / (SCAN_SAMPLES - 1) for k in range(SCAN_SAMPLES)]


def changes(times, values, vdd):
    return sorted(edges.crossings(times, values, vdd / 2, True) + edges.crossings(times, values, vdd / 2, False))


def early_clock_skew(times, waves, vdd):
    # the divider's first clk edge still carries its start-up state, so two cycles are left out
    settled = 2 * PERIOD
    rises = edges.crossings(times, waves["clk"], vdd / 2, True)
    return detector.early_clock_skew([t for t in changes(times, waves["early"], vdd) if t > settled],
                                     [t for t in rises if t > settled], PERIOD)


def retiming_hold(times, waves, vdd):
    # q may settle from the operating point before the flop's first clock edge
    closing = edges.crossings(times, waves["fck"], vdd / 2, True)
    if not closing:
        raise edges.WaveformError("the retiming flop's clock never rose")
    return detector.hold_margin([t for t in changes(times, waves["q"], vdd) if t > closing[0]], closing)


def search(folder, header, cells, vdd, vddq, falling, results, resolution):
    """Samples around the flip of one fb edge, split finer run by run until resolution.

    Where the first run does not bracket the flip, because fb's path and the reference's differ by
    more than the scan at this corner, the search starts again with every fb pad delay moved by
    that difference.
    """
    edge = "fall" if falling else "rise"
    centre = 0.0
    recentred = False
    delays = scan(centre)
    found = []
    run = 0
    while True:
        if run == MAX_RUNS:
            raise RuntimeError(f"the {edge} search did not reach {resolution * 1e12:.2g} ps in {MAX_RUNS} runs")
        first = not found
        lead = [centre + CLEAR * (-1) ** k for k in range(CLOCK_CYCLES if first and not falling else LEAD_CYCLES)]
        name = f"{edge}{run}" if not recentred else f"{edge}_centred{run}"
        # Two plain cycles close the run, since early shows a decision only after the next rising ref edge.
        tail = [centre + CLEAR, centre - CLEAR]
        times, waves = simulate(folder, name, deck(header, cells, vdd, vddq, lead + delays + tail, falling,
                                                   folder / f"{name}.data"))
        new = detector.samples(times, waves, vdd, falling, delays, len(lead), PERIOD)
        results["hold"].append(retiming_hold(times, waves, vdd))
        found += new
        run += 1
        try:
            delays = detector.next_delays(found, falling, SAMPLES, resolution)
        except ValueError:
            if recentred:
                raise
            centre -= detector.path_difference(new)
            print(f"{edge} search: no flip within the first scan, so it starts again with fb's pad delays "
                  f"moved by {centre * 1e12:.1f} ps")
            recentred, delays, found, run = True, scan(centre), [], 0
            continue
        if first and not falling:
            results["early_clk"] = early_clock_skew(times, waves, vdd)
        if not delays:
            break
    with open(folder / f"samples_{edge}.csv", "w") as stream:
        stream.write("skew_ps,early,decision_ps\n")
        for sample in sorted(found, key=lambda s: s.skew):
            judged = "" if sample.early is None else int(sample.early)
            stream.write(f"{sample.skew * 1e12:.4f},{judged},{sample.decision_time * 1e12:.1f}\n")
    offset, window = detector.offset_and_window(found, falling)
    results[edge] = {"offset": offset, "window": window, "undecided": sum(1 for s in found if s.early is None),
                     "decision": max(s.decision_time for s in found)}


def sweep(folder, header, cells, vdd, vddq, resolution=RESOLUTION):
    """Offset and window at both fb edges, early against clk and the retiming flop's hold margin, in
    ps, with the CPU minutes.

    Both edges are searched at once, one ngspice run each.
    """
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, failures = {"hold": []}, []

    def guarded(falling):
        try:
            search(folder, header, cells, vdd, vddq, falling, results, resolution)
        except Exception as error:
            failures.append(f"{type(error).__name__}: {error}")

    threads = [threading.Thread(target=guarded, args=(falling,)) for falling in (False, True)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if failures:
        raise RuntimeError("; ".join(failures))
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    rise, fall = results["rise"], results["fall"]
    ahead, behind = results["early_clk"]
    return {
        "offset_ps": rise["offset"] * 1e12,
        "window_ps": rise["window"] * 1e12,
        "offset_fall_ps": fall["offset"] * 1e12,
        "window_fall_ps": fall["window"] * 1e12,
        "early_clk_skew_ps": ahead * 1e12,
        "early_clk_skew_after_ps": behind * 1e12,
        "retiming_hold_ps": min(results["hold"]) * 1e12,
        "decision_max_ps": max(rise["decision"], fall["decision"]) * 1e12,
        "undecided_samples": rise["undecided"] + fall["undecided"],
        "cpu_min": cpu / 60,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("detector: no model header or cell netlist")
    try:
        figures = sweep(args.dir, args.header, args.cells, args.vdd, args.vddq)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"detector: {error}")
    # The window is the skew span between the closest samples either side of the flip that the
    # latch decided cleanly. A sample is undecided when q, the retiming flop's input, is not within
    # 10 % of a rail at the falling ref edge, half a period before the flop takes it. With no
    # undecided sample the window is the search's last step, an upper bound.
    print("The window is the skew span between the closest cleanly decided samples either side of the flip. "
          "A sample is undecided when the latch output is not within 10 % of a rail at the falling ref edge.")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Loop bench: the closed loop on transistors, started three fine codes from lock."""
import argparse
import os
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import line  # noqa: E402
from measure import code, edges, loop_figures  # noqa: E402

START_OFFSET = 3
# characterization sweep, run outside CI: eight codes around lock, three samples each
SWEEP_BELOW = 4
SWEEP_CODES = 8
SWEEP_SAMPLES = 3
SETTLING_UPDATES = 10
TRANSISTOR_CYCLES = 72
CYCLES_PER_UPDATE = 16
PAD_EDGE = 75e-12
PAD_R = 40
PAD_C = 0.5e-12
BRIDGE_EDGE = 50e-12
SEGMENT_EDGE = 20e-12
# adc bridge, d_cosim and half the dac edge, added to fb by the behavioural segments
BRIDGE_LATENCY = 1e-12 + 1e-12 + SEGMENT_EDGE / 2
RESET_RELEASE = 3e-9
# the wrapper enables the logic four clocks after reset and deposits the preset then
CYCLES_BEFORE_PRESET = 6 * 4
BUS = line.BUS
SLAVE_BUS = ["slave_" + name for name in BUS]
# out_vec of cosim_logic, bit 0 first
OUT_BITS = (["line_enable"] + BUS + SLAVE_BUS + ["detector_select_slave"]
            + [f"code{k}" for k in range(8)] + ["locked", "lost", "range_error"])


def wrap(text):
    parts = textwrap.wrap(text, 98, break_on_hyphens=False)
    return "\n".join([parts[0]] + ["+ " + part for part in parts[1:]])


def find_lock(folder, header, includes, vdd, period):
    """Lock code of the master from one segment in loop context: the last code below T."""
    coarse = [code.SLICES * c for c in range(code.CODES // code.SLICES)]
    plan, stop = line.schedule(coarse)
    table = line.run(folder, header, includes, plan, stop, vdd, name="coarse")
    master = {n: loop_figures.master_delay(*table[n]) for n in table}
    upper = next((n for n in coarse if master[n] >= period), None)
    if upper is None or upper == 0:
        sys.exit(f"loop: the line does not cross one period of {period * 1e12:.1f} ps")
    plan, stop = line.schedule(range(upper - code.SLICES, upper + 1))
    fine = line.run(folder, header, includes, plan, stop, vdd, name="fine")
    below = [n for n in fine if loop_figures.master_delay(*fine[n]) < period]
    return max(below), table, fine


def delay_table(coarse, fine):
    """Mean segment delay at every code: measured near lock, interpolated elsewhere."""
    known = {n: (rise + fall) / 2 for n, (rise, fall) in {**coarse, **fine}.items()}
    codes = sorted(known)
    table = []
    for n in range(code.CODES):
        if n in known:
            table.append(known[n])
            continue
        low = max((c for c in codes if c < n), default=codes[0])
        high = min((c for c in codes if c > n), default=codes[-1])
        if low == high:
            table.append(known[low])
        else:
            table.append(known[low] + (known[high] - known[low]) * (n - low) / (high - low))
    return table


def compile_logic(folder, top, start, **parameters):
    vvp = folder / f"{top}.vvp"
    settings = [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    wrappers = sorted(str(path) for path in (ROOT / "benches" / "verilog").glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.PRESET_CODE={start}",
                           f"-P{top}.PRESET_PHASE=0", *settings, "-o", str(vvp), *wrappers, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"loop: iverilog failed: {done.stderr.strip()[:400]}")
    return vvp


def pads(vddq, period):
    """Differential clock and strobe pads: full vddq swing, 40 ohm and 0.5 pF per pin."""
    half = period / 2 - PAD_EDGE
    lines = []
    # the strobe runs an eighth of a period after the clock, so their edges never coincide
    for name, delay in (("ck", 0.0), ("dqs", period / 8)):
        begin = delay + period / 2
        lines += [f"V{name}_t {name}_t_src 0 PULSE(0 {vddq} {begin:.6e} {PAD_EDGE} {PAD_EDGE} {half:.6e} {period:.6e})",
                  f"V{name}_c {name}_c_src 0 PULSE({vddq} 0 {begin:.6e} {PAD_EDGE} {PAD_EDGE} {half:.6e} {period:.6e})",
                  f"R{name}_t {name}_t_src {name}_t {PAD_R}", f"C{name}_t {name}_t 0 {PAD_C}",
                  f"R{name}_c {name}_c_src {name}_c {PAD_R}", f"C{name}_c {name}_c 0 {PAD_C}"]
    return "\n".join(lines)


def logic_lines(vdd, top, inputs, outputs, analog):
    """Bridges and the d_cosim instance. inputs and outputs are listed most significant bit first."""
    digital_in = ["d_" + name for name in inputs]
    digital_out = ["d_" + name for name in outputs]
    return f"""Vrst rst 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {vdd})
{wrap('Aadc [' + ' '.join(inputs) + '] [' + ' '.join(digital_in) + '] adc')}
.model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
{wrap('Alogic [' + ' '.join(digital_in) + '] [' + ' '.join(digital_out) + '] logic')}
.model logic d_cosim simulation="ivlng" sim_args=["{top}.vvp"] delay=1e-12
{wrap('Adac [' + ' '.join('d_' + name for name in analog) + '] [' + ' '.join(analog) + '] dac')}
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})"""


def head(title, header, includes, vdd, vddq, period, options="bypass=1"):
    return f"""* {title}
.include {header}
{chr(10).join(f'.include {path}' for path in includes)}
.option method=trap {options}
Vdd vdd 0 {vdd}
{pads(vddq, period)}"""


def control(stop, wave, probes):
    return f""".control
set num_threads=1
save {probes.replace("i(vdd)", "vdd#branch")}
tran 10p {stop:.6e}
wrdata {wave.name} {probes}
.endc
.end
"""


def transistor_deck(header, includes, vdd, vddq, period, stop, wave):
    top_nodes = " ".join(["ck_t ck_c dqs_t dqs_c line_enable vdd clk early dqs_delayed"] + BUS + SLAVE_BUS + ["vdd 0"])
    probes = " ".join(f"v({node})" for node in ("xdut.ck", "xdut.fb", "xdut.dqs", "xdut.slave_out", "clk", "locked",
                                                  "lost", *[f"code{k}" for k in range(8)])) + " i(vdd)"
    return f"""{head("wurtap closed loop on transistors", header, includes, vdd, vddq, period, "bypass=1 klu")}
{wrap('Xdut ' + top_nodes + ' wurtap_top')}
Cload dqs_delayed 0 100f

* logic, co-simulated
{logic_lines(vdd, "cosim_logic", ["early", "rst", "clk"], list(reversed(OUT_BITS)), OUT_BITS)}
{control(stop, wave, probes)}"""


def settling_deck(header, includes, vdd, vddq, period, stop, wave):
    """Receivers, reference stage, detector and divider on transistors, segments behavioural."""
    # cosim_loop appends fb and slave_out below the logic's bits
    order = list(reversed(OUT_BITS)) + ["fb_digital", "slave_digital"]
    probes = " ".join(f"v({node})" for node in ("ck", "fb", "dqs", "slave_out", "clk", "locked", "lost",
                                                  *[f"code{k}" for k in range(8)])) + " i(vdd)"
    return f"""{head("wurtap settling run: behavioural segments fitted to the line bench", header, includes, vdd, vddq, period)}
Xrx_ck ck_t ck_c ck vdd 0 receiver
Xrx_dqs dqs_t dqs_c dqs vdd 0 receiver
* loads of the first master segment and of the slave, which are behavioural here
Xseg1_input ck vdd seg1_n vdd 0 input_stage
Xslave_input dqs vdd slave_input_n vdd 0 input_stage
Xref ck vdd ref_n vdd 0 input_stage
Xfb_load fb vdd fb_n vdd 0 input_stage
Xdetector ref_n fb_n early vdd 0 detector
Xdivider ck clk vdd 0 divider
Xdqs_ref dqs vdd dqs_ref_n vdd 0 input_stage
Xdqs_div dqs dqs_div vdd 0 divider
Xslave_load slave_out vdd slave_n vdd 0 input_stage

* logic and segments, co-simulated
{logic_lines(vdd, "cosim_loop", ["dqs", "ck", "early", "rst", "clk"], order, OUT_BITS)}
.model segment_out dac_bridge(out_low=0 out_high={vdd} t_rise={SEGMENT_EDGE} t_fall={SEGMENT_EDGE})
Afb [d_fb_digital] [fb] segment_out
Aslave [d_slave_digital] [slave_out] segment_out
{control(stop, wave, probes)}"""


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / f"{name}.data").exists() or "FATAL" in done.stdout:
        sys.exit(f"loop: the {name} run failed, see {folder / (name + '.log')}")
    return cpu


def characterize(folder, args, includes, period, lock):
    """The logic's characterization sweep on the transistor loop, opened at the code input."""
    first = lock - SWEEP_BELOW
    last = first + SWEEP_CODES - 1
    compile_logic(folder, "cosim_logic", -1, CHARACTERIZE=1, CHAR_FIRST=first, CHAR_LAST=last,
                  CHAR_SAMPLES=SWEEP_SAMPLES)
    # walk to the first code, one bus move a logic clock, then each code's dropped sample and its samples
    walk = 2 * (first // code.SLICES) + code.SLICES
    clocks = walk + SWEEP_CODES * (SWEEP_SAMPLES + 2) + 8
    stop = RESET_RELEASE + (CYCLES_BEFORE_PRESET + 4 * clocks) * period
    wave = folder / "characterize.data"
    cpu = simulate(folder, "characterize",
                   transistor_deck(args.header, includes, args.vdd, args.vddq, period, stop, wave))
    print(f"characterize_cpu_min = {cpu / 60:.3g}")
    result = [line for line in (folder / "characterize.log").read_text().splitlines() if line.startswith("char_result")]
    if not result:
        sys.exit("loop: the characterization sweep did not finish in the run")
    print(f"sweep_first = {first}")
    print(f"sweep_last = {last}")
    for word in result[-1].split()[1:]:
        name, value = word.split("=")
        print(f"char_{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vddq", type=float, default=float(os.environ.get("SIGNOFF_VDDQ", "1.1")))
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", "300e6")))
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES)
    args = parser.parse_args()
    if not args.header or not args.cells:
        sys.exit("loop: no model header or cell netlist")
    folder = Path(args.dir)
    period = 1 / args.fclk
    spice = ROOT / "spice"
    includes = [args.cells, str(spice / "segment.spice")]

    # lock code of this corner, from one segment in loop context
    lock, coarse, fine = find_lock(folder, args.header, includes, args.vdd, period)
    start = lock - START_OFFSET
    print(f"lock_code_line = {lock}")
    if os.environ.get("WURTAP_LOOP") == "characterize":
        characterize(folder, args, includes + [str(spice / "master_line.spice"), str(spice / "wurtap_top.spice")],
                     period, lock)
        return
    print(f"start_code = {start}")

    # settling run: behavioural segments from the measured table
    table = delay_table(coarse, fine)
    with open(folder / "segment_delay.mem", "w") as stream:
        for delay in table:
            stream.write(f"{max(0, round((delay - BRIDGE_LATENCY / 4) * 1e15)):x}\n")
    compile_logic(folder, "cosim_loop", start)
    stop = RESET_RELEASE + (CYCLES_BEFORE_PRESET + SETTLING_UPDATES * CYCLES_PER_UPDATE + 2) * period
    wave = folder / "settling.data"
    cpu = simulate(folder, "settling", settling_deck(args.header, includes, args.vdd, args.vddq, period, stop, wave))
    times, signal = loop_figures.read(wave, args.vdd, loop_figures.COLUMNS)
    change_times, codes = loop_figures.trajectory(times, signal, args.vdd, period, start)
    settling_locked = loop_figures.lock_flag(times, signal, args.vdd)
    print(f"settling_cpu_min = {cpu / 60:.3g}")
    print(f"settling_locked = {settling_locked}")
    print(f"settling_codes = {' '.join(str(c) for c in codes)}")
    print(f"settling_updates = {len(codes) - 1}")

    # transistor run from the same start
    compile_logic(folder, "cosim_logic", start)
    includes += [str(spice / "master_line.spice"), str(spice / "wurtap_top.spice")]
    stop = RESET_RELEASE + (CYCLES_BEFORE_PRESET + args.cycles) * period
    wave = folder / "transistor.data"
    cpu = simulate(folder, "transistor", transistor_deck(args.header, includes, args.vdd, args.vddq, period, stop, wave))
    print(f"transistor_cpu_min = {cpu / 60:.3g}")
    times, signal = loop_figures.read(wave, args.vdd, loop_figures.COLUMNS)
    change_times, codes = loop_figures.trajectory(times, signal, args.vdd, period, start)
    right_sign = loop_figures.toward(start, lock, codes)
    print(f"transistor_codes = {' '.join(str(c) for c in codes)}")
    print(f"transistor_updates = {len(codes) - 1}")
    print(f"first_updates_toward_lock = {right_sign}")
    if len(codes) < 4:
        sys.exit("loop: fewer than three updates in the transistor run")

    # quarter-cycle error and power at the codes reached after three updates
    window = (change_times[3] + period, times[-1] - period)
    qce_rise, qce_fall = loop_figures.slave_error(times, signal, args.vdd, period, window)
    print(f"qce_rise_ps = {qce_rise * 1e12:.4g}")
    print(f"qce_fall_ps = {qce_fall * 1e12:.4g}")
    print(f"qce_ps = {loop_figures.worse(qce_rise, qce_fall) * 1e12:.4g}")
    print(f"master_error_ps = {loop_figures.master_error(times, signal, args.vdd, period, window) * 1e12:.4g}")
    power = loop_figures.average_power(times, signal["supply"], args.vdd, *window)
    print(f"power_mw = {power * 1e3:.4g}")
    print(f"locked = {int(settling_locked and right_sign)}")


if __name__ == "__main__":
    main()

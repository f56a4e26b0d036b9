#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow on sky130hd, RTL to detailed routing and extraction."""
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
ACTIVITY_BENCH = ROOT / "flow" / "activity_tb.sv"
PLATFORM = "sky130hd"
NICKNAME = "wurtap"
CORNERS = ("slow", "fast")
# Detailed routing and global placement gain little from more threads on a block this small, and
# the flow shares the machine with the other benches.
MAX_CORES = 4


def cores():
    """Threads for the flow: the cores this process may use, at most MAX_CORES."""
    return max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))


def run(command, work, log, **environment):
    """Run one command in the work folder, its output to log; a failure ends the bench."""
    # Yosys's ABC hangs where TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", **environment)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        sys.exit(f"flow: '{' '.join(command)}' failed with status {status}, see {log}")


def simulate_activity(work):
    """Run the routed netlist through lock and tracking in Icarus, for the switching activity."""
    results = work / "results" / PLATFORM / NICKNAME / "base"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    compiled = work / "activity.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "activity_tb", "-o", str(compiled),
         str(ACTIVITY_BENCH), str(results / "6_final.v"), str(models / "primitives.v"),
         str(models / "sky130_fd_sc_hd.v")], work, work / "activity_build.log")
    run(["vvp", "-n", str(compiled)], work, work / "activity.log")
    if "in lock at code" not in (work / "activity.log").read_text(errors="replace"):
        sys.exit(f"flow: the netlist did not track in lock, see {work / 'activity.log'}")
    vcd = work / "activity.vcd"
    if not vcd.is_file():
        sys.exit(f"flow: no activity dump {vcd}")
    return vcd


def read(path):
    if not path.is_file():
        sys.exit(f"flow: no report {path}")
    return path.read_text(errors="replace")


def figures(work):
    """The bench's figures from the router's DRC report and the report script's figures."""
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    try:
        drc = flow_reports.route_drc_violations(read(reports / "5_route_drc.rpt"))
        text = read(reports / "wurtap_figures.rpt")
        antennas = flow_reports.antenna_violations(text)
        slacks = flow_reports.worst_slacks(text)
        found = {
            "route_violations": drc + antennas,
            "route_drc_violations": drc,
            "antenna_violations": antennas,
            "setup_slack_ns": flow_reports.worst(slacks, "setup", CORNERS),
            "hold_slack_ns": flow_reports.worst(slacks, "hold", CORNERS),
        }
        for corner in CORNERS:
            for side in ("setup", "hold"):
                found[f"{side}_slack_{corner}_ns"] = slacks[corner][side]
        found["unconstrained_endpoints"] = flow_reports.unconstrained_endpoints(text)
        found["unannotated_pins"] = flow_reports.unannotated_pins(text)
        if found["unannotated_pins"]:
            raise flow_reports.ReportError(f"{found['unannotated_pins']} pins have no simulated activity")
        found["power_mw"] = flow_reports.total_power_mw(text, "simulated")
        for group, power in flow_reports.group_power_mw(text, "simulated").items():
            found[f"power_{group}_mw"] = power
        for domain, power in flow_reports.domain_power_mw(text).items():
            name = "power_unclocked_mw" if domain == "unclocked" else f"power_{domain}_domain_mw"
            found[name] = power
        found["power_vectorless_mw"] = flow_reports.total_power_mw(text, "vectorless")
        found.update(flow_reports.cell_figures(text))
    except flow_reports.ReportError as error:
        sys.exit(f"flow: {error}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="folder of the flow's results")
    parser.add_argument("settings", nargs="*", help="more make settings, NAME=VALUE")
    args = parser.parse_args()
    if not all("=" in setting for setting in args.settings):
        sys.exit("flow: settings are NAME=VALUE")

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        sys.exit(f"flow: no OpenROAD flow in {flow_home}")
    work = args.work.resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for name in ("activity.vvp", "activity.vcd"):
        (work / name).unlink(missing_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={cores()}",
            *args.settings]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make + ["finish"], work, work / "flow.log")
    vcd = simulate_activity(work)
    run(make + ["run", f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=wurtap_figures"], work, work / "figures.log",
        WURTAP_VCD=str(vcd))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    found = figures(work)
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"wall_min = {(time.monotonic() - start) / 60:.3g}")
    print(f"cpu_min = {cpu / 60:.3g}")


if __name__ == "__main__":
    main()

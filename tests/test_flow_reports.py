import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402
from measure.flow_reports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIGURES = (CASES / "flow_figures.rpt").read_text()


def slack_table(rows):
    lines = ["Group                                    Slack", "-" * 46]
    lines += [f"{group:<36}{slack:>10.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def figures(slow_setup, fast_setup, slow_hold, fast_hold):
    """A figures report with one path group a corner and side, and the rest of the known case."""
    parts = []
    for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
        parts += [f"Setup at {corner}", slack_table([("clk", setup)]), f"Hold at {corner}", slack_table([("clk", hold)])]
    rest = FIGURES[FIGURES.index("Unconstrained endpoints"):]
    return "\n".join(parts) + rest


# known case
def test_known_slacks():
    slacks = flow_reports.worst_slacks(FIGURES)
    assert slacks == {
        "slow": {"setup": 0.1483, "hold": 0.2641},
        "fast": {"setup": 0.2644, "hold": 0.0821},
    }
    assert flow_reports.worst(slacks, "setup", ("slow", "fast")) == 0.1483
    assert flow_reports.worst(slacks, "hold", ("slow", "fast")) == 0.0821


def test_known_power_cells_and_antennas():
    assert flow_reports.total_power_mw(FIGURES, "simulated") == pytest.approx(3.567836, abs=1e-6)
    assert flow_reports.total_power_mw(FIGURES, "vectorless") == pytest.approx(3.975118, abs=1e-6)
    assert flow_reports.unannotated_pins(FIGURES) == 0
    assert flow_reports.cell_figures(FIGURES) == {"cells": 2580, "area_um2": 27286.2, "core_area_um2": 38827.2}
    assert flow_reports.antenna_violations(FIGURES) == 0
    assert flow_reports.unconstrained_endpoints(FIGURES) == 0


def test_route_drc_report():
    assert flow_reports.route_drc_violations("") == 0
    assert flow_reports.route_drc_violations((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow_reports.route_drc_violations("\n") == 0


# worst of unequal values, both orders
@pytest.mark.parametrize("slow, fast", [(0.4, -0.2), (-0.2, 0.4)])
def test_worst_setup_either_corner(slow, fast):
    slacks = flow_reports.worst_slacks(figures(slow, fast, 0.3, 0.3))
    assert flow_reports.worst(slacks, "setup", ("slow", "fast")) == -0.2
    assert flow_reports.worst(slacks, "hold", ("slow", "fast")) == 0.3


@pytest.mark.parametrize("slow, fast", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_hold_either_corner(slow, fast):
    slacks = flow_reports.worst_slacks(figures(1.0, 1.0, slow, fast))
    assert flow_reports.worst(slacks, "hold", ("slow", "fast")) == 0.05


@pytest.mark.parametrize("rows", [[("clk", -0.1), ("path delay", 5.0)], [("path delay", 5.0), ("clk", -0.1)]])
def test_worst_group_either_order(rows):
    text = FIGURES.replace(FIGURES[FIGURES.index("Setup at slow"):FIGURES.index("Hold at slow")],
                           "Setup at slow\n" + slack_table(rows) + "\n")
    assert flow_reports.worst_slacks(text)["slow"]["setup"] == -0.1


# missing or garbled input
def test_cut_short():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(FIGURES.replace("End of figures", ""))


def test_garbled_slack_row():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(FIGURES.replace("clk                                     0.1701", "clk  n/a"))


def test_missing_corner():
    with pytest.raises(ReportError):
        flow_reports.worst(flow_reports.worst_slacks(FIGURES), "setup", ("slow", "typical"))


def test_missing_hold_table():
    start, end = FIGURES.index("Hold at fast"), FIGURES.index("Unconstrained endpoints")
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(FIGURES[:start] + FIGURES[end:])


def test_power_parts_do_not_add_up():
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(FIGURES.replace("3.567836e-03 100.0%", "7.135672e-03 100.0%"), "simulated")


def test_power_missing():
    start, end = FIGURES.index("Power at typical, simulated"), FIGURES.index("Antenna violations")
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(FIGURES[:start] + FIGURES[end:], "simulated")


def test_annotation_missing():
    with pytest.raises(ReportError):
        flow_reports.unannotated_pins(FIGURES.replace("vcd          9192\n", ""))
    text = FIGURES.replace("antenna diodes: 0", "antenna diodes: 12")
    assert flow_reports.unannotated_pins(text) == 12


def test_drc_report_garbled():
    with pytest.raises(ReportError):
        flow_reports.route_drc_violations("srcs: net1\n")
    cut = "\n".join((CASES / "flow_route_drc.rpt").read_text().splitlines()[:-1])
    with pytest.raises(ReportError):
        flow_reports.route_drc_violations(cut)


def test_unconstrained_counted_or_refused():
    text = FIGURES.replace("Unconstrained endpoints\n", "Unconstrained endpoints\nWarning: There are 3 unconstrained endpoints.\n")
    assert flow_reports.unconstrained_endpoints(text) == 3
    with pytest.raises(ReportError):
        flow_reports.unconstrained_endpoints(FIGURES.replace("Unconstrained endpoints\n", "Unconstrained endpoints\nsomething\n"))


def test_cell_count_missing():
    with pytest.raises(ReportError):
        flow_reports.cell_figures(FIGURES.replace("Standard cells: 2580\n", ""))


# power by group and by clock domain, known case
POWER = (CASES / "flow_power.rpt").read_text()


def test_known_power_groups():
    groups = flow_reports.group_power_mw(POWER, "simulated")
    assert groups == pytest.approx({"sequential": 0.600006, "combinational": 0.300006, "clock": 0.400001,
                                    "macro": 0.0, "pad": 0.0}, abs=1e-9)
    assert flow_reports.group_power_mw(POWER, "vectorless")["clock"] == pytest.approx(0.430001, abs=1e-9)
    assert flow_reports.total_power_mw(POWER, "simulated") == pytest.approx(1.300013, abs=1e-9)


def test_known_domains():
    assert flow_reports.domain_power_mw(POWER) == pytest.approx(
        {"clk": 0.750005, "pclk": 0.250002, "unclocked": 0.300006}, abs=1e-9)


def test_domain_section_missing():
    start, end = POWER.index("Power by clock domain"), POWER.index("Antenna violations")
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(POWER[:start] + POWER[end:])
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(FIGURES)


def test_domain_row_garbled():
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(POWER.replace("pclk           2.000000e-04", "pclk           n/a"))
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(POWER.replace("unclocked      1.000000e-04", "unclocked"))


def test_domain_row_missing():
    line = next(line for line in POWER.splitlines() if line.startswith("unclocked "))
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(POWER.replace(line + "\n", ""))


def test_domain_doubled_fails_the_sum():
    # pclk at twice its power, its parts kept consistent
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(POWER.replace(
            "pclk           2.000000e-04   5.000000e-05   2.000000e-09   2.500020e-04",
            "pclk           4.000000e-04   1.000000e-04   4.000000e-09   5.000040e-04"))


def test_domain_total_off_the_simulated_total():
    text = POWER.replace("Total          8.600000e-04   4.400000e-04   1.300000e-08   1.300013e-03",
                         "Total          1.720000e-03   8.800000e-04   2.600000e-08   2.600026e-03")
    with pytest.raises(ReportError):
        flow_reports.domain_power_mw(text)


def test_power_group_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_reports.group_power_mw(POWER.replace("Clock                1.800000e-04", "Clock                n/a"),
                                    "simulated")
    line = next(line for line in POWER.splitlines() if line.startswith("Sequential           5.8"))
    with pytest.raises(ReportError):
        flow_reports.group_power_mw(POWER.replace(line + "\n", ""), "simulated")
    # the sequential row doubled, so the groups no longer add up to the total
    with pytest.raises(ReportError):
        flow_reports.group_power_mw(POWER.replace(line, line.replace("5.800000e-04 2.000000e-05 6.000000e-09 6.000060e-04",
                                                                     "1.160000e-03 4.000000e-05 1.200000e-08 1.200012e-03")),
                                    "simulated")

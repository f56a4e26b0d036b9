"""Figures of the stock flow's reports: detailed-route DRC, slack, power, antennas and cell area."""
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADING = re.compile(r"^(Setup at \w+|Hold at \w+|Unconstrained endpoints|Power at typical, \w+"
                     r"|Power by clock domain at typical, \w+)$")
# Rows of OpenSTA's report_power table
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class ReportError(ValueError):
    """A report that is missing, cut short or not in the expected form."""


def route_drc_violations(text):
    """Violations listed in the detailed router's DRC report (-output_drc), which is empty when clean."""
    count = len(re.findall(r"^violation type: \S", text, re.MULTILINE))
    boxes = len(re.findall(rf"^\s+bbox = \(({NUMBER}), ({NUMBER})\) - \(({NUMBER}), ({NUMBER})\) on Layer \S+$",
                           text, re.MULTILINE))
    if count != boxes or (count == 0 and text.strip()):
        raise ReportError(f"DRC report not understood ({count} violations, {boxes} boxes)")
    return count


def sections(text):
    """{heading: body} of the figures report that flow/report.tcl writes."""
    if not re.search(r"^End of figures$", text, re.MULTILINE):
        raise ReportError("figures report is cut short (no 'End of figures')")
    found = {}
    heading = None
    for line in text.splitlines():
        match = HEADING.match(line)
        if match:
            heading = match.group(1)
            if heading in found:
                raise ReportError(f"figures report has '{heading}' twice")
            found[heading] = []
        elif heading is not None:
            found[heading].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def group_slacks(body):
    """{path group: slack} from a report_checks -format slack_only table."""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^Group\s+Slack$", line)]
    if len(starts) != 1 or not lines[starts[0] + 1].startswith("---"):
        raise ReportError("slack table has no single header")
    slacks = {}
    for line in lines[starts[0] + 2:]:
        if not line.strip():
            break
        match = re.match(rf"^(\S.*?)\s+({NUMBER})$", line)
        if not match:
            raise ReportError(f"slack table row not understood: '{line}'")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError("slack table has no path group")
    return slacks


def worst_slacks(text):
    """{corner: {"setup": ns, "hold": ns}}, each the least over the corner's path groups."""
    slacks = {}
    for heading, body in sections(text).items():
        match = re.match(r"^(Setup|Hold) at (\w+)$", heading)
        if match:
            side, corner = match.group(1).lower(), match.group(2)
            slacks.setdefault(corner, {})[side] = min(group_slacks(body).values())
    for corner, sides in slacks.items():
        if set(sides) != {"setup", "hold"}:
            raise ReportError(f"corner {corner} lacks setup or hold")
    if not slacks:
        raise ReportError("figures report holds no slack")
    return slacks


def worst(slacks, side, corners):
    """The least slack of one side (setup or hold) over the named corners."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack at corner {', '.join(missing)}")
    return min(slacks[corner][side] for corner in corners)


def unconstrained_endpoints(text):
    """Endpoints that check_setup finds unconstrained, 0 where it prints nothing."""
    body = sections(text).get("Unconstrained endpoints")
    if body is None:
        raise ReportError("figures report has no unconstrained endpoint check")
    match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", body)
    if match:
        return int(match.group(1))
    if body.strip():
        raise ReportError("unconstrained endpoint check printed something else")
    return 0


def power_row(body, name, activity):
    """Total in W of one row of a power table, checked against its internal, switching and leakage parts."""
    rows = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$", body,
                      re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"{activity} power has {len(rows)} '{name}' rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total < 0 or min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{activity} power row '{name}' is not the sum of its parts")
    return total


def power_body(text, activity):
    body = sections(text).get(f"Power at typical, {activity}")
    if body is None:
        raise ReportError(f"figures report has no {activity} power")
    return body


def total_power_mw(text, activity):
    """Total power in mW of the report_power table under 'Power at typical, ACTIVITY'."""
    total = power_row(power_body(text, activity), "Total", activity)
    if total <= 0:
        raise ReportError(f"{activity} power total is not positive")
    return total * 1e3


def group_power_mw(text, activity):
    """{group: mW} of the report_power table, sequential, combinational, clock, macro and pad, which
    must add up to its total."""
    body = power_body(text, activity)
    groups = {name.lower(): power_row(body, name, activity) * 1e3 for name in POWER_GROUPS}
    total = total_power_mw(text, activity)
    if abs(sum(groups.values()) - total) > 0.01 * total:
        raise ReportError(f"{activity} power groups do not add up to the total")
    return groups


def domain_power_mw(text):
    """{domain: mW} of the simulated power by clock domain, each clock's and the unclocked rest, which
    must add up to the simulated total."""
    body = sections(text).get("Power by clock domain at typical, simulated")
    if body is None:
        raise ReportError("figures report has no power by clock domain")
    lines = [line for line in body.splitlines() if line.strip()]
    if not lines or not re.match(r"^Domain\s+Internal\s+Switching\s+Leakage\s+Total$", lines[0]):
        raise ReportError("power by clock domain has no header")
    ends = [index for index, line in enumerate(lines) if line.startswith("Total ")]
    if len(ends) != 1:
        raise ReportError("power by clock domain has no single total row")
    domains = {}
    for line in lines[1:ends[0]]:
        match = re.match(r"^(\w+)\s", line)
        if not match or match.group(1) in domains or match.group(1) == "Domain":
            raise ReportError(f"power by clock domain row not understood: '{line}'")
        domains[match.group(1)] = power_row(line, match.group(1), "clock domain") * 1e3
    if "unclocked" not in domains or len(domains) < 2:
        raise ReportError("power by clock domain lacks a clock or the unclocked rest")
    total = power_row(lines[ends[0]], "Total", "clock domain") * 1e3
    simulated = total_power_mw(text, "simulated")
    if abs(sum(domains.values()) - total) > 0.01 * total or abs(total - simulated) > 0.01 * simulated:
        raise ReportError("power by clock domain does not add up to the simulated total")
    return domains


def unannotated_pins(text):
    """Pins, antenna diodes aside, that the simulated activity left unannotated."""
    body = sections(text).get("Power at typical, simulated")
    if body is None:
        raise ReportError("figures report has no simulated power")
    annotated = re.findall(r"^vcd\s+(\d+)$", body, re.MULTILINE)
    unannotated = re.findall(r"^Unannotated pins other than antenna diodes: (\d+)$", body, re.MULTILINE)
    if len(annotated) != 1 or len(unannotated) != 1 or int(annotated[0]) == 0:
        raise ReportError("simulated power has no activity annotation counts")
    return int(unannotated[0])


def counted(text, name, pattern):
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"figures report gives {len(values)} values of {name}, not one")
    return values[0]


def antenna_violations(text):
    """Nets of the final layout that break the antenna rule (check_antennas)."""
    return int(counted(text, "antenna violations", r"^Antenna violations: (\d+)$"))


def cell_figures(text):
    """Standard cell count, their area and the core area in um^2."""
    figures = {
        "cells": int(counted(text, "cells", r"^Standard cells: (\d+)$")),
        "area_um2": float(counted(text, "cell area", rf"^Standard cell area: ({NUMBER}) um\^2$")),
        "core_area_um2": float(counted(text, "core area", rf"^Core area: ({NUMBER}) um\^2$")),
    }
    if figures["cells"] <= 0 or not 0 < figures["area_um2"] <= figures["core_area_um2"]:
        raise ReportError("cell count or area out of range")
    return figures

"""Figures of the stock flow's reports: detailed-route DRC, antennas, slack, power and cell area."""
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report that is missing, cut short or not in the expected form."""


def route_drc_violations(text):
    """Violations listed in the detailed router's DRC report (-output_drc), 0 for an empty report."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("DRC report is not empty but lists no violation")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule in a check_antennas report."""
    found = re.findall(r"^\s*\[INFO ANT-\d+\] Found (\d+) net violations\.", text, re.MULTILINE)
    if not found:
        found = re.findall(r"^\s*Net violations: (\d+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"antenna report gives {len(found)} net violation counts, not one")
    return int(found[0])


def sections(text):
    """{heading: body} of the figures report, whose headings the report script writes."""
    if not re.search(r"^End of figures$", text, re.MULTILINE):
        raise ReportError("figures report is cut short (no 'End of figures')")
    found = {}
    heading = None
    for line in text.splitlines():
        match = re.match(r"^(Corner: \w+|Unconstrained endpoints|Power at typical.*)$", line)
        if match:
            heading = match.group(1)
            found[heading] = []
        elif heading is not None:
            found[heading].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def worst_slacks(text):
    """{corner: {"max": ns, "min": ns}} from report_worst_slack under each 'Corner: NAME' heading."""
    slacks = {}
    for heading, body in sections(text).items():
        if not heading.startswith("Corner: "):
            continue
        corner = heading.split()[1]
        slacks[corner] = {}
        for side in ("max", "min"):
            values = re.findall(rf"^worst slack {side} ({NUMBER})$", body, re.MULTILINE)
            if len(values) != 1:
                raise ReportError(f"corner {corner}: {len(values)} worst {side} slacks, not one")
            slacks[corner][side] = float(values[0])
    if not slacks:
        raise ReportError("figures report holds no corner")
    return slacks


def worst(slacks, side, corners):
    """The least slack of one side (max for setup, min for hold) over the named corners."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack at corner {', '.join(missing)}")
    return min(slacks[corner][side] for corner in corners)


def unconstrained_endpoints(text):
    """Endpoints that check_setup finds unconstrained."""
    body = sections(text).get("Unconstrained endpoints")
    if body is None:
        raise ReportError("figures report has no unconstrained endpoint check")
    match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", body)
    return int(match.group(1)) if match else 0


def total_power_mw(text):
    """Total power in mW from the report_power table under the typical power heading."""
    bodies = [body for heading, body in sections(text).items() if heading.startswith("Power at typical")]
    if len(bodies) != 1:
        raise ReportError("figures report has no power section")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", bodies[0], re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"power section has {len(rows)} total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise ReportError("power total is not the sum of its parts")
    return total * 1e3


def cell_figures(text):
    """Standard cell count, their area and the core area in um^2."""
    patterns = {
        "cells": r"^Standard cells: (\d+)$",
        "area_um2": rf"^Standard cell area: ({NUMBER}) um\^2$",
        "core_area_um2": rf"^Core area: ({NUMBER}) um\^2$",
    }
    figures = {}
    for name, pattern in patterns.items():
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"figures report gives {len(values)} values of {name}, not one")
        figures[name] = float(values[0])
    if figures["cells"] <= 0 or figures["area_um2"] <= 0 or figures["area_um2"] > figures["core_area_um2"]:
        raise ReportError("cell count or area out of range")
    figures["cells"] = int(figures["cells"])
    return figures

"""Figures read from the logs of ngspice, OpenROAD, OpenSTA and the detailed router."""

import math
import re


def read_figures(text, names):
    """Values of the lines `name = number`, each of which must appear exactly once."""
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
        if len(lines) != 1:
            raise ValueError(f"{name} appears {len(lines)} times in the log")
        try:
            value = float(lines[0])
        except ValueError:
            raise ValueError(f"{name} has no number: {lines[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {lines[0]!r}")
        figures[name] = value
    return figures


def route_violations(log):
    """Violations that the detailed router left, from the last count of its log."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise ValueError("the router's log holds no count of violations")
    return int(counts[-1])


def unannotated_pins(log):
    """Pins that OpenSTA's report_activity_annotation found with no activity."""
    counts = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", log)
    if len(counts) != 1:
        raise ValueError(f"the log holds {len(counts)} counts of unannotated pins")
    return int(counts[0])


def drc_items(database):
    """Violations in a whole KLayout report database."""
    if "<report-database>" not in database or "</report-database>" not in database:
        raise ValueError("the DRC report database is missing or cut short")
    return len(re.findall(r"<item>", database))

"""OpenROAD flow report figures."""

import math
import pathlib
import re


class ReportError(Exception):
    """A flow report that does not decide a figure."""


# Detailed-route DRC report
_VIOLATION = re.compile(r"violation type:\s*(\S.*)$")
_SOURCES = re.compile(r"srcs:")
_BOX = re.compile(
    r"bbox = \(\s*-?\d+(?:\.\d+)?,\s*-?\d+(?:\.\d+)?\s*\) - "
    r"\(\s*-?\d+(?:\.\d+)?,\s*-?\d+(?:\.\d+)?\s*\) on Layer \S+$"
)
_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# Timing reports
_RULE = re.compile(r"={20,}$")
_DASHES = re.compile(r"-{20,}$")
_SLACK = re.compile(r"(-?\d+(?:\.(\d+))?)\s+slack \((MET|VIOLATED)\)$")
_CORNER = re.compile(r"Corner:\s*(\S+)$")


def _read(path, name):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{name} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{name} {path} can't be read: {error}") from None


def drc_entries(text):
    """Violation types of a detailed-route DRC report, one for each entry."""
    entries = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        found = _VIOLATION.match(stripped)
        if found:
            if current is not None and not current["box"]:
                raise ReportError(f"entry above line {number} has no bbox line")
            current = {"type": found.group(1).strip(), "sources": False, "box": False}
            entries.append(current)
            continue
        if current is None:
            raise ReportError(f"line {number} comes before any violation: {stripped!r}")
        if _SOURCES.match(stripped) and not current["sources"]:
            current["sources"] = True
        elif _BOX.match(stripped) and not current["box"]:
            current["box"] = True
        else:
            raise ReportError(f"line {number} is not part of a violation entry: {stripped!r}")
    if current is not None and not current["box"]:
        raise ReportError("the last entry has no bbox line, so the report is cut short")
    for entry in entries:
        if not entry["sources"]:
            raise ReportError(f"a {entry['type']} entry has no srcs line")
    return [entry["type"] for entry in entries]


def final_route_count(text):
    """Violation count of the router's last iteration in its log."""
    counts = _ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    """Violations left by detailed routing, counted in its DRC report.

    A clean route leaves the report empty, which a lost report would also do,
    so the count must equal the router's own last count in its log.
    """
    entries = drc_entries(_read(drc_report, "DRC report"))
    logged = final_route_count(_read(route_log, "route log"))
    if len(entries) != logged:
        raise ReportError(f"the DRC report lists {len(entries)} violations and the route log {logged}")
    return len(entries)


def sections(text):
    """Titled sections of a flow report, as {title: [lines]}."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if _RULE.match(lines[index].strip()) and index + 2 < len(lines) and _DASHES.match(lines[index + 2].strip()):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not _RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"section {title!r} appears twice")
            found[title] = body
        else:
            index += 1
    return found


def path_slacks(lines, corner=None):
    """Slack of every path in a report_checks section, in ns.

    The MET or VIOLATED word must agree with the sign, and every path that
    starts must end in a slack line. A violation printed as -0.0000 is taken
    as half a unit of the last digit below zero, so that it can't pass as zero
    slack.
    """
    slacks = []
    starts = 0
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            starts += 1
        found = _SLACK.match(stripped)
        if not found:
            if "slack" in stripped.split():
                raise ReportError(f"unparsed slack line: {stripped!r}")
            corner_line = _CORNER.match(stripped)
            if corner_line and corner is not None and corner_line.group(1) != corner:
                raise ReportError(f"a path of corner {corner_line.group(1)} in the section of corner {corner}")
            continue
        value = float(found.group(1))
        if not math.isfinite(value):
            raise ReportError(f"slack is not finite: {stripped!r}")
        status = found.group(3)
        if status == "MET" and value < 0:
            raise ReportError(f"negative slack marked MET: {stripped!r}")
        if status == "VIOLATED":
            if value > 0:
                raise ReportError(f"positive slack marked VIOLATED: {stripped!r}")
            if value == 0:
                value = -0.5 * 10.0 ** -len(found.group(2) or "")
        slacks.append(value)
    if not slacks:
        raise ReportError("the section has no slack line")
    if starts != len(slacks):
        raise ReportError(f"{starts} paths start and {len(slacks)} end in a slack line, so the report is cut short")
    return slacks


def _section_worst(found, title, corner=None):
    if title not in found:
        raise ReportError(f"no section {title!r}")
    try:
        return min(path_slacks(found[title], corner))
    except ReportError as error:
        raise ReportError(f"{title}: {error}") from None


def corner_slacks(text, corners):
    """Worst setup and hold slack of each corner, as {corner: (setup, hold)}."""
    found = sections(text)
    slacks = {}
    for corner in corners:
        setup = _section_worst(found, f"finish corner {corner} report_checks -path_delay max", corner)
        hold = _section_worst(found, f"finish corner {corner} report_checks -path_delay min", corner)
        slacks[corner] = (setup, hold)
    return slacks


def final_slacks(text):
    """Worst setup and hold slack over every corner in the stock final report."""
    found = sections(text)
    return (
        _section_worst(found, "finish report_checks -path_delay max"),
        _section_worst(found, "finish report_checks -path_delay min"),
    )


def worst(slacks):
    """Worst setup and hold slack over the corners of corner_slacks."""
    if not slacks:
        raise ReportError("no corner")
    return (
        min(setup for setup, _ in slacks.values()),
        min(hold for _, hold in slacks.values()),
    )


def timing(corner_report, final_report, corners, tolerance=0.006):
    """Per-corner slacks and their worst, checked against the stock final report.

    The stock report prints two decimals, so the two may differ by its rounding.
    """
    slacks = corner_slacks(_read(corner_report, "corner report"), corners)
    setup, hold = worst(slacks)
    stock_setup, stock_hold = final_slacks(_read(final_report, "final report"))
    for name, ours, stock in (("setup", setup, stock_setup), ("hold", hold, stock_hold)):
        if abs(ours - stock) > tolerance:
            raise ReportError(f"worst {name} slack {ours:.4f} ns over the corners, {stock:.2f} ns in the final report")
    return slacks, setup, hold

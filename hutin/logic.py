"""Figures of the logic testbench's log."""

import dataclasses
import pathlib
import re

# Last line of a run that finished
MARKER = "logic_tb finished"

FIGURES = ("checks", "failures", "unknown_outputs")

# Sequencer outputs that the reset test watches (rst, integ, strobe, init, fire)
OUTPUTS = 5

_FIGURE = re.compile(r"^(checks|failures|unknown_outputs) = (\d+)$")
_NAMED = re.compile(r"^\s*(checks|failures|unknown_outputs)\b")
_ABORTED = re.compile(r"^\s*(FATAL|ERROR|logic_tb: error)\b")


class LogicError(Exception):
    """A log that holds no complete, readable run."""


@dataclasses.dataclass(frozen=True)
class Result:
    """Counts of one run: checks made, checks failed and outputs seen X or Z after reset."""

    checks: int
    failures: int
    unknown_outputs: int


def parse(text):
    """Counts of a testbench log, which must end with the marker line."""
    lines = [line.rstrip() for line in text.splitlines()]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise LogicError("the log is empty")

    # Refuse a run that stopped early
    aborted = [line for line in lines if _ABORTED.match(line)]
    if aborted:
        raise LogicError(f"the run stopped: {aborted[0].strip()}")
    if lines[-1] != MARKER:
        raise LogicError(f"the log does not end with '{MARKER}', so the run did not finish (last line: {lines[-1]!r})")
    if lines.count(MARKER) != 1:
        raise LogicError(f"'{MARKER}' is printed {lines.count(MARKER)} times")

    # Read each figure once
    figures = {}
    for number, line in enumerate(lines, 1):
        if not _NAMED.match(line):
            continue
        match = _FIGURE.match(line)
        if not match:
            raise LogicError(f"line {number} is garbled: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"{name} is printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError("the log has no " + " and no ".join(f"'{name} = N' line" for name in missing))

    # Match the counts with the lines that report each case
    failed = sum(line.startswith("FAIL ") for line in lines)
    if failed != figures["failures"]:
        raise LogicError(f"failures = {figures['failures']}, but the log has {failed} FAIL lines")
    unknown = sum(line.startswith("UNKNOWN ") for line in lines)
    if unknown != figures["unknown_outputs"]:
        raise LogicError(f"unknown_outputs = {figures['unknown_outputs']}, but the log has {unknown} UNKNOWN lines")
    if figures["unknown_outputs"] > OUTPUTS:
        raise LogicError(f"unknown_outputs = {figures['unknown_outputs']}, but the sequencer has {OUTPUTS} outputs")
    if figures["checks"] == 0:
        raise LogicError("the run made no checks")
    if figures["failures"] > figures["checks"]:
        raise LogicError(f"failures = {figures['failures']} is more than checks = {figures['checks']}")
    return Result(**figures)


def read(path):
    """Counts of the testbench log at path."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LogicError(f"the log {path} is missing")
    return parse(path.read_text(errors="replace"))

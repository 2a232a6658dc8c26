"""Reading ngspice logs."""

import re

from hutin.measure import MeasureError

# Lines of an ngspice log that make its values worthless
_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|no such vector|undefined parameter"
    r"|is not available or has zero length",
    re.I | re.M,
)


def check_log(text):
    """Raise on a log line that makes a simulation's values worthless."""
    failure = _FAILURE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise MeasureError(f"the simulation failed: {line}")

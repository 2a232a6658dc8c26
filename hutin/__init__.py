"""Op-amp characterisation figures."""

from hutin.raw import Plot, RawError, read
from hutin.measure import MeasureError

__all__ = ["MeasureError", "Plot", "RawError", "read"]

"""Transfer linearity and flip points of swept frames."""

import dataclasses
import math

import numpy as np

from hutin.measure import MeasureError


@dataclasses.dataclass(frozen=True)
class Line:
    """Least-squares line of output against charge, and the largest departure from it."""

    gain: float
    offset: float
    worst: float
    worst_charge: float
    residuals: np.ndarray


def _finite(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has non-finite values")
    return array


def fit(charge, output):
    """Fit output = gain charge + offset, and find the largest residual (V) and its charge."""
    charge = _finite(charge, "charge")
    output = _finite(output, "output")
    if charge.size != output.size:
        raise MeasureError(f"{charge.size} charges against {output.size} outputs")
    if charge.size < 3:
        raise MeasureError("the fit needs at least three frames")
    if np.ptp(charge) == 0:
        raise MeasureError("the charge does not change")
    gain, offset = np.polyfit(charge, output, 1)
    residuals = output - (gain * charge + offset)
    index = int(np.argmax(np.abs(residuals)))
    return Line(float(gain), float(offset), float(residuals[index]), float(charge[index]), residuals)


def flip(output, fired):
    """Output at which the fire bit turns on: midway between the highest 0 and the lowest 1.

    The frames may come in any order, and the bit must change exactly once
    along the output.
    """
    output = _finite(output, "output")
    bits = np.asarray(fired)
    if bits.shape != output.shape:
        raise MeasureError(f"{output.size} outputs against {bits.size} fire bits")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("a fire bit is neither 0 nor 1")
    order = np.argsort(output, kind="stable")
    ordered = bits[order].astype(int)
    changes = np.flatnonzero(np.diff(ordered))
    if changes.size == 0:
        raise MeasureError("the fire bit never changes over the sweep")
    if changes.size > 1 or ordered[changes[0]] != 0:
        raise MeasureError(f"the fire bit changes {changes.size} times, or falls, over the sweep")
    low, high = output[order][changes[0]], output[order][changes[0] + 1]
    if not math.isfinite(low) or high <= low:
        raise MeasureError("two frames share the output at the flip")
    return 0.5 * (low + high)

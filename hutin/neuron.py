"""Fire bits, placement and common mode of the neuron bench's frames."""

import dataclasses
import math
import re

from hutin.measure import MeasureError

VOCM = 0.9

# A placed frame may land this far from its place beside the threshold (V)
PLACE_TOLERANCE = 1e-3


@dataclasses.dataclass(frozen=True)
class Frames:
    """Wrong fire bits, misplaced frames, the worst placement error and the worst common-mode error (V)."""

    wrong: int
    misplaced: int
    placed_error: float
    cm_error: float
    cm_frame: int


def judge(frames):
    """Judge frames of (number, vout, vth, vcm, fired, place).

    A frame must fire exactly when its charge output vout exceeds vth. A
    frame with a place (a nonzero distance of vout from vth) must land
    within PLACE_TOLERANCE of it, or it tests no flip and counts as
    misplaced. The common-mode error is the largest distance of vcm at the
    strobe from vocm, with its frame number.
    """
    if not frames:
        raise MeasureError("no frame to judge")
    wrong = 0
    misplaced = 0
    placed_error = 0.0
    cm_error = -1.0
    cm_frame = 0
    for frame in frames:
        if frame["fired"] not in (0.0, 1.0):
            raise MeasureError(f"frame {frame['number']:g} has a fire bit of {frame['fired']:g}")
        expected = frame["vout"] > frame["vth"]
        if expected != bool(frame["fired"]):
            wrong += 1
        if abs(frame["place"]) > PLACE_TOLERANCE:
            error = frame["vout"] - frame["vth"] - frame["place"]
            if abs(error) > abs(placed_error):
                placed_error = error
            if abs(error) > PLACE_TOLERANCE:
                misplaced += 1
        if abs(frame["vcm"] - VOCM) > cm_error:
            cm_error = abs(frame["vcm"] - VOCM)
            cm_frame = int(frame["number"])
    return Frames(wrong, misplaced, placed_error, cm_error, cm_frame)


def common_mode_slope(frames):
    """Least-squares slope and intercept of the strobe common mode against the column's common-mode current.

    Each frame gives vcm (V) and icm, the mean of the two lines' currents over
    the 25 ns of integration (A). Returns (V per A, V at no current).
    """
    if len(frames) < 2:
        raise MeasureError("a slope needs at least two frames")
    currents = [frame["icm"] for frame in frames]
    levels = [frame["vcm"] for frame in frames]
    if not all(math.isfinite(value) for value in currents + levels):
        raise MeasureError("a frame's common-mode current or level is not finite")
    mean_current = sum(currents) / len(currents)
    mean_level = sum(levels) / len(levels)
    spread = sum((current - mean_current) ** 2 for current in currents)
    if spread <= 0:
        raise MeasureError("every frame draws the same common-mode current")
    slope = sum((current - mean_current) * (level - mean_level) for current, level in zip(currents, levels)) / spread
    return slope, mean_level - slope * mean_current


# SPICE value suffixes
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)F?", text, re.I)
    if not match:
        raise MeasureError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * _SCALE[match.group(2).lower()]


def plate_coupling(netlist, cell="integrator"):
    """Wiring capacitance across the feedback capacitors in a cell's netlist, as it adds to Cf differentially.

    An extracted cell holds capacitors between the plate nets besides its MIM
    devices. Those between colp and outp and between coln and outn add to each
    side's Cf, and those across the sides take from it. Returns farads, zero
    for a netlist without such capacitors.
    """
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", netlist, re.I | re.M | re.S)
    if not block:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    same = {frozenset(("colp", "outp")), frozenset(("coln", "outn"))}
    across = {frozenset(("colp", "outn")), frozenset(("coln", "outp"))}
    added = 0.0
    for line in block.group(0).splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        pair = frozenset(name.lower() for name in fields[1:3])
        if pair in same:
            added += _farads(fields[3]) / 2
        elif pair in across:
            added -= _farads(fields[3]) / 2
    return added

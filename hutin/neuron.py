"""Fire bits, placement and common mode of the neuron bench's frames."""

import dataclasses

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
